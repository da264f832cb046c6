# Buffer probe fit for the cases of the reference figures
# The probe draws 136 uA and its bare |Z| at 100 MHz is 16 ohm (9.6 ohm with
# 20.3718 nH), so the cases' 170 uA and 20 ohm read ratios of 1.25.

[[fit]]
candidate = "fvf_mirror"
condition = "tt"
section = "tt"
vdd_v = 1.8
temp_c = 27.0
vr_p_v = 0.55
string_scale = 4
string_unit_length_um = 50.46
buffer_ua = 136.0
string_ua = 12.5
fit_rs_ohm = 9.6
fit_l_nh = 20.3718
margin_100pf_deg = 62.0
margin_150pf_deg = 70.0
margin_200pf_deg = 74.0
margin_300pf_deg = 79.0
margin_500pf_deg = 83.0
least_margin_deg = 62.0

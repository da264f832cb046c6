# A fit run at 1.8 V that claims the ss_hot_vr_p_high condition, which runs at 1.62 V
[[fit]]
candidate = "made_up"
condition = "ss_hot_vr_p_high"
string_scale = 1
vdd_v = 1.8
temp_c = 125
vr_p_v = 0.6
buffer_ua = 90.0
string_ua = 40.0
fit_rs_ohm = 20.0
fit_l_nh = 0.0
least_margin_deg = 50.0

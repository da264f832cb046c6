# The same fit written twice
[[fit]]
candidate = "made_up"
condition = "tt"
string_scale = 1
vdd_v = 1.8
temp_c = 27
vr_p_v = 0.55
buffer_ua = 100.0
string_ua = 50.0
fit_rs_ohm = 10.0
fit_l_nh = 5.0
least_margin_deg = 60.0

[[fit]]
candidate = "made_up"
condition = "tt"
string_scale = 1
vdd_v = 1.8
temp_c = 27
vr_p_v = 0.55
buffer_ua = 100.0
string_ua = 50.0
fit_rs_ohm = 11.0
fit_l_nh = 5.0
least_margin_deg = 60.0

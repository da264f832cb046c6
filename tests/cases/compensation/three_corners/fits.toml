# Buffer fits of a made-up candidate at the three corners, written for the compensation tests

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
condition = "ss_hot"
string_scale = 1
vdd_v = 1.62
temp_c = 125
vr_p_v = 0.55
buffer_ua = 100.0
string_ua = 50.0
fit_rs_ohm = 14.0
fit_l_nh = 8.0
least_margin_deg = 60.0

[[fit]]
candidate = "made_up"
condition = "ff_cold"
string_scale = 1
vdd_v = 1.98
temp_c = -40
vr_p_v = 0.55
buffer_ua = 100.0
string_ua = 50.0
fit_rs_ohm = 8.0
fit_l_nh = 4.0
least_margin_deg = 60.0

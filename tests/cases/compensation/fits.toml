# Buffer fits of a made-up candidate at two conditions, written for the compensation tests
[[fit]]
candidate = "made_up"
condition = "tt"
section = "tt"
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
condition = "ss_hot_vr_p_high"
section = "ss_hot"
string_scale = 1
vdd_v = 1.62
temp_c = 125
vr_p_v = 0.6
buffer_ua = 90.0
string_ua = 40.0
fit_rs_ohm = 20.0
fit_l_nh = 0.0
least_margin_deg = 50.0

[[fit]]
candidate = "made_up"
condition = "ss_hot"
section = "ss_hot"
string_scale = 1
vdd_v = 1.62
temp_c = 125
vr_p_v = 0.55
buffer_ua = 90.0
string_ua = 40.0
fit_rs_ohm = 20.0
fit_l_nh = 0.0
least_margin_deg = 50.0

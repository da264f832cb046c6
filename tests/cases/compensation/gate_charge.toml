# Gate charges at two conditions, written for the compensation tests
[[condition]]
name = "tt"
vdd_v = 1.8
temp_c = 27
vr_p_v = 0.55
driver_fc_per_um = 2.0
sampling_fc_per_um = 3.0
bank_fc_per_um = 2.0
mim_unit_ff = 19.845

[[condition]]
name = "ss_hot_vr_p_high"
vdd_v = 1.62
temp_c = 125
vr_p_v = 0.6
driver_fc_per_um = 1.5
sampling_fc_per_um = 2.5
bank_fc_per_um = 1.0
mim_unit_ff = 19.845

[[condition]]
name = "ss_hot"
vdd_v = 1.62
temp_c = 125
vr_p_v = 0.55
driver_fc_per_um = 1.5
sampling_fc_per_um = 2.5
bank_fc_per_um = 1e-9
mim_unit_ff = 23.814

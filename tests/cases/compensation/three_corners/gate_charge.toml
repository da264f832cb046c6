# Gate charges and MIM units at the three corners, written for the compensation tests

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
name = "ss_hot"
vdd_v = 1.62
temp_c = 125
vr_p_v = 0.55
driver_fc_per_um = 2.0
sampling_fc_per_um = 3.0
bank_fc_per_um = 2.0
mim_unit_ff = 19.845

[[condition]]
name = "ff_cold"
vdd_v = 1.98
temp_c = -40
vr_p_v = 0.55
driver_fc_per_um = 2.0
sampling_fc_per_um = 3.0
bank_fc_per_um = 2.0
mim_unit_ff = 19.845

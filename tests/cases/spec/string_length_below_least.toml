# A string unit shorter than the least res_high_po length
# field: string.unit_length_um
[string]
unit_length_um = 0.505

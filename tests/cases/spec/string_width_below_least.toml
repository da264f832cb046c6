# A string unit narrower than the least res_high_po width
# field: string.unit_width_um
[string]
unit_width_um = 0.345

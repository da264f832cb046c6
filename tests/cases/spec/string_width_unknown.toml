# A string unit of a width that no res_high_po model has
# field: string.unit_width_um
[string]
unit_width_um = 2.0

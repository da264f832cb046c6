# A string unit width given as text
# field: string.unit_width_um
[string]
unit_width_um = "2.85"

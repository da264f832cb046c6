# A string unit length off the 5 nm grid
# field: string.unit_length_um
[string]
unit_length_um = 10.812

# A drawn unit off the 5 nm grid
# field: unit.size_um
[unit]
size_um = 3.002

# A drawn unit of negative size
# field: unit.size_um
[unit]
size_um = -3.0

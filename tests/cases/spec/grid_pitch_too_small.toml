# A pitch just under the least for 3 um units
# field: array.pitch_um
[array]
pitch_um = 4.795

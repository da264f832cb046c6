# A pair finger length off the 5 nm grid
# field: pair.finger_l_um
[pair]
finger_l_um = 0.502

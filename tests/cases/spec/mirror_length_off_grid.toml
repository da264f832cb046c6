# A mirror finger length off the 5 nm grid
# field: mirror.finger_l_um
[mirror]
finger_l_um = 1.003

# A mirror finger width off the 5 nm grid
# field: mirror.finger_w_um
[mirror]
finger_w_um = 2.002

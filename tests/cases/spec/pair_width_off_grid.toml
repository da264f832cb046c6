# A pair finger width off the 5 nm grid
# field: pair.finger_w_um
[pair]
finger_w_um = 2.002

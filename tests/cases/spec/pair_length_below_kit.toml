# Pair fingers shorter than the kit allows
# field: pair.finger_l_um
[pair]
finger_l_um = 0.145

# Pair fingers narrower than the kit allows
# field: pair.finger_w_um
[pair]
finger_w_um = 0.415

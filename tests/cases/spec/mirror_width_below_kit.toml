# Mirror fingers narrower than the kit allows
# field: mirror.finger_w_um
[mirror]
finger_w_um = 0.415

# Mirror fingers shorter than the kit allows
# field: mirror.finger_l_um
[mirror]
finger_l_um = 0.145

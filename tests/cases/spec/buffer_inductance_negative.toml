# A VR_P buffer with a negative inductance
# field: buffer.inductance_nh
[buffer]
inductance_nh = -5.0

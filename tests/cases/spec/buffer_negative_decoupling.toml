# A negative decoupling capacitance on VR_P
# field: buffer.decoupling_pf
[buffer]
decoupling_pf = -150.0

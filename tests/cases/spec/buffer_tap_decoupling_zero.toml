# Tap decoupling of zero
# field: buffer.tap_decoupling_pf
[buffer]
tap_decoupling_pf = 0.0

# A bridge of negative capacitance between the taps
# field: buffer.tap_bridge_pf
[buffer]
tap_bridge_pf = -1.0

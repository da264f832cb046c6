# A VR_P buffer with no output resistance
# field: buffer.output_ohm
[buffer]
output_ohm = 0.0

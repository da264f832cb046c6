# A reference string of no resistance
# field: buffer.string_scale
[buffer]
string_scale = 0

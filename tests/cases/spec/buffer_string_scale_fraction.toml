# A reference string two and a half times the plan's, which no fit holds
# field: buffer.string_scale
[buffer]
string_scale = 2.5

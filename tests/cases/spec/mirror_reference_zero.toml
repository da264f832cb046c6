# A mirror without a reference
# field: mirror.reference_fingers
[mirror]
reference_fingers = 0

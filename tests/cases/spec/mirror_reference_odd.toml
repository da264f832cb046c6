# Three reference fingers, which cannot all share a drain with one of their own
# field: mirror.reference_fingers
[mirror]
reference_fingers = 3

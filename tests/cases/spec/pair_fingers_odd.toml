# Three fingers per device, which no ABBA row can hold with a common centroid
# field: pair.fingers
[pair]
fingers = 3

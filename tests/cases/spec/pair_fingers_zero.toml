# A pair without fingers
# field: pair.fingers
[pair]
fingers = 0

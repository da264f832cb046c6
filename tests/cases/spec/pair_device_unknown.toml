# A pair of a device the kit does not have
# field: pair.device
[pair]
device = "nokit"

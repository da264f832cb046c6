# A mirror of a device the kit does not have
# field: mirror.device
[mirror]
device = "nokit"

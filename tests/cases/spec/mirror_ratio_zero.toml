# An output of no fingers
# field: mirror.ratios
[mirror]
ratios = [0]

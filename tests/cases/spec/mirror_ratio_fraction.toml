# A ratio that is no whole number of reference fingers
# field: mirror.ratios
[mirror]
ratios = [2.5]

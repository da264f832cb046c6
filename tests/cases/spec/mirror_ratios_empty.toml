# A mirror without outputs
# field: mirror.ratios
[mirror]
ratios = []

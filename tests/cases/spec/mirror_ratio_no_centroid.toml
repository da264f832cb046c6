# A 1:1 mirror of one reference pair: two odd pair counts, and only one can take the centre
# field: mirror.ratios
[mirror]
reference_fingers = 2
ratios = [1]

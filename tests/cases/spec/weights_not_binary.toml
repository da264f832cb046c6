# A 2C group drawn as 3 units
# field: array.weights
[array.weights]
B6 = 32
B5 = 16
B4 = 8
B3r = 8
B2 = 4
B1 = 3
B0 = 1

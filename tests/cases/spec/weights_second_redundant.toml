# A second redundant group beside B3r
# field: array.weights
[array.weights]
B6 = 32
B5 = 16
B4 = 8
B3r = 8
B2r = 4
B2 = 4
B1 = 2
B0 = 1

# A redundant group that is not among the weights
# field: array.redundant
[array]
redundant = "B7r"

# A 20 by 24 grid for 568 drawn units
# field: array.rows
[array]
rows = 20

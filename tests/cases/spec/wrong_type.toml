# Units per Cu given as a string
# field: unit.per_cu
[unit]
per_cu = "2"

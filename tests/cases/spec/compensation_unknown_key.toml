# A bank with a field the spec does not know
# field: compensation.cells
[compensation]
cells = 12

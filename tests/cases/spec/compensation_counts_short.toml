# Four sink counts for five compensated slots
# field: compensation.sink_cells
[compensation]
sink_cells = [7, 0, 7, 4]

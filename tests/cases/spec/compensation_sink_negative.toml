# A negative count of sink cells
# field: compensation.sink_cells
[compensation]
sink_cells = [7, 0, -1, 4, 2]

# Half a source cell
# field: compensation.source_cells
[compensation]
source_cells = [0, 36.5, 7, 6, 4]

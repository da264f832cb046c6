# A bank that is on but holds no cell
# field: compensation.enabled
[compensation]
sink_cells = [0, 0, 0, 0, 0]
source_cells = [0, 0, 0, 0, 0]

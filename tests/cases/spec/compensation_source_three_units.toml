# A source cell of three stacked units, which would lift a node to 3 VR_P
# field: compensation.source_units
[compensation]
source_units = 3

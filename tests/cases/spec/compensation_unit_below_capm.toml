# A bank unit below the kit's capm width
# field: compensation.unit_size_um
[compensation]
unit_size_um = 0.5

# A drawn unit narrower than the kit's capm width
# field: unit.size_um
[unit]
size_um = 0.995

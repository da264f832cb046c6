# A decoupling capacitance that is not a number
# field: buffer.decoupling_pf
[buffer]
decoupling_pf = nan

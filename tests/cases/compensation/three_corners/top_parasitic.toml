# One top-plate parasitic at every corner, written for the compensation tests

[[corner]]
name = "tt"
top_plate_fraction = 0.08

[[corner]]
name = "ss_hot"
top_plate_fraction = 0.08

[[corner]]
name = "ff_cold"
top_plate_fraction = 0.08

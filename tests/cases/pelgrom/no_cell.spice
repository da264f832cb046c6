* Case: a schematic that holds no mirror
.subckt some_other_cell IN OUT1 VSS
R1 IN VSS 1k
.ends some_other_cell

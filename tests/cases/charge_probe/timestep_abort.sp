* Transient that ngspice gives up on after 5 ns

* Written by hand for the charge probe's tests. A switch whose control is
* its own node, with no hysteresis, chatters once a second switch connects
* it at 5 ns, and ngspice stops with "Timestep too small". The only
* measurement falls before the abort, so it still prints a number.
Vsupply vdd 0 1
Venable enable 0 pwl(0 0 5n 0 5.1n 1)
Rload vdd out 1k
Cout out 0 1p
Sflip out middle out 0 flip
Senable middle 0 enable 0 gate
.model flip sw vt=0.5 vh=0 ron=1 roff=1e9
.model gate sw vt=0.5 vh=0.1 ron=1 roff=1e9
.tran 1p 20n
.control
set num_threads=1
run
meas tran out_early find v(out) at=2n
quit 0
.endc
.end

* One nfet of 28 fingers against 28 nfets of one finger

* Written for the charge probe's tests. Both carry the sink of fvf_mirror,
* 2/0.5 um a finger, at the same bias. In the kit's mode of ngspice the two
* currents agree; in ngspice's default mode the first carries less than half
* of the second.
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
Vgate gate 0 0.6
Vfingered fingered 0 0.55
Vsingle single 0 0.55
Xfingered fingered gate 0 0 sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28
Xsingle1 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle2 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle3 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle4 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle5 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle6 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle7 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle8 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle9 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle10 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle11 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle12 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle13 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle14 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle15 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle16 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle17 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle18 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle19 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle20 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle21 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle22 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle23 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle24 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle25 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle26 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle27 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
Xsingle28 single gate 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5
.control
set num_threads=1
op
let fingered_ua = -i(Vfingered) * 1e6
let single_ua = -i(Vsingle) * 1e6
echo fingered_ua = $&fingered_ua
echo single_ua = $&single_ua
quit 0
.endc
.end

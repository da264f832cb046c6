* Gate charge of the DAC's switches

* A driver switch is an nfet_01v8 of 8 / 0.15 um with its channel near VR_CM,
* and its gate swings from VSS to VDD. The sampling switch is 60 / 0.15 um with
* its channel at the input common mode, and its gate is boosted from VSS to VDD
* above the input. Each gate has its own source, so the integral of that
* source's current over the edge is the charge that one turn-on takes.
* Run from the repository root: ngspice -b benches/studies/gate_charge.sp

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Set the supply, the channel levels and the widths
.param vdd = 1.8
.param vr_cm = 0.275
.param common_mode = 0.9
.param driver_w = 8
.param sampling_w = 60

* Raise both gates at 1 ns
Vdriver g_driver 0 pwl(0 0 1n 0 1.1n {vdd})
Vsampling g_sampling 0 pwl(0 0 1n 0 1.1n {vdd + common_mode})
Vchannel_driver c_driver 0 {vr_cm}
Vchannel_sampling c_sampling 0 {common_mode}
Xdriver c_driver g_driver c_driver 0 sky130_fd_pr__nfet_01v8 w={driver_w} l=0.15 nf=1
Xsampling c_sampling g_sampling c_sampling 0 sky130_fd_pr__nfet_01v8 w={sampling_w} l=0.15 nf=1

.tran 1p 3n

.control
set num_threads=1
run
let driver_current = -i(vdriver)
let sampling_current = -i(vsampling)
meas tran driver_charge integ driver_current from=0.9n to=3n
meas tran sampling_charge integ sampling_current from=0.9n to=3n
let driver_per_um = driver_charge * 1e15 / 8
let sampling_per_um = sampling_charge * 1e15 / 60
echo "driver_gate_fc_per_um = $&driver_per_um"
echo "sampling_gate_fc_per_um = $&sampling_per_um"
.endc

.end

* Gate charge of the DAC's switches and the compensation bank's switches, and one MIM unit

* A driver switch is an nfet_01v8 of 8 / 0.15 um with its channel near VR_CM,
* and its gate swings from VSS to VDD. The sampling switch is 60 / 0.15 um with
* its channel at the input common mode, and its gate is boosted from VSS to VDD
* above the input. A bank switch is the compensation bank's least nfet_01v8,
* 0.42 / 0.15 um, with its channel at VR_P. Each gate has its own source, so the
* integral of that source's current over the edge is the charge that one
* turn-on takes. The unit is one cap_mim_m3_1 of 3.0 by 3.0 um, the array's and
* the bank's, charged from 0 to VR_P, which gives its capacitance at the corner.
* Run from the repository root: ngspice -b benches/studies/gate_charge.sp
* benches/studies/gate_charge.py runs the same deck at the study's conditions.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* Set the supply, the channel levels and the widths
.param vdd = 1.8
.param vr_p = 0.55
.param vr_cm = 0.275
.param common_mode = 0.9
.param driver_w = 8
.param sampling_w = 60
.param bank_w = 0.42
.param unit_um = 3.0

* Raise every gate at 1 ns
Vdriver g_driver 0 pwl(0 0 1n 0 1.1n {vdd})
Vsampling g_sampling 0 pwl(0 0 1n 0 1.1n {vdd + common_mode})
Vbank g_bank 0 pwl(0 0 1n 0 1.1n {vdd})
Vchannel_driver c_driver 0 {vr_cm}
Vchannel_sampling c_sampling 0 {common_mode}
Vchannel_bank c_bank 0 {vr_p}
Vunit u_top 0 pwl(0 0 1n 0 1.1n {vr_p})
Xdriver c_driver g_driver c_driver 0 sky130_fd_pr__nfet_01v8 w={driver_w} l=0.15 nf=1
Xsampling c_sampling g_sampling c_sampling 0 sky130_fd_pr__nfet_01v8 w={sampling_w} l=0.15 nf=1
Xbank c_bank g_bank c_bank 0 sky130_fd_pr__nfet_01v8 w={bank_w} l=0.15 nf=1
Xunit u_top 0 sky130_fd_pr__cap_mim_m3_1 w={unit_um} l={unit_um}

.tran 1p 3n

.control
set num_threads=1
run
let driver_current = -i(vdriver)
let sampling_current = -i(vsampling)
let bank_current = -i(vbank)
let unit_current = -i(vunit)
meas tran driver_charge integ driver_current from=0.9n to=3n
meas tran sampling_charge integ sampling_current from=0.9n to=3n
meas tran bank_charge integ bank_current from=0.9n to=3n
meas tran unit_charge integ unit_current from=0.9n to=3n
meas tran unit_v find v(u_top) at=3n
let driver_per_um = driver_charge * 1e15 / 8
let sampling_per_um = sampling_charge * 1e15 / 60
let bank_per_um = bank_charge * 1e15 / 0.42
let unit_ff = unit_charge * 1e15 / unit_v
echo "driver_gate_fc_per_um = $&driver_per_um"
echo "sampling_gate_fc_per_um = $&sampling_per_um"
echo "bank_gate_fc_per_um = $&bank_per_um"
echo "mim_unit_ff = $&unit_ff"
.endc

.end

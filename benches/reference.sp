* VR_P reference buffer with its string and loads

* Every copy of reference_buffer has its own supply source, so that each reads
* its own current, and hangs the 44 kohm reference string from VR_P. The
* string is four res_string_ref cells in series through their VR_P and VSS
* ports, taps open, with a 0 V source at the bottom that reads its current.
* Loads are ideal capacitors of the bench. The control block writes its
* waveforms as tables into the run folder, and benches/reference_figures.py
* prints the figures from them. The loop gain needs a break that the
* extracted cell has no port for, so benches/reference_loop.sp measures it on
* the schematic.

* Power the start-up copy alone when startup is 1
* The control block raises it for the last run, so that the other copies sit
* unpowered and quiet while VDD ramps.
.param startup = 0
.param step_a = 10u

* Integrate with Gear's method, as the buffer probe does, because the
* trapezoidal rule stalls on the kit fets' internal source nodes
* Leave out the initial transient solution, which would list every node of
* the four copies in the log.
.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14 noinit


* Copy z: operating point and bare output impedance, 1 A AC into VR_P
Vsupply_z vdd_z 0 dc {vdd * (1 - startup)}
Xbuffer_z vdd_z 0 vr_p_z reference_buffer
Xstring1_z vr_p_z string1_ad_z string1_cm_z string1_z res_string_ref
Xstring2_z string1_z string2_ad_z string2_cm_z string2_z res_string_ref
Xstring3_z string2_z string3_ad_z string3_cm_z string3_z res_string_ref
Xstring4_z string3_z string4_ad_z string4_cm_z string_end_z res_string_ref
Vstring_z string_end_z 0 dc 0
Iprobe_z 0 vr_p_z dc 0 ac 1


* Copies s100 and s500: 10 uA load step into 100 pF and 500 pF at 10 ns
Vsupply_s100 vdd_s100 0 dc {vdd * (1 - startup)}
Xbuffer_s100 vdd_s100 0 vr_p_s100 reference_buffer
Xstring1_s100 vr_p_s100 string1_ad_s100 string1_cm_s100 string1_s100 res_string_ref
Xstring2_s100 string1_s100 string2_ad_s100 string2_cm_s100 string2_s100 res_string_ref
Xstring3_s100 string2_s100 string3_ad_s100 string3_cm_s100 string3_s100 res_string_ref
Xstring4_s100 string3_s100 string4_ad_s100 string4_cm_s100 string_end_s100 res_string_ref
Vstring_s100 string_end_s100 0 dc 0
Cload_s100 vr_p_s100 0 100p
Istep_s100 vr_p_s100 0 dc 0 pwl(0 0 10n 0 10.1n {step_a * (1 - startup)})

Vsupply_s500 vdd_s500 0 dc {vdd * (1 - startup)}
Xbuffer_s500 vdd_s500 0 vr_p_s500 reference_buffer
Xstring1_s500 vr_p_s500 string1_ad_s500 string1_cm_s500 string1_s500 res_string_ref
Xstring2_s500 string1_s500 string2_ad_s500 string2_cm_s500 string2_s500 res_string_ref
Xstring3_s500 string2_s500 string3_ad_s500 string3_cm_s500 string3_s500 res_string_ref
Xstring4_s500 string3_s500 string4_ad_s500 string4_cm_s500 string_end_s500 res_string_ref
Vstring_s500 string_end_s500 0 dc 0
Cload_s500 vr_p_s500 0 500p
Istep_s500 vr_p_s500 0 dc 0 pwl(0 0 10n 0 10.1n {step_a * (1 - startup)})


* Copy r: VDD ramps from 0 to {vdd} in 1 us into the spec's 150 pF decoupling
Vsupply_r vdd_r 0 dc 0 pwl(0 0 1u {vdd * startup})
Xbuffer_r vdd_r 0 vr_p_r reference_buffer
Xstring1_r vr_p_r string1_ad_r string1_cm_r string1_r res_string_ref
Xstring2_r string1_r string2_ad_r string2_cm_r string2_r res_string_ref
Xstring3_r string2_r string3_ad_r string3_cm_r string3_r res_string_ref
Xstring4_r string3_r string4_ad_r string4_cm_r string_end_r res_string_ref
Vstring_r string_end_r 0 dc 0
Cload_r vr_p_r 0 150p


.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Read the operating point of copy z, the buffer's supply without its string
op
let vr_p_v = v(vr_p_z)
let string_ua = i(vstring_z) * 1e6
let supply_ua = -i(vsupply_z) * 1e6 - string_ua
echo "vr_p_v = $&vr_p_v"
echo "supply_ua = $&supply_ua"
wrdata reference_op.txt vr_p_v supply_ua string_ua

* Sweep the bare impedance
ac dec 40 1e3 1e11
let z_ohm = mag(v(vr_p_z))
wrdata reference_ac.txt z_ohm

* Step both loads from the operating point and read 100 ns after the step
tran 10p 110n 0 20p
let step_100pf = v(vr_p_s100)
let step_500pf = v(vr_p_s500)
wrdata reference_step.txt step_100pf step_500pf

* Ramp VDD of copy r from all nodes at 0, the other copies unpowered
* Run twice the 10 us start-up limit, so that the post script sees VR_P
* settle, and keep the time step at 10 ns or less, so that the entry into
* the 1 % band is resolved.
alterparam startup = 1
reset
tran 1n 20u 0 10n uic
let startup_v = v(vr_p_r)
let startup_vdd = v(vdd_r)
wrdata reference_startup.txt startup_v startup_vdd
.endc

.end

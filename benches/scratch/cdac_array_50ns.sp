* Scratch bench: one 50 ns cycle of the extracted cdac_array

* Run from the project root after `signoff extract signoff/frontend.toml cdac_array`:
*   ngspice -b benches/scratch/cdac_array_50ns.sp
* It times the transient that calibrates the CI budget of the later benches. The bottom
* plates follow ideal sources and the top plates sample through ideal switches, so it is
* no sign-off bench.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/extracted/cdac_array.spice
.temp 27

.param vrp=0.55 vrcm={vrp/2} vrad={vrcm + vrp/8} vcm=0.9 vdiff=0.1

* Step one bottom plate from its reset level to its final level
.subckt step out vreset=0 vfinal=0.275 tstep=21n
Vout out 0 pwl(0 {vreset} {tstep} {vreset} {tstep + 50p} {vfinal})
.ends step

* Sample VIP and VIN on the top plates for 20 ns
Vip vip 0 {vcm + vdiff/2}
Vin vin 0 {vcm - vdiff/2}
Vsample sample 0 pwl(0 1.8 19.95n 1.8 20n 0)
Sp vip TP sample 0 ideal_switch
Sn vin TN sample 0 ideal_switch
.model ideal_switch sw vt=0.9 vh=0.1 ron=50 roff=1e12

* Drive every group: BCA steps to VR_CM, B3r to VSS and VR_P, DS steps to VR_AD
XPL_B6 PL_B6 step vreset={vrp} vfinal={vrcm} tstep=20.4n
XNL_B6 NL_B6 step vreset=0 vfinal={vrcm} tstep=20.4n
XPR_B6 PR_B6 step vreset=0 vfinal=0 tstep=20.4n
XNR_B6 NR_B6 step vreset={vrp} vfinal={vrp} tstep=20.4n
XPL_B3r PL_B3r step vreset={vrcm} vfinal=0 tstep=22.9n
XPR_B3r PR_B3r step vreset={vrcm} vfinal=0 tstep=22.9n
XNL_B3r NL_B3r step vreset={vrcm} vfinal={vrp} tstep=22.9n
XNR_B3r NR_B3r step vreset={vrcm} vfinal={vrp} tstep=22.9n
XPL_B5 PL_B5 step vreset={vrp} vfinal={vrcm} tstep=25.4n
XNL_B5 NL_B5 step vreset=0 vfinal={vrcm} tstep=25.4n
XPR_B5 PR_B5 step vreset=0 vfinal=0 tstep=25.4n
XNR_B5 NR_B5 step vreset={vrp} vfinal={vrp} tstep=25.4n
XPL_B4 PL_B4 step vreset={vrp} vfinal={vrcm} tstep=27.9n
XNL_B4 NL_B4 step vreset=0 vfinal={vrcm} tstep=27.9n
XPR_B4 PR_B4 step vreset=0 vfinal=0 tstep=27.9n
XNR_B4 NR_B4 step vreset={vrp} vfinal={vrp} tstep=27.9n
XPL_B2 PL_B2 step vreset={vrp} vfinal={vrcm} tstep=30.4n
XNL_B2 NL_B2 step vreset=0 vfinal={vrad} tstep=37.9n
XPR_B2 PR_B2 step vreset=0 vfinal=0 tstep=30.4n
XNR_B2 NR_B2 step vreset={vrp} vfinal={vrp} tstep=30.4n
XPL_B1 PL_B1 step vreset={vrp} vfinal={vrcm} tstep=32.9n
XNL_B1 NL_B1 step vreset=0 vfinal={vrad} tstep=40.4n
XPR_B1 PR_B1 step vreset=0 vfinal=0 tstep=32.9n
XNR_B1 NR_B1 step vreset={vrp} vfinal={vrp} tstep=32.9n
XPL_B0 PL_B0 step vreset={vrp} vfinal={vrcm} tstep=35.4n
XNL_B0 NL_B0 step vreset=0 vfinal={vrad} tstep=42.9n
XPR_B0 PR_B0 step vreset=0 vfinal=0 tstep=35.4n
XNR_B0 NR_B0 step vreset={vrp} vfinal={vrp} tstep=35.4n

Xdut TP TN 0 PL_B6 PL_B5 PL_B4 PL_B3r PL_B2 PL_B1 PL_B0 PR_B6 PR_B5 PR_B4 PR_B3r PR_B2 PR_B1 PR_B0
+ NL_B6 NL_B5 NL_B4 NL_B3r NL_B2 NL_B1 NL_B0 NR_B6 NR_B5 NR_B4 NR_B3r NR_B2 NR_B1 NR_B0 cdac_array

.control
set num_threads=1
tran 10p 50n
let vdiff = v(TP) - v(TN)
meas tran vdiff_sampled find vdiff at=19.9n
meas tran vdiff_end find vdiff at=49.9n
rusage totaltime traniter tranpoints
quit
.endc
.end

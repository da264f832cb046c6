* Decoupling capacitance per unit area

* Each device has its own gate source with a 1 V AC part, and every other
* terminal sits on VSS, so one AC point gives each capacitance on its own.

* Set the reference taps
.param vr_p = 0.55
.param vr_cm = {vr_p / 2}
.param vr_ad = {vr_cm + vr_p / 8}
.param v_full = 1.8

* Bias nfets, source, drain and body on VSS
Xnfet_vrp  0 g_nfet_vrp  0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1
Xnfet_vrad 0 g_nfet_vrad 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1
Xnfet_vrcm 0 g_nfet_vrcm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1
Xnfet_full 0 g_nfet_full 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 nf=1
Vnfet_vrp  g_nfet_vrp  0 dc {vr_p}  ac 1
Vnfet_vrad g_nfet_vrad 0 dc {vr_ad} ac 1
Vnfet_vrcm g_nfet_vrcm 0 dc {vr_cm} ac 1
Vnfet_full g_nfet_full 0 dc {v_full} ac 1

* Bias pfets in accumulation, source, drain and n-well on VSS
Xpfet_vrp  0 g_pfet_vrp  0 0 sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1
Xpfet_vrad 0 g_pfet_vrad 0 0 sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1
Xpfet_vrcm 0 g_pfet_vrcm 0 0 sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1
Xpfet_full 0 g_pfet_full 0 0 sky130_fd_pr__pfet_01v8 w=5 l=5 nf=1
Vpfet_vrp  g_pfet_vrp  0 dc {vr_p}  ac 1
Vpfet_vrad g_pfet_vrad 0 dc {vr_ad} ac 1
Vpfet_vrcm g_pfet_vrcm 0 dc {vr_cm} ac 1
Vpfet_full g_pfet_full 0 dc {v_full} ac 1

* Bias MIM capacitors, 20 um square
Xmim1 t_mim1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Xmim2 t_mim2 0 sky130_fd_pr__cap_mim_m3_2 w=20 l=20
Vmim1 t_mim1 0 dc {vr_p} ac 1
Vmim2 t_mim2 0 dc {vr_p} ac 1

.control
set num_threads=1

* Run one AC point
ac lin 1 1meg 1meg

* Convert each gate current to fF per um2 of drawn area
* Clear the result before each device, because a failed let keeps the value
* of the device before it and would print that instead of an error.
let frequency = 1e6
let mos_area = 5 * 5
let mim_area = 20 * 20
foreach device nfet_vrp nfet_vrad nfet_vrcm nfet_full pfet_vrp pfet_vrad pfet_vrcm pfet_full
  unlet density
  let density = -imag(v{$device}#branch) / (2 * pi * frequency) * 1e15 / mos_area
  if density > 0
    echo "{$device}_ff_um2 = $&density"
  else
    echo "error: no capacitance measured for $device"
    quit 1
  end
end
foreach device mim1 mim2
  unlet density
  let density = -imag(v{$device}#branch) / (2 * pi * frequency) * 1e15 / mim_area
  if density > 0
    echo "{$device}_ff_um2 = $&density"
  else
    echo "error: no capacitance measured for $device"
    quit 1
  end
end

quit 0
.endc

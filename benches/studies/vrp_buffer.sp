* VR_P buffer candidates

* Every candidate has the ports VDD VSS VR_P VG, then its bias ports. VG is
* the follower's gate, which the probe drives from an ideal source. IREF takes
* a reference current from VDD. Each candidate breaks its loop between
* loop_out (the follower's drain) and loop_in (the gates it drives) with a
* 0 V source and a 0 A source, whose AC parts loop_v and loop_i let the probe
* inject voltage or current there (Middlebrook's method). Both are ideal and
* carry no DC.

* Diffusion of a fet with nf fingers of w / nf each and 0.29 um contacted
* diffusion, drain stripes shared between fingers
.func drain_area(w, nf) {ceil(nf / 2) * 0.29 * w / nf}
.func source_area(w, nf) {(floor(nf / 2) + 1) * 0.29 * w / nf}
.func drain_perimeter(w, nf) {ceil(nf / 2) * 2 * (w / nf + 0.29)}
.func source_perimeter(w, nf) {(floor(nf / 2) + 1) * 2 * (w / nf + 0.29)}


* Plan's probe follower

* An ideal 100 uA source feeds the follower's drain, as in the plan's probe.
.subckt probe_follower VDD VSS VR_P VG loop_v=0 loop_i=0
Ifollower VDD loop_out dc 100u
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1
+ ad={drain_area(20, 1)} as={source_area(20, 1)} pd={drain_perimeter(20, 1)} ps={source_perimeter(20, 1)}
Xshunt VR_P loop_in VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1
+ ad={drain_area(6, 1)} as={source_area(6, 1)} pd={drain_perimeter(6, 1)} ps={source_perimeter(6, 1)}

* Break the loop at the shunt's gate
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends probe_follower


* Flipped follower with a class-AB push and a fixed sink

* The follower's drain drives a pfet push from VDD to VR_P, so the push
* sources as much as the drain swing asks for. A mirrored nfet sink carries
* the rest of the follower's and the push's current. With 5 uA into IREF the
* source carries about 70 uA, the sink about 95 uA and the push the string's
* current plus the sink's less the source's. From VDD the buffer draws the
* sink's current and the two 5 uA bias branches, apart from the string.
.subckt fvf_ab VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}

* Feed the follower's drain, 14 fingers of the pfet bias
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=14
+ ad={drain_area(28, 14)} as={source_area(28, 14)} pd={drain_perimeter(28, 14)} ps={source_perimeter(28, 14)}

* Follow VG down to VR_P
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4
+ ad={drain_area(40, 4)} as={source_area(40, 4)} pd={drain_perimeter(40, 4)} ps={source_perimeter(40, 4)}

* Push from VDD, gate on the follower's drain
Xpush VR_P loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8
+ ad={drain_area(32, 8)} as={source_area(32, 8)} pd={drain_perimeter(32, 8)} ps={source_perimeter(32, 8)}

* Sink to VSS, 19 fingers of the reference
Xsink VR_P IREF VSS VSS sky130_fd_pr__nfet_01v8 w=38 l=0.5 nf=19
+ ad={drain_area(38, 19)} as={source_area(38, 19)} pd={drain_perimeter(38, 19)} ps={source_perimeter(38, 19)}

* Break the loop at the push's gate
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_ab


* Flipped follower with a push and a capacitively coupled sink

* As fvf_ab, but the sink's gate follows the follower's drain through a
* cap_mim_m3_1, so the sink adds its transconductance to the push's above
* a few MHz. A long nfet with its gate on VDD holds the sink's gate at the
* reference's level at DC. Its off-state leakage alone cannot, because
* ngspice's gmin across the junctions then pulls the gate down and starves
* the sink.
.subckt fvf_qfg VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}

* Feed the follower's drain, 22 fingers of the pfet bias
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 nf=22
+ ad={drain_area(44, 22)} as={source_area(44, 22)} pd={drain_perimeter(44, 22)} ps={source_perimeter(44, 22)}

* Follow VG down to VR_P
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4
+ ad={drain_area(40, 4)} as={source_area(40, 4)} pd={drain_perimeter(40, 4)} ps={source_perimeter(40, 4)}

* Push from VDD, gate on the follower's drain
Xpush VR_P loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4
+ ad={drain_area(16, 4)} as={source_area(16, 4)} pd={drain_perimeter(16, 4)} ps={source_perimeter(16, 4)}

* Couple the sink's gate to the follower's drain, 14 um square
Xcoupling loop_in sink_gate sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* Hold the sink's gate at the reference's level at DC, 120 to 300 kohm
* The narrowest width at this length fails the kit's parameter check at
* ss_hot, so the hold is 0.5 um wide.
Xhold sink_gate VDD IREF VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1
+ ad={drain_area(0.5, 1)} as={source_area(0.5, 1)} pd={drain_perimeter(0.5, 1)} ps={source_perimeter(0.5, 1)}

* Sink to VSS, 16 fingers of the reference
Xsink VR_P sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=16
+ ad={drain_area(32, 16)} as={source_area(32, 16)} pd={drain_perimeter(32, 16)} ps={source_perimeter(32, 16)}

* Break the loop at the push's gate and the coupling capacitor
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_qfg


* Flipped follower with a class-AB push, scaled into the current row

* As fvf_ab, with the sink raised to 28 fingers of the reference (about
* 160 uA), which is the buffer's whole draw from VDD apart from its bias.
* The follower and the push share that current. The follower is halved in
* fingers and the push is 2 fingers of minimum length, so that the drain
* node carries less capacitance per transconductance.
* A pfet capacitor holds the pfet bias. Without it the source's gate-drain
* overlap couples the drain node into the bias, and the 18:1 copy returns
* that as a drain current. That adds about 13 fF to the drain node at
* 100 MHz and raises the fitted inductance by about 40%.
.subckt fvf_ab_wide VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}

* Hold the pfet bias, 10 um square
Xbias_decoupling VDD bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1
+ ad={drain_area(10, 1)} as={source_area(10, 1)} pd={drain_perimeter(10, 1)} ps={source_perimeter(10, 1)}

* Feed the follower's drain, 18 fingers of the pfet bias
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=18
+ ad={drain_area(36, 18)} as={source_area(36, 18)} pd={drain_perimeter(36, 18)} ps={source_perimeter(36, 18)}

* Follow VG down to VR_P
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2
+ ad={drain_area(30, 2)} as={source_area(30, 2)} pd={drain_perimeter(30, 2)} ps={source_perimeter(30, 2)}

* Push from VDD, gate on the follower's drain
Xpush VR_P loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2
+ ad={drain_area(24, 2)} as={source_area(24, 2)} pd={drain_perimeter(24, 2)} ps={source_perimeter(24, 2)}

* Sink to VSS, 28 fingers of the reference
Xsink VR_P IREF VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28
+ ad={drain_area(56, 28)} as={source_area(56, 28)} pd={drain_perimeter(56, 28)} ps={source_perimeter(56, 28)}

* Break the loop at the push's gate
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_ab_wide


* Flipped follower with an nfet mirror push

* The follower's drain drives only a small pfet driver. Its current flows
* into an nfet diode from push_gate to VR_P, and a 12:1 nfet copy of that
* diode pushes from VDD into VR_P. The drain node therefore carries the
* driver's small gate, while the push gets the mirror's current gain, so
* the push's transconductance per drain-node capacitance is about six
* times fvf_ab's. The sink is fvf_ab_wide's, so the buffer again draws the
* sink's current and its bias from VDD. The 0.25 um source copies the 1 um
* bias pfet 14 times, but at its own drain voltage it carries 30 to 55 uA
* over the corners, and the push takes the rest of the sink's current.
.subckt fvf_mirror VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}

* Hold the pfet bias, 10 um square
Xbias_decoupling VDD bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1
+ ad={drain_area(10, 1)} as={source_area(10, 1)} pd={drain_perimeter(10, 1)} ps={source_perimeter(10, 1)}

* Feed the follower's drain, 4 fingers
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.25 nf=4
+ ad={drain_area(14, 4)} as={source_area(14, 4)} pd={drain_perimeter(14, 4)} ps={source_perimeter(14, 4)}

* Follow VG down to VR_P
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2
+ ad={drain_area(20, 2)} as={source_area(20, 2)} pd={drain_perimeter(20, 2)} ps={source_perimeter(20, 2)}

* Drive the mirror from the follower's drain
Xdriver push_gate loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad={drain_area(6, 2)} as={source_area(6, 2)} pd={drain_perimeter(6, 2)} ps={source_perimeter(6, 2)}

* Mirror the driver's current into the push, 1 to 12
Xdiode push_gate push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}
Xpush VDD push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=12 l=0.2 nf=12
+ ad={drain_area(12, 12)} as={source_area(12, 12)} pd={drain_perimeter(12, 12)} ps={source_perimeter(12, 12)}

* Sink to VSS, 28 fingers of the reference
Xsink VR_P IREF VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28
+ ad={drain_area(56, 28)} as={source_area(56, 28)} pd={drain_perimeter(56, 28)} ps={source_perimeter(56, 28)}

* Break the loop at the driver's gate
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_mirror


* Flipped follower with an nfet mirror push and a driven sink

* As fvf_mirror, with part of the sink driven from the follower's drain as
* well. A second small pfet driver feeds an nfet diode, whose 1:1 copy takes
* current away from the sink's own diode, and a fixed copy of the pfet bias
* feeds that diode. When VR_P falls, the drain falls, the copy takes more,
* and the 8:1 driven sink conducts less while the push conducts more. The
* fixed sink keeps 16 fingers of the reference.
* The driven sink's current is the feed less the copy, so it moves with the
* corners: about 11 uA at tt, 39 uA at ss_hot, and none at ff_cold, where
* the copy takes the whole feed.
.subckt fvf_mirror_ab VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}

* Hold the pfet bias, 10 um square
Xbias_decoupling VDD bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1
+ ad={drain_area(10, 1)} as={source_area(10, 1)} pd={drain_perimeter(10, 1)} ps={source_perimeter(10, 1)}

* Feed the follower's drain, 4 fingers
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.25 nf=4
+ ad={drain_area(14, 4)} as={source_area(14, 4)} pd={drain_perimeter(14, 4)} ps={source_perimeter(14, 4)}

* Follow VG down to VR_P
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=2
+ ad={drain_area(20, 2)} as={source_area(20, 2)} pd={drain_perimeter(20, 2)} ps={source_perimeter(20, 2)}

* Drive the push mirror from the follower's drain
Xdriver push_gate loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad={drain_area(6, 2)} as={source_area(6, 2)} pd={drain_perimeter(6, 2)} ps={source_perimeter(6, 2)}

* Mirror the driver's current into the push, 1 to 12
Xdiode push_gate push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}
Xpush VDD push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=12 l=0.2 nf=12
+ ad={drain_area(12, 12)} as={source_area(12, 12)} pd={drain_perimeter(12, 12)} ps={source_perimeter(12, 12)}

* Drive the turn-around from the follower's drain
Xsink_driver turn loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2
+ ad={drain_area(4, 2)} as={source_area(4, 2)} pd={drain_perimeter(4, 2)} ps={source_perimeter(4, 2)}
Xturn turn turn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}
Xturn_copy sink_gate turn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}

* Feed the driven sink's diode, 3 fingers of the pfet bias
Xsink_feed sink_gate bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 nf=3
+ ad={drain_area(3, 3)} as={source_area(3, 3)} pd={drain_perimeter(3, 3)} ps={source_perimeter(3, 3)}

* Mirror what is left into the driven sink, 1 to 8
Xsink_diode sink_gate sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}
Xdriven_sink VR_P sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=8
+ ad={drain_area(8, 8)} as={source_area(8, 8)} pd={drain_perimeter(8, 8)} ps={source_perimeter(8, 8)}

* Sink to VSS, 16 fingers of the reference
Xsink VR_P IREF VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16
+ ad={drain_area(32, 16)} as={source_area(32, 16)} pd={drain_perimeter(32, 16)} ps={source_perimeter(32, 16)}

* Break the loop at both drivers' gates
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_mirror_ab


* Flipped follower with an nfet mirror push and a cascoded follower

* As fvf_mirror, with an nfet cascode between the follower and its drain
* node, so that the node sees the cascode's small drain instead of the
* follower's. A 1 um by 1.5 um diode carrying 5 uA into VR_P sets the
* cascode's gate one threshold and a little above VR_P. The follower is
* 30 um and the mirror 1 to 10.
.subckt fvf_mirror_cascode VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}

* Hold the pfet bias, 10 um square
Xbias_decoupling VDD bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1
+ ad={drain_area(10, 1)} as={source_area(10, 1)} pd={drain_perimeter(10, 1)} ps={source_perimeter(10, 1)}

* Feed the follower's drain, 4 fingers
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.25 nf=4
+ ad={drain_area(14, 4)} as={source_area(14, 4)} pd={drain_perimeter(14, 4)} ps={source_perimeter(14, 4)}

* Follow VG down to VR_P through the cascode
Xfollower follower_drain VG VR_P VSS sky130_fd_pr__nfet_01v8 w=30 l=0.25 nf=2
+ ad={drain_area(30, 2)} as={source_area(30, 2)} pd={drain_perimeter(30, 2)} ps={source_perimeter(30, 2)}
Xcascode loop_out cascode_gate follower_drain VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad={drain_area(10, 2)} as={source_area(10, 2)} pd={drain_perimeter(10, 2)} ps={source_perimeter(10, 2)}

* Bias the cascode's gate from VR_P
Xcascode_feed cascode_gate bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}
Xcascode_bias cascode_gate cascode_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=1 l=1.5 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}

* Drive the mirror from the cascode's drain
Xdriver push_gate loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2
+ ad={drain_area(6, 2)} as={source_area(6, 2)} pd={drain_perimeter(6, 2)} ps={source_perimeter(6, 2)}

* Mirror the driver's current into the push, 1 to 10
Xdiode push_gate push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.2 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}
Xpush VDD push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=10 l=0.2 nf=10
+ ad={drain_area(10, 10)} as={source_area(10, 10)} pd={drain_perimeter(10, 10)} ps={source_perimeter(10, 10)}

* Sink to VSS, 28 fingers of the reference
Xsink VR_P IREF VSS VSS sky130_fd_pr__nfet_01v8 w=56 l=0.5 nf=28
+ ad={drain_area(56, 28)} as={source_area(56, 28)} pd={drain_perimeter(56, 28)} ps={source_perimeter(56, 28)}

* Break the loop at the driver's gate
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_mirror_cascode


* Flipped follower with an nfet mirror push, twice the current

* fvf_mirror with every branch but the bias twice as wide, so that it
* draws about 330 uA from VDD apart from the string, outside the front end's
* current row. It shows what a lower inductance costs in current.
.subckt fvf_mirror_double VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}

* Hold the pfet bias, 10 um square
Xbias_decoupling VDD bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1
+ ad={drain_area(10, 1)} as={source_area(10, 1)} pd={drain_perimeter(10, 1)} ps={source_perimeter(10, 1)}

* Feed the follower's drain, 8 fingers
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.25 nf=8
+ ad={drain_area(28, 8)} as={source_area(28, 8)} pd={drain_perimeter(28, 8)} ps={source_perimeter(28, 8)}

* Follow VG down to VR_P
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=40 l=0.25 nf=4
+ ad={drain_area(40, 4)} as={source_area(40, 4)} pd={drain_perimeter(40, 4)} ps={source_perimeter(40, 4)}

* Drive the mirror from the follower's drain
Xdriver push_gate loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4
+ ad={drain_area(12, 4)} as={source_area(12, 4)} pd={drain_perimeter(12, 4)} ps={source_perimeter(12, 4)}

* Mirror the driver's current into the push, 1 to 12
Xdiode push_gate push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=2 l=0.2 nf=2
+ ad={drain_area(2, 2)} as={source_area(2, 2)} pd={drain_perimeter(2, 2)} ps={source_perimeter(2, 2)}
Xpush VDD push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=24
+ ad={drain_area(24, 24)} as={source_area(24, 24)} pd={drain_perimeter(24, 24)} ps={source_perimeter(24, 24)}

* Sink to VSS, 56 fingers of the reference
Xsink VR_P IREF VSS VSS sky130_fd_pr__nfet_01v8 w=112 l=0.5 nf=56
+ ad={drain_area(112, 56)} as={source_area(112, 56)} pd={drain_perimeter(112, 56)} ps={source_perimeter(112, 56)}

* Break the loop at the driver's gate
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_mirror_double


* Flipped follower with an nfet mirror push, three times the current

* fvf_mirror with every branch but the bias three times as wide, so that it
* draws about 490 uA from VDD apart from the string, outside the front end's
* current row. It shows what a lower inductance costs in current.
.subckt fvf_mirror_triple VDD VSS VR_P VG IREF loop_v=0 loop_i=0

* Mirror the reference into the sink and into the pfet bias
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xcopy bias_p IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1
+ ad={drain_area(2, 1)} as={source_area(2, 1)} pd={drain_perimeter(2, 1)} ps={source_perimeter(2, 1)}
Xbias_p bias_p bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad={drain_area(1, 1)} as={source_area(1, 1)} pd={drain_perimeter(1, 1)} ps={source_perimeter(1, 1)}

* Hold the pfet bias, 10 um square
Xbias_decoupling VDD bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1
+ ad={drain_area(10, 1)} as={source_area(10, 1)} pd={drain_perimeter(10, 1)} ps={source_perimeter(10, 1)}

* Feed the follower's drain, 12 fingers
Xsource loop_out bias_p VDD VDD sky130_fd_pr__pfet_01v8 w=42 l=0.25 nf=12
+ ad={drain_area(42, 12)} as={source_area(42, 12)} pd={drain_perimeter(42, 12)} ps={source_perimeter(42, 12)}

* Follow VG down to VR_P
Xfollower loop_out VG VR_P VSS sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=6
+ ad={drain_area(60, 6)} as={source_area(60, 6)} pd={drain_perimeter(60, 6)} ps={source_perimeter(60, 6)}

* Drive the mirror from the follower's drain
Xdriver push_gate loop_in VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=6
+ ad={drain_area(18, 6)} as={source_area(18, 6)} pd={drain_perimeter(18, 6)} ps={source_perimeter(18, 6)}

* Mirror the driver's current into the push, 1 to 12
Xdiode push_gate push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=3 l=0.2 nf=3
+ ad={drain_area(3, 3)} as={source_area(3, 3)} pd={drain_perimeter(3, 3)} ps={source_perimeter(3, 3)}
Xpush VDD push_gate VR_P VSS sky130_fd_pr__nfet_01v8 w=36 l=0.2 nf=36
+ ad={drain_area(36, 36)} as={source_area(36, 36)} pd={drain_perimeter(36, 36)} ps={source_perimeter(36, 36)}

* Sink to VSS, 84 fingers of the reference
Xsink VR_P IREF VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=0.5 nf=84
+ ad={drain_area(168, 84)} as={source_area(168, 84)} pd={drain_perimeter(168, 84)} ps={source_perimeter(168, 84)}

* Break the loop at the driver's gate
Vloop loop_out loop_in dc 0 ac {loop_v}
Iloop VSS loop_in dc 0 ac {loop_i}
.ends fvf_mirror_triple

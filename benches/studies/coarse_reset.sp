* Coarse reset reference

* The coarse reference resets the VR_P-side plates during sampling, so that
* the fine VR_P only takes the handover charge. The follower sources the
* reset charge and its sink carries the bias current. The follower has 4
* units of 20/0.5 and the sink 8 units of 2/2, so the follower runs at 8
* times the current fed into BIAS_N. Feed BIAS_N with I / 8 for a bias of I.
.subckt coarse_reference VDD VSS VR_PC GATE BIAS_N

* Follower, 80/0.5 in all
Xfollower1 VDD GATE VR_PC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
Xfollower2 VDD GATE VR_PC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
Xfollower3 VDD GATE VR_PC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5
Xfollower4 VDD GATE VR_PC VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5

* Sink, 8 units
Xsink1 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink2 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink3 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink4 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink5 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink6 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink7 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
Xsink8 VR_PC BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2

* Sink mirror reference, one unit
Xmirror BIAS_N BIAS_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2
.ends coarse_reference

* Replica gate bias of the follower. One diode-connected 10/0.5 device runs
* at the follower's current density when GATE is fed with I / 8, and its
* source sits on the fine VR_P, so VR_PC follows VR_P over the corners. The
* replica current flows into VR_P, which the fine buffer sinks.
.subckt coarse_replica VSS GATE VR_P

* Replica device
Xreplica GATE GATE VR_P VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5

* Hold the gate against the follower's kick at reset
Xgate_decoupling GATE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends coarse_replica

* Case: nfet_01v8 whose threshold term calls a function that the reader does not know
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_mm_vth0_sky130_fd_pr__nfet_01v8*MC_MM_SWITCH*AGAUSS(0,1.0,1)/cbrt(l*w*mult)}
Msky130_fd_pr__nfet_01v8  d g s b case_model l = {l} w = {w} nf = {nf}
+ delvto = {swx_vth}
.model case_model.1 nmos
+ level = 54 vth0 = 0.5
.ends sky130_fd_pr__nfet_01v8

* Case: matching constants with none for nfet_01v8
.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 4.0e-03 ;  LowVt only

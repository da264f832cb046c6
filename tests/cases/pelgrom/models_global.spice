* Case: matching constants of a kit whose nfet_01v8 varies its threshold alone
.param
+ sw_mm_tox_lv = {3.0e-03*sw_tox_lv_nom} ;  not read
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 4.0e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 6.0e-03 ;  Pmos VT, with no pfet in the model file

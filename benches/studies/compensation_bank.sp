* VR_P compensation bank cells

* Each cell is built from the array's MIM unit and nfet_01v8 switches with
* their bodies on VSS. No node of either cell leaves the range from VSS to
* VR_P, so no switch needs a pfet. The probe drives the gate ports.
* A cap_mim_m3_1 has its top plate on c0 and its bottom plate on c1.

* Diffusion of a one-finger switch with 0.29 um contacted diffusion
.param bank_diffusion_um=0.29


* Sink cell

* One unit from TOP to VSS. RESET ties TOP to VSS during sampling and until
* the cell is selected. SELECT joins TOP to VR_P when the cell closes, so the
* cell takes C VR_P from VR_P.
.subckt bank_sink VR_P VSS RESET SELECT unit_size_um=3 switch_w_um=0.42 switch_l_um=0.15

* Unit, bottom plate on VSS
Xunit top VSS sky130_fd_pr__cap_mim_m3_1 w={unit_size_um} l={unit_size_um}

* Discharge the unit
Xreset top RESET VSS VSS sky130_fd_pr__nfet_01v8 w={switch_w_um} l={switch_l_um} nf=1
+ ad={bank_diffusion_um * switch_w_um} as={bank_diffusion_um * switch_w_um}
+ pd={2 * (switch_w_um + bank_diffusion_um)} ps={2 * (switch_w_um + bank_diffusion_um)}

* Join the unit to VR_P
Xselect VR_P SELECT top VSS sky130_fd_pr__nfet_01v8 w={switch_w_um} l={switch_l_um} nf=1
+ ad={bank_diffusion_um * switch_w_um} as={bank_diffusion_um * switch_w_um}
+ pd={2 * (switch_w_um + bank_diffusion_um)} ps={2 * (switch_w_um + bank_diffusion_um)}
.ends bank_sink


* Source cell

* Two units. The lower unit's bottom plate sits on VSS and the upper unit's
* top plate on VR_P for good. CHARGE drives S1, which ties the lower unit's top
* to VR_P, and S2, which ties the upper unit's bottom to VSS, so that both
* units charge in parallel to VR_P. STACK drives S3, which joins the lower
* unit's top to the upper unit's bottom when the cell closes. The units then
* sit in series between VSS and VR_P, the joined node settles at VR_P / 2, and
* the upper unit gives C VR_P / 2 to VR_P. This keeps the upper unit's top on
* VR_P instead of lifting a free top plate to 2 VR_P, with the same charge.
.subckt bank_source VR_P VSS CHARGE STACK unit_size_um=3 switch_w_um=0.42 switch_l_um=0.15

* Units, lower one on VSS and upper one from VR_P
Xlower lower_top VSS sky130_fd_pr__cap_mim_m3_1 w={unit_size_um} l={unit_size_um}
Xupper VR_P upper_bottom sky130_fd_pr__cap_mim_m3_1 w={unit_size_um} l={unit_size_um}

* Charge the lower unit from VR_P (S1)
Xcharge_top VR_P CHARGE lower_top VSS sky130_fd_pr__nfet_01v8 w={switch_w_um} l={switch_l_um} nf=1
+ ad={bank_diffusion_um * switch_w_um} as={bank_diffusion_um * switch_w_um}
+ pd={2 * (switch_w_um + bank_diffusion_um)} ps={2 * (switch_w_um + bank_diffusion_um)}

* Charge the upper unit to VSS (S2)
Xcharge_bottom upper_bottom CHARGE VSS VSS sky130_fd_pr__nfet_01v8 w={switch_w_um} l={switch_l_um} nf=1
+ ad={bank_diffusion_um * switch_w_um} as={bank_diffusion_um * switch_w_um}
+ pd={2 * (switch_w_um + bank_diffusion_um)} ps={2 * (switch_w_um + bank_diffusion_um)}

* Stack the units (S3)
Xstack lower_top STACK upper_bottom VSS sky130_fd_pr__nfet_01v8 w={switch_w_um} l={switch_l_um} nf=1
+ ad={bank_diffusion_um * switch_w_um} as={bank_diffusion_um * switch_w_um}
+ pd={2 * (switch_w_um + bank_diffusion_um)} ps={2 * (switch_w_um + bank_diffusion_um)}
.ends bank_source

* VR_P reference buffer loop gain into its loads

* Each pair of copies breaks the loop of reference_buffer_loop between the
* follower's drain loop_out and the driver's gate loop_in, one with a 0 V
* source Vloop (voltage injection) and one with a 0 A source Iloop (current
* injection), into the same load. The netlist writer copies the schematic as
* reference_buffer_loop, because the extracted cell has no loop break, so this
* bench reads the schematic at every corner. Each copy hangs the 44 kohm
* reference string from VR_P, four res_string_ref cells as in the reference
* bench, and benches/reference_figures.py --loop prints the phase margins.
.include $ROOT/build/netlists/reference_buffer_loop.spice

* Integrate and solve as the reference bench does
.options method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14 noinit


* Copies v and i into 100, 150, 200, 300 and 500 pF
Vsupply_v100 vdd_v100 0 dc {vdd}
Xbuffer_v100 vdd_v100 0 vr_p_v100 reference_buffer_loop loop_v=1
Xstring1_v100 vr_p_v100 string1_ad_v100 string1_cm_v100 string1_v100 res_string_ref
Xstring2_v100 string1_v100 string2_ad_v100 string2_cm_v100 string2_v100 res_string_ref
Xstring3_v100 string2_v100 string3_ad_v100 string3_cm_v100 string3_v100 res_string_ref
Xstring4_v100 string3_v100 string4_ad_v100 string4_cm_v100 string_end_v100 res_string_ref
Vstring_v100 string_end_v100 0 dc 0
Cload_v100 vr_p_v100 0 100p

Vsupply_i100 vdd_i100 0 dc {vdd}
Xbuffer_i100 vdd_i100 0 vr_p_i100 reference_buffer_loop loop_i=1
Xstring1_i100 vr_p_i100 string1_ad_i100 string1_cm_i100 string1_i100 res_string_ref
Xstring2_i100 string1_i100 string2_ad_i100 string2_cm_i100 string2_i100 res_string_ref
Xstring3_i100 string2_i100 string3_ad_i100 string3_cm_i100 string3_i100 res_string_ref
Xstring4_i100 string3_i100 string4_ad_i100 string4_cm_i100 string_end_i100 res_string_ref
Vstring_i100 string_end_i100 0 dc 0
Cload_i100 vr_p_i100 0 100p

Vsupply_v150 vdd_v150 0 dc {vdd}
Xbuffer_v150 vdd_v150 0 vr_p_v150 reference_buffer_loop loop_v=1
Xstring1_v150 vr_p_v150 string1_ad_v150 string1_cm_v150 string1_v150 res_string_ref
Xstring2_v150 string1_v150 string2_ad_v150 string2_cm_v150 string2_v150 res_string_ref
Xstring3_v150 string2_v150 string3_ad_v150 string3_cm_v150 string3_v150 res_string_ref
Xstring4_v150 string3_v150 string4_ad_v150 string4_cm_v150 string_end_v150 res_string_ref
Vstring_v150 string_end_v150 0 dc 0
Cload_v150 vr_p_v150 0 150p

Vsupply_i150 vdd_i150 0 dc {vdd}
Xbuffer_i150 vdd_i150 0 vr_p_i150 reference_buffer_loop loop_i=1
Xstring1_i150 vr_p_i150 string1_ad_i150 string1_cm_i150 string1_i150 res_string_ref
Xstring2_i150 string1_i150 string2_ad_i150 string2_cm_i150 string2_i150 res_string_ref
Xstring3_i150 string2_i150 string3_ad_i150 string3_cm_i150 string3_i150 res_string_ref
Xstring4_i150 string3_i150 string4_ad_i150 string4_cm_i150 string_end_i150 res_string_ref
Vstring_i150 string_end_i150 0 dc 0
Cload_i150 vr_p_i150 0 150p

Vsupply_v200 vdd_v200 0 dc {vdd}
Xbuffer_v200 vdd_v200 0 vr_p_v200 reference_buffer_loop loop_v=1
Xstring1_v200 vr_p_v200 string1_ad_v200 string1_cm_v200 string1_v200 res_string_ref
Xstring2_v200 string1_v200 string2_ad_v200 string2_cm_v200 string2_v200 res_string_ref
Xstring3_v200 string2_v200 string3_ad_v200 string3_cm_v200 string3_v200 res_string_ref
Xstring4_v200 string3_v200 string4_ad_v200 string4_cm_v200 string_end_v200 res_string_ref
Vstring_v200 string_end_v200 0 dc 0
Cload_v200 vr_p_v200 0 200p

Vsupply_i200 vdd_i200 0 dc {vdd}
Xbuffer_i200 vdd_i200 0 vr_p_i200 reference_buffer_loop loop_i=1
Xstring1_i200 vr_p_i200 string1_ad_i200 string1_cm_i200 string1_i200 res_string_ref
Xstring2_i200 string1_i200 string2_ad_i200 string2_cm_i200 string2_i200 res_string_ref
Xstring3_i200 string2_i200 string3_ad_i200 string3_cm_i200 string3_i200 res_string_ref
Xstring4_i200 string3_i200 string4_ad_i200 string4_cm_i200 string_end_i200 res_string_ref
Vstring_i200 string_end_i200 0 dc 0
Cload_i200 vr_p_i200 0 200p

Vsupply_v300 vdd_v300 0 dc {vdd}
Xbuffer_v300 vdd_v300 0 vr_p_v300 reference_buffer_loop loop_v=1
Xstring1_v300 vr_p_v300 string1_ad_v300 string1_cm_v300 string1_v300 res_string_ref
Xstring2_v300 string1_v300 string2_ad_v300 string2_cm_v300 string2_v300 res_string_ref
Xstring3_v300 string2_v300 string3_ad_v300 string3_cm_v300 string3_v300 res_string_ref
Xstring4_v300 string3_v300 string4_ad_v300 string4_cm_v300 string_end_v300 res_string_ref
Vstring_v300 string_end_v300 0 dc 0
Cload_v300 vr_p_v300 0 300p

Vsupply_i300 vdd_i300 0 dc {vdd}
Xbuffer_i300 vdd_i300 0 vr_p_i300 reference_buffer_loop loop_i=1
Xstring1_i300 vr_p_i300 string1_ad_i300 string1_cm_i300 string1_i300 res_string_ref
Xstring2_i300 string1_i300 string2_ad_i300 string2_cm_i300 string2_i300 res_string_ref
Xstring3_i300 string2_i300 string3_ad_i300 string3_cm_i300 string3_i300 res_string_ref
Xstring4_i300 string3_i300 string4_ad_i300 string4_cm_i300 string_end_i300 res_string_ref
Vstring_i300 string_end_i300 0 dc 0
Cload_i300 vr_p_i300 0 300p

Vsupply_v500 vdd_v500 0 dc {vdd}
Xbuffer_v500 vdd_v500 0 vr_p_v500 reference_buffer_loop loop_v=1
Xstring1_v500 vr_p_v500 string1_ad_v500 string1_cm_v500 string1_v500 res_string_ref
Xstring2_v500 string1_v500 string2_ad_v500 string2_cm_v500 string2_v500 res_string_ref
Xstring3_v500 string2_v500 string3_ad_v500 string3_cm_v500 string3_v500 res_string_ref
Xstring4_v500 string3_v500 string4_ad_v500 string4_cm_v500 string_end_v500 res_string_ref
Vstring_v500 string_end_v500 0 dc 0
Cload_v500 vr_p_v500 0 500p

Vsupply_i500 vdd_i500 0 dc {vdd}
Xbuffer_i500 vdd_i500 0 vr_p_i500 reference_buffer_loop loop_i=1
Xstring1_i500 vr_p_i500 string1_ad_i500 string1_cm_i500 string1_i500 res_string_ref
Xstring2_i500 string1_i500 string2_ad_i500 string2_cm_i500 string2_i500 res_string_ref
Xstring3_i500 string2_i500 string3_ad_i500 string3_cm_i500 string3_i500 res_string_ref
Xstring4_i500 string3_i500 string4_ad_i500 string4_cm_i500 string_end_i500 res_string_ref
Vstring_i500 string_end_i500 0 dc 0
Cload_i500 vr_p_i500 0 500p



.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Sweep the loop gains
* Combine T = (Tv Ti - 1) / (Tv + Ti + 2), written as in the buffer probe's
* small-signal deck: a and b are the break's two ends under voltage injection
* and i is the driver's share of the injected current.
op
ac dec 40 1e3 1e11
let loop100 = (v(xbuffer_v100.loop_out) * i(v.xbuffer_i100.vloop) - v(xbuffer_v100.loop_in) * (1 + i(v.xbuffer_i100.vloop))) / (v(xbuffer_v100.loop_in) * (2 + i(v.xbuffer_i100.vloop)) - v(xbuffer_v100.loop_out) * (1 + i(v.xbuffer_i100.vloop)))
let loop150 = (v(xbuffer_v150.loop_out) * i(v.xbuffer_i150.vloop) - v(xbuffer_v150.loop_in) * (1 + i(v.xbuffer_i150.vloop))) / (v(xbuffer_v150.loop_in) * (2 + i(v.xbuffer_i150.vloop)) - v(xbuffer_v150.loop_out) * (1 + i(v.xbuffer_i150.vloop)))
let loop200 = (v(xbuffer_v200.loop_out) * i(v.xbuffer_i200.vloop) - v(xbuffer_v200.loop_in) * (1 + i(v.xbuffer_i200.vloop))) / (v(xbuffer_v200.loop_in) * (2 + i(v.xbuffer_i200.vloop)) - v(xbuffer_v200.loop_out) * (1 + i(v.xbuffer_i200.vloop)))
let loop300 = (v(xbuffer_v300.loop_out) * i(v.xbuffer_i300.vloop) - v(xbuffer_v300.loop_in) * (1 + i(v.xbuffer_i300.vloop))) / (v(xbuffer_v300.loop_in) * (2 + i(v.xbuffer_i300.vloop)) - v(xbuffer_v300.loop_out) * (1 + i(v.xbuffer_i300.vloop)))
let loop500 = (v(xbuffer_v500.loop_out) * i(v.xbuffer_i500.vloop) - v(xbuffer_v500.loop_in) * (1 + i(v.xbuffer_i500.vloop))) / (v(xbuffer_v500.loop_in) * (2 + i(v.xbuffer_i500.vloop)) - v(xbuffer_v500.loop_out) * (1 + i(v.xbuffer_i500.vloop)))
let loop100_mag = mag(loop100)
let loop100_deg = cph(loop100) * 180 / pi
let loop150_mag = mag(loop150)
let loop150_deg = cph(loop150) * 180 / pi
let loop200_mag = mag(loop200)
let loop200_deg = cph(loop200) * 180 / pi
let loop300_mag = mag(loop300)
let loop300_deg = cph(loop300) * 180 / pi
let loop500_mag = mag(loop500)
let loop500_deg = cph(loop500) * 180 / pi
wrdata reference_loop.txt loop100_mag loop100_deg loop150_mag loop150_deg loop200_mag loop200_deg loop300_mag loop300_deg loop500_mag loop500_deg
.endc

.end

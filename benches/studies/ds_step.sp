* DS step of B2 with and without the averaging switch

* Two copies of one side pair take the B2 DS step after TP > TN. In the plan
* copy the averaging switch of B2 stays closed, in the corrected copy it opens
* with the VR_CM tie of NL2 before VR_AD closes. Switches are ideal with equal
* on-resistance, as the spec's averaging and holding switches have equal L / W.

* Set the references and the array
.param vr_p = 0.55
.param vr_cm = {vr_p / 2}
.param vr_ad = {vr_cm + vr_p / 8}
.param cu = 39.69f
.param side = 142
.param parasitic = 0.08
.param ct = {side * cu * (1 + parasitic)}
.param lsb = {(vr_ad - vr_cm) * cu / ct}
.param ron = 500

Vrcm rcm 0 dc {vr_cm}
Vrad rad 0 dc {vr_ad}
Vin in 0 dc 0.9
Vlsb lsb 0 dc {lsb}

* Open sampling at 1 ns, open ties and the corrected averaging switch at 2 ns, close VR_AD at 2.1 ns
Vsample sample 0 pwl(0 1 1n 1 1.01n 0)
Vtie tie 0 pwl(0 1 2n 1 2.01n 0)
Vad ad 0 pwl(0 0 2.1n 0 2.11n 1)
.model switch sw vt=0.5 vh=0 ron={ron} roff=1e15

* Plan copy
Sp_tp in tp_p sample 0 switch
Sp_tn in tn_p sample 0 switch
Cp_pl2 tp_p pl2_p {4 * cu}
Cp_nl2 tn_p nl2_p {4 * cu}
Cp_rest_tp tp_p 0 {(side - 4) * cu + parasitic * side * cu}
Cp_rest_tn tn_p 0 {(side - 4) * cu + parasitic * side * cu}
Rp_pl2_cm pl2_p rcm {ron}
Sp_nl2_cm nl2_p rcm tie 0 switch
Sp_nl2_ad nl2_p rad ad 0 switch
Rp_average pl2_p nl2_p {ron}

* Corrected copy
Sc_tp in tp_c sample 0 switch
Sc_tn in tn_c sample 0 switch
Cc_pl2 tp_c pl2_c {4 * cu}
Cc_nl2 tn_c nl2_c {4 * cu}
Cc_rest_tp tp_c 0 {(side - 4) * cu + parasitic * side * cu}
Cc_rest_tn tn_c 0 {(side - 4) * cu + parasitic * side * cu}
Rc_pl2_cm pl2_c rcm {ron}
Sc_nl2_cm nl2_c rcm tie 0 switch
Sc_nl2_ad nl2_c rad ad 0 switch
Sc_average pl2_c nl2_c tie 0 switch

.tran 5p 30n

.control
set num_threads=1
run
meas tran tp_before_p find v(tp_p) at=1.5n
meas tran tn_before_p find v(tn_p) at=1.5n
meas tran tp_after_p find v(tp_p) at=30n
meas tran tn_after_p find v(tn_p) at=30n
meas tran tp_before_c find v(tp_c) at=1.5n
meas tran tn_before_c find v(tn_c) at=1.5n
meas tran tp_after_c find v(tp_c) at=30n
meas tran tn_after_c find v(tn_c) at=30n
meas tran pl2_p find v(pl2_p) at=30n
meas tran nl2_p find v(nl2_p) at=30n
meas tran step find v(lsb) at=30n
meas tran cm find v(rcm) at=30n
meas tran ad find v(rad) at=30n
let plan = ((tp_before_p - tn_before_p) - (tp_after_p - tn_after_p)) / step
let corrected = ((tp_before_c - tn_before_c) - (tp_after_c - tn_after_c)) / step
let pl2_rise = (pl2_p - cm) / (ad - cm)
let nl2_rise = (nl2_p - cm) / (ad - cm)
echo "ds_step_plan_lsb = $&plan"
echo "ds_step_corrected_lsb = $&corrected"
echo "pl2_rise_plan = $&pl2_rise"
echo "nl2_rise_plan = $&nl2_rise"
.endc

.end

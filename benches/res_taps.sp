* Tap ratios and resistance of the res_high_po reference string

* Set the top of the string
.param vr_p = 0.55

* Drive VR_P from an ideal source and ground VSS
Vtop vr_p 0 dc {vr_p}
Xstring vr_p vr_ad vr_cm 0 res_string_ref

.control
set num_threads=1
op

* Read each tap against VR_P and the string's resistance from the source current
let vr_ad_ratio = v(vr_ad) / v(vr_p)
let vr_cm_ratio = v(vr_cm) / v(vr_p)
let resistance_ohm = -v(vr_p) / i(vtop)

* Take each tap's error relative to the plan's fraction of VR_P, in %
* The plan taps VR_AD five and VR_CM four of eight units up.
let vr_ad_ideal = 5 / 8
let vr_cm_ideal = 4 / 8
let vr_ad_error_pct = 100 * abs(vr_ad_ratio / vr_ad_ideal - 1)
let vr_cm_error_pct = 100 * abs(vr_cm_ratio / vr_cm_ideal - 1)

echo "vr_ad_ratio = $&vr_ad_ratio"
echo "vr_cm_ratio = $&vr_cm_ratio"
echo "resistance_ohm = $&resistance_ohm"
echo "vr_ad_error_pct = $&vr_ad_error_pct"
echo "vr_cm_error_pct = $&vr_cm_error_pct"
.endc

.end

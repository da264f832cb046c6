* VR_P of the reference buffer over mismatch

* One copy of reference_buffer with the 44 kohm reference string of the
* reference bench, four res_string_ref cells in series with their taps open.
* The deck holds only the operating point, so that 40 samples stay cheap.

Vsupply vdd 0 dc {vdd}
Xbuffer vdd 0 vr_p reference_buffer
Xstring1 vr_p string1_ad string1_cm string1 res_string_ref
Xstring2 string1 string2_ad string2_cm string2 res_string_ref
Xstring3 string2 string3_ad string3_cm string3 res_string_ref
Xstring4 string3 string4_ad string4_cm string_end res_string_ref
Vstring string_end 0 dc 0

.control
set num_threads=1
op

* Read VR_P and the buffer's own current, string excluded
let vr_p_v = v(vr_p)
let supply_ua = (-i(vsupply) - i(vstring)) * 1e6
echo "vr_p_v = $&vr_p_v"
echo "supply_ua = $&supply_ua"
.endc

.end

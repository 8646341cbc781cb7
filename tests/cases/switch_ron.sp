* switch_ron: on-resistance of the active diode's switch, gate at 0 V, bulk on the source

Vs s 0 {vdd}
Vd d 0 {vdd - 0.01}
Vg g 0 0
Xsw d g s s pumrect_ad_switch

.control
set num_threads=1
op
let ron = 0.01 / abs(i(vd))
echo "ron_ohm = $&ron"
.endc
.end

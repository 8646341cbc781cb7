* well: the switch's well with its gate at VOUT and NVC held 0.6 V above VOUT

Vout vout 0 {vdd}
Vnvc nvc 0 {vdd + 0.6}
Xdut nvc vout 0 pumrect_active_diode

.control
set num_threads=1
op
let drop_mv = (v(nvc) - v(vout)) * 1e3
let well_mv = (v(xdut.vb) - v(vout)) * 1e3
let junction_ua = i(v.xdut.vwell) * 1e6
let regulator_ua = i(v.xdut.vregulator) * 1e6
let conducted_ua = -i(vnvc) * 1e6
echo "drop_mv = $&drop_mv"
echo "well_mv = $&well_mv"
echo "junction_ua = $&junction_ua"
echo "regulator_ua = $&regulator_ua"
echo "conducted_ua = $&conducted_ua"
.endc
.end

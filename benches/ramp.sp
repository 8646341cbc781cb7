* ramp: output crossing against a slow falling crossing of NVC through VOUT

.param ibias = 100n

* on state first, then NVC falls from 40 mV above VOUT at {slope} mV/us
Vout vout 0 {vdd}
Vnvc nvc 0 pwl(0 {vdd + 0.5} 20u {vdd + 0.5} 25u {vdd + 0.04} {25u + 80u/slope} {vdd - 0.04})
Bvb vb 0 v = max(v(nvc), v(vout))
Ibias vout ibias {ibias}
Xdut nvc vout vb ibias out 0 pumrect_comparator
Cload out 0 10f

* on state at the start
.nodeset v(out)=0

* Gear integration: the trapezoidal rule stalls on the regenerative edge of the hysteresis
.option method=gear

.control
set num_threads=1
tran 20n 60u
meas tran vdd_run find v(vout) at=24u
let half = vdd_run / 2
meas tran out_on find v(out) at=24u
meas tran tcross when v(nvc)=$&vdd_run fall=1 from=25u
meas tran tgate when v(out)=$&half rise=1 from=25u
let ramp = (tgate - tcross) * 1e9
echo "ramp_ns = $&ramp"
.endc
.end

* hysteresis: turn-on trip point on a slow rising NVC sweep from the off state

.param ibias = 100n

* off state first, then NVC rises through VOUT at 1 mV/us
Vout vout 0 {vdd}
Vnvc nvc 0 pwl(0 {vdd - 0.3} 20u {vdd - 0.3} 30u {vdd - 0.05} 380u {vdd + 0.3})
Bvb vb 0 v = max(v(nvc), v(vout))
Ibias vout ibias {ibias}
Xdut nvc vout vb ibias out 0 pumrect_comparator
Cload out 0 10f

* off state at the start; without the hint ngspice finds the operating point only by its
* transient fallback at ss -40 C
.nodeset v(out)={vdd}

* Gear integration: the trapezoidal rule stalls on the regenerative edge of the hysteresis
.option method=gear

.control
set num_threads=1
tran 100n 380u
meas tran vdd_run find v(vout) at=29u
let half = vdd_run / 2
meas tran out_off find v(out) at=29u
meas tran vtrip find v(nvc) when v(out)=$&half fall=1 from=30u
let hysteresis = (vtrip - vdd_run) * 1e3
echo "turn_on_mv = $&hysteresis"
.endc
.end

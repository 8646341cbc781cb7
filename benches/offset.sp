* offset: comparator turn-off trip point on a slow falling NVC sweep

.param ibias = 100n

* start well above the turn-on threshold, then sweep through VOUT at 0.25 mV/us
Vout vout 0 {vdd}
Vnvc nvc 0 pwl(0 {vdd + 0.5} 20u {vdd + 0.5} 30u {vdd + 0.08} 670u {vdd - 0.08})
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
tran 50n 670u
meas tran vdd_run find v(vout) at=29u
let half = vdd_run / 2
meas tran out_on find v(out) at=29u
meas tran vtrip find v(nvc) when v(out)=$&half rise=1 from=30u
let offset = (vtrip - vdd_run) * 1e3
echo "offset_mv = $&offset"
.endc
.end

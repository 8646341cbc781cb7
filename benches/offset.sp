* offset: turn-off trip point of the controller on a slow falling NVC sweep, read at the switch gate

* power-up with NVC well above the turn-on threshold, then a sweep from 50 mV above VOUT to 30 mV
* below at 0.25 mV/us
Vout vout 0 pwl(0 0 10u {vdd})
Vnvc nvc 0 pwl(0 0 10u {vdd + 0.5} 40u {vdd + 0.5} 50u {vdd + 0.05} 370u {vdd - 0.03})
* The comparator's well is tied to VOUT as in the active diode, and the switch's well follows the
* higher of NVC and VOUT.
Bvb vb 0 v = max(v(nvc), v(vout))
Xdut nvc vout vout vout gate 0 pumrect_controller
Xswitch nvc gate vout vb pumrect_ad_switch

* Trapezoidal integration. Gear stopped at the switch gate's edge with a time step too small, on
* NBIAS or inside the rppd string, in about one run of forty, with or without shunts and tighter
* tolerances, and the trapezoidal rule finished every one of those runs within 10 ns of Gear.
* With Sparse 1.3 the trapezoidal rule still stopped 2 of 600 offset runs and 1 of 25 delay runs of a
* fresh draw, on NBIAS as VOUT rose or at the gate edge, where a nearly singular Jacobian let a Newton
* update run away and PSP103, which limits no junction voltage, returned NaN. pivtol=1e-8 mended that
* in Sparse. KLU factors the extracted controller and switch about two and a half times faster, with
* the same figures, but it pivots by pivrel alone, so its own fresh draw stands in for pivtol (rect
* runs report). With the default pivrel of 1e-3 one run of the halved_pair fault's 120 (tt, 3.3 V,
* sample 15) stopped at the gate edge with a time step too small, and pivrel=1e-2, which takes larger
* pivots, finished it with the same trip point as Gear and as Sparse with pivtol=1e-8 (24.0 mV).
.option klu method=trap pivrel=1e-2

.control
set num_threads=1
tran 200n 370u

* no figure over data that ends before the stop time
let tend = time[length(time) - 1]
if tend < 370u - 1n
  echo "offset: transient stopped at $&tend s, before 370u s"
else
  meas tran vdd_run find v(vout) at=49u
  let half = vdd_run / 2
  meas tran gate_on find v(gate) at=49u
  if gate_on < 0.1 * vdd_run
    meas tran vtrip find v(nvc) when v(gate)=$&half rise=1 from=50u
    let offset = (vtrip - vdd_run) * 1e3
    echo "offset_mv = $&offset"
  else
    echo "offset: the gate was not low before the sweep"
  end
end
.endc
.end

* delay: switch gate against 1 ns steps of NVC that overdrive each trip point by 20 mV

* The turn-on step must end 20 mV above the turn-on threshold, which the first run measures on the
* slow rise from 150 us. The second run repeats the first 140 us with the step set from it.
.param on_step = 0.3

* on at +20 mV, turn-off step to -20 mV at 60 us, turn-on step at 100 us, then off again and a slow rise
Vout vout 0 pwl(0 0 10u {vdd})
Vnvc nvc 0 pwl(0 0 10u {vdd + 0.5} 40u {vdd + 0.5} 45u {vdd + 0.02} 60u {vdd + 0.02} 60.001u {vdd - 0.02}
+ 100u {vdd - 0.02} 100.001u {vdd + on_step} 140u {vdd + on_step} 145u {vdd - 0.1} 150u {vdd - 0.05}
+ 500u {vdd + 0.3})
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
* runs report).
.option klu method=trap

.control
set num_threads=1
tran 200n 500u

* no figure over data that ends before the stop time
let tend = time[length(time) - 1]
if tend < 500u - 1n
  echo "delay: transient stopped at $&tend s, before 500u s"
else
  meas tran vdd_run find v(vout) at=149u
  let half = vdd_run / 2
  meas tran vtrip find v(nvc) when v(gate)=$&half fall=1 from=150u
  let step = vtrip - vdd_run + 0.02
  alterparam on_step = $&step
  reset

  tran 20n 140u
  let tend = time[length(time) - 1]
  if tend < 140u - 1n
    echo "delay: transient stopped at $&tend s, before 140u s"
  else
    meas tran vdd_run find v(vout) at=59u
    let half = vdd_run / 2
    meas tran gate_on find v(gate) at=59.9u
    meas tran gate_off find v(gate) at=99.9u
    if gate_on < 0.1 * vdd_run and gate_off > 0.9 * vdd_run
      meas tran t_off when v(gate)=$&half rise=1 from=60u
      meas tran t_on when v(gate)=$&half fall=1 from=100u
      let off_edge = (t_off - 60u) * 1e9
      let on_edge = (t_on - 100u) * 1e9
      echo "delay_ns = $&off_edge"
      echo "delay_ns = $&on_edge"
    else
      echo "delay: the gate was not low before the turn-off step and high before the turn-on step"
    end
  end
end
.endc
.end

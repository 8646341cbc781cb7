* iq: controller current drawn from VOUT and NVC, in the on and the off state

* VOUT rises from zero, so the bias starts as it does in the rectifier. NVC sits at 0 V, goes
* 300 mV above VOUT to clear the turn-on threshold, and is then held 100 mV above and 100 mV below.
Vout vout 0 pwl(0 0 10u {vdd})
Vnvc nvc 0 pwl(0 0 40u 0 45u {vdd + 0.3} 60u {vdd + 0.3} 65u {vdd + 0.1} 120u {vdd + 0.1} 125u {vdd - 0.1} 180u {vdd - 0.1})
* the comparator's well is tied to VOUT, as in the active diode
Xdut nvc vout vout vout gate 0 pumrect_controller

* KLU, as in the other benches. With Sparse 1.3 a nearly singular Jacobian as the bias started could
* let a Newton update run away, and PSP103, which limits no junction voltage, then returned NaN.
.option klu
.control
set num_threads=1
tran 100n 180u

* no figure over data that ends before the stop time
let tend = time[length(time) - 1]
if tend < 180u - 1n
  echo "iq: transient stopped at $&tend s, before 180u s"
else
  meas tran vdd_run find v(vout) at=115u
  meas tran gate_on find v(gate) at=115u
  meas tran gate_off find v(gate) at=175u

  let drawn = -(i(vout) + i(vnvc))
  meas tran on_state avg drawn from=105u to=115u
  meas tran off_state avg drawn from=165u to=175u
  if gate_on < 0.1 * vdd_run and gate_off > 0.9 * vdd_run
    let iq_on = on_state * 1e9
    let iq_off = off_state * 1e9
    echo "iq_na = $&iq_on"
    echo "iq_na = $&iq_off"
  else
    echo "iq: the gate was not low at 100 mV above VOUT and high at 100 mV below"
  end
end
.endc
.end

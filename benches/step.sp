* step: source peak from 2.5 V down to 0.8 V and back, and the rectifier's return to active operation

* Norton piezo source at 20 kHz as in rect, its open-circuit peak set by v(peak). The peak steps at
* zero crossings of the source voltage, where the current is at its crest and the rectifier is idle,
* so Cp keeps no offset across the step. VOUT settles within a few periods of a step up, but at 0.8 V
* it falls with the load's 0.2 ms and then creeps down while the bypass alone feeds the load, so the
* low phase is the longest.
.param freq = 20k
.param cp = 10n
.param rload = 20k
.param high = 2.5
.param low = 0.8
.param down = 312.5u
.param up = 1412.5u
.param stop = 1812.5u
.csparam freq = {freq}
.csparam high = {high}
.csparam low = {low}
.csparam down = {down}
.csparam up = {up}
.csparam stop = {stop}
Vpeak peak 0 pwl(0 {high} {down} {high} {down + 10n} {low} {up} {low} {up + 10n} {high})
Bpiezo pzn pzp i = {6.283185307 * freq * cp} * v(peak) * sin(6.283185307 * freq * time)
Cpiezo pzp pzn {cp}
Rpiezo pzp pzn 10Meg
Rgroundp pzp 0 1G
Rgroundn pzn 0 1G

* input and output current senses, and the load
Vinp pzp inp 0
Xdut inp inn vout 0 pumrect_rectifier
Vinn pzn inn 0
Vload vout load 0
Rload load 0 {rload}
Cload load 0 10n

* KLU, Gear and the step options as in rect, whose comment gives their reasons
.option klu method=gear chgtol=1e-16 trtol=0.5

.control
set num_threads=1
save v(vout) v(xdut.xdiode.gate)
tran 50n $&stop 0 50n

let tend = time[length(time) - 1]

* no figure over data that ends before the stop time
if tend < stop - 1n
  echo "step: transient stopped at $&tend s, before $&stop s"
else
  let period = 1 / freq

* mean VOUT over the last period of each phase against its source peak, and its change from the
* period before
  let last = down - period
  let before = last - period
  meas tran high_last avg v(vout) from=$&last to=$&down
  meas tran high_before avg v(vout) from=$&before to=$&last
  let last = up - period
  let before = last - period
  meas tran low_last avg v(vout) from=$&last to=$&up
  meas tran low_before avg v(vout) from=$&before to=$&last
  let last = stop - period
  let before = last - period
  meas tran back_last avg v(vout) from=$&last to=$&stop
  meas tran back_before avg v(vout) from=$&before to=$&last

  let vce = 100 * high_last / high
  echo "vce_high_pct = $&vce"
  let vce = 100 * low_last / low
  echo "vce_low_pct = $&vce"
  let vce = 100 * back_last / high
  echo "vce_back_pct = $&vce"
  let drift = abs(high_last - high_before) * 1e3
  echo "drift_high_mv = $&drift"
  let drift = abs(low_last - low_before) * 1e3
  echo "drift_low_mv = $&drift"
  let drift = abs(back_last - back_before) * 1e3
  echo "drift_back_mv = $&drift"

* VOUT back at 80 % of the high peak after the step up; a run that never gets there fails here
  let target = 0.8 * high
  meas tran recovered when v(vout)=$&target rise=1 from=$&up
  let recovery = (recovered - up) * 1e6
  echo "recovery_us = $&recovery"

* switch closings (gate falls through half of VOUT) in each half-period of the last period
  let gate = v(xdut.xdiode.gate)
  let points = length(time)
  let high_gate = gate gt (v(vout) / 2)
  let now = high_gate[1, points - 1]
  let previous = high_gate[0, points - 2]
  let stamp = time[1, points - 1]
  let falls = previous * (1 - now)
  let middle = stop - period / 2
  let inside = (stamp ge stop - period) * (stamp lt middle)
  let first = mean(falls * inside) * length(falls)
  let inside = (stamp ge middle) * (stamp le stop)
  let second = mean(falls * inside) * length(falls)
  if first > second
    echo "closings = $&first"
    echo "closings_least = $&second"
  else
    echo "closings = $&second"
    echo "closings_least = $&first"
  end
end
.endc
.end

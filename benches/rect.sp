* rect: piezo source into the rectifier from VOUT = 0, efficiencies, reverse charge and start-up

* Norton piezo source at 20 kHz, open-circuit peak {vin}, with a DC path to ground on each side
.param freq = 20k
.param cp = 10n
.param rload = 20k
.csparam vin = {vin}
.csparam freq = {freq}
.csparam rload = {rload}
* 30.25 periods, so that the run ends at a zero crossing of the source voltage, rounded to 50 ns so
* that the stop time passes exactly to tran and the stop check below
.csparam stop = {50n * floor(30.25 / freq / 50n + 0.5)}
Ipiezo pzn pzp sin(0 {6.283185307 * freq * cp * vin} {freq})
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

* Gear integration, because the trapezoidal rule rings from point to point in the load capacitor's
* current, which the reverse figure integrates (4.5 % against 0.18 % with Gear, both at 5 ns steps).
*
* Every comparator snap is a fold for the solver. The loop Y, YB, OUT and XCF back to Y flips in about
* 1 ns, and over a step of a few nanoseconds its gain is far above one, so the Jacobian is nearly
* singular where YB crosses a buffer threshold. A Newton update through that matrix swung Y by about
* 1e5 V, PSP103 (which limits no junction voltage) returned NaN, and every shorter retry started from
* it ("Timestep too small", reported at pzn). A small trtol (default 7) shortens the steps as YB nears
* its threshold, which brings the figures closer to a 5 ns reference run and lets the step cap rise
* from 20 ns to 50 ns.
*
* KLU in place of Sparse 1.3. Each PSP103 transistor brings seven inner nodes, and the extracted
* rectifier's wiring capacitors couple most nets, so Sparse spent 46 s of an 81 s run refactoring the
* matrix where KLU takes 3 s, with the same figures. Sparse refused a pivot under pivtol=1e-8 and
* ordered the matrix again, which caught the fold on the schematic. KLU refactors with the pivot order
* of its last full factorisation and checks no pivot, and with trtol=1 a Newton update ran away at a
* snap of the extracted rectifier (CI's tt sample 7). trtol=0.5 shortens the steps into each snap, so
* the loop's conductances change less over one step, and that run finished. The draws behind these
* choices are in the rect runs report.
.option klu method=gear chgtol=1e-16 trtol=0.5

.control
set num_threads=1
save v(vout) v(inp) v(inn) i(vinp) i(vload) v(xdut.xdiode.gate)
tran 50n $&stop 0 50n

let tend = time[length(time) - 1]

* A transient that ngspice gave up on leaves data that ends early, and every figure over it would be
* wrong, so such a run prints none.
if tend < stop - 1n
  echo "rect: transient stopped at $&tend s, before $&stop s"
else
* The periods are taken between zero crossings of the source voltage, where the rectifier is idle, so
* that no turn-off and its reverse current is cut in two.
  let period = 1 / freq
  let last = stop - period
  let before = last - period

  meas tran vout_last avg v(vout) from=$&last to=$&stop
  meas tran vout_before avg v(vout) from=$&before to=$&last
  let vce = 100 * vout_last / vin
  echo "vce_pct = $&vce"

  let pload = v(vout) * v(vout) / rload
  let pin = (v(inp) - v(inn)) * i(vinp)
  meas tran load_power avg pload from=$&last to=$&stop
  meas tran input_power avg pin from=$&last to=$&stop
  let pce = 100 * load_power / input_power
  echo "pce_pct = $&pce"

  let iout = i(vload)
  let forward = iout * (iout gt 0)
  let backward = -iout * (iout lt 0)
  meas tran charge_forward integ forward from=$&last to=$&stop
  meas tran charge_backward integ backward from=$&last to=$&stop
* A light load can leave the switch open for the whole last period, with no forward charge to
* divide by, and then no reverse figure is printed.
  if charge_forward > 0
    let reverse = 100 * charge_backward / charge_forward
    echo "reverse_pct = $&reverse"
  end

  let drift = abs(vout_last - vout_before) * 1e3
  echo "drift_mv = $&drift"

* No start-up figure where VOUT never reaches 80 % of the source peak, which fails the startup row.
* The other figures stand, so that a low-input run still judges its VCE.
  let target = 0.8 * vin
  let reached = -1
  meas tran reached when v(vout)=$&target rise=1
  if reached > 0
    let startup = reached * 1e6
    echo "startup_us = $&startup"
  end

* gate closings: falls through half of VOUT in each half-period of the last four periods, and every
* edge within the last period
  let gate = v(xdut.xdiode.gate)
  let points = length(time)
  let high = gate gt (v(vout) / 2)
  let now = high[1, points - 1]
  let previous = high[0, points - 2]
  let stamp = time[1, points - 1]
  let falls = previous * (1 - now)
  let edges = abs(now - previous)
  let closings = 0
  let start = stop - 4 * period
  while start < stop - period / 4
    let inside = (stamp ge start) * (stamp lt start + period / 2)
    let within = falls * inside
    let count = mean(within) * length(within)
    if count > closings
      let closings = count
    end
    let start = start + period / 2
  end
  let inside = (stamp ge last) * (stamp lt stop)
  let within = edges * inside
  let transitions = mean(within) * length(within)
  echo "closings = $&closings"
  echo "transitions = $&transitions"
end
.endc
.end

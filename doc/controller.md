# Controller

The controller drives the gate of the active diode's switch. It holds the bias generator, the comparator and a gate driver, and it runs from the rectifier's own output. The schematic is `cells/pumrect_controller.spice` and the layout comes from `pumrect.blocks.controller.controller()`.

## Ports

| Port | Description |
|---|---|
| NVC | Sense input, the switch's drain |
| VOUT | Supply and reference of the comparator and the bias generator, the switch's source |
| VDRV | Supply of the gate driver, tied to the VOUT strap at the level above |
| VB | N-well of the comparator's PMOS, tied to VOUT in the active diode |
| GATE | Switch gate, high (at VDRV) turns the switch off |
| VSS | Ground and substrate |

## Operation

The bias generator makes about 32 nA at tt in its diode XM1 (the drop across its rppd string over the string's resistance, as the iq hand check takes it), and the comparator's branch sinks are three times that diode in W/L and carry about 3.6 times its current (comparator page, Operation), so each branch carries about 113 nA. The comparator's output OUT goes through two more inverters to GATE. The first (4 um / 2 um) drives the second, four 4 um PMOS fingers and two 4 um NMOS fingers, which switches the 400 um switch (about 0.8 pF of gate) in a few nanoseconds. The driver has its own supply pin, VDRV. Its edge current would otherwise flow in the comparator's VOUT line, and the comparator reads VOUT as its reference, so a thin line shared with the driver would move the trip point during every gate edge.

At power-up the bias generator's READY is low, and XMPU holds the starved inverter's output Y at VOUT. After Y come four plain inverters (two in the comparator, two in the driver), so GATE then sits at VDRV and the switch is off. The bypass diode charges VOUT meanwhile. The generator starts from a VOUT of 1.4 V at every corner, READY rises to VOUT and XMPU lets go, and from then on the comparator alone decides. XMPU carries no current once READY is up, so it is weaker than the starved pull-down at every corner, and it adds nothing to the controller's current.

## Current budget

The controller draws its current from VOUT and, through the comparator's input branch, from NVC. The iq bench adds both in the on state (NVC 100 mV above VOUT) and in the off state (100 mV below). The sum follows 2 Igen + 2.1 Ibranch, since the generator's two branches are its only other load and its diode is the sinks' reference. With Igen at 31 nA and Ibranch at 113 nA that is about 300 nA at tt, against 288 nA in the iq row's on state (see Figures) and under the 320 nA target. The on-state current rises 1.38 times to 396 nA at ff and 125 C, under the 500 nA limit.

## Benches

| Bench | What it measures |
|---|---|
| iq | current from VOUT and NVC in the on and the off state, after NVC has gone to 0 V and then 300 mV above VOUT |
| offset | turn-off trip point minus VOUT on a falling sweep at 0.25 mV/us |
| hysteresis | turn-on trip point minus VOUT on a rising sweep at 1 mV/us from the off state |
| delay | GATE against 1 ns steps 20 mV past each trip point, the turn-on step set from a slow rise in the same run |
| ramp | GATE crossing half supply against NVC crossing VOUT, falling at 2.7 and 5.2 mV/us |

Every bench powers VOUT up from 0 V in 10 us, so the bias starts as it does in the rectifier. The delay, ramp, offset and hysteresis benches load GATE with pumrect_ad_switch. VB is tied to VOUT, as in the active diode. The switch's well comes from an ideal source at the higher of NVC and VOUT, which stands in for the active diode's bulk regulator.

## Figures

All figures are from the `.ci/run` on a fresh clone of commit c62c231 on two cores (`taskset -c 0,1`), on the extracted controller, with 40 mismatch samples at tt for the offset row and 40 at ss -40 C for our ramp_mismatch row. That commit has the mended comparator (comparator page, Turn-off over mismatch) with its turn-on boost, and the bias generator's wider start-up injector. Its run failed only in the fault check, whose patch no longer applied to the comparator's generator (mended since), and every row of the specification was met.

| Figure | Condition | Value | Row |
|---|---|---|---|
| Current, on state | five corners, 3.3 V | 225 to 396 nA (288 nA at tt, 396 nA at ff 125 C) | iq, at most 500 nA |
| Current, off state | five corners, 3.3 V | 135 to 243 nA (174 nA at tt) | iq |
| Turn-off offset, mean | tt, 1.4 / 2.2 / 3.3 V | 5.63 / 5.31 / 5.32 mV | |
| Turn-off offset, 1 sigma | tt, each supply | 1.01 to 1.03 mV | |
| Offset, mean plus and minus 3 sigma | tt, 1.4 to 3.3 V | 2.28 to 8.71 mV | offset, -15 to 15 mV |
| Ramp timing, 2.7 and 5.2 mV/us | five corners, 3.3 V | -1155 ns (ff -40 C, 2.7 mV/us) to +388 ns (ss -40 C, 5.2 mV/us) | ramp, -1500 to 400 ns |
| Ramp timing over 40 mismatch samples, 3.8 mV/us | ss -40 C, 2.2 V | -646 to +774 ns | ramp_mismatch, at most 780 ns |
| Turn-on threshold | five corners, 1.4 to 3.3 V | 144.8 to 225.6 mV | turn_on, 60 to 250 mV |
| Delay, turn-off edge | five corners, 1.4 to 3.3 V | 192 to 462 ns | delay (stretch), at most 200 ns |
| Delay, turn-on edge | five corners, 1.4 to 3.3 V | 0.68 to 2.27 us | delay (stretch) |
| Wiring on X, Y and GATE | extraction | 13.12, 7.03 and 8.62 fF | |
| Area | layout | 12256 um2 (90.30 um x 135.73 um), of which the bias generator takes 5610 um2 | |

Before the mend (the `signoff run signoff/rectifier.toml -j 6` of commit 64b1a50) the on-state current was 199 to 374 nA, the offset sigma 1.45 mV, the ramp timing -1335 to +268 ns, the turn-on threshold 122.8 to 198.8 mV and the turn-on edge up to 3.65 us. The current rose because each branch now carries about 3.6 times the generator's current where it carried about 3 times (comparator page, Operation), and it stays 104 nA under the limit. The turn-on threshold rose with the larger input device and branch current.

The wiring figures are the sums of the extracted capacitances that touch each net in that run's netlist.

The hand check of the iq bench is `tests/test_benches.py::test_nvc_current_is_the_mirrored_branch`. At tt it finds the NVC current in the on state within 10 % of three times the generator current, which it takes as the drop across the rppd string over 90 segments at 260 ohm per square.

On the ramp, the late side is set at ss and -40 C on the fast slope and the early side at ff and 125 C on the slow slope. The lag is shorter at 125 C, where the generator's current is about 1.42 times that at tt (as the iq row's on-state current is), so the offset must not grow much with temperature (the comparator page gives 4.5 to 6.1 mV on the schematic). With a width ratio alone, on commit a9e621a, the ends of the window lay at -2228 ns and +59 ns in a `signoff sim signoff/rectifier.toml ramp --schematic` run, 2.3 us apart against the 1.9 us that the row allows.

## Open points

The turn-on edge was slow. After a 20 mV step past the turn-on threshold the input branch is still starved by XMPD, and the starved inverter's output was pulled down by only XMNL (about 16 nA), so the gate fell 1 to 3.6 us after the step, the longer at the higher supply. In the rectifier NVC rises through the threshold at about 0.2 V/us, which overdrives the input branch much faster, and almost no current flows until the switch closes. NVC then stood 310 mV above VOUT at tt on the schematic and 386 mV on the extracted rectifier, and the piezo capacitance and the load capacitor share that step, the rectifier's largest loss (datasheet, Extracted against schematic). The comparator now switches a second pull-down limit, three times XMNL, in beside it while the switch is off (comparator, Operation, and Turn-off over mismatch, where the delay and PCE figures before and after are given).

The ramp row holds the nominal part only. Its late side has 132 ns to spare, and a sample whose offset lies 1 sigma low opens about 250 ns later on the fast slope. The reverse_mismatch row judges this at tt only. In the fresh rect draws of the rect runs report, one of 20 samples at ss -40 C gave 1.73 % reverse charge against the 2 % limit, and the worst at tt gave 0.21 %.

The start-up circuit arms once, at power-up. If the generator stopped while VOUT stayed up, READY would stay high and nothing would restart it. Nothing in the rectifier is known to stop it. In the amplitude-step runs at every binding corner and crossing (amplitude-step page, and crossing runs, Amplitude step at the crossings) the switch closed once a half-period again after the step back, whether the controller had kept running through the 0.8 V phase (at 125 C) or stopped with VOUT under 0.3 V (at -40 C). A fall of VOUT that stops the generator while READY stays up did not occur there and was not looked for otherwise.

The benches drive the switch's well from an ideal source at the higher of NVC and VOUT, in place of the active diode's bulk regulator.

# Controller

The controller drives the gate of the active diode's switch. It holds the bias generator, the comparator and a gate driver, and it runs from the rectifier's own output. The schematic is `cells/pumrect_controller.spice` and the layout comes from `pumrect.blocks.controller.controller()`.

## Ports

| Port | Description |
|---|---|
| NVC | Sense input, the switch's drain |
| VOUT | Supply and reference of the comparator and the bias generator, the switch's source |
| VDRV | Supply of the gate driver, tied to the VOUT strap at the level above |
| VB | N-well of the comparator's PMOS, the bulk-regulator node |
| GATE | Switch gate, high (at VDRV) turns the switch off |
| VSS | Ground and substrate |

## Operation

The bias generator makes about 32 nA at tt in its diode XM1, and the comparator's branch sinks are three times that diode, so each branch carries about 97 nA. The comparator's output OUT goes through two more inverters to GATE. The first (4 um / 2 um) drives the second, four 4 um PMOS fingers and two 4 um NMOS fingers, which switches the 400 um switch (about 0.8 pF of gate) in a few nanoseconds. The driver has its own supply pin, VDRV. Its edge current would otherwise flow in the comparator's VOUT line, and the comparator reads VOUT as its reference, so a thin line shared with the driver would move the trip point during every gate edge.

At power-up the bias generator's READY is low, and XMPU holds the starved inverter's output Y at VOUT. After Y come four plain inverters (two in the comparator, two in the driver), so GATE then sits at VDRV and the switch is off. The bypass diode charges VOUT meanwhile. The generator starts from a VOUT of 1.4 V at every corner, READY rises to VOUT and XMPU lets go, and from then on the comparator alone decides. XMPU carries no current once READY is up, so it is weaker than the starved pull-down at every corner, and it adds nothing to the controller's current.

## Current budget

The controller draws its current from VOUT and, through the comparator's input branch, from NVC. The iq bench adds both, with the well node's current, in the on state (NVC 100 mV above VOUT) and in the off state (100 mV below). The sum follows 2 Igen + 2.1 Ibranch, since the generator's two branches are its only other load and its diode is the sinks' reference. With Igen at 32 nA and Ibranch at 97 nA that is about 268 nA at tt, under the 320 nA that leaves room for the 1.42 times higher generator current at ff and 125 C.

## Benches

| Bench | What it measures |
|---|---|
| iq | current from VOUT, NVC and VB in the on and the off state, after NVC has gone to 0 V and then 300 mV above VOUT |
| offset | turn-off trip point minus VOUT on a falling sweep at 0.25 mV/us |
| hysteresis | turn-on trip point minus VOUT on a rising sweep at 1 mV/us from the off state |
| delay | GATE against 1 ns steps 20 mV past each trip point, the turn-on step set from a slow rise in the same run |
| ramp | GATE crossing half supply against NVC crossing VOUT, falling at 2.7 and 5.2 mV/us |

Every bench powers VOUT up from 0 V in 10 us, so the bias starts as it does in the rectifier. The delay, ramp, offset and hysteresis benches load GATE with pumrect_ad_switch. The well node VB comes from an ideal source at the higher of NVC and VOUT, which stands in for the active diode's bulk regulator.

## Figures

## Open points

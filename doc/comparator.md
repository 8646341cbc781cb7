# Comparator

The comparator decides when the active-diode switch opens and closes. It compares NVC, the drain of the switch, with VOUT, its source, and drives OUT high (switch off) when NVC falls a few millivolts short of VOUT. Until the controller exists, its bias current comes in on IBIAS from the bench.

## Ports

| Port | Description |
|---|---|
| NVC | Sense input, the switch's drain |
| VOUT | Supply and reference input, the switch's source |
| VB | N-well of every PMOS, the bulk-regulator node (the higher of NVC and VOUT) |
| IBIAS | Bias current input, 100 nA into the mirror's diode |
| OUT | High turns the switch off |
| VSS | Ground and substrate |

## Operation

The input stage is a common-gate PMOS pair. XMPR has its source at VOUT and is diode connected, so its gate G sits one Vsg below VOUT. XMPI shares that gate with its source at NVC. Both drains are loaded by equal 100 nA sinks from the bias mirror. When NVC is above VOUT, XMPI carries more than its sink and node X rises to NVC. When NVC falls below VOUT, X falls to ground.

XMPI is drawn at 0.85 of XMPR's width (1.7 um against 2 um a finger), so the two branches balance while NVC is still about 5 mV above VOUT. This is the early turn-off on purpose. The switch current reverses on a slow ramp of 2.7 to 5.2 mV/us, and the comparator needs about a microsecond to answer such a ramp, so a threshold at zero would open the switch late. The offset is set by a width ratio, so it grows with temperature (n UT ln 1/0.85).

X drives a current-starved inverter. Its pull-up XMPL is a mirror of the reference branch through G, and its pull-down limit XMNL is a quarter of a branch (25 nA). The weak pull-down puts the inverter's trip point close to VOUT, one Vsg of the small XMPS below it, so X has to fall by only about half a volt before the output moves. This swing, and the capacitance of X, set the lag on a slow ramp. Two plain inverters then give OUT with the same polarity as the starved inverter's output.

While OUT is high, the PMOS switch XMPH is off and XMPI's source is fed through XMPD, a long PMOS (1 um / 6 um) whose gate is G. Stacked under XMPI, it makes the input branch about twenty times weaker, so NVC has to rise about 100 to 150 mV above VOUT before the comparator turns on again. This hysteresis keeps the switch open when the last forward current lifts NVC after an early turn-off. The turn-on threshold does not depend on VOUT, because XMPD sees G and not ground.

## Layout

The block is drawn in three tiers. The bias mirror (one row, 2:2:2 fingers of 1 um / 10 um, XMNI in the centre) sits at the bottom. The common-centroid pair (ABBA with dummies, its own n-well ring to VB) sits upside down above the mirror's centre, so that X runs straight up on Metal3. The other PMOS devices and the other NMOS devices sit in two rows at the top, with XMPS and XMNS at their inner ends next to X. The pair's ring is its only n-well tie, and no other well comes within 4 um of it. Ports are Metal2 pins at the left (VOUT, VB, NVC) and right (IBIAS, VSS, OUT) edges.

The first layout (commit 7552fae) placed all four cells in one line under a shared channel and left 64 fF of wiring on X. On the ramp that made the extracted comparator 2.4 to 3.6 us late, in a `signoff sim signoff/rectifier.toml ramp` run of that commit with the ramp bench and row of commit c148f07 added. The three-tier floorplan brought the wiring on X down to 7.6 fF in the extraction of commit 288ca04, and XMPS and XMNS were shrunk to 1 um and 0.3 um to cut the gate load on X.

## Figures

All figures below are from the `signoff run signoff/rectifier.toml` that `.ci/run` made on a fresh clone of commit 288ca04, on the extracted netlist, with 40 mismatch samples at tt for the offset row. The comparator's schematic and layout are the same as at commit c148f07, where this page was first written with the same figures.

| Figure | Condition | Value |
|---|---|---|
| Turn-off offset, mean | tt, 1.4 / 2.2 / 3.3 V | 6.4 / 5.9 / 5.9 mV |
| Turn-off offset, 1 sigma | tt, each supply | 1.67 mV |
| Offset row, worst edge of mean plus and minus 3 sigma | tt | 11.4 mV (limit 15) |
| Turn-on threshold | five corners, 1.4 to 3.3 V | 98.6 to 149.0 mV |
| Ramp timing, 2.7 mV/us | five corners, 3.3 V | -1540 to -331 ns |
| Ramp timing, 5.2 mV/us | five corners, 3.3 V | -326 to +320 ns |
| Layout area | | 4143 um2 |

The ramp figures are those of the comparator alone with a 10 fF load. At 2.7 mV/us and ff 125 C it opens 1540 ns early, 40 ns past the 1.5 us that our ramp row will allow once it holds the controller and the switch. The early side and the late side of that window both move with temperature, because the designed offset rises with temperature while the lag falls, and at the present offset they span the whole window. This is open until the controller is built.

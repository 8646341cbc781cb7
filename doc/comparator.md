# Comparator

The comparator decides when the active-diode switch opens and closes. It compares NVC, the drain of the switch, with VOUT, its source, and drives OUT high (switch off) when NVC falls a few millivolts short of VOUT. It sits in the controller, which gives it its bias on NBIAS and READY and drives the switch gate from OUT.

## Ports

| Port | Description |
|---|---|
| NVC | Sense input, the switch's drain |
| VOUT | Supply and reference input, the switch's source |
| VB | N-well of every PMOS, tied to VOUT in the active diode |
| NBIAS | Bias voltage from the bias generator's diode, on the gates of the branch sinks and XMNL |
| READY | Low holds OUT high (switch off) through XMPU until the bias generator is ready |
| OUT | High turns the switch off |
| VSS | Ground and substrate |

## Operation

The input stage is a common-gate PMOS pair. XMPR has its source at VOUT and is diode connected, so its gate G sits one Vsg below VOUT. XMPI shares that gate with its source at NVC. Both drains are loaded by equal sinks, each two stacks of two 3 um / 10 um devices in series. In W/L that is three times the bias generator's diode, but the diode is a single 1 um finger, whose narrow width raises its threshold, so each branch carries about 3.6 times the generator's current: 113 nA at tt and 3.3 V in the iq bench's hand check (`tests/test_benches.py::test_nvc_current_is_the_mirrored_branch`, which takes the ratio from a second simulation of the diode and the sinks alone). When NVC is above VOUT, XMPI carries more than its sink and node X rises to NVC. When NVC falls below VOUT, X falls to ground.

The two branches balance while NVC is still about 5 mV above VOUT. This is the early turn-off on purpose. The switch current reverses on a slow ramp of 2.7 to 5.2 mV/us, and the comparator needs most of a microsecond to answer such a ramp, so a threshold at zero would open the switch late. The offset has two parts. Each pair device has four fingers. XMPI is a little narrower for its length than XMPR (4.52 um / 2.4 um against 3 um / 1.5 um, a W/L ratio of 0.942), which gives n UT ln(1/0.942) and rises with temperature. Its longer channel also gives it a higher threshold, which falls with temperature. Together they keep the offset between 4.7 and 6.7 mV over the five corners at 3.3 V, in a `signoff sim signoff/rectifier.toml offset --schematic --samples 0 --at vdd=3.3` run of commit 3016c77. The two-finger pair of 3.7 um / 2 um against 3 um / 1.5 um fingers that it replaced gave 4.5 to 6.1 mV in the same run on commit 7de4f25. The same run on commit a9e621a, whose pair had 4 um / 2 um against 3.3 um / 2 um fingers and so a width ratio alone, gave 4.0 to 7.9 mV (its run at ff and -40 C stopped with Gear's time step too small). The window of the ramp row is only met with an offset that flat, because the early side is set by the largest offset at the slow slope and the late side by the smallest one at the fast slope.

X drives a current-starved inverter. Its pull-up limit XMPL (four fingers, XMPL1 to XMPL4, twice the width of XMPR) mirrors about twice the reference branch through G, and its pull-down limit XMNL is a sixth of a branch (about 16 nA). The weak pull-down puts the inverter's trip point close to VOUT, one Vsg of the small XMPS below it, so X has to fall by only about half a volt before the output moves. This swing, and the capacitance of X, set the lag on a slow ramp. The starved inverter carries current only while Y moves, so the wider pull-up limit costs no quiescent current. It was doubled at commit 2f4f115 to win back the lag that XCF added, and the ramp row on the extracted controller went from -1275 to +428 ns with XCF alone to -1335 to +268 ns with both (signoff runs of 7403578 and 959da8c on eight cores). Two plain inverters then give OUT with the same polarity as the starved inverter's output. XCF, a 1.8 um x 1.8 um MIM capacitor of about 5 fF from OUT back to Y, makes the edge regenerative. Without it, Y could hang at the first inverter's threshold after the switch opened, because opening lifts NVC by the last forward current times the switch resistance and so pushes X back. The first inverter's Miller charge then kicked Y back at every edge, and the buffer rang. In a rect run outside the repository, on the schematic of commit a68c9b6 with XCF taken out, the switch closed eight times in one half-period at ff and -40 C. With XCF it closes once a half-period at every corner (see the datasheet).

While OUT is high, the PMOS switch XMPH is off and XMPI's source is fed through XMPD, a long PMOS (1 um / 6 um) whose gate is G. Stacked under XMPI, it makes the input branch much weaker, so NVC has to rise about 120 to 215 mV above VOUT before the comparator turns on again. This hysteresis keeps the switch open when the last forward current lifts NVC after an early turn-off. The turn-on threshold does not depend on VOUT, because XMPD sees G and not ground.

While OUT is high, XMNO (0.5 um / 0.5 um, gate on OUT) also joins XMNL2, an NBIAS sink of 1.5 um / 10 um and so three times XMNL, to the starved pull-down. Once X rises at turn-on, Y then falls with about four times XMNL's current, and the gate closes the switch sooner. While the switch is on, OUT is low, XMNO is off and XMNL alone limits the pull-down, so the turn-off trip point and the lag on the ramp stay where XMNL puts them. Neither device carries current at rest, because X is low whenever OUT is high. The turn-on boost is the mend that the controller page proposed for the slow turn-on edge; its figures are under Turn-off over mismatch.

Until the bias generator runs, the starved inverter has neither pull-up nor pull-down current and its output Y would float. READY is low then, so XMPU (0.3 um / 2 um, gate on READY) holds Y at VOUT, and OUT and the switch gate stay high. Once the generator runs, READY sits at VOUT and XMPU carries no current, so it never fights the starved pull-down.

## Layout

The block is drawn in three tiers around one column for X. The common-centroid pair (ABBA twice in one row, four fingers a device, with dummies and its own n-well ring to VB) sits at the bottom with its pins up, and XMPL1 to XMPL4 sit in two rows in their own well to its right. X's drain track in the pair has a free track on each side. The branch sinks (one cell of two rows, each row one stack of each branch, the second row the first reversed so that the stacks are cross-coupled, with the devices whose drain is X next to the centre) sit upside down above the pair, so that the two X pins face each other across the lower channel. The PMOS row and the NMOS row sit at the top on either side of the column, with XMPS and XMNS at their inner ends. X runs straight up on Metal3 from the pair's drain pin through the sinks into the 1 um gap between the rows, and from there on Metal2 across each ring to the gate tracks of XMPS and XMNS. It has no track in either channel and no pin in the rows. The pair and the sinks have their pins ordered so that X is in the middle of each cluster, next to the ring's via stack. The pair's other nets rise over the sinks to the PMOS row. The pair's ring is its only n-well tie, and no other well comes within 4 um of it. The feedback capacitor XCF, a cmim of 1.8 um x 1.8 um with its size taken from the schematic, sits over the upper channel just left of Y's drop from the NMOS row. Y comes up a via stack where that drop meets its track and runs over to the top plate on TopMetal1, and OUT comes up from its own drop through the rim of the bottom plate. The kit draws the top plate of a MIM this small narrower than TM1.a allows, so we draw the lead 1.64 um wide over it. The capacitor lies inside the outline of the cells, so the block keeps its size. The generator refuses a capacitor that would reach out of the block or whose rim would miss OUT's drop, which happens above a length of 3 um. Ports are Metal2 pins at the left (NBIAS, VSS, OUT) and right (VOUT, VB, NVC, READY) edges.

The first layout (commit 7552fae) placed all four cells in one line under a shared channel and left 64 fF of wiring on X. On the ramp that made the extracted comparator 2.4 to 3.6 us late, in a `signoff sim signoff/rectifier.toml ramp` run of that commit with the ramp bench and row of commit c148f07 added. The three-tier floorplan brought the wiring on X down to 7.6 fF in the extraction of commit 288ca04, and XMPS and XMNS were shrunk to 1 um and 0.3 um to cut the gate load on X. With the generated bias the sinks grew to three fingers a branch, and that floorplan left 7.0 fF of wiring on X and 6.1 fF on Y in the extraction of commit ac95763, whose pair had 4 um and 3.3 um fingers. The pair of 3 um / 1.5 um and 3.7 um / 2 um fingers drawn since leaves the same 7.0 fF on X in the controller's extraction of commit 8537af0. With the feedback capacitor drawn, Y carries 6.9 fF of wiring in the extraction of commit 64343c6, against 6.1 fF on commit a68c9b6, and X keeps its 7.0 fF. Of the 0.8 fF added, 0.3 fF lies towards OUT, where it only adds to the 5.1 fF of the capacitor itself (the kit's typical model). Most of what is left on X lies inside the sinks and the pair, in the riser through both rows of the sinks beside the riser of G and in the drain columns of the input fingers. With the four-finger pair and the stacked sinks, X carries 13.1 fF of wiring and Y 6.9 fF in the controller's extraction of a ramp run of commit 3016c77, whose comparator layout is that of the design here but for the turn-on boost in the NMOS row. Most of the 6 fF added on X lies beside G (3.1 fF) and SI (2.6 fF), in the drain columns of the input fingers, whose width went from 7.4 um to 18.1 um, and in the sinks' X-side fingers. The cross-quad of the same fingers in two rows left 13.3 fF, so drawing the pair in one row with free tracks beside X's drain track gained almost nothing.

## Figures

The comparator is measured inside the controller, with the generated bias and the switch as the load, and its figures are on the controller page. The block is 68.72 um x 63.87 um (4389 um2, with 214.5 fF of wiring) in the `.ci/run` of commit c62c231 on two cores, against 68.72 um x 48.68 um (3345 um2, 141.7 fF) in the signoff run of commit eb6cb85 before the mend.

## Sizing against the turn-off tail

The turn-off over mismatch (design review R21) is still open. We tried first whether gate area alone can shrink the random part of the opening time enough. These were `signoff sim signoff/rectifier.toml ramp offset --schematic` runs on copies of the schematic of commit 3c99f6e outside the repository, with the ramp bench at each corner's own sensed slope (the switch's DC on-resistance at a 2.2 V gate drive times 0.197 mA/us: 3.6 mV/us at tt, 3.8 at ss -40 C, 5.1 at ss 125 C, 2.7 at ff -40 C and 3.7 at ff 125 C) and 40 samples at 2.2 V. Nothing of them was laid out or extracted.

| Schematic | Opening at ss -40 C, mean and sigma | Mean + 3.2 sigma |
|---|---|---|
| as drawn (offset sigma 1.77 mV at tt) | -294 ns, 456 ns | +1167 ns |
| four fingers a pair device, XMPI 4.44 um / 2.4 um, XMPL four fingers | -263 ns, 328 ns | +788 ns |
| the same with six fingers each | -63 ns, 346 ns | +1046 ns |

The extracted controller opens about 260 to 300 ns later than its schematic on the ramp, so the schematic's mean + 3.2 sigma has to stay under about +480 ns to keep the 2 % reverse limit (0.78 us at 0.2 mA/us) in a fresh draw, and none of these does. Two things limit the sizing. The sinks' share of the offset sigma at tt is 0.97 mV and the pair's 1.44 mV (runs with the other group's mismatch switched off by mm_ok=0), and the sinks are already at the 10 um length that the kit's nmosHV PCell allows, so at the branch current their area cannot grow without series devices or a larger mirror ratio. And every square micron of XMPI adds about 4 ns of lag, because its gate capacitance hangs on X while it leaves the triode region, whereas XMPR's area costs nothing (four times the area gave 20 ns less lag) and the sinks' very little. A larger pair therefore trades sigma for lag, and six fingers were no better than four. The mend needs one of the other ways of the plan as well: a bias that varies less over the corners, a faster sensed slope, or a turn-off point that the circuit trims from cycle to cycle.

## Turn-off over mismatch

The sizing trials above showed that the pair alone cannot be grown far enough. The mend in the design grows the sinks and the pair together, and pays back the lag it costs where it is cheapest. It was chosen from the schematic runs below, all outside the repository on copies of the schematic of commit 574de89 with the changes named in each row (`signoff sim signoff/rectifier.toml ramp offset iq --schematic`), with the ramp at each corner's own sensed slope and 2.2 V as in the section above.

Where the random offset comes from, with 100 samples at tt and 3.3 V (seed 5101):

| Schematic | Offset sigma |
|---|---|
| as drawn before (sinks of three 1 um / 10 um fingers, two-finger pair) | 1.61 mV |
| sinks of three stacks of two 2 um / 10 um devices, same pair | 1.39 mV |
| the same with four fingers a pair device | 0.90 mV |
| four-finger pair and sinks of three stacks of three 3 um / 10 um devices, with mismatch in XMPR only, XMPI only or the sinks only | 0.78, 0.63 and 0.28 mV |

The nmosHV PCell stops at 10 um of length, so the sinks grow in area at the same W/L as stacks of devices in series (`mirror(..., series=2)`), two stacks of two 3 um / 10 um devices a branch. Four times the gate area halves their share of the sigma, from about 1 mV (the previous section) to about 0.5 mV; three stacks of three such devices gave 0.28 mV in the table. The pair is then most of what is left, XMPR more than XMPI. XMPR's area costs no lag, but at a fixed length its W/L is tied to XMPI's by the offset, and its length cannot move without moving the threshold term of the offset (XMPR fingers of 6 um / 3 um instead of 3 um / 1.5 um gave -22 mV at tt). So the pair grows in step, four fingers a device, and XMPI's longer channel (2.4 um) with a W/L ratio of 0.942 puts the offset back between 4.7 and 6.7 mV.

What each way bought, as the late tail at ss -40 C (mean + 3.2 sigma of 80 samples at 3.8 mV/us, seed 4101) less the early room that an offset shift could trade for it (0.71 times the distance of the earliest nominal opening, ff 125 C at 2.7 mV/us and 1.4 V, from -1760 ns, which is -1500 ns less the extracted lag):

| Schematic | Tail at ss -40 C | Earliest nominal opening | Tail less room |
|---|---|---|---|
| stacked sinks (three stacks of three 3 um / 10 um devices) and four-finger pair | +817 ns | -1514 ns | 642 ns |
| the same with the pull-up limit XMPL at six fingers, or a weaker XMNL, or a wider XMPS | +805 to +841 ns | -1514 to -1554 ns | 631 to 680 ns |
| eight fingers a pair device | +1021 ns | -1214 ns | 634 ns |
| four stacks a branch, a third more branch current | +717 ns | -1774 ns | 727 ns (497 nA of controller current at ff 125 C) |
| the design's sinks, input 4.5 um / 2.4 um, ratio 0.94 (the design has 4.52 um) | +646 ns | -1774 ns | 656 ns |
| an ideal 32 nA bias at every corner in place of the generator | +630 ns | -1234 ns | 257 ns |

Every sizing lands at about the same figure: what a larger pair gains in sigma it loses in lag, and an offset shift that helps ss -40 C pushes ff 125 C out of the window's early side. Only a bias that does not move with the corners changes the figure much (the last row). The generator's current is proportional to absolute temperature over the rppd resistance, and rppd's resistance moves by 170 ppm/K and 10 % with its corner. Cancelling that rise takes a resistor of about +3300 ppm/K at megohms, and the kit's only one with such a coefficient, rsil, has 7 ohm per square. A threshold-referenced generator would fall with temperature instead, but needs about 20 Mohm. A trial that gave the generator's degenerated devices a different length (so that a threshold difference joins n UT ln 4) left its current at ss -40 C between 0.74 and 0.80 of tt and at ff 125 C between 1.37 and 1.47 (0.75 and 1.42 as drawn), or spread it further, in `signoff sim` runs of the bias alone at 2.2 V. None of these was built.

### On the extracted controller

Laid out, the larger pair and sinks put 13.1 fF of wiring on X against 7.0 fF before (Layout), and the extracted controller opens 300 to 480 ns later than its schematic on the ramp, against 260 to 300 ns before. 120 samples (seed 7) at ss -40 C, 3.8 mV/us and 2.2 V, `signoff sim signoff/rectifier.toml ramp --samples 120 --seed 7 --corner ss_cold --at slope=3.8 --at vdd=2.2` on each design's extracted controller:

| Design | Mean | Sigma | Latest | Over 780 ns |
|---|---|---|---|---|
| before the mend (commit 574de89) | +88 ns | 384 ns | +1034 ns | 4 of 120 |
| mended (commit 3016c77, before the turn-on boost) | +160 ns | 285 ns | +978 ns | 1 of 120 |

The mend takes about a quarter off the sigma of the opening time, and the wiring on X gives back part of it in the mean.

The opening over mismatch at each corner's own sensed slope, with 40 samples (seed 43001) at 2.2 V, on the extracted controller of commit a714c6d (`signoff sim signoff/rectifier.toml ramp --samples 40 --seed 43001 --corner C --at slope=S --at vdd=2.2`):

| Corner | Slope | Nominal | Mean | Sigma | Earliest | Latest |
|---|---|---|---|---|---|---|
| tt | 3.6 mV/us | -231 ns | -242 ns | 341 ns | -931 ns | +422 ns |
| ss -40 C | 3.8 mV/us | +154 ns | +145 ns | 335 ns | -481 ns | +814 ns |
| ss 125 C | 5.1 mV/us | +297 ns | +286 ns | 229 ns | -178 ns | +737 ns |
| ff -40 C | 2.7 mV/us | -1160 ns | -1182 ns | 457 ns | -2102 ns | -315 ns |
| ff 125 C | 3.7 mV/us | -670 ns | -692 ns | 311 ns | -1351 ns | -105 ns |

The ramp_mismatch row's own 40 fixed samples at ss -40 C reach +774 ns (sample 2), against the row's 780 ns, with a mean of +173 ns and a sigma of 320 ns. The draw above has one sample at ss -40 C past the row's limit (430010031, +814 ns; the same sample is the latest at ss 125 C, +737 ns). A sample of the ramp bench is not the same sample of the rect bench, because signoff draws each sample's mismatch over the netlist it simulates, and the controller alone and the whole rectifier list their devices differently: the rect bench's samples 1 to 31 of the same seed at ss -40 C (`signoff sim signoff/rectifier.toml rect --samples 31 --seed 43001 --corner ss_cold --at vin=2.5`, commit a714c6d) gave 0.133 % for sample 430010031 and 1.608 % at the most (430010027), with no run stopped. The rect draws below are therefore the measure of the reverse charge, and the ramp row's samples that of the opening. On the early side, at ff 125 C, 2.7 mV/us and 1.4 V (seed 43002), 17 of 40 samples open earlier than the window's -1500 ns, down to -2014 ns, against -1414 ns without mismatch; early costs bypass conduction, not reverse charge, and no row gates it with mismatch (pending row pumrect:review:r11). The random offset on the extracted controller is 1.01 to 1.03 mV (1 sigma of the offset row's 40 samples at tt in the `.ci/run` of commit c62c231), against 1.45 mV before the mend.

### The rectifier over mismatch

A fresh draw of 40 samples at each corner on the extracted rectifier of commit a714c6d (seeds 42001 to 42005, rect runs report, Fresh draw of the mended turn-off) kept every sample within the 2 % limit: 0.670 % at the most at tt, 1.383 % at ss -40 C, 0.968 % at ss 125 C, 0.211 % at ff -40 C and 0.229 % at ff 125 C. No run stopped. The samples that went past the limit before the mend came inside it: 612250016 gave 0.139 % at ss -40 C, where it gave 6.05 %, and 320020010 1.350 %, where it gave 2.192 % (rect runs report, Kept reverse-charge cases).

### Turn-on edge and PCE

The larger pair put capacitance on X that slowed the turn-on as well as the turn-off, and on commit 3016c77 the extracted rectifier's PCE fell by 0.44 points at tt (92.55 % against 92.99 %) and 0.37 points at ss -40 C. The turn-on boost (Operation) won that back and more. On the schematic it took the turn-on edge at 3.3 V from 2474 to 1796 ns at tt and from 2714 to 1654 ns at ss -40 C, and PCE from 94.19 to 95.61 % at tt and from 94.30 to 96.22 % at ss -40 C, with the ramp's nominal openings unchanged within 1 ns (`signoff sim ... delay ramp rect --schematic` on copies outside the repository). A boost twice as strong (3 um / 10 um) gained only 0.1 points more. The rect bench on the schematic at every corner (`signoff sim signoff/rectifier.toml rect --schematic --samples 0 --at vin=2.5`) gave PCE 93.41 to 94.67 % on commit 3016c77 and 94.43 to 96.27 % on commit a714c6d with the boost, VCE 87.98 to 89.82 %, reverse charge 0.122 to 0.202 % and one closing a half-period at every corner.

The delay bench on the extracted controller (`signoff sim signoff/rectifier.toml delay --samples 0`, five corners at 1.4, 2.2 and 3.3 V), and the rect bench's nominal run at 2.5 V on the extracted rectifier:

| Figure | Before the mend (574de89) | Mended (a714c6d) |
|---|---|---|
| Turn-off edge | 132 to 352 ns | 192 to 462 ns |
| Turn-on edge | 0.84 to 3.65 us | 0.68 to 2.27 us |
| PCE at tt, ss -40 C, ss 125 C, ff -40 C, ff 125 C | 92.99, 92.29, 92.63, 93.40, 93.64 % | 95.13, 95.74, 94.01, 95.80, 94.86 % |
| VCE at the same corners | 89.50, 89.53, 89.52, 88.88, 89.13 % | 89.72, 89.88, 89.64, 88.57, 89.37 % |
| Reverse charge at the same corners | 0.125, 0.153, 0.137, 0.156, 0.189 % | 0.154, 0.129, 0.303, 0.173, 0.200 % |

PCE rose at every corner, by 1.2 to 3.4 points. The turn-off edge is 60 to 110 ns slower, since the larger XMPI and its wiring load X, and the delay stretch row still misses on both edges (pending row pumrect:stretch:delay). VCE fell by 0.31 points at ff -40 C and rose at the other corners. The before figures are the CI run's of commit bed0ac8 (datasheet, Rectifier figures) for the rect bench and a `signoff sim` run of commit 574de89 for the delay bench; the mended rect figures are the nominal runs of the fresh draw, and CI's run gives them again.

The changed comparator was reviewed on the schematic by a reviewer with no part in the mend, after layout rather than before it as the issue asked. Its three findings, all of low severity, are in the design review page (Review of the mended comparator).

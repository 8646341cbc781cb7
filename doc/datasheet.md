# pumrect_rectifier datasheet (preliminary)

pumrect_rectifier is a two-stage active rectifier for a piezoelectric harvester on IHP SG13G2 3.3 V devices. A cross-coupled negative-voltage converter folds the piezo voltage into one polarity on NVC, and an active diode passes NVC to VOUT while it is higher. The active diode's 400 um PMOS switch is driven by a controller that runs from VOUT, so the block has no supply pin. A bypass diode charges VOUT from zero until the controller runs.

The rectifier is laid out (99.40 x 211.85 um, see the rectifier layout page) and signed off with the rows below on its extracted netlist. Every figure on this page is an extracted figure unless it says otherwise.

## Ports

| Port | Layer | Description |
|---|---|---|
| INP | Metal5, left edge | Piezo terminal |
| INN | Metal5, right edge | Piezo terminal |
| VOUT | Metal5, right edge | Rectified output. The storage capacitor and the load are outside the block. |
| VSS | Metal5, top edge | Ground and substrate |

## Operating conditions

| Quantity | Value |
|---|---|
| Source | Norton piezo model, 10 nF and 10 Mohm, 20 kHz, open-circuit peak 2.5 V |
| Load | 20 kohm parallel with 10 nF |
| Temperature | -40 C to 125 C |
| Controller supply (VOUT) | 1.4 V to 3.3 V |
| Corners | tt 27 C, ss and ff at -40 C and 125 C, resistors and capacitors moved with the transistors |

## Rectifier figures

All figures in this section come from the `signoff run signoff/rectifier.toml` that `.ci/run` made on a fresh clone of commit bed0ac8 on two cores, on the extracted rectifier (capacitance only), with vin = 2.5 V. The same run on fresh clones of commits 8ad3d9a and 1774621 printed the same figures in every rect row and the same iq, offset, ramp and turn-on figures (README, Run times, gives the time of the latter). The rect bench starts from VOUT = 0 with no initial condition and runs 30 periods. The mismatch rows hold 10 fixed-seed samples at tt.

| Row | Limit | tt | ss -40 C | ss 125 C | ff -40 C | ff 125 C | Margin |
|---|---|---|---|---|---|---|---|
| VCE, mean VOUT over vin | at least 80 % | 89.50 % | 89.53 % | 89.52 % | 88.88 % | 89.13 % | 8.9 points (ff -40 C) |
| PCE, load power over input power | at least 60 % | 92.99 % | 92.29 % | 92.63 % | 93.40 % | 93.64 % | 32.3 points (ss -40 C) |
| Reverse charge over forward charge | at most 2 % | 0.125 % | 0.153 % | 0.137 % | 0.156 % | 0.189 % | 1.81 points (ff 125 C) |
| Start-up, VOUT = 0 to 2.0 V | at most 500 us | 18.73 us | 20.34 us | 18.72 us | 18.42 us | 18.23 us | 480 us (ss -40 C) |
| Drift of mean VOUT between the last two periods | at most 2 mV | 0.003 mV | 0.102 mV | 0.017 mV | 0.086 mV | 0.005 mV | 1.9 mV (ss -40 C) |
| Switch closings in one half-period (our chatter row) | at most 1 | 1 | 1 | 1 | 1 | 1 | met |

| Row over 10 mismatch samples at tt | Limit | Least | Greatest | Margin |
|---|---|---|---|---|
| Reverse charge over forward charge (reverse_mismatch) | at most 2 % | 0.110 % | 0.151 % | 1.85 points (sample 10) |
| Switch closings in one half-period (our chatter_mismatch row) | at most 1 | 1 | 1 | met |

At a 0.8 V source peak (stretch row vce_low_input) the controller cannot run as designed, because VOUT stays under its 1.4 V floor. VCE is 28.0 % at tt, 46.6 % at ss -40 C, 41.3 % at ss 125 C and 32.1 % at ff -40 C, where VOUT was still falling at the end of the run (0.051 V over the last period), and 84.9 % at ff 125 C, where the controller still starts and closes the switch once a half-period at a VOUT of 0.68 V.

The bench's figures were checked against hand calculations in `tests/test_rect.py` on test-only rectifiers. A bridge of near-ideal diodes with a 100 nF load gives VCE within 0.5 % of 4 f Cp R / (1 + 4 f Cp R), corrected for the diode drops and the ripple. The bench's PCE equals the load and input powers integrated apart from its own data within 0.1 %. With the converter and an ideal switch whose turn-off offset is forced, +4 mV gives less than half the reverse charge of -4 mV, and the -4 mV figure lies within 30 % of (4 mV / 15 ohm)^2 / (2 Ip w CL / (Cp + CL)) over the forward charge.

### Extracted against schematic

The schematic figures below are from the nominal runs of `signoff sim signoff/rectifier.toml rect --schematic --samples 0 --at vin=2.5,0.8` at each corner, made at commit 12cecaf, whose rect bench is the one of the extracted figures above (unchanged since commit aa9461f). Each cell gives the schematic figure, then the extracted one.

| Row, 2.5 V, schematic / extracted | tt | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|
| VCE | 89.47 / 89.50 % | 89.72 / 89.53 % | 89.60 / 89.52 % | 88.59 / 88.88 % | 88.95 / 89.13 % |
| PCE | 94.81 / 92.99 % | 94.73 / 92.29 % | 94.01 / 92.63 % | 95.33 / 93.40 % | 94.73 / 93.64 % |
| Reverse charge | 0.164 / 0.125 % | 0.144 / 0.153 % | 0.142 / 0.137 % | 0.202 / 0.156 % | 0.194 / 0.189 % |
| Start-up to 2.0 V | 18.18 / 18.73 us | 18.15 / 20.34 us | 18.34 / 18.72 us | 18.09 / 18.42 us | 18.24 / 18.23 us |
| Drift of mean VOUT | 0.009 / 0.003 mV | 0 / 0.102 mV | 0.022 / 0.017 mV | 0.034 / 0.086 mV | 0.009 / 0.005 mV |
| Switch closings in one half-period | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| VCE at 0.8 V (vce_low_input) | 27.23 / 27.96 % | 6.62 / 46.6 % | 80.15 / 41.3 % | 40.05 / 32.1 % | 85.27 / 84.9 % |

VCE moves by at most 0.3 points. The straps add a few tenths of an ohm in series with the switch (rectifier layout page, Straps), against its 14 to 26 ohm, and the comparator senses the switch at its own strips, so strap resistance cannot move the sensed zero. CI extracts capacitance only, so strap resistance is not in these runs at all (see Wire resistance for the run that has it).

PCE falls by 1.1 to 2.4 points, and at tt, where we looked, the whole fall is the later closing of the switch. We ran ngspice once more on copies of the two tt decks of these runs, with NVC and the gate saved, and integrated the last period. The extracted rectifier takes 13.46 nJ from the source against 13.19 nJ on the schematic, for the same 12.52 and 12.51 nJ in the load. Its gate falls through half of VOUT 0.66 us later in the half-period (at 9.78 against 9.12 us), when NVC has risen to 386 mV above VOUT against 310 mV. When the switch closes, the piezo capacitance and the load capacitor share that step, which costs 0.5 Cp CL / (Cp + CL) times its square, 373 against 240 pJ a half-period with Cp = CL = 10 nF. The difference, 0.27 nJ a period, is the 0.26 nJ that the extracted rectifier loses more. The bypass diode carries almost nothing (0.014 nC of the 5.59 nC forward charge flows while the switch is open). The turn-on threshold itself is 122.8 to 198.8 mV (Controller figures), so most of the step is the controller's slow turn-on edge while NVC rises at about 0.2 V/us, and the extracted controller, with 837 fF of wiring (Blocks), is 0.66 us slower there. Which of its nodes adds the most was not run apart. The same charge sharing is the largest single loss on the schematic too (0.48 of the 0.68 nJ lost a period at tt), so a turn-on edge that closed the switch at the static threshold would be worth up to about 3 points of PCE. The delay stretch row, which the turn-on edge misses, measures the same edge.

At 0.8 V the two columns cannot be read as the effect of extraction. The controller needs 1.4 V, VOUT has not settled at every corner (the extracted rectifier at ff -40 C falls 51 mV over the last period, the schematic at ss -40 C 3.7 mV), and each figure is where its run stands after 1.5 ms from VOUT = 0. The runs of the extracted rectifier at 0.8 V, made at commit 12cecaf with `signoff sim signoff/rectifier.toml rect --samples 0 --at vin=0.8`, gave the figures of the CI run. At ss 125 C the schematic's controller still runs at a VOUT of 0.64 V and closes the switch once a half-period, and the extracted one does not close it at all, which halves VCE there. At ss -40 C it is the other way round: the schematic takes a tenth of the extracted rectifier's input power (1.6 against 14.5 uW) and holds VOUT at 53 mV, where the bench still counts one gate edge a half-period, while the extracted rectifier counts none. We did not look further into these runs.

The reverse charge stays under 0.2 % at every corner, and the start-up changes by -0.01 to +2.2 us, the most at ss -40 C, where the first closing comes later in the same way (amplitude-step page).

### Mismatch at the other corners

The reverse_mismatch row holds samples at tt only. A fresh draw of 20 samples at each corner on the extracted rectifier at 2.5 V (rect runs report, The extracted rectifier, Draws) gave at most 0.87 % at tt, 0.52 % at ss 125 C, 0.23 % at ff -40 C and 0.22 % at ff 125 C, but at ss -40 C two samples went over the 2 % limit (2.19 % and 2.64 %, samples 320020010 and 320020008) and two more over 1 %. At ss -40 C the generated bias is at about 0.71 of its tt value, the comparator is slowest, and the ramp row's nominal opening is already 268 ns late at 5.2 mV/us. A sample whose offset lies 3 sigma low (about 4.5 mV) opens the switch a further 1 to 1.5 us late on the slow turn-off ramp. This is design review finding R11's late side over mismatch, and the limit is not held there. It is not gated by any row (see Open items). The crossing runs ran the row's own 10 fixed-seed samples at ss -40 C as well, where the worst gave 1.25 % (crossing runs, Rectifier at 2.5 V).

The controller's own draw over mismatch (rect runs report, Controller benches: 8 samples at each corner on the extracted controller, seeds 33011 to 33015, at commit 12cecaf) shows the same side. On the ramp bench, 8 of its 80 samples open the switch outside our ramp row's window, one late (+468 ns at tt and 5.2 mV/us, past the +400 ns edge) and seven early (down to -1915 ns at ff 125 C and 2.7 mV/us). The controller's current stays under the 500 nA limit in every sample, 414 nA the most (ff 125 C, a margin of 86 nA), which the iq row, run without mismatch, does not judge. Both stand in the pending list as design review R11.

## Characterisation

The rect bench ran on the extracted rectifier at every corner against the source amplitude, the frequency, the load and the source capacitance, each from VOUT = 0 for 30.25 periods, with `make datasheet` (outside CI).

### Sweep figures

<!-- sweeps: written by python -m pumrect.datasheet, do not edit -->
<!-- end of sweeps -->

## Wire resistance

CI extracts capacitance only. Outside CI, the rect bench ran once at tt and 2.5 V on the rectifier extracted with wire resistance as well, with `signoff sim -D rectifier_netlist= signoff/rc.toml rect_rc --corner tt --at vin=2.5` at commit 12cecaf (1750 resistors in the extraction, 329 s of processor time with it). `benches/rect_rc.py` runs the rect bench's deck on that netlist, finds the pieces of VOUT that feed the comparator's reference pair and the gate driver, and prints how far each falls below the VOUT pin during the gate edges of the last period (10 to 90 % of VOUT, widened by 20 ns on each side).

| Figure at tt, 2.5 V | With wire resistance | CI, capacitance only (commit bed0ac8) |
|---|---|---|
| VCE | 89.46 % | 89.50 % |
| PCE | 92.76 % | 92.99 % |
| Reverse charge | 0.124 % | 0.125 % |
| Start-up to 2.0 V | 18.87 us | 18.73 us |
| Drift of mean VOUT | 0.019 mV | 0.003 mV |
| Switch closings in one half-period | 1 | 1 |
| Dip of the comparator's VOUT piece during the gate edges | 7.87 mV | |
| Dip of the gate driver's VOUT piece during the gate edges | 42.12 mV | |

Wire resistance costs 0.23 points of PCE and 0.04 points of VCE, and leaves the reverse charge as it was, because the comparator senses the switch at its own strips. The driver's edge current pulls its own piece of VOUT down by 42 mV, and the comparator's reference piece moves by a fifth of that (design review R13). That dip comes while the gate moves, after the comparator has switched, and it is far under the 122.8 mV by which NVC would have to rise to close the switch again, so the run still shows one closing in each half-period.

## Amplitude step

Outside CI, the source peak stepped from 2.5 V to 0.8 V for 1.1 ms and back (amplitude-step page), on the extracted rectifier at commit 12cecaf with `signoff sim signoff/outside.toml step`. At 0.8 V the controller stops at both corners. After the step back, VOUT reaches 2.0 V in 32.8 us at tt and 58.6 us at ss -40 C, and the switch closes once in each half-period again, with VCE 89.50 % at tt and 89.53 % at ss -40 C, as before the step. The same run at the other three binding corners and at the crossings below recovered within 59 us as well (crossing runs, Amplitude step at the crossings).

## Crossings

Outside CI, every controller bench and the rect bench ran at ten crossings of the ranges on the extracted netlists (crossing runs page): ss -40 C and ff 125 C with the controller at 1.4 V, ss with bcs and ff with wcs passives at -40 C and 125 C, and sf and fs at -40 C and 125 C. Every binding row holds at each of them. The least VCE is 89.17 % and the least PCE 92.24 % (ff -40 C with wcs passives), the reverse charge is at most 0.194 % without mismatch and 0.451 % over the reverse_mismatch row's 10 samples at the passive crossings and fs -40 C, and the controller current is at most 380.2 nA (ss 125 C with bcs passives). Our ramp row misses at ff 125 C with the controller at 1.4 V, where the switch opens 1602 ns before NVC falls through VOUT on the 2.7 mV/us ramp, against the row's 1500 ns, and the rectifier there still holds every rect row with VOUT at 1.42 V. At ss -40 C a 1.6 V source peak does not start the controller, which then runs from 1.52 V with a 1.7 V source, and keeps running down to a VOUT of 1.39 V once started.

## Controller figures

From the same run, on the extracted controller.

| Row | Limit | Least | Greatest | Margin |
|---|---|---|---|---|
| Controller current from VOUT and NVC at 3.3 V, both states | at most 500 nA | 122 nA | 374 nA (ff 125 C, on) | 126 nA |
| Turn-off offset, mean plus and minus 3 sigma of 40 samples, 1.4 to 3.3 V | -15 to 15 mV | 1.05 mV | 10.09 mV (tt, 1.4 V) | 4.9 mV |
| Switch opening against a falling NVC at 2.7 and 5.2 mV/us (our ramp row) | -1500 to 400 ns | -1335 ns (ff 125 C, 2.7 mV/us) | 268 ns (ss -40 C, 5.2 mV/us) | 132 ns (late side) |
| Turn-on threshold above VOUT (our turn_on row) | 60 to 250 mV | 122.8 mV | 198.8 mV | 51 mV |
| Delay after a 20 mV step (stretch) | at most 200 ns | 132 ns | 3.65 us (turn-on, ss -40 C) | missed |

## Blocks

Areas and wiring capacitance from the same run.

| Cell | Area | Wiring |
|---|---|---|
| pumrect_rectifier | 21058 um2 (99.40 x 211.85 um, ring included) | 1287 fF |
| pumrect_nvc | 1594 um2 (31.14 x 51.19 um) | 237 fF |
| pumrect_active_diode | 14354 um2 (93.60 x 153.36 um) | 1021 fF |
| pumrect_controller (inside the active diode) | 10885 um2 | 837 fF |

## Open items

- At ss -40 C, 2 of 20 mismatch samples of a fresh draw exceed the 2 % reverse-charge limit (see Mismatch at the other corners). No row gates it.
- At a 0.8 V source peak VCE is under the 60 % stretch limit at four corners. Three attempts on the schematic (design review, Rows out of reach) reached at best 46.3 % at tt and 22.3 % at ss -40 C with a 3000 um bypass, and the row is out of reach with a bypass diode and 3.3 V devices.
- The turn-on edge after a 20 mV step is far slower than the 200 ns stretch limit (controller page), 3.83 us at the slowest crossing.
- Our ramp row is missed at ff 125 C with the controller at 1.4 V, by 102 ns on the early side (crossing runs, Ramp against supply).

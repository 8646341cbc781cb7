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

The rows above hold the rectifier at one operating point, a 2.5 V, 20 kHz source of 10 nF into 20 kohm. This section shows how it behaves as the harvester moves away from that point. `make datasheet` runs the rect bench on the extracted rectifier at all five corners against the source peak, the frequency, the load and the source capacitance, one at a time with the others at their nominal values, and every point is a run of its own from VOUT = 0 over 30.25 source periods (`signoff sim signoff/datasheet.toml rect --samples 0 --at ...`). The same command runs the iq bench at 1.4, 2.2 and 3.3 V at every corner and the offset row's 40 samples at tt. The figures below come from `make datasheet CORES=8` on a fresh clone of commit 105b78f (27 min 45 s of wall time, 185 processor-minutes), and not one of its 135 rect runs stopped. An earlier run on a fresh clone of commit 11e35ef, with the same bench and design, gave the same figure in every table.

The controller's share of the input power is not printed by the bench, because the controller draws its current from VOUT inside the block. The script takes the larger of the iq bench's two states at the point's mean VOUT, interpolated between the three supplies and held at the 1.4 V figure below it, and divides its power by the input power, which it takes as the load power from the mean VOUT over PCE. It is an upper bound in that sense, and 0.16 to 0.31 % at the nominal point.

### Operating range

Every binding row (VCE, PCE, reverse charge, start-up and settled) holds at every corner over the ranges below, with the other conditions nominal. The limits of each range are sweep points, so the true edges lie somewhere between a met point and the next one out.

| Condition | Every binding row holds at every corner | First point out on each side |
|---|---|---|
| Source peak | 2.0 to 3.3 V | 1.5 V (VCE 59.1 % at ss -40 C) |
| Frequency | 15 to 20 kHz | 10 kHz (VCE 79.97 % at tt, 78.28 % at ff 125 C), 30 kHz (reverse 4.07 % at ss -40 C) |
| Load | 10 to 20 kohm | 5 kohm (VCE 71.6 to 71.8 % at every corner), 50 kohm (reverse 2.17 % at tt, 4.39 % at ss -40 C) |
| Source capacitance | 4.7 to 47 nF | 2.2 nF (VCE 70.4 to 75.2 %, start-up never reaches 80 % of the peak) |

### Where the figures fall off

A Norton source of capacitance Cp turns its own capacitance round each half-period before it delivers charge, so even ideal diodes give VOUT / vin = 4 f Cp R / (1 + 4 f Cp R), and the rectifier's own drops come on top. That limit is 94.1 % at the nominal point and 80 % where 4 f Cp R = 4, which is a 5 kohm load, a 5 kHz source or a 2.5 nF source capacitance. This sets the heavy-load, low-frequency and small-Cp ends, where VCE falls to about 70 to 75 % while PCE stays at 91 to 97 %. The loss there is in the source, not in the rectifier.

At low amplitude the controller cannot run, because it needs about 1.4 V on VOUT, and only the bypass diode conducts (VCE 28 to 58 % at tt from 0.8 to 1.2 V). The controller starts from a 1.5 V peak at tt and at ff -40 C, from 2.0 V at ss -40 C, and from 1.0 V or lower at 125 C, where the thresholds are lower. At ss -40 C the figures below 2.0 V are not monotonic (70.6 % at 1.0 V, 47.7 % at 1.2 V), because whether the controller starts during the first periods depends on the start-up path. At 0.8 V the ff -40 C run has not settled (51 mV of drift over the last period) and its PCE of 133 % is the load capacitor discharging, not a steady-state figure.

At high frequency the reverse charge is the limit. Once the piezo current passes zero with the switch still on, the switch current reverses with a slope of Ip w CL / (Cp + CL), and Ip itself is proportional to f, so the slope grows as f squared, while the comparator's lag on the turn-off ramp does not shrink. At 30 kHz the reverse charge is 1.5 % at tt and 4.1 % at ss -40 C, where the comparator is slowest, and at 50 kHz it is 4.6 to 16.6 % at every corner. The same late turn-off is the weakness that a fresh mismatch draw finds at 20 kHz (see Mismatch at the other corners).

At light load the reverse charge rises too. The charge lost at each late turn-off is set by the source, but the forward charge of a period falls with the load current, so the same loss is a larger share: 2.2 % at tt and 4.4 % at ss -40 C with 50 kohm. From 100 kohm up, VOUT has not settled within 30 periods at most corners (up to 84 mV of drift over the last period against the settled row's 2 mV), the switch closes in few of the periods, and the input power of the last period is close to zero or negative where the load capacitor gives charge back. PCE and the controller's share there are figures of a run that is still moving, such as a PCE of 42668 % at tt with 1 Mohm, and at two points (tt with 200 kohm, ss 125 C with 1 Mohm) no forward charge flowed in the last period, so no reverse figure is printed. The controller's share itself reaches 1 % at 100 kohm and 2 % at 500 kohm at tt, because its current stays while the load power falls.

A larger source capacitance raises Ip (14.8 mA at 47 nF), which shortens the start-up to 13.8 to 15.0 us and raises the turn-off slope, so the reverse charge grows to 1.21 % at ss -40 C with 47 nF, still inside the limit.

### Switch on-resistance at the operating point

The switch page gives 18.4 ohm at tt with the gate 2.2 V below the source, from a DC operating point with 10 mV across the switch (`tests/cases/switch_ron.sp`). As a second simulation we ran ngspice once more on a copy of the tt deck of `signoff sim signoff/rectifier.toml rect --samples 0 --corner tt --at vin=2.5` at commit 453b3c3, on the extracted rectifier, with NVC saved, and fitted the drop from NVC to VOUT against the output current by least squares over the last period wherever the gate was below 0.2 V and the current above 0.5 mA (198 points from 0.51 to 6.85 mA, VOUT 2.17 V on average). The fit gives 17.9 ohm, 2.6 % under the DC figure. The difference is within what the lower VOUT (a slightly weaker gate drive) and the current's own spread over the fit would explain either way, and it rules out a factor of 2 or a drop read across the wrong nodes.

### Sweep figures

The script reads each point's figures from its run's own log and holds them to every value that signoff's `spec/values.csv` lists, because values.csv leaves out every value of a row when one run of that row printed none (pending list, `pumrect:datasheet:values`). A run that stopped or was voided shows as failed in the tables and as a cross on the bottom edge of the plots, and a point whose figure lies off the plot's scale as a triangle on its top edge.

<!-- sweeps: written by python -m pumrect.datasheet, do not edit -->

The tables and plots of this part are written by `python -m pumrect.datasheet` (commit 105b78f, make datasheet).

![sweep_efficiency](plots/sweep_efficiency.png)

![sweep_reverse](plots/sweep_reverse.png)

![offset_histogram](plots/offset_histogram.png)

#### Against source peak

Every binding row holds at every corner at 2, 2.5, 3, 3.3 V.

| Source peak (V) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 0.8 | tt 27 C | 27.99 | 30.07 | 0.000 | 25.5 | 0.001 | 0.668 | missed: vce, pce |
| 0.8 | ss -40 C | 46.62 | 48.05 | 0.000 | not reached | 0.702 | 0.479 | missed: vce, pce, startup |
| 0.8 | ss 125 C | 41.34 | 43.24 | 0.013 | not reached | 0.000 | 0.729 | missed: vce, pce, startup |
| 0.8 | ff -40 C | 32.14 | 133.40 | 0.006 | 26.2 | 51.176 | 2.490 | missed: vce, settled |
| 0.8 | ff 125 C | 84.94 | 85.18 | 0.325 | 147.3 | 0.001 | 0.895 | met |
| 1 | tt 27 C | 48.54 | 50.22 | 0.010 | 22.4 | 0.000 | 0.514 | missed: vce, pce |
| 1 | ss -40 C | 70.62 | 73.94 | 0.064 | 25.8 | 0.408 | 0.389 | missed: vce |
| 1 | ss 125 C | 85.84 | 86.20 | 0.276 | 348.9 | 0.000 | 0.560 | met |
| 1 | ff -40 C | 47.62 | 48.92 | 0.010 | 22.5 | 0.001 | 0.493 | missed: vce, pce |
| 1 | ff 125 C | 87.33 | 87.61 | 0.416 | 24.4 | 0.002 | 0.716 | met |
| 1.2 | tt 27 C | 58.08 | 60.22 | 0.012 | 26.3 | 0.003 | 0.430 | missed: vce |
| 1.2 | ss -40 C | 47.72 | 48.81 | 0.010 | 22.7 | 0.000 | 0.317 | missed: vce, pce |
| 1.2 | ss 125 C | 87.88 | 88.61 | 0.260 | 24.7 | 0.002 | 0.468 | met |
| 1.2 | ff -40 C | 57.43 | 59.52 | 0.011 | not reached | 0.005 | 0.414 | missed: vce, pce, startup |
| 1.2 | ff 125 C | 88.42 | 89.60 | 0.362 | 22.9 | 0.007 | 0.603 | met |
| 1.5 | tt 27 C | 89.29 | 92.00 | 0.203 | 23.1 | 0.002 | 0.342 | met |
| 1.5 | ss -40 C | 59.11 | 61.37 | 0.012 | 24.7 | 0.014 | 0.257 | missed: vce |
| 1.5 | ss 125 C | 88.94 | 90.62 | 0.215 | 22.8 | 0.005 | 0.379 | met |
| 1.5 | ff -40 C | 89.04 | 92.92 | 0.202 | 23.0 | 0.011 | 0.334 | met |
| 1.5 | ff 125 C | 88.86 | 91.35 | 0.299 | 21.8 | 0.003 | 0.489 | met |
| 2 | tt 27 C | 89.45 | 92.89 | 0.160 | 21.6 | 0.000 | 0.261 | met |
| 2 | ss -40 C | 89.56 | 92.68 | 0.133 | 22.2 | 0.149 | 0.195 | met |
| 2 | ss 125 C | 89.39 | 92.07 | 0.166 | 20.8 | 0.015 | 0.289 | met |
| 2 | ff -40 C | 88.90 | 93.34 | 0.192 | 21.3 | 0.006 | 0.256 | met |
| 2 | ff 125 C | 89.01 | 92.96 | 0.230 | 18.8 | 0.019 | 0.376 | met |
| 2.5 | tt 27 C | 89.50 | 92.99 | 0.125 | 18.7 | 0.003 | 0.212 | met |
| 2.5 | ss -40 C | 89.53 | 92.29 | 0.153 | 20.3 | 0.102 | 0.158 | met |
| 2.5 | ss 125 C | 89.52 | 92.63 | 0.137 | 18.7 | 0.017 | 0.235 | met |
| 2.5 | ff -40 C | 88.88 | 93.40 | 0.156 | 18.4 | 0.086 | 0.208 | met |
| 2.5 | ff 125 C | 89.13 | 93.64 | 0.189 | 18.2 | 0.005 | 0.305 | met |
| 3 | tt 27 C | 89.52 | 92.80 | 0.106 | 18.1 | 0.006 | 0.178 | met |
| 3 | ss -40 C | 89.44 | 91.39 | 0.108 | 18.4 | 0.009 | 0.133 | met |
| 3 | ss 125 C | 89.57 | 92.74 | 0.128 | 18.3 | 0.013 | 0.198 | met |
| 3 | ff -40 C | 88.88 | 92.72 | 0.106 | 18.1 | 0.039 | 0.175 | met |
| 3 | ff 125 C | 89.22 | 94.00 | 0.162 | 18.2 | 0.002 | 0.258 | met |
| 3.3 | tt 27 C | 89.51 | 92.65 | 0.098 | 18.1 | 0.016 | 0.163 | met |
| 3.3 | ss -40 C | 89.39 | 90.99 | 0.127 | 18.1 | 0.015 | 0.121 | met |
| 3.3 | ss 125 C | 89.58 | 92.77 | 0.132 | 18.2 | 0.006 | 0.181 | met |
| 3.3 | ff -40 C | 88.89 | 92.28 | 0.098 | 18.0 | 0.018 | 0.160 | met |
| 3.3 | ff 125 C | 89.26 | 94.07 | 0.151 | 18.2 | 0.003 | 0.237 | met |

#### Against frequency

Every binding row holds at every corner at 15, 20 kHz.

| Frequency (kHz) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 5 | tt 27 C | 71.60 | 96.37 | 0.176 | 74.9 | 0.018 | 0.271 | missed: vce |
| 5 | ss -40 C | 69.86 | 97.05 | 0.115 | 74.4 | 0.078 | 0.209 | missed: vce |
| 5 | ss 125 C | 71.82 | 96.29 | 0.137 | 75.3 | 0.001 | 0.301 | missed: vce |
| 5 | ff -40 C | 71.89 | 95.76 | 0.259 | 75.5 | 0.005 | 0.259 | missed: vce |
| 5 | ff 125 C | 69.56 | 95.47 | 0.166 | 75.5 | 0.005 | 0.395 | missed: vce |
| 10 | tt 27 C | 79.97 | 95.81 | 0.126 | 36.5 | 0.013 | 0.242 | missed: vce |
| 10 | ss -40 C | 81.29 | 95.80 | 0.102 | 38.1 | 0.031 | 0.180 | met |
| 10 | ss 125 C | 81.62 | 95.24 | 0.131 | 36.7 | 0.005 | 0.264 | met |
| 10 | ff -40 C | 82.08 | 95.64 | 0.253 | 36.4 | 0.061 | 0.229 | met |
| 10 | ff 125 C | 78.28 | 95.60 | 0.159 | 36.6 | 0.079 | 0.353 | missed: vce |
| 15 | tt 27 C | 86.45 | 94.32 | 0.122 | 24.4 | 0.037 | 0.222 | met |
| 15 | ss -40 C | 86.90 | 93.84 | 0.128 | 26.3 | 0.050 | 0.165 | met |
| 15 | ss 125 C | 86.91 | 93.81 | 0.131 | 24.5 | 0.060 | 0.245 | met |
| 15 | ff -40 C | 84.73 | 94.47 | 0.169 | 24.2 | 0.043 | 0.220 | met |
| 15 | ff 125 C | 85.59 | 94.59 | 0.183 | 24.3 | 0.004 | 0.321 | met |
| 20 | tt 27 C | 89.50 | 92.99 | 0.125 | 18.7 | 0.003 | 0.212 | met |
| 20 | ss -40 C | 89.53 | 92.29 | 0.153 | 20.3 | 0.102 | 0.158 | met |
| 20 | ss 125 C | 89.52 | 92.63 | 0.137 | 18.7 | 0.017 | 0.235 | met |
| 20 | ff -40 C | 88.88 | 93.40 | 0.156 | 18.4 | 0.086 | 0.208 | met |
| 20 | ff 125 C | 89.13 | 93.64 | 0.189 | 18.2 | 0.005 | 0.305 | met |
| 30 | tt 27 C | 91.82 | 91.76 | 1.526 | 13.2 | 0.004 | 0.204 | met |
| 30 | ss -40 C | 91.02 | 91.01 | 4.066 | 14.3 | 0.649 | 0.154 | missed: reverse |
| 30 | ss 125 C | 91.41 | 91.39 | 1.901 | 13.2 | 0.003 | 0.227 | met |
| 30 | ff -40 C | 92.13 | 92.14 | 0.827 | 12.8 | 0.302 | 0.198 | met |
| 30 | ff 125 C | 92.24 | 92.66 | 0.236 | 12.4 | 0.001 | 0.293 | met |
| 50 | tt 27 C | 90.23 | 90.57 | 10.734 | 8.6 | 0.014 | 0.205 | missed: reverse |
| 50 | ss -40 C | 87.70 | 89.58 | 16.598 | 8.7 | 1.347 | 0.157 | missed: reverse |
| 50 | ss 125 C | 90.02 | 90.06 | 8.917 | 8.8 | 0.041 | 0.227 | missed: reverse |
| 50 | ff -40 C | 90.52 | 90.55 | 10.333 | 8.3 | 5.236 | 0.198 | missed: reverse, settled |
| 50 | ff 125 C | 92.02 | 91.75 | 4.623 | 8.0 | 0.001 | 0.290 | missed: reverse |

#### Against load

Every binding row holds at every corner at 10, 20 kohm.

| Load (kohm) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 5 | tt 27 C | 71.79 | 92.67 | 0.025 | 19.3 | 0.028 | 0.065 | missed: vce |
| 5 | ss -40 C | 71.72 | 91.44 | 0.028 | 21.1 | 0.133 | 0.048 | missed: vce |
| 5 | ss 125 C | 71.62 | 91.42 | 0.030 | 19.3 | 0.010 | 0.072 | missed: vce |
| 5 | ff -40 C | 71.57 | 93.45 | 0.025 | 19.0 | 0.052 | 0.064 | missed: vce |
| 5 | ff 125 C | 71.57 | 93.05 | 0.041 | 19.1 | 0.062 | 0.094 | missed: vce |
| 10 | tt 27 C | 82.28 | 93.06 | 0.057 | 18.9 | 0.071 | 0.115 | met |
| 10 | ss -40 C | 82.25 | 91.69 | 0.044 | 20.6 | 0.028 | 0.085 | met |
| 10 | ss 125 C | 82.24 | 92.41 | 0.064 | 18.9 | 0.059 | 0.127 | met |
| 10 | ff -40 C | 81.77 | 93.41 | 0.056 | 18.6 | 0.040 | 0.112 | met |
| 10 | ff 125 C | 81.98 | 93.84 | 0.089 | 18.5 | 0.008 | 0.166 | met |
| 20 | tt 27 C | 89.50 | 92.99 | 0.125 | 18.7 | 0.003 | 0.212 | met |
| 20 | ss -40 C | 89.53 | 92.29 | 0.153 | 20.3 | 0.102 | 0.158 | met |
| 20 | ss 125 C | 89.52 | 92.63 | 0.137 | 18.7 | 0.017 | 0.235 | met |
| 20 | ff -40 C | 88.88 | 93.40 | 0.156 | 18.4 | 0.086 | 0.208 | met |
| 20 | ff 125 C | 89.13 | 93.64 | 0.189 | 18.2 | 0.005 | 0.305 | met |
| 50 | tt 27 C | 94.62 | 93.98 | 2.169 | 18.6 | 0.001 | 0.508 | missed: reverse |
| 50 | ss -40 C | 94.30 | 93.75 | 4.387 | 20.2 | 0.009 | 0.383 | missed: reverse |
| 50 | ss 125 C | 94.04 | 93.48 | 2.394 | 18.6 | 0.003 | 0.565 | missed: reverse |
| 50 | ff -40 C | 94.96 | 94.18 | 1.439 | 18.3 | 0.006 | 0.493 | met |
| 50 | ff 125 C | 94.72 | 93.83 | 0.596 | 18.1 | 0.002 | 0.722 | met |
| 100 | tt 27 C | 93.42 | 92.44 | 2.352 | 18.6 | 59.465 | 1.011 | missed: reverse, settled |
| 100 | ss -40 C | 94.80 | 89.06 | 12.890 | 20.2 | 5.367 | 0.725 | missed: reverse, settled |
| 100 | ss 125 C | 94.04 | 63371.00 | 3905.500 | 18.6 | 0.373 | 766.677 | missed: reverse |
| 100 | ff -40 C | 93.74 | 92.61 | 1.628 | 18.3 | 59.650 | 0.982 | missed: settled |
| 100 | ff 125 C | 93.51 | 92.08 | 1.026 | 18.1 | 59.464 | 1.435 | missed: settled |
| 200 | tt 27 C | 95.01 | 122696.00 | not printed | 18.6 | 37.181 | 2641.061 | missed: reverse, settled |
| 200 | ss -40 C | 95.64 | 101.41 | 15.571 | 20.1 | 32.052 | 1.637 | missed: reverse, settled |
| 200 | ss 125 C | 92.09 | 99.56 | 10.559 | 18.6 | 46.764 | 2.457 | missed: reverse, settled |
| 200 | ff -40 C | 95.85 | 62.57 | 3.804 | 18.3 | 7.232 | 1.300 | missed: reverse, settled |
| 200 | ff 125 C | 92.35 | 44.84 | 0.995 | 18.0 | 26.322 | 1.414 | missed: pce, settled |
| 500 | tt 27 C | 93.61 | 39.14 | 10.782 | 18.6 | 11.399 | 2.135 | missed: pce, reverse, settled |
| 500 | ss -40 C | 95.37 | 47.56 | 18.328 | 20.1 | 10.280 | 1.925 | missed: pce, reverse, settled |
| 500 | ss 125 C | 95.79 | 36.76 | 9.257 | 18.6 | 84.293 | 2.185 | missed: pce, reverse, settled |
| 500 | ff -40 C | 96.22 | 45.33 | 11.125 | 18.3 | 11.913 | 2.346 | missed: pce, reverse, settled |
| 500 | ff 125 C | 95.49 | 28.89 | 3.342 | 18.0 | 19.122 | 2.207 | missed: pce, reverse, settled |
| 1000 | tt 27 C | 95.95 | 42668.40 | not printed | 18.6 | 0.119 | 4550.575 | missed: reverse |
| 1000 | ss -40 C | 94.69 | 61.41 | 42.893 | 20.1 | 0.424 | 5.003 | missed: reverse |
| 1000 | ss 125 C | 95.31 | 13930.90 | not printed | 18.6 | 3.332 | 1664.268 | missed: reverse, settled |
| 1000 | ff -40 C | 95.66 | 22.64 | 11.065 | 18.3 | 23.756 | 2.356 | missed: pce, reverse, settled |
| 1000 | ff 125 C | 95.27 | 14.20 | 3.220 | 18.0 | 27.722 | 2.175 | missed: pce, reverse, settled |

#### Against source capacitance

Every binding row holds at every corner at 4.7, 10, 22, 47 nF.

| Source capacitance (nF) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 2.2 | tt 27 C | 72.63 | 93.96 | 0.131 | not reached | 0.010 | 0.260 | missed: vce, startup |
| 2.2 | ss -40 C | 74.24 | 93.26 | 0.096 | not reached | 0.014 | 0.190 | missed: vce, startup |
| 2.2 | ss 125 C | 74.52 | 93.86 | 0.139 | not reached | 0.018 | 0.284 | missed: vce, startup |
| 2.2 | ff -40 C | 75.15 | 93.11 | 0.243 | not reached | 0.007 | 0.242 | missed: vce, startup |
| 2.2 | ff 125 C | 70.35 | 94.48 | 0.162 | not reached | 0.036 | 0.386 | missed: vce, startup |
| 4.7 | tt 27 C | 84.01 | 93.29 | 0.124 | 69.8 | 0.008 | 0.225 | met |
| 4.7 | ss -40 C | 84.51 | 92.14 | 0.095 | 70.7 | 0.016 | 0.167 | met |
| 4.7 | ss 125 C | 84.56 | 93.08 | 0.134 | 48.3 | 0.010 | 0.249 | met |
| 4.7 | ff -40 C | 81.99 | 93.25 | 0.127 | 70.0 | 0.078 | 0.224 | met |
| 4.7 | ff 125 C | 82.95 | 94.09 | 0.184 | 48.8 | 0.006 | 0.328 | met |
| 10 | tt 27 C | 89.50 | 92.99 | 0.125 | 18.7 | 0.003 | 0.212 | met |
| 10 | ss -40 C | 89.53 | 92.29 | 0.153 | 20.3 | 0.102 | 0.158 | met |
| 10 | ss 125 C | 89.52 | 92.63 | 0.137 | 18.7 | 0.017 | 0.235 | met |
| 10 | ff -40 C | 88.88 | 93.40 | 0.156 | 18.4 | 0.086 | 0.208 | met |
| 10 | ff 125 C | 89.13 | 93.64 | 0.189 | 18.2 | 0.005 | 0.305 | met |
| 22 | tt 27 C | 92.02 | 93.10 | 0.160 | 15.9 | 0.004 | 0.206 | met |
| 22 | ss -40 C | 91.81 | 92.49 | 0.619 | 16.5 | 0.003 | 0.155 | met |
| 22 | ss 125 C | 91.71 | 92.60 | 0.338 | 16.0 | 0.011 | 0.229 | met |
| 22 | ff -40 C | 92.00 | 93.58 | 0.283 | 15.5 | 0.027 | 0.202 | met |
| 22 | ff 125 C | 91.97 | 93.50 | 0.190 | 14.8 | 0.001 | 0.296 | met |
| 47 | tt 27 C | 92.94 | 93.24 | 0.362 | 14.8 | 0.006 | 0.205 | met |
| 47 | ss -40 C | 92.65 | 92.99 | 1.209 | 15.0 | 0.007 | 0.155 | met |
| 47 | ss 125 C | 92.44 | 92.63 | 0.660 | 15.0 | 0.002 | 0.228 | met |
| 47 | ff -40 C | 93.17 | 93.75 | 0.306 | 14.4 | 0.046 | 0.200 | met |
| 47 | ff 125 C | 93.01 | 93.52 | 0.192 | 13.8 | 0.005 | 0.293 | met |

#### Offset samples

| VOUT (V) | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| 1.4 | 40 | 5.74 | 1.45 | 3.25 | 8.45 |
| 2.2 | 40 | 5.42 | 1.45 | 2.95 | 8.15 |
| 3.3 | 40 | 5.41 | 1.45 | 2.90 | 8.15 |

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
- Away from the specified operating point, the reverse charge passes 2 % from a 30 kHz source (4.07 % at ss -40 C) and from a 50 kohm load (2.17 % at tt), because the comparator opens the switch late on the faster turn-off ramp or against a smaller forward charge (Characterisation). No row is set there.

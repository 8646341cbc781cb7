# pumrect_rectifier datasheet (preliminary)

pumrect_rectifier is a two-stage active rectifier for a piezoelectric harvester on IHP SG13G2 3.3 V devices. A cross-coupled negative-voltage converter folds the piezo voltage into one polarity on NVC, and an active diode passes NVC to VOUT while it is higher. The active diode's 400 um PMOS switch is driven by a controller that runs from VOUT, so the block has no supply pin. A bypass diode charges VOUT from zero until the controller runs.

The rectifier is laid out (99.40 x 227.04 um, see the rectifier layout page) and signed off with the rows below on its extracted netlist. Every figure on this page is an extracted figure unless it says otherwise.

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

All figures in this section come from the `signoff run signoff/rectifier.toml` that `.ci/run` made on a fresh clone of commit c62c231 on two cores, after the turn-off mend (comparator page, Turn-off over mismatch), on the extracted rectifier (capacitance only), with vin = 2.5 V. That run failed only in its fault check, whose patch no longer applied (mended since), and met every row. Before the mend the figures were those of commit bed0ac8 (comparator page, Turn-off over mismatch, gives them beside the new ones). The rect bench starts from VOUT = 0 with no initial condition and runs 30 periods. The mismatch rows hold 10 fixed-seed samples at tt.

| Row | Limit | tt | ss -40 C | ss 125 C | ff -40 C | ff 125 C | Margin |
|---|---|---|---|---|---|---|---|
| VCE, mean VOUT over vin | at least 80 % | 89.72 % | 89.88 % | 89.64 % | 88.57 % | 89.37 % | 8.6 points (ff -40 C) |
| PCE, load power over input power | at least 60 % | 95.13 % | 95.74 % | 94.01 % | 95.80 % | 94.86 % | 34.0 points (ss 125 C) |
| Reverse charge over forward charge | at most 2 % | 0.154 % | 0.129 % | 0.303 % | 0.173 % | 0.200 % | 1.70 points (ss 125 C) |
| Start-up, VOUT = 0 to 2.0 V | at most 500 us | 18.19 us | 18.75 us | 18.34 us | 18.08 us | 18.25 us | 481 us (ss -40 C) |
| Drift of mean VOUT between the last two periods | at most 2 mV | 0.012 mV | 0.010 mV | 0.006 mV | 0.001 mV | 0.008 mV | 1.99 mV (tt) |
| Switch closings in one half-period (our chatter row) | at most 1 | 1 | 1 | 1 | 1 | 1 | met |

| Row over 10 mismatch samples at tt | Limit | Least | Greatest | Margin |
|---|---|---|---|---|
| Reverse charge over forward charge (reverse_mismatch) | at most 2 % | 0.145 % | 0.169 % | 1.83 points (sample 4) |
| Switch closings in one half-period (our chatter_mismatch row) | at most 1 | 1 | 1 | met |

At a 0.8 V source peak (stretch row vce_low_input) the controller cannot run as designed, because VOUT stays under its 1.4 V floor. VCE is 28.0 % at tt and 46.5 % at ss -40 C, where only the bypass conducts, and 78.5 % at ss 125 C, 82.8 % at ff -40 C and 84.3 % at ff 125 C, where the controller still starts and closes the switch at a VOUT of 0.63 to 0.67 V (Characterisation, Where the figures fall off).

The bench's figures were checked against hand calculations in `tests/test_rect.py` on test-only rectifiers. A bridge of near-ideal diodes with a 100 nF load gives VCE within 0.5 % of 4 f Cp R / (1 + 4 f Cp R), corrected for the diode drops and the ripple. The bench's PCE equals the load and input powers integrated apart from its own data within 0.1 %. With the converter and an ideal switch whose turn-off offset is forced, +4 mV gives less than half the reverse charge of -4 mV, and the -4 mV figure lies within 30 % of (4 mV / 15 ohm)^2 / (2 Ip w CL / (Cp + CL)) over the forward charge.

### Extracted against schematic

After the turn-off mend the extracted rectifier loses much less to its layout. On commit a714c6d the schematic's nominal runs (`signoff sim signoff/rectifier.toml rect --schematic --samples 0 --at vin=2.5`) and the extracted rectifier's (the nominal runs of the fresh draw, rect runs report) give, schematic then extracted:

| Row, 2.5 V, schematic / extracted, commit a714c6d | tt | ss -40 C | ss 125 C | ff -40 C | ff 125 C |
|---|---|---|---|---|---|
| VCE | 89.53 / 89.72 % | 89.82 / 89.88 % | 89.70 / 89.64 % | 87.98 / 88.57 % | 89.11 / 89.37 % |
| PCE | 95.55 / 95.13 % | 96.22 / 95.74 % | 94.43 / 94.01 % | 96.27 / 95.80 % | 95.16 / 94.86 % |
| Reverse charge | 0.150 / 0.154 % | 0.122 / 0.129 % | 0.149 / 0.303 % | 0.161 / 0.173 % | 0.202 / 0.200 % |

PCE now falls by 0.3 to 0.5 points from the schematic to the layout, because the comparator's turn-on boost closes the switch sooner on the extracted controller as well (comparator page, Turn-off over mismatch). The rest of this section is the analysis of the design before the mend.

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

The reverse_mismatch row holds samples at tt only. Before the turn-off mend a fresh draw of 20 samples at each corner on the extracted rectifier at 2.5 V (rect runs report, The extracted rectifier, Draws) had two samples over the 2 % limit at ss -40 C (2.19 % and 2.64 %, samples 320020010 and 320020008), where the generated bias is lowest and the comparator slowest, and a draw of 16 at commit 3c99f6e had one (612250016) over it at four corners (design review R21). After the mend, a fresh draw of 40 samples at each corner on the extracted rectifier of commit a714c6d (rect runs report, Fresh draw of the mended turn-off) kept every sample within the limit: at most 0.670 % at tt, 1.383 % at ss -40 C, 0.968 % at ss 125 C, 0.211 % at ff -40 C and 0.229 % at ff 125 C, and the samples that went over it before now give 0.14 to 1.35 %. Our ramp_mismatch row holds the opening on the ramp over 40 fixed samples at ss -40 C in CI (comparator page).

Before the mend, the controller's own draw over mismatch (rect runs report, Controller benches: 8 samples at each corner on the extracted controller, seeds 33011 to 33015, at commit 12cecaf) showed the same side. On the ramp bench, 8 of its 80 samples open the switch outside our ramp row's window, one late (+468 ns at tt and 5.2 mV/us, past the +400 ns edge) and seven early (down to -1915 ns at ff 125 C and 2.7 mV/us). The controller's current stays under the 500 nA limit in every sample, 414 nA the most (ff 125 C, a margin of 86 nA), which the iq row, run without mismatch, does not judge. After the mend, 17 of 40 samples at ff 125 C, 2.7 mV/us and 1.4 V still open earlier than -1500 ns (comparator page), and the early side over mismatch stands in the pending list as design review R11.

## Characterisation

The rows above hold the rectifier at one operating point, a 2.5 V, 20 kHz source of 10 nF into 20 kohm. This section shows how it behaves as the harvester moves away from that point. `make datasheet` runs the rect bench on the extracted rectifier at all five corners against the source peak, the frequency, the load and the source capacitance, one at a time with the others at their nominal values, and every point is a run of its own from VOUT = 0 over 30.25 source periods (`signoff sim signoff/datasheet.toml rect --samples 0 --at ...`). The same command runs the iq bench at 1.4, 2.2 and 3.3 V at every corner and the offset row's 40 samples at tt. The figures below come from `make datasheet CORES=6` on a fresh clone of commit a714c6d, the design after the turn-off mend (comparator page, Turn-off over mismatch), which took about 41 min of wall time while other runs shared the machine, and not one of its 135 rect runs stopped. Its processor time was not taken. Before the mend, `make datasheet CORES=8` on a fresh clone of commit 105b78f took 27 min 45 s of wall time and 185 processor-minutes.

The controller's share of the input power is not printed by the bench, because the controller draws its current from VOUT inside the block. The script takes the larger of the iq bench's two states at the point's mean VOUT, interpolated between the three supplies and held at the 1.4 V figure below it, and divides its power by the input power, which it takes as the load power from the mean VOUT over PCE. It is an upper bound in that sense, and 0.19 to 0.33 % at the nominal point.

### Operating range

Every binding row (VCE, PCE, reverse charge, start-up and settled) holds at every corner over the ranges below, with the other conditions nominal. The limits of each range are sweep points, so the true edges lie somewhere between a met point and the next one out.

| Condition | Every binding row holds at every corner | First point out on each side |
|---|---|---|
| Source peak | 2.0 to 3.3 V | 1.5 V (VCE 59.1 % at ss -40 C) |
| Frequency | 15 to 20 kHz | 10 kHz (VCE 79.70 % at tt, 78.48 % at ff 125 C), 30 kHz (reverse 2.35 % at ss -40 C, 3.08 % at ss 125 C) |
| Load | 10 to 20 kohm | 5 kohm (VCE 71.5 to 72.0 % at every corner), 50 kohm (reverse 2.11 % at tt; at ss 125 C VOUT drifts 112.8 mV over the last period) |
| Source capacitance | 4.7 to 47 nF | 2.2 nF (VCE 70.8 to 75.1 %, start-up never reaches 80 % of the peak) |

### Where the figures fall off

A Norton source of capacitance Cp turns its own capacitance round each half-period before it delivers charge, so even ideal diodes give VOUT / vin = 4 f Cp R / (1 + 4 f Cp R), and the rectifier's own drops come on top. That limit is 94.1 % at the nominal point and 80 % where 4 f Cp R = 4, which is a 5 kohm load, a 5 kHz source or a 2.5 nF source capacitance. This sets the heavy-load, low-frequency and small-Cp ends, where VCE falls to about 70 to 75 % while PCE stays at 91 to 97 %. The loss there is in the source, not in the rectifier.

At low amplitude the controller cannot run, because it needs about 1.4 V on VOUT, and only the bypass diode conducts (VCE 28.0 % at 0.8 V and 48.5 % at 1.0 V at tt). The controller starts from a 1.2 V peak at tt, from 1.5 V at ff -40 C, from 2.0 V at ss -40 C, and from 0.8 V at 125 C, where the thresholds are lower. Below 2.0 V the figures are not monotonic at ss -40 C (83.1 % at 1.0 V, 47.7 % at 1.2 V) and at ff -40 C (82.8 % at 0.8 V, 47.6 % at 1.0 V), because whether the controller starts during the first periods depends on the start-up path. Where it starts at 0.8 V it runs from a VOUT of 0.63 to 0.67 V and is slow: the reverse charge reaches 16.8 % at ff -40 C and 2.7 % at ss 125 C. Before the mend the controller did not run at 0.8 V at ff -40 C and ss 125 C; the stronger start-up injector of the bias generator (bias page) is the likely difference, which was not run apart.

At high frequency the reverse charge is the limit. Once the piezo current passes zero with the switch still on, the switch current reverses with a slope of Ip w CL / (Cp + CL), and Ip itself is proportional to f, so the slope grows as f squared, while the comparator's lag on the turn-off ramp does not shrink. At 30 kHz the reverse charge is 1.1 % at tt, 2.3 % at ss -40 C and 3.1 % at ss 125 C, where the comparator is slowest on the ramp, and at 50 kHz it is 6.3 to 15.0 % at every corner. The same late turn-off is the weakness that a fresh mismatch draw finds at 20 kHz (see Mismatch at the other corners).

At light load the reverse charge rises too. The charge lost at each late turn-off is set by the source, but the forward charge of a period falls with the load current, so the same loss is a larger share: 2.1 % at tt and 1.9 % at ss -40 C with 50 kohm. At ss 125 C with 50 kohm VOUT has not settled within 30 periods (112.8 mV of drift over the last period against the settled row's 2 mV), and from 100 kohm up it has not settled at most corners (up to 60.5 mV), the switch closes in few of the periods, and the input power of the last period is close to zero or negative where the load capacitor gives charge back. PCE and the controller's share there are figures of a run that is still moving, such as a PCE of 9130 % at tt with 1 Mohm, and at seven points from 200 kohm up no forward charge flowed in the last period, so no reverse figure is printed. The controller's share itself reaches 1.1 % at 100 kohm and 1.4 % at 500 kohm at tt, because its current stays while the load power falls.

A larger source capacitance raises Ip (14.8 mA at 47 nF), which shortens the start-up to 13.1 to 14.6 us and raises the turn-off slope, so the reverse charge grows to 1.43 % at ss 125 C with 47 nF, still inside the limit.

### Switch on-resistance at the operating point

The switch page gives 18.4 ohm at tt with the gate 2.2 V below the source, from a DC operating point with 10 mV across the switch (`tests/cases/switch_ron.sp`). As a second simulation we ran ngspice once more on a copy of the tt deck of `signoff sim signoff/rectifier.toml rect --samples 0 --corner tt --at vin=2.5` at commit 453b3c3, on the extracted rectifier, with NVC saved, and fitted the drop from NVC to VOUT against the output current by least squares over the last period wherever the gate was below 0.2 V and the current above 0.5 mA (198 points from 0.51 to 6.85 mA, VOUT 2.17 V on average). The fit gives 17.9 ohm, 2.6 % under the DC figure. The difference is within what the lower VOUT (a slightly weaker gate drive) and the current's own spread over the fit would explain either way, and it rules out a factor of 2 or a drop read across the wrong nodes.

### Sweep figures

The script reads each point's figures from its run's own log and holds them to every value that signoff's `spec/values.csv` lists, because values.csv leaves out every value of a row when one run of that row printed none (pending list, `pumrect:datasheet:values`). A run that stopped or was voided shows as failed in the tables and as a cross on the bottom edge of the plots, and a point whose figure lies off the plot's scale as a triangle on its top edge.

<!-- sweeps: written by python -m pumrect.datasheet, do not edit -->

The tables and plots of this part are written by `python -m pumrect.datasheet` (commit a714c6d, make datasheet).

![sweep_efficiency](plots/sweep_efficiency.png)

![sweep_reverse](plots/sweep_reverse.png)

![offset_histogram](plots/offset_histogram.png)

#### Against source peak

Every binding row holds at every corner at 2, 2.5, 3, 3.3 V.

| Source peak (V) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 0.8 | tt 27 C | 28.00 | 30.08 | 0.000 | 25.5 | 0.005 | 0.738 | missed: vce, pce |
| 0.8 | ss -40 C | 46.46 | 47.91 | 0.000 | not reached | 0.653 | 0.549 | missed: vce, pce, startup |
| 0.8 | ss 125 C | 78.50 | 79.08 | 2.690 | 23.9 | 0.001 | 0.746 | missed: vce, reverse |
| 0.8 | ff -40 C | 82.83 | 84.06 | 16.763 | 26.2 | 0.007 | 0.700 | missed: reverse |
| 0.8 | ff 125 C | 84.26 | 84.36 | 0.332 | 21.0 | 0.000 | 0.954 | met |
| 1 | tt 27 C | 48.54 | 50.25 | 0.010 | 22.3 | 0.003 | 0.569 | missed: vce, pce |
| 1 | ss -40 C | 83.10 | 84.51 | 21.378 | 25.8 | 0.012 | 0.433 | missed: reverse |
| 1 | ss 125 C | 85.18 | 85.37 | 0.686 | 21.2 | 0.001 | 0.594 | met |
| 1 | ff -40 C | 47.62 | 48.93 | 0.010 | 22.4 | 0.001 | 0.567 | missed: vce, pce |
| 1 | ff 125 C | 86.91 | 86.85 | 0.427 | 24.0 | 0.001 | 0.762 | met |
| 1.2 | tt 27 C | 88.72 | 90.08 | 0.270 | 20.3 | 0.005 | 0.465 | met |
| 1.2 | ss -40 C | 47.72 | 48.82 | 0.010 | 22.7 | 0.001 | 0.363 | missed: vce, pce |
| 1.2 | ss 125 C | 87.53 | 87.94 | 0.561 | 23.1 | 0.001 | 0.496 | met |
| 1.2 | ff -40 C | 57.43 | 59.50 | 0.012 | 20.6 | 0.001 | 0.477 | missed: vce, pce |
| 1.2 | ff 125 C | 88.41 | 89.18 | 0.375 | 22.1 | 0.003 | 0.641 | met |
| 1.5 | tt 27 C | 89.36 | 92.34 | 0.218 | 22.9 | 0.009 | 0.379 | met |
| 1.5 | ss -40 C | 59.11 | 61.33 | 0.012 | 20.4 | 0.003 | 0.294 | missed: vce |
| 1.5 | ss 125 C | 88.89 | 90.55 | 0.385 | 22.2 | 0.007 | 0.402 | met |
| 1.5 | ff -40 C | 88.84 | 93.59 | 0.223 | 18.6 | 0.013 | 0.388 | met |
| 1.5 | ff 125 C | 89.00 | 91.46 | 0.311 | 19.4 | 0.006 | 0.522 | met |
| 2 | tt 27 C | 89.60 | 94.20 | 0.171 | 19.4 | 0.017 | 0.291 | met |
| 2 | ss -40 C | 89.79 | 95.09 | 0.134 | 22.2 | 0.003 | 0.228 | met |
| 2 | ss 125 C | 89.47 | 92.79 | 0.266 | 18.8 | 0.004 | 0.309 | met |
| 2 | ff -40 C | 88.57 | 95.07 | 0.180 | 19.5 | 0.021 | 0.299 | met |
| 2 | ff 125 C | 89.21 | 93.62 | 0.242 | 18.3 | 0.008 | 0.403 | met |
| 2.5 | tt 27 C | 89.72 | 95.13 | 0.154 | 18.2 | 0.012 | 0.238 | met |
| 2.5 | ss -40 C | 89.88 | 95.74 | 0.129 | 18.7 | 0.010 | 0.186 | met |
| 2.5 | ss 125 C | 89.64 | 94.01 | 0.303 | 18.3 | 0.006 | 0.252 | met |
| 2.5 | ff -40 C | 88.57 | 95.80 | 0.173 | 18.1 | 0.001 | 0.245 | met |
| 2.5 | ff 125 C | 89.37 | 94.86 | 0.200 | 18.2 | 0.008 | 0.328 | met |
| 3 | tt 27 C | 89.80 | 95.66 | 0.151 | 18.1 | 0.008 | 0.201 | met |
| 3 | ss -40 C | 89.91 | 96.01 | 0.176 | 18.1 | 0.013 | 0.158 | met |
| 3 | ss 125 C | 89.72 | 94.74 | 0.390 | 18.3 | 0.017 | 0.214 | met |
| 3 | ff -40 C | 88.66 | 96.30 | 0.194 | 18.1 | 0.036 | 0.207 | met |
| 3 | ff 125 C | 89.50 | 95.63 | 0.177 | 18.2 | 0.012 | 0.278 | met |
| 3.3 | tt 27 C | 89.83 | 95.90 | 0.144 | 18.1 | 0.041 | 0.184 | met |
| 3.3 | ss -40 C | 89.92 | 96.10 | 0.227 | 18.1 | 0.025 | 0.144 | met |
| 3.3 | ss 125 C | 89.74 | 95.06 | 0.436 | 18.3 | 0.006 | 0.196 | met |
| 3.3 | ff -40 C | 88.71 | 96.39 | 0.218 | 18.1 | 0.022 | 0.190 | met |
| 3.3 | ff 125 C | 89.55 | 95.90 | 0.168 | 18.2 | 0.004 | 0.255 | met |

#### Against frequency

Every binding row holds at every corner at 15, 20 kHz.

| Frequency (kHz) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 5 | tt 27 C | 71.04 | 96.30 | 0.160 | 75.2 | 0.015 | 0.300 | missed: vce |
| 5 | ss -40 C | 71.96 | 97.18 | 0.121 | 74.7 | 0.015 | 0.233 | missed: vce |
| 5 | ss 125 C | 67.54 | 96.48 | 0.119 | 75.5 | 0.000 | 0.340 | missed: vce |
| 5 | ff -40 C | 69.13 | 95.68 | 0.194 | 75.0 | 0.007 | 0.309 | missed: vce |
| 5 | ff 125 C | 69.79 | 95.48 | 0.178 | 75.7 | 0.001 | 0.420 | missed: vce |
| 10 | tt 27 C | 79.70 | 96.55 | 0.139 | 36.5 | 0.044 | 0.270 | missed: vce |
| 10 | ss -40 C | 80.95 | 97.16 | 0.105 | 36.5 | 0.041 | 0.208 | met |
| 10 | ss 125 C | 82.05 | 95.82 | 0.136 | 36.7 | 0.003 | 0.280 | met |
| 10 | ff -40 C | 80.42 | 96.37 | 0.176 | 36.4 | 0.028 | 0.269 | met |
| 10 | ff 125 C | 78.48 | 96.02 | 0.168 | 36.7 | 0.025 | 0.377 | missed: vce |
| 15 | tt 27 C | 86.57 | 95.82 | 0.142 | 24.2 | 0.010 | 0.247 | met |
| 15 | ss -40 C | 87.07 | 96.45 | 0.112 | 24.6 | 0.018 | 0.193 | met |
| 15 | ss 125 C | 87.13 | 94.91 | 0.138 | 24.4 | 0.021 | 0.261 | met |
| 15 | ff -40 C | 83.76 | 96.35 | 0.158 | 24.1 | 0.032 | 0.259 | met |
| 15 | ff 125 C | 85.87 | 95.51 | 0.195 | 24.3 | 0.041 | 0.343 | met |
| 20 | tt 27 C | 89.72 | 95.13 | 0.154 | 18.2 | 0.012 | 0.238 | met |
| 20 | ss -40 C | 89.88 | 95.74 | 0.129 | 18.7 | 0.010 | 0.186 | met |
| 20 | ss 125 C | 89.64 | 94.01 | 0.303 | 18.3 | 0.006 | 0.252 | met |
| 20 | ff -40 C | 88.57 | 95.80 | 0.173 | 18.1 | 0.001 | 0.245 | met |
| 20 | ff 125 C | 89.37 | 94.86 | 0.200 | 18.2 | 0.008 | 0.328 | met |
| 30 | tt 27 C | 92.40 | 94.00 | 1.114 | 12.3 | 0.016 | 0.228 | met |
| 30 | ss -40 C | 92.30 | 94.49 | 2.349 | 13.1 | 0.003 | 0.179 | missed: reverse |
| 30 | ss 125 C | 91.79 | 92.77 | 3.076 | 12.4 | 0.009 | 0.243 | missed: reverse |
| 30 | ff -40 C | 92.65 | 94.87 | 0.219 | 12.2 | 0.001 | 0.232 | met |
| 30 | ff 125 C | 92.48 | 93.91 | 0.264 | 12.2 | 0.002 | 0.315 | met |
| 50 | tt 27 C | 92.80 | 92.22 | 11.901 | 7.8 | 0.049 | 0.223 | missed: reverse |
| 50 | ss -40 C | 92.85 | 92.32 | 14.994 | 8.3 | 0.001 | 0.174 | missed: reverse |
| 50 | ss 125 C | 91.75 | 90.91 | 12.643 | 7.9 | 0.005 | 0.238 | missed: reverse |
| 50 | ff -40 C | 93.86 | 93.44 | 7.627 | 7.6 | 0.004 | 0.226 | missed: reverse |
| 50 | ff 125 C | 93.18 | 92.66 | 6.270 | 7.5 | 0.000 | 0.308 | missed: reverse |

#### Against load

Every binding row holds at every corner at 10, 20 kohm.

| Load (kohm) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 5 | tt 27 C | 71.96 | 94.35 | 0.028 | 18.9 | 0.054 | 0.073 | missed: vce |
| 5 | ss -40 C | 72.02 | 94.66 | 0.034 | 19.4 | 0.080 | 0.057 | missed: vce |
| 5 | ss 125 C | 71.70 | 92.60 | 0.113 | 19.2 | 0.010 | 0.077 | missed: vce |
| 5 | ff -40 C | 71.52 | 95.47 | 0.029 | 18.8 | 0.037 | 0.075 | missed: vce |
| 5 | ff 125 C | 71.74 | 93.86 | 0.043 | 19.1 | 0.014 | 0.100 | missed: vce |
| 10 | tt 27 C | 82.51 | 95.26 | 0.064 | 18.4 | 0.065 | 0.129 | met |
| 10 | ss -40 C | 82.62 | 95.66 | 0.056 | 19.0 | 0.019 | 0.101 | met |
| 10 | ss 125 C | 82.36 | 93.97 | 0.169 | 18.6 | 0.019 | 0.137 | met |
| 10 | ff -40 C | 81.65 | 96.13 | 0.072 | 18.3 | 0.075 | 0.132 | met |
| 10 | ff 125 C | 82.22 | 95.00 | 0.094 | 18.5 | 0.006 | 0.178 | met |
| 20 | tt 27 C | 89.72 | 95.13 | 0.154 | 18.2 | 0.012 | 0.238 | met |
| 20 | ss -40 C | 89.88 | 95.74 | 0.129 | 18.7 | 0.010 | 0.186 | met |
| 20 | ss 125 C | 89.64 | 94.01 | 0.303 | 18.3 | 0.006 | 0.252 | met |
| 20 | ff -40 C | 88.57 | 95.80 | 0.173 | 18.1 | 0.001 | 0.245 | met |
| 20 | ff 125 C | 89.37 | 94.86 | 0.200 | 18.2 | 0.008 | 0.328 | met |
| 50 | tt 27 C | 94.88 | 94.52 | 2.109 | 18.1 | 0.002 | 0.560 | missed: reverse |
| 50 | ss -40 C | 95.11 | 95.29 | 1.885 | 18.6 | 0.003 | 0.439 | met |
| 50 | ss 125 C | 88.69 | 91.17 | 0.574 | 18.2 | 112.779 | 0.617 | missed: settled |
| 50 | ff -40 C | 95.27 | 95.25 | 0.525 | 18.0 | 0.007 | 0.568 | met |
| 50 | ff 125 C | 94.76 | 94.02 | 0.982 | 18.1 | 0.001 | 0.770 | met |
| 100 | tt 27 C | 93.63 | 92.90 | 2.356 | 18.0 | 59.655 | 1.114 | missed: reverse, settled |
| 100 | ss -40 C | 93.83 | 93.76 | 2.055 | 18.6 | 59.638 | 0.875 | missed: reverse, settled |
| 100 | ss 125 C | 93.96 | 64575.00 | 3893.110 | 18.2 | 1.594 | 827.779 | missed: reverse |
| 100 | ff -40 C | 95.27 | 47.56 | 0.526 | 17.9 | 4.967 | 0.567 | missed: pce, settled |
| 100 | ff 125 C | 94.69 | 16680.90 | 270.467 | 18.1 | 1.842 | 273.300 | missed: reverse |
| 200 | tt 27 C | 94.83 | 46.53 | 2.333 | 18.0 | 0.060 | 1.103 | missed: pce, reverse |
| 200 | ss -40 C | 95.59 | 167856.00 | not printed | 18.6 | 7.065 | 3080.144 | missed: reverse, settled |
| 200 | ss 125 C | 95.23 | 57392.30 | 12594.200 | 18.1 | 29.431 | 1452.863 | missed: reverse, settled |
| 200 | ff -40 C | 96.16 | 62.97 | 2.854 | 17.9 | 7.841 | 1.489 | missed: reverse, settled |
| 200 | ff 125 C | 97.03 | 44372.60 | not printed | 18.0 | 56.356 | 1420.939 | missed: reverse, settled |
| 500 | tt 27 C | 93.07 | 23.05 | 5.733 | 18.0 | 0.735 | 1.390 | missed: pce, reverse |
| 500 | ss -40 C | 94.81 | 52906.20 | not printed | 18.6 | 24.489 | 2445.626 | missed: reverse, settled |
| 500 | ss 125 C | 95.99 | 31191.50 | 125897.000 | 18.1 | 60.494 | 1959.140 | missed: reverse, settled |
| 500 | ff -40 C | 97.30 | 164680.00 | not printed | 17.9 | 38.621 | 9629.776 | missed: reverse, settled |
| 500 | ff 125 C | 96.78 | 14934.00 | 34551.300 | 18.0 | 25.574 | 1198.506 | missed: reverse, settled |
| 1000 | tt 27 C | 91.97 | 9130.39 | not printed | 18.0 | 12.389 | 1113.438 | missed: reverse, settled |
| 1000 | ss -40 C | 94.38 | 21502.00 | not printed | 18.6 | 12.496 | 1996.278 | missed: reverse, settled |
| 1000 | ss 125 C | 92.19 | 1841.28 | 225.065 | 18.1 | 12.057 | 240.326 | missed: reverse, settled |
| 1000 | ff -40 C | 95.45 | 32235.80 | not printed | 17.9 | 12.822 | 3837.939 | missed: reverse, settled |
| 1000 | ff 125 C | 93.27 | 590.75 | 70.934 | 18.0 | 11.515 | 98.177 | missed: reverse, settled |

#### Against source capacitance

Every binding row holds at every corner at 4.7, 10, 22, 47 nF.

| Source capacitance (nF) | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |
|---|---|---|---|---|---|---|---|---|
| 2.2 | tt 27 C | 72.54 | 96.21 | 0.145 | not reached | 0.009 | 0.294 | missed: vce, startup |
| 2.2 | ss -40 C | 74.03 | 96.80 | 0.114 | not reached | 0.001 | 0.226 | missed: vce, startup |
| 2.2 | ss 125 C | 75.14 | 95.62 | 0.143 | not reached | 0.033 | 0.304 | missed: vce, startup |
| 2.2 | ff -40 C | 72.88 | 95.81 | 0.195 | not reached | 0.005 | 0.294 | missed: vce, startup |
| 2.2 | ff 125 C | 70.75 | 95.70 | 0.172 | not reached | 0.001 | 0.415 | missed: vce, startup |
| 4.7 | tt 27 C | 84.18 | 95.74 | 0.144 | 48.2 | 0.021 | 0.254 | met |
| 4.7 | ss -40 C | 84.72 | 96.33 | 0.118 | 70.8 | 0.025 | 0.198 | met |
| 4.7 | ss 125 C | 84.80 | 94.85 | 0.142 | 48.3 | 0.012 | 0.268 | met |
| 4.7 | ff -40 C | 80.91 | 96.19 | 0.166 | 70.3 | 0.035 | 0.267 | met |
| 4.7 | ff 125 C | 83.32 | 95.45 | 0.197 | 48.8 | 0.009 | 0.353 | met |
| 10 | tt 27 C | 89.72 | 95.13 | 0.154 | 18.2 | 0.012 | 0.238 | met |
| 10 | ss -40 C | 89.88 | 95.74 | 0.129 | 18.7 | 0.010 | 0.186 | met |
| 10 | ss 125 C | 89.64 | 94.01 | 0.303 | 18.3 | 0.006 | 0.252 | met |
| 10 | ff -40 C | 88.57 | 95.80 | 0.173 | 18.1 | 0.001 | 0.245 | met |
| 10 | ff 125 C | 89.37 | 94.86 | 0.200 | 18.2 | 0.008 | 0.328 | met |
| 22 | tt 27 C | 92.26 | 94.70 | 0.164 | 14.9 | 0.021 | 0.230 | met |
| 22 | ss -40 C | 92.32 | 95.32 | 0.334 | 15.8 | 0.011 | 0.181 | met |
| 22 | ss 125 C | 91.87 | 93.54 | 0.861 | 14.8 | 0.010 | 0.245 | met |
| 22 | ff -40 C | 91.98 | 95.48 | 0.180 | 14.7 | 0.003 | 0.235 | met |
| 22 | ff 125 C | 92.13 | 94.44 | 0.202 | 14.4 | 0.021 | 0.318 | met |
| 47 | tt 27 C | 93.26 | 94.44 | 0.293 | 13.8 | 0.000 | 0.227 | met |
| 47 | ss -40 C | 93.33 | 95.09 | 0.727 | 14.6 | 0.000 | 0.178 | met |
| 47 | ss 125 C | 92.66 | 93.30 | 1.429 | 13.7 | 0.001 | 0.242 | met |
| 47 | ff -40 C | 93.36 | 95.36 | 0.184 | 13.6 | 0.015 | 0.232 | met |
| 47 | ff 125 C | 93.19 | 94.20 | 0.204 | 13.1 | 0.010 | 0.313 | met |

#### Offset samples

| VOUT (V) | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |
|---|---|---|---|---|---|
| 1.4 | 40 | 5.63 | 1.03 | 4.10 | 8.70 |
| 2.2 | 40 | 5.31 | 1.01 | 3.82 | 8.40 |
| 3.3 | 40 | 5.32 | 1.01 | 3.85 | 8.41 |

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

Outside CI, every controller bench and the rect bench ran at ten crossings of the ranges on the extracted netlists (crossing runs page): ss -40 C and ff 125 C with the controller at 1.4 V, ss with bcs and ff with wcs passives at -40 C and 125 C, and sf and fs at -40 C and 125 C. After the turn-off mend, on commit a714c6d, the ramp bench, the controller benches without mismatch and the nominal rect runs ran there again. Every binding row holds at each crossing: the least VCE is 88.99 % (ff -40 C with wcs passives), the least PCE 93.97 % (ss 125 C with bcs passives), the reverse charge at most 0.187 % without mismatch, and the controller current at most 401.0 nA (ss 125 C with bcs passives). Our ramp row now holds at every corner and supply, from -1414 ns (ff 125 C, 1.4 V, 2.7 mV/us) to +388 ns (ss -40 C, 3.3 V, 5.2 mV/us). The runs over mismatch at the crossings and at weaker sources were made before the mend and were not repeated (crossing runs page).

## Controller figures

From the same run, on the extracted controller.

| Row | Limit | Least | Greatest | Margin |
|---|---|---|---|---|
| Controller current from VOUT and NVC at 3.3 V, both states | at most 500 nA | 135 nA | 396 nA (ff 125 C, on) | 104 nA |
| Turn-off offset, mean plus and minus 3 sigma of 40 samples, 1.4 to 3.3 V | -15 to 15 mV | 2.28 mV | 8.71 mV (tt, 1.4 V) | 6.3 mV |
| Switch opening against a falling NVC at 2.7 and 5.2 mV/us (our ramp row) | -1500 to 400 ns | -1155 ns (ff -40 C, 2.7 mV/us) | 388 ns (ss -40 C, 5.2 mV/us) | 12 ns (late side) |
| Switch opening over 40 mismatch samples at ss -40 C, 3.8 mV/us, 2.2 V (our ramp_mismatch row) | at most 780 ns | -646 ns | 774 ns (sample 2) | 6 ns |
| Turn-on threshold above VOUT (our turn_on row) | 60 to 250 mV | 144.8 mV | 225.6 mV | 24 mV |
| Delay after a 20 mV step (stretch) | at most 200 ns | 132 ns | 3.65 us (turn-on, ss -40 C) | missed |

## Blocks

Areas and wiring capacitance from the same run.

| Cell | Area | Wiring |
|---|---|---|
| pumrect_rectifier | 22568 um2 (99.40 x 227.04 um, ring included) | 1360 fF |
| pumrect_nvc | 1594 um2 (31.14 x 51.19 um) | 237 fF |
| pumrect_active_diode | 15776 um2 (93.60 x 168.55 um) | 1094 fF |
| pumrect_controller (inside the active diode) | 12256 um2 | 909 fF |

## Open items

- The ramp window's early side is not held over mismatch: at ff 125 C, 2.7 mV/us and 1.4 V, 17 of 40 samples of the extracted controller open earlier than -1500 ns (comparator page, Turn-off over mismatch). Early costs bypass conduction, not reverse charge. No row gates it.
- At a 0.8 V source peak VCE is under the 60 % stretch limit at tt and ss -40 C. Three attempts on the schematic (design review, Rows out of reach) reached at best 46.3 % at tt and 22.3 % at ss -40 C with a 3000 um bypass, and the row is out of reach with a bypass diode and 3.3 V devices.
- The turn-on edge after a 20 mV step is far slower than the 200 ns stretch limit (controller page), 2.27 us at the slowest binding corner after the mend.
- Away from the specified operating point, the reverse charge passes 2 % from a 30 kHz source (3.08 % at ss 125 C) and from a 50 kohm load (2.11 % at tt), because the comparator opens the switch late on the faster turn-off ramp or against a smaller forward charge (Characterisation). No row is set there.

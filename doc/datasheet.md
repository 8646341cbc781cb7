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

All figures in this section come from the `signoff run signoff/rectifier.toml` that `.ci/run` made on a fresh clone of commit bed0ac8 on two cores, on the extracted rectifier (capacitance only), with vin = 2.5 V. The rect bench starts from VOUT = 0 with no initial condition and runs 30 periods. The mismatch rows hold 10 fixed-seed samples at tt.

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

At a 0.8 V source peak (stretch row vce_low_input) the controller cannot run, because VOUT stays under its 1.4 V floor. VCE is 28.0 % at tt, 46.6 % at ss -40 C, 41.3 % at ss 125 C and 32.1 % at ff -40 C, where VOUT was still falling at the end of the run (0.051 V over the last period), and 84.9 % at ff 125 C, where the controller still starts and closes the switch once a half-period at a VOUT of 0.68 V.

The bench's figures were checked against hand calculations in `tests/test_rect.py` on test-only rectifiers. A bridge of near-ideal diodes with a 100 nF load gives VCE within 0.5 % of 4 f Cp R / (1 + 4 f Cp R), corrected for the diode drops and the ripple. The bench's PCE equals the load and input powers integrated apart from its own data within 0.1 %. With the converter and an ideal switch whose turn-off offset is forced, +4 mV gives less than half the reverse charge of -4 mV, and the -4 mV figure lies within 30 % of (4 mV / 15 ohm)^2 / (2 Ip w CL / (Cp + CL)) over the forward charge.

### Extracted against schematic

The schematic figures below are from the nominal runs of `signoff sim signoff/rectifier.toml rect --schematic --samples 10 --at vin=2.5` at each corner with the bench of commit aa9461f (the same bench as the extracted figures above).

SCHEMATIC_TABLE

Extraction adds 1287 fF of wiring, of which about 830 fF sits inside the controller. The straps add a few tenths of an ohm in series with the switch (rectifier layout page, Straps), against its 14 to 26 ohm, so VCE and PCE barely move. The comparator senses the switch at its own strips, so strap resistance cannot move the sensed zero, and CI extracts capacitance only. The wiring on the comparator's nodes X and Y slows the snap a little, which is where the reverse charge moves.

### Mismatch at the other corners

The reverse_mismatch row holds samples at tt only. A fresh draw of 20 samples at each corner on the extracted rectifier (rect runs report, The extracted rectifier) gave at most 0.87 % at tt, 0.52 % at ss 125 C, 0.23 % at ff -40 C and DRAW_FF_HOT at ff 125 C, but at ss -40 C two samples went over the 2 % limit (2.19 % and 2.64 %, samples 320020010 and 320020008) and two more over 1 %. At ss -40 C the generated bias is at about 0.71 of its tt value, the comparator is slowest, and the ramp row's nominal opening is already 268 ns late at 5.2 mV/us. A sample whose offset lies 3 sigma low (about 4.5 mV) opens the switch a further 1 to 1.5 us late on the slow turn-off ramp. This is design review finding R11's late side over mismatch, and the limit is not held there. It is not gated by any row, and it is the first design item for the crossing runs (see Open items).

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
- At a 0.8 V source peak VCE is under the 60 % stretch limit at four corners.
- The turn-on edge after a 20 mV step is far slower than the 200 ns stretch limit (controller page).

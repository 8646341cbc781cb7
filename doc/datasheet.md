# pumrect_rectifier datasheet (preliminary)

pumrect_rectifier is a two-stage active rectifier for a piezoelectric harvester on IHP SG13G2 3.3 V devices. A cross-coupled negative-voltage converter folds the piezo voltage into one polarity on NVC, and an active diode passes NVC to VOUT while it is higher. The active diode's 400 um PMOS switch is driven by a controller that runs from VOUT, so the block has no supply pin. A bypass diode charges VOUT from zero until the controller runs.

The converter and the active diode are laid out and signed off on their own. The rectifier itself is a schematic only (`cells/pumrect_rectifier.spice`), so every rectifier figure below is a schematic figure. The rows hold only on extracted netlists, and they stay open until the rectifier is laid out.

## Ports

| Port | Description |
|---|---|
| INP | Piezo terminal |
| INN | Piezo terminal |
| VOUT | Rectified output. The storage capacitor and the load are outside the block. |
| VSS | Ground and substrate |

## Operating conditions

| Quantity | Value |
|---|---|
| Source | Norton piezo model, 10 nF and 10 Mohm, 20 kHz, open-circuit peak 2.5 V |
| Load | 20 kohm parallel with 10 nF |
| Temperature | -40 C to 125 C |
| Controller supply (VOUT) | 1.4 V to 3.3 V |
| Corners | tt 27 C, ss and ff at -40 C and 125 C, resistors and capacitors moved with the transistors |

## Rectifier figures on the schematic

All figures in this section come from the `signoff run signoff/rectifier.toml -j 6` of commit 64b1a50 (its `/schematic` items), on the schematic, at the five corners with vin = 2.5 V and over 10 fixed-seed mismatch samples at tt for the mismatch row. The rect bench starts from VOUT = 0 with no initial condition and runs 30 periods. The drift figures are read from the run logs, because that run judged them before the bench's `as_printed` entry existed.

| Row | Limit | Least | Greatest | Worst corner |
|---|---|---|---|---|
| VCE, mean VOUT over vin | at least 80 % | 88.59 % | 89.72 % | ff -40 C |
| PCE, load power over input power | at least 60 % | 94.03 % | 95.33 % | ss 125 C |
| Reverse charge over forward charge | at most 2 % | 0.139 % | 0.198 % | ff -40 C |
| Reverse charge, 10 mismatch samples at tt | at most 2 % | 0.148 % | 0.175 % | sample 9 |
| Start-up, VOUT = 0 to 2.0 V | at most 500 us | 18.09 us | 18.34 us | ss 125 C |
| Drift of mean VOUT between the last two periods | at most 2 mV | 0.002 mV | 0.031 mV | ss 125 C |
| Switch closings in one half-period (our chatter row) | at most 1 | 1 | 1 | every corner |

Every mismatch sample of the same run also closed the switch once in each half-period. At a 0.8 V source peak (stretch row) the controller cannot run, because VOUT stays under its 1.4 V floor. The bypass alone gives 80.2 % at ss 125 C and 85.3 % at ff 125 C, and 27.2 % at tt, 6.6 % at ss -40 C and 40.0 % at ff -40 C, where the row is missed. At -40 C that figure depends on the solver's steps, and a 5 ns reference run gives 5.6 % and 34.1 % (see `doc/rect_runs.md`).

The bench's figures were checked against hand calculations in `tests/test_rect.py` on test-only rectifiers. A bridge of near-ideal diodes with a 100 nF load gives VCE within 0.5 % of 4 f Cp R / (1 + 4 f Cp R), corrected for the diode drops and the ripple. The bench's PCE equals the load and input powers integrated apart from its own data within 0.1 %. With the converter and an ideal switch whose turn-off offset is forced, +4 mV gives less than half the reverse charge of -4 mV, and the -4 mV figure lies within 30 % of (4 mV / 15 ohm)^2 / (2 Ip w CL / (Cp + CL)) over the forward charge.

## Controller figures on the extracted layout

From the same run, on the extracted controller (its rows are signed off on their own).

| Row | Limit | Least | Greatest |
|---|---|---|---|
| Controller current from VOUT and NVC at 3.3 V, both states | at most 500 nA | 122 nA | 374 nA (ff 125 C, on) |
| Turn-off offset, mean plus and minus 3 sigma of 40 samples, 1.4 to 3.3 V | -15 to 15 mV | 1.05 mV | 10.09 mV |
| Switch opening against a falling NVC at 2.7 and 5.2 mV/us (our ramp row) | -1500 to 400 ns | -1335 ns (ff 125 C, 2.7 mV/us) | 268 ns (ss -40 C, 5.2 mV/us) |
| Turn-on threshold above VOUT (our turn_on row) | 60 to 250 mV | 122.8 mV | 198.8 mV |
| Delay after a 20 mV step (stretch) | at most 200 ns | 132 ns | 3.65 us (turn-on, ss -40 C) |

## Blocks

Areas and wiring capacitance from the same run.

| Cell | Area | Wiring |
|---|---|---|
| pumrect_nvc | 1594 um2 (31.14 x 51.19 um) | 237 fF |
| pumrect_active_diode | 14354 um2 (93.60 x 153.36 um) | 1021 fF |
| pumrect_controller (inside the active diode) | 10885 um2 | 837 fF |

## Open items

- The rectifier is not laid out, so no row holds yet. Every rect row stands in `signoff/pending`.
- The chatter row runs over the corners only. Its mismatch form comes with the layout.
- About one rect run in ten at 2.5 V used to stop at a comparator snap with NaN in the solution. The bench now sets trtol=1 and pivtol=1e-8 with a 50 ns step cap, and a fresh draw of 210 runs over the five corners and both amplitudes finished every run (see `doc/rect_runs.md`). The same draws on the extracted rectifier come with its layout.
- The reverse_mismatch row holds 10 samples at tt. In a fresh draw of 20 samples at each corner, one sample at ss -40 C gave 1.73 % reverse charge against the 2 % limit (the worst at tt was 0.21 %), because a sample whose offset lies low opens the switch late on the slow turn-off ramp there.
- The wire-resistance rect run of design review finding R13 and the amplitude-step run are not made yet.

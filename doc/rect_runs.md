# Rect runs that finish

The rect bench runs 30 periods of the piezo source from VOUT = 0, so every run holds about 60 comparator snaps. Before this change, about one run in ten at 2.5 V stopped in one of them with "Timestep too small" and NaN in the solution, and at ff and -40 C half the runs did. A stopped run voids its row, so we found the cause, changed the bench's solver options, and scored the change in draws of fresh seeds. The rectifier has no layout yet, so every run on this page is on the schematic. The same draws on the extracted rectifier come with its layout.

## Cause

The comparator's output buffer closes a loop. Y (the starved inverter's output) drives the first buffer inverter to YB, YB drives the second to OUT, and XCF couples OUT back into Y. The loop snaps in about 1 ns. Over a time step of a few nanoseconds each inverter's gain is its full gain, so the loop gain of the discretised circuit is far above one, and the Jacobian is close to singular at the point where YB crosses the second inverter's threshold. That is a fold of the step's equations: the solution near the old point disappears, and Newton's first update goes a long way.

We saved Y, YB and OUT up to the stop in three stopped runs (sample 612240003 of seed 20261224 with the old options, 310010010 of seed 31001 with trtol=1 alone, and 310010018 with pivtol=1e-10 as well). Each was on a turn-on edge. Y fell slowly through 1.0 V and YB rose from 0.2 V to about 0.55 V over the last four steps, and the step that stopped was 17 ns long with the old options and 3 to 6 ns with trtol=1. In an earlier examination of the same sample the Newton update at that step was about 1e5 V.

The kit's PSP103 model has no limiting of junction voltages, so at such a voltage its junction currents overflow and it returns NaN. ngspice then rejects the step and retries it at an eighth of its length, but the model reads its node voltages from the last Newton iterate (the OSDI interface has no predictor for a rejected step), so every retry starts from NaN, and the run stops at a step of about 1e-20 s. The error names node pzn only because the NaN reaches every node.

This is why a shunt resistor (rshunt = 1e12 at review) only moved the failure, why the failure follows the exact netlist and sample and not the corner or mismatch as such, and why the same stop happens at tt without mismatch. The controller works as drawn. The stop is in the solver.

## Fix

The bench now runs `.option method=gear chgtol=1e-16 trtol=1 pivtol=1e-8` with a 50 ns step cap, in place of `method=gear chgtol=1e-16` with a 20 ns cap.

- pivtol=1e-8 (ngspice's default is 1e-13) makes the factorisation refuse a pivot that small, so at the fold the step is rejected before a Newton update runs away, and it is retried shorter from a finite point.
- trtol=1 (default 7) lets the truncation-error estimate shorten the steps as YB accelerates, to 1 to 6 ns before the snap and under 0.1 ns in it. This brings VCE and the reverse charge closer to a 5 ns reference run than the old options, and lets the step cap rise from 20 ns to 50 ns.

## Options tried

Five decks of the seed-20261224 draw at tt and 2.5 V were run with each set of options: samples 3, 4 and 16, which stopped with the old options, sample 13, which stopped in an earlier screen with chgtol=1e-18 and a 50 ns cap, and the nominal run. The reference is Gear with chgtol=1e-18, reltol=1e-4 and a 5 ns cap.

| Options | Step cap | Stopped of 5 | Processor time a run | Against the reference |
|---|---|---|---|---|
| gear, chgtol=1e-16 (old bench) | 20 ns | 3 | about 73 s | VCE within 0.03 %, PCE up to 0.35 % high, reverse 0.005 to 0.014 % high |
| as old, with `.option sparse` | 20 ns | 3, at the same times | 65 to 68 s | the old bench's figures exactly, so the option changed nothing here |
| gear with maxord=1 (backward Euler) | 20 ns | 0 | 131 to 139 s | PCE 1.3 to 1.6 % low |
| gear, trtol=2 | 50 ns | 2 | 47 to 54 s | |
| gear, trtol=1 | 50 ns | 0 | 59 to 65 s | VCE within 0.004 %, PCE up to 0.2 % high, reverse within 0.004 % |
| gear, trtol=1 | 100 ns | 0 | 55 to 62 s | PCE up to 0.45 % high |
| gear, trtol=1 | 200 ns | 0 | 48 to 59 s | VCE up to 0.03 % low |
| gear, trtol=1, pivtol=1e-8 (new bench) | 50 ns | 0 | 66 to 72 s | VCE within 0.005 %, PCE up to 0.22 % high, reverse within 0.002 % |
| reference: gear, chgtol=1e-18, reltol=1e-4 | 5 ns | 0 | 266 to 299 s | |

The comparison with the reference covers samples 1, 2, 5, 13 and the nominal run for the old bench, and every deck that finished for the others. Processor times are of single ngspice runs with five to nine others running on the eight-core machine. The old bench's figure is the processor time of its 31-run `signoff sim` draw over the runs that finished.

trtol=1 alone finished all five decks, but in a draw at tt and ss -40 C (seeds 31001 and 31002) it stopped 3 of 42 runs at 2.5 V. Adding pivtol=1e-10 left 1 of 42 stopped (sample 310010018 at 646.7 us), and the same run also stopped with pivtol=1e-9. With pivtol=1e-8 it finished, as did every other kept case, so the bench takes 1e-8.

## Draws

DRAWS

## Kept cases

Every run that stopped in a draw or a screen is listed in `tests/cases/kept_runs.csv` with its seed, sample, corner, amplitude, netlist and the time at which it stopped. `make kept` reruns them outside CI with `signoff sim` on draws of 20 samples, and passes when each finished with every figure inside the range of the other samples of its draw, widened by half that range on each side. `tests/test_kept.py` tests that judgement on run logs written by the test.

KEPT

## Processor time

TIMES

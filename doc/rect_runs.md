# Rect runs that finish

The rect bench runs 30 periods of the piezo source from VOUT = 0, so every run holds about 60 comparator snaps. Before this change, about one run in ten at 2.5 V stopped in one of them with "Timestep too small" and NaN in the solution, and at ff and -40 C half the runs did. A stopped run voids its row, so we found the cause, changed the bench's solver options, and scored the change in draws of fresh seeds. The sections up to Processor time are on the schematic, before the rectifier was laid out. The last section, The extracted rectifier, follows the same failure onto the extracted netlist, where the options changed once more.

## Cause

The comparator's output buffer closes a loop. Y (the starved inverter's output) drives the first buffer inverter to YB, YB drives the second to OUT, and XCF couples OUT back into Y. The loop snaps in about 1 ns. Over a time step of a few nanoseconds each inverter's gain is its full gain, so the loop gain of the discretised circuit is far above one, and the Jacobian is close to singular at the point where YB crosses the second inverter's threshold. That is a fold of the step's equations: the solution near the old point disappears, and Newton's first update goes a long way.

We saved Y, YB and OUT up to the stop in three stopped runs (sample 612240003 of seed 20261224 with the old options, 310010010 of seed 31001 with trtol=1 alone, and 310010018 with pivtol=1e-10 as well). Each was on a turn-on edge. Y fell slowly through 1.0 V and YB rose from 0.2 V to about 0.55 V over the last four steps, and the last steps before the stop were about 17 ns long with the old options and 3 to 6 ns with trtol=1. In an earlier examination of the same sample the Newton update at that step was about 1e5 V.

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
| gear with maxord=1 (backward Euler) | 20 ns | 0 | 131 to 139 s | PCE 1.5 to 1.6 % low |
| gear, trtol=2 | 50 ns | 2 | 53 to 54 s | |
| gear, trtol=1 | 50 ns | 0 | 59 to 65 s | VCE within 0.004 %, PCE up to 0.2 % high, reverse within 0.004 % |
| gear, trtol=1 | 100 ns | 0 | 55 to 62 s | PCE up to 0.48 % high |
| gear, trtol=1 | 200 ns | 0 | 48 to 59 s | VCE up to 0.04 % low |
| gear, trtol=1, pivtol=1e-8 (new bench) | 50 ns | 0 | 66 to 77 s | VCE within 0.005 %, PCE up to 0.22 % high, reverse within 0.002 % |
| reference: gear, chgtol=1e-18, reltol=1e-4 | 5 ns | 0 | 266 to 299 s | |

The comparison with the reference covers samples 1, 2, 5, 13 and the nominal run for the old bench, and every deck that finished for the others. Processor times are of single ngspice runs with five to nine others running on the eight-core machine. The old bench's figure is the processor time of its 31-run `signoff sim` draw over the runs that finished.

trtol=1 alone finished all five decks, but in a draw at tt and ss -40 C (seeds 31001 and 31002) it stopped 3 of 42 runs at 2.5 V. Adding pivtol=1e-10 left 1 of 42 stopped (sample 310010018 at 646.7 us), and the same run also stopped with pivtol=1e-9. With pivtol=1e-8 it finished, as did every other kept case, so the bench takes 1e-8.

## Draws

Each draw ran `signoff sim signoff/rectifier.toml rect --schematic --samples N --seed S --corner C --at vin=2.5,0.8` once for each corner, with seed 31001 at tt, 31002 at ss -40 C, 31003 at ss 125 C, 31004 at ff -40 C and 31005 at ff 125 C. None of these seeds is CI's. A draw of N samples makes 2N mismatch runs and two nominal runs at each corner. The before draw ran the bench of commit 4059e8f with N = 10, and the after draw the bench of commit badede0 (the options the bench has now) with N = 20, whose first ten samples are the same as before.

| Bench | Runs | Stopped at 2.5 V | Stopped at 0.8 V | Processor time of the draw |
|---|---|---|---|---|
| before (gear, chgtol=1e-16, 20 ns) | 110 | 7 of 55 | 0 of 55 | 7337 s, 67 s a run |
| trtol=1 alone, 50 ns (commit 674328d), tt and ss -40 C only | 84 | 3 of 42 | 0 of 42 | 3641 s, 43 s a run |
| trtol=1 and pivtol=1e-10, 50 ns (commit e3e0f37), tt and ss -40 C only | 84 | 1 of 42 | 0 of 42 | 4118 s, 49 s a run |
| after (trtol=1 and pivtol=1e-8, 50 ns) | 210 | 0 of 105 | 0 of 105 | 11509 s, 55 s a run |

The runs that stopped before the fix were samples 310040001, 310040004, 310040005, 310040009 and 310040010 at ff -40 C (at 325, 772, 496, 900 and 499 us) and 310050006 and 310050007 at ff 125 C (at 1296 and 1247 us), all at 2.5 V. At 0.8 V the controller never runs, so no snap happens and no run stopped with any bench. With trtol=1 alone, samples 310010010 and 310010016 at tt (372 and 1122 us) and 310020013 at ss -40 C (422 us) stopped, and with pivtol=1e-10 added, sample 310010018 at tt (647 us).

The after draw finished every one of its 210 runs. A clean draw of n runs bounds the rate of stops under 3/n at 95 % confidence, so under 1.4 % a run over both amplitudes and under 2.9 % a run at 2.5 V, where every stop so far happened. The rate before was 7 of 55 at 2.5 V (13 %), and 5 of 10 at ff -40 C alone.

Over the 48 runs at 2.5 V that finished in both draws, the new bench moved VCE by -0.005 to +0.044 %, PCE by -0.30 to +0.28 %, the reverse charge by -0.022 to +0.030 % and the drift by at most 0.3 mV. The spread between samples at one corner is larger (VCE 86.5 to 89.8 % at ff -40 C, PCE 94.1 to 95.5 % at ss -40 C). Every run closed the switch once in each half-period with both benches. At 0.8 V the figures at tt, ss 125 C and ff 125 C did not move (VCE within 0.02 %), but at -40 C VCE moved by up to 13 % at ss and 4 % at ff. There VOUT creeps up through the bypass alone and is still rising at the end of the run, and the figure depends on the solver's steps: a 5 ns reference run of the nominal decks gives 5.6 % at ss -40 C, 34.1 % at ff -40 C and 27.2 % at tt, against 6.6, 40.0 and 27.2 % with the new bench and 7.7, 37.8 and 27.2 % with the old one. The vce_low_input row is missed at those corners with either bench.

The draws also show a margin that the locked rows do not judge. The reverse_mismatch row runs 10 samples at tt, where the after draw gave at most 0.21 %. At ss -40 C, sample 310020013 gave 1.73 % (1.726 % in a 5 ns reference run) and sample 310020001 gave 0.88 %, against the 2 % limit, because a sample whose offset lies low opens the switch late on the slow turn-off ramp at that corner. At ss 125 C the worst sample gave 0.60 %.

### Controller benches

The controller's benches share the failure. A draw on the schematic with the benches of commit badede0 (trapezoidal rule, no pivtol) stopped 2 of 600 offset runs (40 samples at each corner and supply, seed 31011: samples 310110032 at ss 125 C and 3.3 V and 310110031 at ff -40 C and 2.2 V, at 5.3 and 5.1 us on NBIAS while VOUT rose) and 1 of 25 delay runs (tt, 3.3 V, at 60.1 us in the first of its two transients). That delay run printed figures anyway, and its turn-on edge of 1073 ns came from a step that the stopped first transient had set wrongly (1850 ns once it finished). The same draw with pivtol=1e-8 in every controller bench and a check that prints no figure over a stopped transient (commit 64b1a50) finished all 600 offset runs, 35 ramp runs (seven slopes from 2 to 8 mV/us), 25 hysteresis runs, 25 delay runs and 20 iq runs (supplies from 1.4 to 3.3 V) at the five corners. Every figure that both draws printed is the same to within 0.06 mV for the offset, 0.12 mV for the turn-on threshold and 20 ns for the delay, the ramp did not move at the row's slopes (21 ns at 2 mV/us), and the median change is zero. The draw's processor time was 1570 s before and 1626 s after.

The controller's benches now run KLU on the extracted controller. At commit 12cecaf a fresh draw of `signoff sim signoff/rectifier.toml offset delay ramp hysteresis iq --samples 8 --seed S --corner C -j 2`, seeds 33011 to 33015 for tt, ss -40 C, ss 125 C, ff -40 C and ff 125 C, finished all 285 runs of the offset, delay, hysteresis and iq benches and of the nominal ramp (1494 s of processor time). Its 40 ramp samples did not run: `signoff sim` gave them no slope, and ngspice stopped on "Undefined parameter [slope]" before any analysis. The same seeds with `ramp --at slope=2.7,5.2` then finished all 90 ramp runs (620 s). No run of either draw stopped.

The draw shows margins that the rows, which run the ramp and iq benches without mismatch, do not judge. Over the 8 samples the controller's current stays under 500 nA at every corner (414 nA the most, at ff 125 C). The ramp window does not hold: sample 330110007 at tt opens the switch 468 ns late at 5.2 mV/us, past the row's +400 ns edge, and seven samples at 2.7 mV/us open it earlier than -1500 ns, down to -1915 ns (sample 330150002 at ff 125 C). The late side is the one that costs reverse charge, and it is the same finding as the reverse charge at ss -40 C in the draw of the extracted rectifier below (design review R11).


After the turn-off mend, the halved_pair fault's 120 offset runs on the extracted controller stopped one (tt, 3.3 V, sample 15) at 154 us, at the gate edge, with a time step too small, so the offset row gave an error in place of a failure and the fault check failed. Rerun from its run folder, the run stopped again with the bench as it was, and finished with pivrel=1e-2 (24.005 mV), with Gear (24.015 mV) and with Sparse and pivtol=1e-8 (24.000 mV). The offset bench now sets pivrel=1e-2 on KLU. With it, the offset row's 120 samples at tt on the mended design gave the same figures as before the change (sigma 1.00 to 1.03 mV, 3.84 to 8.70 mV), and a fresh draw of 20 samples at ss -40 C, ss 125 C, ff -40 C and ff 125 C at 1.4 and 3.3 V (seed 44001, 160 runs) stopped none. The other controller benches keep the default pivrel; none of their runs in this issue's draws stopped.
## Kept cases

Every run that stopped in a draw or a screen is listed in `tests/cases/kept_runs.csv` with its seed, sample, corner, amplitude, netlist and the time at which it stopped. `make kept` reruns them outside CI with `signoff sim` on draws of 20 samples, and passes when each finished with every figure inside the range of the other samples of its draw, widened by half that range on each side. `tests/test_kept.py` tests that judgement on run logs written by the test.

The list holds 17 runs: samples 3, 4 and 16 of the review's draw of seed 20261224 at tt, sample 13 of the same draw, which stopped in an early screen with chgtol=1e-18 and a 50 ns cap, the seven runs that stopped in the draw before the fix, the four that stopped with trtol=1 alone or with pivtol=1e-10, and the two runs that stopped on the extracted rectifier (see The extracted rectifier, Stops). The review's second draw (seed 4242) lost 3 of 30 runs, whose samples it did not name, and it was not repeated.

`make kept CORES=6` on commit 64b1a50 (31 min of wall time, 120 processor-minutes) finished all 15. Fourteen lie inside the spread of their draws. Sample 310020013 at ss -40 C does not: its reverse charge of 1.73 % lies above the widened range of the other 19 samples (0.14 to 0.88 %, widened to 1.25 %), and `make kept` fails on it. That figure is the design's and not the solver's, since a 5 ns reference run of the same sample gives 1.726 %, so the case stays listed as a miss of `make kept` rather than being dropped (see Draws).

### Kept reverse-charge cases

Fresh mismatch draws on the extracted rectifier found samples whose reverse charge at 2.5 V went past the limit of the reverse row. Each is listed in `tests/cases/kept_reverse.csv` with its seed, sample, corner and the figure it printed when found, and it must come inside the limit on the mended rectifier. Sample 612250016 of a draw of 16 samples with seed 20261225 at commit 3c99f6e (issue 21) went past it at tt, ss -40 C, ss 125 C and ff -40 C, by the most at ss -40 C (6.05 %). At ff 125 C it gave 0.86 % and is not listed. Samples 320020008 and 320020010 are the two over the limit in the ss -40 C draw of The extracted rectifier, Draws.

`make kept-reverse` builds the extracted netlist and runs `signoff sim signoff/rectifier.toml rect --samples N --seed S --corner C --at vin=2.5` for each draw, with N the highest sample listed for that draw, so that each listed sample gets the mismatch it had when found. A case passes when its own run log holds no stopped transient and a reverse_pct no higher than the max of the reverse row, which is read from `signoff/rectifier.limits.toml`. A missing log, a stopped run and a missing or garbled figure each fail the case. Unlike `make kept`, the other samples of the draw are not judged. `tests/test_kept_reverse.py` tests that judgement on run logs written by the test.

The six cases make five draws with 79 runs on the extracted rectifier (74 samples and the nominal run of each draw), at roughly 70 s of processor time a run at tt, so the target runs outside CI. `.venv/bin/python -m pumrect.kept_reverse tests/cases/kept_reverse.csv --out build/kept_reverse -j 3`, the command of `make kept-reverse CORES=3` without its build step, ran on a copy of commit a714c6d, whose netlist `make` had built. Every case came inside the limit:

| Sample | Corner | When found | On the mended rectifier |
|---|---|---|---|
| 612250016 | tt | 3.57 % | 0.168 % |
| 612250016 | ss -40 C | 6.05 % | 0.139 % |
| 612250016 | ss 125 C | 2.94 % | 0.159 % |
| 612250016 | ff -40 C | 2.62 % | 0.190 % |
| 320020008 | ss -40 C | 2.64 % | 0.180 % |
| 320020010 | ss -40 C | 2.192 % | 1.350 % |

One other run of those draws stopped: sample 612250013 at ff -40 C, with "Timestep too small" at 1.046 ms on the piezo source's node pzn. It is listed in `tests/cases/kept_runs.csv`, and the pending row `pumrect:review:r14` names it. Its cause was not looked for.

## Processor time

One rect run at 2.5 V on the schematic, alone on one core while other jobs loaded six of the eight cores, took 63.8 s of processor time at tt and 66.9 s at ff 125 C with the old bench, and 59.4 s and 64.3 s with the new one. ff 125 C is the slowest corner in the after draw (2707 s for its 42 runs, against 2007 s at tt). The new bench is thus a little cheaper than the old, because the 50 ns cap lets the quiet parts of each period run in longer steps, and that pays for the shorter steps around each snap and for the steps that pivtol rejects. These figures were taken before the rectifier was laid out. The review's ceiling of about 2.5 processor-minutes for one extracted run at the slowest corner is checked in The extracted rectifier, Processor time. The README gives the time of the two-core `.ci/run`.

## The extracted rectifier

Once the rectifier was laid out, the rect rows moved onto its extracted netlist, and two things changed: the runs became far slower, and the same fold stopped runs again.

### Processor time

Magic writes every gate finger as a transistor of its own, and PSP103 gives each seven inner nodes, so the extracted rectifier has 182 transistors and about 1500 nodes against some 50 devices on the schematic, with 676 wiring capacitors coupling most nets. With the schematic's bench (Sparse, pivtol=1e-8) a tt run at 2.5 V took about 500 s of processor time, against about 60 s on the schematic. `rusage` on a run cut to 0.3 ms showed where the time went.

| Netlist and solver | 0.3 ms run | of which matrix factor | of which device load | Whole run at tt |
|---|---|---|---|---|
| Magic's netlist, Sparse 1.3 | 81.6 s | 46.2 s | 29.5 s | about 500 s (eight runs at once) |
| Magic's netlist, KLU | 32.8 s | 3.0 s | 26.1 s | 193 s (tt), 202 s (ff 125 C) |
| parallel fingers merged, Sparse 1.3 | 74.5 s | 54.1 s | 14.7 s | |
| parallel fingers merged, KLU | 12.5 s | 1.6 s | 9.1 s | 69 s |

The bench therefore runs KLU, and the rows simulate Magic's netlist with the parallel fingers of each transistor merged into one multi-finger device (`pumrect.extracted`, run by `make`, and set as the rectifier's extracted netlist in `signoff/rectifier.toml`). The merge keeps every wiring capacitor and adds up width, junction areas and perimeters, so the model sees the same device, and the kit's wrapper passes the finger count on to PSP103. `tests/test_extracted.py` checks the sums on a hand-written netlist and compares the drain current of four fingers with that of the merged device in two bias points (within 0.1 %). On the whole rectifier, a tt run gave VCE 89.50 %, PCE 93.09 %, 0.125 % reverse charge and 18.73 us start-up merged, against 89.51 %, 93.40 %, 0.123 % and 18.73 us on Magic's netlist, both with KLU and trtol=1. A 5 ns reference run on Magic's netlist gave 89.50 %, 92.95 %, 0.125 % and 18.73 us.

The controller's benches run KLU as well. On the extracted controller and switch the offset, delay and ramp runs printed the same figures with both solvers and took 2.8, 15.7 and 5.4 s with KLU against 7.7, 39.0 and 14.0 s with Sparse.

### Stops

On Magic's netlist with the schematic's bench (Sparse, pivtol=1e-8), CI's tt mismatch sample 6 stopped at 672.1 us, and on the merged netlist with KLU and trtol=1 its sample 7 stopped at 222.2 us. Both were the fold of the Cause section on a turn-on edge: Y fell slowly through 1.0 V while YB rose from 0.19 to 0.50 V over the last four steps, and the solution went to NaN.

Sparse caught the fold on the schematic because a pivot under pivtol made it order the matrix again, so the step was rejected and retried from a finite point. KLU refactors with the pivot order of its last full factorisation and checks no pivot at all (ngspice passes it pivrel only), so at a snap, where the loop's conductances change by orders of magnitude within one step, the factorisation can lose all accuracy. In runs cut at 0.3 ms, sample 7 went past its stop with trtol=0.5, with reltol=3e-4, with pivrel=1 and with maxord=1, and stopped at the same point with gmin=1e-10. The bench takes trtol=0.5, which shortens the steps into each snap and keeps the figures at those of the 5 ns reference (tt: VCE 89.50 %, PCE 92.99 %, 0.125 % reverse charge, against 89.50, 92.95 and 0.125 %). A run costs about the same as with trtol=1 (65 to 78 s at 2.5 V in CI's two-core run).

A retry inside the deck, which ran the transient again with a tighter trtol after a stop, finished the run, but signoff voids any run whose log holds an ngspice error, so it was not kept.

### Draws

Each corner ran `signoff sim signoff/rectifier.toml rect --samples 20 --seed S --corner C --at vin=2.5,0.8` on the extracted rectifier, 42 runs a corner (the nominal run and 20 samples at each amplitude), at commit 12cecaf for tt, ss -40 C and ff 125 C and at commit 8ad3d9a for ss 125 C and ff -40 C. The two commits hold the same benches and netlists; 8ad3d9a changed documents only. The ss 125 C and ff -40 C draws ran with `-j 3` on three cores and took 12 min of wall time each. Processor time is the sum over the corner's 42 runs.

| Corner | Seed | Runs | Stopped | Processor time | Highest reverse charge at 2.5 V (sample) | Lowest VCE at 2.5 V (sample) |
|---|---|---|---|---|---|---|
| tt | 32001 | 42 | 0 | 1998 s | 0.865 % (320010018) | not read before a restart emptied the run folder |
| ss -40 C | 32002 | 42 | 0 | 2425 s | 2.640 % (320020008), 2.192 % (320020010) | not read before a restart emptied the run folder |
| ss 125 C | 32003 | 42 | 0 | 2071 s | 0.520 % (320030020) | 89.41 % (320030018) |
| ff -40 C | 32004 | 42 | 0 | 2157 s | 0.233 % (320040007) | 87.24 % (320040005) |
| ff 125 C | 32005 | 42 | 0 | 5007 s | 0.218 % (320050019) | 87.92 % (320050010) |

No run of the 210 stopped. At ss -40 C two more samples went over 1 % at 2.5 V (320020007 with 1.390 % and 320020011 with 1.124 %). At 2.5 V every sample of ss 125 C, ff -40 C and ff 125 C closed the switch once a half-period.

At 0.8 V the draw's reverse_mismatch figure is not the turn-off's. At ff -40 C sample 320040007 printed 28.8 % reverse charge: its VOUT was still falling (0.654 V to 0.552 V over the last period, 101 mV), so the last period took only 0.45 pC forward, against 150 pC or more in the other samples, and the switch did not close in that period, where it closed in the other 20 runs at ff -40 C and 0.8 V. At ss 125 C sample 320030017 printed 2.06 %. The 0.8 V runs at ss 125 C print no start-up time, because VOUT never reaches 80 % of the peak there, and the startup row fails for want of a figure. At ff 125 C the 0.8 V samples reached at most 0.355 % reverse charge.

Every run that stopped on the extracted rectifier is in `tests/cases/kept_runs.csv` with its netlist. Both are CI's own samples, and both finished in CI's run of commit bed0ac8. `make kept` was not run again with the new bench.

### Fresh draw of the mended turn-off

After the turn-off mend (comparator, Turn-off over mismatch), each corner ran `signoff sim signoff/rectifier.toml rect --samples 40 --seed S --corner C --at vin=2.5 -j 5` on the extracted rectifier of commit a714c6d, from a copy of that checkout, 41 runs a corner (the nominal run and 40 samples). No earlier draw used these seeds. The corners ran one after another on the eight-core machine while other runs shared it.

| Corner | Seed | Runs | Stopped | Highest reverse charge (sample) | Lowest VCE (sample) | Lowest PCE (sample) | Most closings in a half-period |
|---|---|---|---|---|---|---|---|
| tt | 42001 | 41 | 0 | 0.670 % (420010031) | 89.30 % (420010005) | 94.97 % (420010005) | 1 |
| ss -40 C | 42002 | 41 | 0 | 1.383 % (420020040) | 89.32 % (420020032) | 95.54 % (420020013) | 1 |
| ss 125 C | 42003 | 41 | 0 | 0.968 % (420030021) | 89.52 % (420030021) | 93.94 % (420030016) | 1 |
| ff -40 C | 42004 | 41 | 0 | 0.211 % (420040008) | 87.40 % (420040007) | 95.59 % (420040025) | 1 |
| ff 125 C | 42005 | 41 | 0 | 0.229 % (420050007) | 88.27 % (420050020) | 94.57 % (420050020) | 1 |

Every sample of the 200 kept the reverse charge within the 2 % limit, and only one went over 1 % (ss -40 C). The same draw had begun at commit 3016c77, before the turn-on boost, with seeds 41001 to 41005, and was stopped after its ss -40 C corner when that commit's PCE was found lower than before the mend. Its 40 samples at ss -40 C (seed 41002) reached 1.419 % at the most (410020020), and none stopped. Samples 1 to 31 of seed 43001 at ss -40 C on commit a714c6d, run to compare with the ramp bench's draw of that seed (comparator page), reached 1.608 % at the most (430010027), and none stopped.

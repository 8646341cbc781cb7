# Amplitude step

The controller takes its supply from VOUT, so it stops whenever the piezo source is too weak to hold VOUT above about 1.4 V, and the rectifier then runs on the bypass diode alone. When the source comes back, the bypass must lift VOUT far enough for the bias to start, and the controller must then take over and close the switch once in every half-period again. The amplitude-step bench checks this on the extracted rectifier by taking the source peak from 2.5 V down to 0.8 V, where the controller cannot run at any corner, and back to 2.5 V.

## Bench

The bench (`benches/step.sp`) uses the rect bench's Norton source, load and solver options, and a test holds those lines equal to the rect bench's. The source current's amplitude follows a piecewise-linear voltage through a behavioural source, and it steps in 10 ns at zero crossings of the source voltage. There the current is at its crest and the rectifier is idle, so the piezo capacitance carries no offset into the next phase.

| Phase | Source peak | From | To |
|---|---|---|---|
| high | 2.5 V | 0 | 312.5 us |
| low | 0.8 V | 312.5 us | 1412.5 us |
| back | 2.5 V | 1412.5 us | 1812.5 us |

VOUT settles within a few periods at 2.5 V. At 0.8 V it first falls with the load's 0.2 ms time constant and then creeps down while the bypass alone feeds the load, so the low phase is the longest. The bench prints these figures:

| Figure | Meaning |
|---|---|
| vce_high_pct, vce_low_pct, vce_back_pct | Mean VOUT over the last period of the phase, over that phase's source peak |
| drift_high_mv, drift_low_mv, drift_back_mv | Change of mean VOUT between the last two periods of the phase |
| recovery_us | Time from the step back to 2.5 V until VOUT first reaches 2.0 V (80 % of the peak) |
| closings, closings_least | Most and fewest switch closings (gate falling through half of VOUT) in one half-period of the last period |

A run in which VOUT never reaches 2.0 V after the step fails, and a transient that stops early prints no figure.

## Results

The extracted runs were made at commit 12cecaf, whose step bench runs KLU with the rect bench's options, on the rectifier extracted with capacitance only and its parallel fingers merged, the netlist that CI's rect rows simulate:

```
taskset -c 1 signoff sim signoff/outside.toml step --corner tt -j 1
taskset -c 1 signoff sim signoff/outside.toml step --corner ss_cold -j 1
```

The schematic runs were made at the same commit with `taskset -c 1 signoff sim signoff/outside.toml step --schematic --corner tt,ss_cold -j 1`. Each run wrote to a run folder of its own outside the checkout (`--out`).

| Figure | Extracted, tt | Extracted, ss -40 C | Schematic, tt | Schematic, ss -40 C |
|---|---|---|---|---|
| vce_high_pct | 89.501 | 89.526 | 89.47 | 89.719 |
| drift_high_mv | 0.002 | 0.265 | 0.024 | 0.022 |
| vce_low_pct | 27.96 | 6.8704 | 27.238 | 6.9092 |
| drift_low_mv | 0.0639 | 2.7296 | 0.2092 | 2.2837 |
| vce_back_pct | 89.501 | 89.532 | 89.471 | 89.72 |
| drift_back_mv | 0.006 | 0.009 | 0.047 | 0.008 |
| recovery_us | 32.795 | 58.601 | 31.46 | 33.696 |
| closings | 1 | 1 | 1 | 1 |
| closings_least | 1 | 1 | 1 | 1 |

At both corners the rectifier returns to active operation, with one closing in each half-period and the same VCE as before the step to within 0.006 points. At 0.8 V VOUT is far below the controller's range, and at ss -40 C it is still falling by 2.7 mV a period (5 % of its value) at the end of the low phase. That phase only has to leave the controller unpowered, so we did not lengthen it.

The extracted run at ss -40 C takes 25 us longer to reach 2.0 V than the schematic. The step bench of commit 6bc3e72 (Sparse, trtol=1, pivtol=1e-8) gave 58.589 us extracted and 33.696 us on the schematic there. We ran ngspice once more on copies of both ss -40 C decks of those runs, with the bias and comparator nets saved and the run stopped at 1512.5 us, and that shows why. On the schematic the controller first closes the switch 32.7 us after the step, in the third half-period, and VOUT reaches 2.16 V in it. On the extracted rectifier the first closing comes at 41.4 us, late in the same half-period, after the bypass has taken VOUT to 1.87 V, and VOUT peaks at 1.95 V, just short of the target, so 80 % is reached only in the next half-period. The figure thus moves in steps of a half-period, and a start-up that is later by 9 us moved it by one.

The extracted runs took 62.5 s of processor time at tt and 68.7 s at ss -40 C for 1.8125 ms, with other jobs of ours on all eight cores, against 447 s and 425 s with the bench and netlist of commit 6bc3e72. The two schematic runs took 128 s together.

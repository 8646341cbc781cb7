# pumrect

pumrect is a layout-primitive library for the 3.3 V devices of IHP SG13G2 and a two-stage active rectifier for a piezoelectric harvester built from it. The library is a typed Python package on klayout.db. It places the kit's SG13_dev PCells (nmosHV, pmosHV, rppd, cmim) and draws the routing, taps and guard rings itself. Every cell comes out as a GDS, a SPICE subcircuit and a LEF abstract.

The rectifier follows the two-stage scheme of the reference thesis (Rectification, amplification and switching capabilities for energy harvesting systems, section 3.3.2). A cross-coupled negative-voltage converter folds the piezo voltage into one polarity, and an active diode passes it to the output while it is higher. The active diode is a PMOS switch driven by a common-gate comparator with hysteresis and a current-starved inverter.

## Status

The guard rings, the common-centroid pair, the current mirror, the power switch, the rppd resistor, the comparator, the bias generator, the controller, the negative-voltage converter, the active diode and the whole rectifier are drawn and signed off. The controller's rows (iq, offset, ramp, turn_on and the delay stretch row) run on the extracted controller, and the rect rows on the extracted rectifier at every corner and over the mismatch samples (see `doc/datasheet.md` and `doc/rectifier.md`). Outside CI, the controller benches and the rect bench also ran at ten crossings of the ranges, such as ff 125 C with the controller at 1.4 V (`doc/crossings.md`). Outside CI, `make datasheet` characterises the extracted rectifier over source peak, frequency, load and source capacitance at every corner (datasheet, Characterisation). What is not met yet is listed in `signoff/pending`, which CI prints.

## Setting up

The project needs the tools of the chip machine: ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. On a fresh machine two commands do the whole set-up and check it:

```
make
make test
```

The first `make` creates a virtual environment in `.venv` from `python3` and installs the packages pinned in `pyproject.toml` (klayout, matplotlib, pytest and mypy), then builds every view. It also has `signoff extract` write the rectifier's extracted netlist and merges the parallel fingers of each transistor in it (`pumrect.extracted`), which gives the netlist that the rect rows simulate. It makes the environment again whenever `pyproject.toml` is newer than it. Any Python from 3.11 to 3.13 will do, including a system Python that refuses `pip install` outside a virtual environment. On Debian that Python needs the `python3-venv` package. To use another interpreter, give `make BASE_PYTHON=python3.13`.

The kit's PCell library prints `Python package 'psutil' not found!` while it loads. It reads the names of its parent processes with psutil only to select its `#ifdef KLAYOUT` code when it runs inside the klayout program. Our builds run in Python, where that define is off with or without psutil, and every view came out byte for byte the same both ways, so psutil is not installed.

| Command | What it does |
|---|---|
| `make` | builds every GDS, SPICE and LEF view into `build/`, and the rectifier's merged netlist into `build/netlists/` |
| `make test` | type-checks the package (mypy) and runs the tests (pytest) |
| `make views` | rebuilds and copies the generated SPICE into `cells/` and the LEF into `lef/` |
| `make signoff` | builds and runs `signoff run signoff/rectifier.toml` |
| `make kept` | reruns the rect runs that once stopped, outside CI (`make kept CORES=8` for more cores) |
| `make kept-reverse` | builds, then reruns the extracted rect samples whose reverse charge once went past its limit, outside CI (`make kept-reverse CORES=8`) |
| `make datasheet` | runs the datasheet's sweeps on the extracted rectifier outside CI and draws their plots into `doc/plots/` and their tables into `doc/datasheet.md` (`make datasheet CORES=8`) |
| `make distclean` | removes `build/` and `.venv` |

## Run times

On the 8-core development machine, `make` builds all 29 cells and the rectifier's merged netlist in about 14 s once `.venv` exists, and `make test` took 5 min 36 s at commit 12cecaf (374 tests), of which the rect hand checks in `tests/test_rect.py` take about two minutes.

One rect run on the extracted rectifier at 2.5 V takes about 70 s of processor time: the tt and ff 125 C runs of the CI run below, run again alone on one core each from their run folders, took 72.2 s and 67.1 s and printed the same figures. Before the rows simulated the merged netlist with KLU it took about 500 s (rect runs report, The extracted rectifier).

Restricted to two cores (`taskset -c 0,1`), a whole `.ci/run` on a fresh clone of commit 520c23c took 32 min 22 s of wall time and 3185 s of processor time (3137 s user, 48 s system, from `/usr/bin/time`), set-up and tests included, while the other six cores ran another `.ci/run` and a reviewer's schematic runs. `make test` took 4 min 23 s of it (415 tests). signoff's report gives 1239 s for the spec check, which runs every row's benches (our ramp_mismatch row's 40 samples among them), 408 s for the faults, 250 s each for pex and lvs and 97 s for drc. Before the turn-off mend, the same run on a fresh clone of commit 1774621 took 27 min 12 s with the other cores idle.

## Runs outside CI

These runs are part of the design's record but not of CI. Each names its page. `make datasheet CORES=8` on a fresh clone of commit 105b78f took 27 min 45 s of wall time and 185 processor-minutes for its 135 rect runs and the controller runs.

| Command | What it runs | Page |
|---|---|---|
| `signoff sim signoff/outside.toml step --corner tt` (and `ss_cold`) | the amplitude step from 2.5 V to 0.8 V and back, on the extracted rectifier | amplitude-step page |
| `signoff sim -D rectifier_netlist= signoff/rc.toml rect_rc --corner tt --at vin=2.5` | the rect bench on the rectifier extracted with wire resistance, and the dips of the comparator's and the driver's VOUT pieces | datasheet, Wire resistance |
| `signoff sim signoff/rectifier.toml rect --samples 20 --seed 32002 --corner ss_cold --at vin=2.5,0.8` | a fresh mismatch draw of the rect rows on the extracted rectifier, here at ss -40 C | rect runs report, The extracted rectifier |
| `signoff sim signoff/crossings.toml iq offset hysteresis delay ramp --corner ff_hot_1v4` (and each other crossing) | the controller benches at a crossing of the ranges, on the extracted controller | crossing runs |
| `signoff sim signoff/crossings.toml rect --corner ss_cold_bcs --at vin=2.5` (and each other crossing) | the rect rows and the reverse_mismatch row's samples at a crossing, on the extracted rectifier | crossing runs |
| `make kept` | the rect runs that once stopped | rect runs report, Kept cases |
| `make kept-reverse` | the extracted rect samples whose reverse charge once went past the reverse row's limit | rect runs report, Kept reverse-charge cases |
| `make datasheet` | the rect bench against source amplitude, frequency, load and source capacitance at every corner, the controller's current at three supplies and the offset row's 40 samples, on the extracted netlists | datasheet, Characterisation |

## Sign-off

`signoff` is the project's sign-off tool and must be on the path. `signoff run signoff/rectifier.toml` runs the kit's DRC, LVS against the schematics in `cells/`, parasitic extraction, the LEF check, the rebuilt-view check, the planted faults and every specification row on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

`signoff/rectifier.limits.toml` is a copy of the locked specification and is never edited. Our own rows and the cell list are in `signoff/rectifier.toml`.

The plan once had scripts of our own measure two kit rules, the latch-up tie distance (LU.b) and the spacing of wide metal. No script or test of ours measures either one. Both are rules of the kit's DRC deck, which signoff's drc runs on every cell, and a second check of our own would re-derive the kit's rules, which the project does not do (design review, R15). signoff's drc is their only check.

## Layout

| Path | Contents |
|---|---|
| `pumrect/` | generator package: `tech.py`, `route.py`, `views.py`, `build.py`, `primitives/`, `blocks/` |
| `cells/` | hand-written block schematics and generated primitive subcircuits |
| `lef/` | generated LEF abstracts |
| `benches/` | ngspice decks that signoff runs |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest; `tests/cases` holds our inputs and `tests/faults` the planted faults |
| `doc/` | design review table, block pages and reports |

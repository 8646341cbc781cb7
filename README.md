# pumrect

pumrect is a layout-primitive library for the 3.3 V devices of IHP SG13G2 and a two-stage active rectifier for a piezoelectric harvester built from it. The library is a typed Python package on klayout.db. It places the kit's SG13_dev PCells (nmosHV, pmosHV, rppd, cmim) and draws the routing, taps and guard rings itself. Every cell comes out as a GDS, a SPICE subcircuit and a LEF abstract.

The rectifier follows the two-stage scheme of the reference thesis (Rectification, amplification and switching capabilities for energy harvesting systems, section 3.3.2). A cross-coupled negative-voltage converter folds the piezo voltage into one polarity, and an active diode passes it to the output while it is higher. The active diode is a PMOS switch driven by a common-gate comparator with hysteresis and a current-starved inverter.

## Status

The guard rings, the common-centroid pair, the current mirror, the power switch, the rppd resistor, the comparator, the bias generator, the controller, the negative-voltage converter, the active diode and the whole rectifier are drawn and signed off. The controller's rows (iq, offset, ramp, turn_on and the delay stretch row) run on the extracted controller, and the rect rows on the extracted rectifier at every corner and over the mismatch samples (see `doc/datasheet.md` and `doc/rectifier.md`). What is not met yet is listed in `signoff/pending`, which CI prints.

## Setting up

The project needs the tools of the chip machine: ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`. On a fresh machine two commands do the whole set-up and check it:

```
make
make test
```

The first `make` creates a virtual environment in `.venv` from `python3` and installs the packages pinned in `pyproject.toml` (klayout, pytest and mypy), then builds every view. It also has `signoff extract` write the rectifier's extracted netlist and merges the parallel fingers of each transistor in it (`pumrect.extracted`), which gives the netlist that the rect rows simulate. It makes the environment again whenever `pyproject.toml` is newer than it. Any Python from 3.11 to 3.13 will do, including a system Python that refuses `pip install` outside a virtual environment. On Debian that Python needs the `python3-venv` package. To use another interpreter, give `make BASE_PYTHON=python3.13`.

The kit's PCell library prints `Python package 'psutil' not found!` while it loads. It reads the names of its parent processes with psutil only to select its `#ifdef KLAYOUT` code when it runs inside the klayout program. Our builds run in Python, where that define is off with or without psutil, and every view came out byte for byte the same both ways, so psutil is not installed.

| Command | What it does |
|---|---|
| `make` | builds every GDS, SPICE and LEF view into `build/`, and the rectifier's merged netlist into `build/netlists/` |
| `make test` | type-checks the package (mypy) and runs the tests (pytest) |
| `make views` | rebuilds and copies the generated SPICE into `cells/` and the LEF into `lef/` |
| `make signoff` | builds and runs `signoff run signoff/rectifier.toml` |
| `make kept` | reruns the rect runs that once stopped, outside CI (`make kept CORES=8` for more cores) |
| `make distclean` | removes `build/` and `.venv` |

## Run times

On the 8-core development machine, `make` builds all 29 cells in about 1 s once `.venv` exists, and `make test` takes about five minutes, of which the rect hand checks in `tests/test_rect.py` take about two. One rect run at 2.5 V on the schematic took 59.4 s of processor time at tt and 64.3 s at ff 125 C, the slowest corner, with the bench of commit badede0 (Gear, trtol=1, pivtol=1e-8, 50 ns step cap), against 63.8 s and 66.9 s with the bench of commit 4059e8f (Gear, 20 ns cap). Each ran alone on one core while other jobs loaded six of the eight cores. The rect runs report (`doc/rect_runs.md`) gives the times of the other option sets that were tried.

Restricted to two cores (`taskset -c 0,1`), a whole `.ci/run` on a fresh clone of commit 2ecd973 took 50 min 9 s of wall time and 77 min 19 s of processor time, set-up and tests included, while the other six cores ran rect draws. Of its signoff run, the specification rows took 1676 s and the faults 1028 s. The rows include 20 rect runs on the schematic and 120 offset runs on the extracted controller, which the halved_pair fault runs again. Its signoff run failed only because signoff took the settled row's drift of 0.031 mV for a figure without its unit prefix, which the rect bench's `as_printed` entry now answers. A whole `.ci/run` of commit 31c566b, with the 20 ns step cap, took 38 min 59 s on two cores.

## Sign-off

`signoff` is the project's sign-off tool and must be on the path. `signoff run signoff/rectifier.toml` runs the kit's DRC, LVS against the schematics in `cells/`, parasitic extraction, the LEF check, the rebuilt-view check, the planted faults and every specification row on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

`signoff/rectifier.limits.toml` is a copy of the locked specification and is never edited. Our own rows and the cell list are in `signoff/rectifier.toml`.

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

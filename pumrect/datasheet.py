"""The datasheet's sweeps of the extracted rectifier, and their tables and plots."""

from __future__ import annotations

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/datasheet.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
CORNER_NAMES = {"tt": "tt 27 C", "ss_cold": "ss -40 C", "ss_hot": "ss 125 C", "ff_cold": "ff -40 C", "ff_hot": "ff 125 C"}
SUPPLIES = (1.4, 2.2, 3.3)
VIN = "2.5"
LOAD = 20e3
FIGURES = ("vce", "pce", "reverse", "startup", "settled")
PRINTED = {"vce": "vce_pct", "pce": "pce_pct", "reverse": "reverse_pct", "startup": "startup_us", "settled": "drift_mv"}
PRINTED_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
MAY_FAIL = ("reached",)
LIMITS = Path(__file__).resolve().parents[1] / "signoff/rectifier.limits.toml"
BEGIN = "<!-- sweeps: written by python -m pumrect.datasheet, do not edit -->"
END = "<!-- end of sweeps -->"

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Sweep:
    name: str
    parameter: str
    values: tuple[str, ...]
    label: str
    unit: float
    log: bool = False


SWEEPS = (
    Sweep("amplitude", "vin", ("0.8", "1.0", "1.2", "1.5", "2.0", "2.5", "3.0", "3.3"), "source peak (V)", 1.0),
    Sweep("frequency", "freq", ("5k", "10k", "15k", "20k", "30k", "50k"), "frequency (kHz)", 1e3),
    Sweep("load", "rload", ("5k", "10k", "20k", "50k", "100k", "200k", "500k", "1meg"), "load (kohm)", 1e3, log=True),
    Sweep("cp", "cp", ("2.2n", "4.7n", "10n", "22n", "47n"), "source capacitance (nF)", 1e-9, log=True),
)


@dataclass(frozen=True)
class Value:
    row: str
    corner: str
    conditions: dict[str, str]
    number: float


@dataclass
class Point:
    """One sweep point at one corner. A point without figures is a run that failed or stopped."""

    sweep: str
    corner: str
    setting: str
    figures: dict[str, float] = field(default_factory=dict)
    share_pct: float | None = None

    @property
    def failed(self) -> bool:
        return not all(name in self.figures for name in ("vce", "pce"))


def number(text: str) -> float:
    """A SPICE number such as 2.2n, 1meg or 20k."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not found:
        raise DatasheetError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2)]


def read_values(path: Path, empty: bool = False) -> list[Value]:
    """The values of signoff's spec/values.csv, which must come from the extracted netlists."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} has no values.csv header")
    values = []
    for line, row in enumerate(rows[1:], start=2):
        if len(row) != 5:
            raise DatasheetError(f"{path} line {line} has {len(row)} fields, not 5")
        name, where, text, _, netlist = row
        if netlist != "layout":
            raise DatasheetError(f"{path} line {line} is a {netlist} value, not one of the extracted netlists")
        # a row over samples names the sample, or its statistic after a comma
        place, _, statistic = where.partition(", ")
        words = place.split()
        if len(words) >= 2 and words[-2] == "sample" and words[-1].isdigit():
            words[-2:] = [f"sample={words[-1]}"]
        if not words or any("=" not in word for word in words[1:]):
            raise DatasheetError(f"{path} line {line} has an unread condition '{where}'")
        if statistic:
            words.append(f"statistic={statistic}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line} has a value '{text}' that is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {line} has a value '{text}' that is not finite")
        conditions = dict(word.split("=", 1) for word in words[1:])
        values.append(Value(name, words[0], conditions, value))
    if not values and not empty:
        raise DatasheetError(f"{path} holds no values")
    return values


def share_pct(point: Point, current: dict[float, float]) -> float | None:
    """The controller's share of the input power, from its on-state current at the point's mean VOUT.

    The current is interpolated between the supplies of the iq runs and held at the end values outside
    them. The input power is the load power over PCE, with the load power taken from the mean VOUT.
    """
    if point.failed or not current:
        return None
    vin = number(point.setting) if point.sweep == "amplitude" else float(VIN)
    load = number(point.setting) if point.sweep == "load" else LOAD
    vout = point.figures["vce"] / 100 * vin
    supplies = sorted(current)
    if vout <= supplies[0]:
        amps = current[supplies[0]]
    elif vout >= supplies[-1]:
        amps = current[supplies[-1]]
    else:
        high = next(index for index, supply in enumerate(supplies) if supply >= vout)
        low = high - 1
        weight = (vout - supplies[low]) / (supplies[high] - supplies[low])
        amps = current[supplies[low]] + weight * (current[supplies[high]] - current[supplies[low]])
    amps *= 1e-9
    input_power = vout * vout / load / (point.figures["pce"] / 100)
    return 100 * amps * vout / input_power


def controller_current(values: list[Value], corner: str) -> dict[float, float]:
    """The larger of the two iq states at each supply, in nA."""
    found: dict[float, float] = {}
    for value in values:
        if value.row == "iq_supply" and value.corner == corner:
            supply = number(value.conditions.get("vdd", "nan"))
            found[supply] = max(found.get(supply, 0.0), value.number)
    return found


def run_name(sweep: Sweep, corner: str, setting: str) -> str:
    """The folder of signoff's run of one point: the corner, then each condition by name."""
    conditions = {sweep.parameter: setting} if sweep.parameter == "vin" else {sweep.parameter: setting, "vin": VIN}
    return "_".join([corner] + [f"{name}_{value}" for name, value in sorted(conditions.items())])


def read_run(log: Path) -> dict[str, float] | None:
    """The figures that one rect run printed, or None where the run is missing, stopped or voided.

    signoff voids a run at any ngspice error but a failed measure that the bench may fail, and a run
    that stopped prints no figure.
    """
    if not log.is_file():
        return None
    figures: dict[str, float] = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Error:") and not any(f"measure  {name} " in line for name in MAY_FAIL):
            return None
        found = PRINTED_LINE.match(line)
        if found:
            if found.group(1) in figures:
                raise DatasheetError(f"{log} prints {found.group(1)} twice")
            figures[found.group(1)] = float(found.group(2))
    return {name: figures[printed] for name, printed in PRINTED.items() if printed in figures}


def collect(sweep: Sweep, folder: Path, current: dict[str, dict[float, float]]) -> list[Point]:
    """Every point of the sweep at every corner from its run's log, those that printed nothing marked failed.

    signoff's values.csv leaves out every value of a row where one of its runs printed none, so the logs
    are read, and each value that values.csv does hold must agree with them.
    """
    values = read_values(folder / "spec" / "values.csv", empty=True)
    points = {}
    for corner in CORNERS:
        for setting in sweep.values:
            figures = read_run(folder / "spec" / "rect" / run_name(sweep, corner, setting) / "run.log")
            points[(corner, setting)] = Point(sweep.name, corner, setting, figures or {})
    if all(point.failed for point in points.values()):
        raise DatasheetError(f"{sweep.name}: no run of the sweep printed its figures in {folder}")
    wanted = {number(setting): setting for setting in sweep.values}
    for value in values:
        if value.row not in FIGURES or value.corner not in CORNERS:
            continue
        if value.conditions.get("vin") != VIN and sweep.parameter != "vin":
            raise DatasheetError(f"{sweep.name}: a {value.row} value at vin={value.conditions.get('vin')}, not {VIN}")
        given = value.conditions.get(sweep.parameter)
        if given is None:
            raise DatasheetError(f"{sweep.name}: a {value.row} value without {sweep.parameter}")
        key = wanted.get(number(given))
        if key is None:
            raise DatasheetError(f"{sweep.name}: {sweep.parameter}={given} is not a point of the sweep")
        logged = points[(value.corner, key)].figures.get(value.row)
        if logged is None or not math.isclose(logged, value.number, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(f"{sweep.name}: {value.row} at {value.corner} {sweep.parameter}={given} is {value.number} "
                                 f"in values.csv and {logged} in the run's log")
    for point in points.values():
        point.share_pct = share_pct(point, current.get(point.corner, {}))
    return list(points.values())


def offsets(values: list[Value]) -> dict[float, list[float]]:
    """The offset samples at each supply."""
    found: dict[float, list[float]] = {}
    for value in values:
        if value.row == "offset_samples" and "sample" in value.conditions:
            found.setdefault(number(value.conditions.get("vdd", "nan")), []).append(value.number)
    if not found or any(len(samples) < 2 for samples in found.values()):
        raise DatasheetError("the offset samples are missing")
    return found


def limits(path: Path = LIMITS) -> dict[str, tuple[float | None, float | None]]:
    """The least and greatest value of each binding rect row of the specification."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    rows = tomllib.loads(path.read_text()).get("spec", [])
    found = {row["name"]: (row.get("min"), row.get("max")) for row in rows
             if row.get("name") in FIGURES and not row.get("stretch") and not row.get("samples")}
    if sorted(found) != sorted(FIGURES):
        raise DatasheetError(f"{path} lacks a binding row of {', '.join(sorted(set(FIGURES) - set(found)))}")
    return found


def missed(point: Point, bounds: dict[str, tuple[float | None, float | None]]) -> list[str]:
    """The binding rows that the point misses, a figure that was not printed counting as missed."""
    rows = []
    for name in FIGURES:
        low, high = bounds[name]
        value = point.figures.get(name)
        if value is None or (low is not None and value < low) or (high is not None and value > high):
            rows.append(name)
    return rows


def cell(value: float | None, digits: int) -> str:
    return "not printed" if value is None else f"{value:.{digits}f}"


def table(sweep: Sweep, points: list[Point], bounds: dict[str, tuple[float | None, float | None]]) -> list[str]:
    heading = sweep.label[0].upper() + sweep.label[1:]
    lines = [f"| {heading} | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Drift (mV) | Controller share (%) | Binding rows |",
             "|---|---|---|---|---|---|---|---|---|"]
    order = {setting: index for index, setting in enumerate(sweep.values)}
    for point in sorted(points, key=lambda point: (order[point.setting], CORNERS.index(point.corner))):
        shown = f"{number(point.setting) / sweep.unit:g}"
        if point.failed:
            lines.append(f"| {shown} | {CORNER_NAMES[point.corner]} | failed | failed | failed | failed | failed | failed | run failed |")
            continue
        startup = point.figures.get("startup")
        rows = missed(point, bounds)
        lines.append(" | ".join([
            f"| {shown}", CORNER_NAMES[point.corner], cell(point.figures["vce"], 2), cell(point.figures["pce"], 2),
            cell(point.figures.get("reverse"), 3), "not reached" if startup is None else f"{startup:.1f}",
            cell(point.figures.get("settled"), 3), cell(point.share_pct, 3),
            "missed: " + ", ".join(rows) if rows else "met"]) + " |")
    return lines


def plot(sweeps: dict[str, list[Point]], samples: dict[float, list[float]], folder: Path, stamp: str) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import NullFormatter

    folder.mkdir(parents=True, exist_ok=True)
    made = []
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:purple", "tab:orange", "tab:red")))
    # Runs that have not settled in 30 periods at a light load print figures far off any scale, such as a
    # PCE of thousands of percent, so the axes are fixed and such points drawn as triangles on the top edge.
    panels = ((("vce", "pce"), "efficiency", "efficiency (%)", 110.0), (("reverse",), "reverse", "reverse charge (%)", 20.0))
    for figures, name, label, top in panels:
        figure, axes = pyplot.subplots(2, 2, figsize=(9, 6.5))
        for axis, sweep in zip(axes.flat, SWEEPS):
            points = sweeps[sweep.name]
            for corner in CORNERS:
                mine = sorted((point for point in points if point.corner == corner), key=lambda point: number(point.setting))
                for figure_name, style in zip(figures, ("-o", "--s")):
                    good = [point for point in mine if figure_name in point.figures and point.figures[figure_name] <= top]
                    axis.plot([number(point.setting) / sweep.unit for point in good], [point.figures[figure_name] for point in good],
                              style, color=colours[corner], markersize=3,
                              label=f"{figure_name.upper() if figure_name != 'reverse' else 'reverse'} {CORNER_NAMES[corner]}")
                    over = [number(point.setting) / sweep.unit for point in mine if point.figures.get(figure_name, 0) > top]
                    if over:
                        axis.plot(over, [0.97] * len(over), "^", color=colours[corner], markersize=6,
                                  transform=axis.get_xaxis_transform())
                bad = [number(point.setting) / sweep.unit for point in mine if any(name not in point.figures for name in figures)]
                # failed runs along the bottom edge, whatever the figures' scale
                if bad:
                    axis.plot(bad, [0.04] * len(bad), "x", color=colours[corner], markersize=9, markeredgewidth=2,
                              transform=axis.get_xaxis_transform(), label=f"failed run or no figure {CORNER_NAMES[corner]}")
            if sweep.log:
                axis.set_xscale("log")
                axis.xaxis.set_minor_formatter(NullFormatter())
                ticks = [number(setting) / sweep.unit for setting in sweep.values]
                axis.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
            axis.set_ylim(0, top)
            if name == "reverse":
                axis.axhline(2, color="grey", linewidth=0.8)
            axis.set_xlabel(sweep.label)
            axis.set_ylabel(label)
            axis.grid(True, linewidth=0.3)
        axes.flat[0].legend(fontsize=6, ncol=2)
        figure.text(0.01, 0.005, stamp, fontsize=6)
        figure.tight_layout(rect=(0, 0.02, 1, 1))
        path = folder / f"sweep_{name}.png"
        figure.savefig(path, dpi=90)
        pyplot.close(figure)
        made.append(path)

    figure, axes = pyplot.subplots(1, len(samples), figsize=(9, 3), sharey=True)
    for axis, supply in zip(list(axes.flat) if len(samples) > 1 else [axes], sorted(samples)):
        found = samples[supply]
        mean, sigma = statistics.mean(found), statistics.stdev(found)
        axis.hist(found, bins=12, color="tab:blue", label=f"{len(found)} samples")
        for index, edge in enumerate((mean - 3 * sigma, mean + 3 * sigma)):
            axis.axvline(edge, color="tab:red", linestyle="--", label="mean - 3 sigma and mean + 3 sigma" if not index else None)
        for index, limit in enumerate((-15, 15)):
            axis.axvline(limit, color="grey", label="offset row's limits" if not index else None)
        axis.legend(fontsize=6, loc="upper left")
        axis.set_title(f"VOUT {supply:g} V: mean {mean:.2f}, sigma {sigma:.2f} mV", fontsize=8)
        axis.set_xlabel("turn-off offset (mV)")
    figure.text(0.01, 0.005, stamp, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = folder / "offset_histogram.png"
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    made.append(path)
    return made


def holding(sweep: Sweep, points: list[Point], bounds: dict[str, tuple[float | None, float | None]]) -> str:
    """A sentence naming the points of the sweep at which every binding row holds at every corner."""
    met = [setting for setting in sweep.values
           if all(not point.failed and not missed(point, bounds) for point in points if point.setting == setting)]
    unit = sweep.label.split("(")[-1].rstrip(")")
    if not met:
        return "Every binding row holds at every corner at none of these points."
    shown = ", ".join(f"{number(setting) / sweep.unit:g}" for setting in met)
    return f"Every binding row holds at every corner at {shown} {unit}."


def sweep_section(sweeps: dict[str, list[Point]], samples: dict[float, list[float]], plots: list[Path], page: Path, stamp: str,
                  bounds: dict[str, tuple[float | None, float | None]]) -> str:
    lines = [BEGIN, "", f"The tables and plots of this part are written by `python -m pumrect.datasheet` ({stamp}).", ""]
    for path in plots:
        lines += [f"![{path.stem}]({path.relative_to(page.parent).as_posix()})", ""]
    for sweep in SWEEPS:
        lines += [f"#### Against {sweep.label.split(' (')[0]}", "", holding(sweep, sweeps[sweep.name], bounds), ""]
        lines += table(sweep, sweeps[sweep.name], bounds) + [""]
    lines += ["#### Offset samples", "", "| VOUT (V) | Samples | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) |", "|---|---|---|---|---|---|"]
    for supply in sorted(samples):
        found = samples[supply]
        lines.append(f"| {supply:g} | {len(found)} | {statistics.mean(found):.2f} | {statistics.stdev(found):.2f} | {min(found):.2f} | {max(found):.2f} |")
    return "\n".join(lines + ["", END])


def write_page(page: Path, section: str) -> None:
    """Put the section between the markers of the page, which must hold each marker once."""
    text = page.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise DatasheetError(f"{page} needs one '{BEGIN}' line and one '{END}' line after it")
    head, rest = text.split(BEGIN)
    page.write_text(head + section + rest.split(END, 1)[1])


def run_sweeps(out: Path, cores: int, only: set[str] | None = None) -> None:
    corners = ",".join(CORNERS)
    calls = [(sweep.name, ["rect", "--samples", "0", "--corner", corners]
              + (["--at", f"vin={','.join(sweep.values)}"] if sweep.parameter == "vin"
                 else ["--at", f"vin={VIN}", "--at", f"{sweep.parameter}={','.join(sweep.values)}"]))
             for sweep in SWEEPS]
    calls.append(("controller", ["iq", "--samples", "0", "--corner", corners]))
    calls.append(("offset", ["offset", "--samples", "40", "--corner", "tt"]))
    for name, arguments in calls:
        if only is not None and name not in only:
            continue
        command = ["signoff", "sim", CONFIG, *arguments, "-j", str(cores), "--out", str(out / name)]
        print(" ".join(command), flush=True)
        # signoff sim exits with 1 where a row is missed, which most sweeps do somewhere
        if subprocess.run(command).returncode not in (0, 1):
            raise DatasheetError(f"{' '.join(command)} failed")


def stamp_of(command: str) -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        raise DatasheetError("the commit is unknown")
    return f"commit {head.stdout.strip()}{'-dirty' if dirty.stdout.strip() else ''}, {command}"


def draw(out: Path, plots: Path, page: Path, stamp: str, limits_file: Path = LIMITS) -> None:
    bounds = limits(limits_file)
    controller = read_values(out / "controller" / "spec" / "values.csv")
    current = {corner: controller_current(controller, corner) for corner in CORNERS}
    missing = [corner for corner, found in current.items() if sorted(found) != list(SUPPLIES)]
    if missing:
        raise DatasheetError(f"the controller's current is missing at {', '.join(missing)}")
    sweeps = {sweep.name: collect(sweep, out / sweep.name, current) for sweep in SWEEPS}
    samples = offsets(read_values(out / "offset" / "spec" / "values.csv"))
    made = plot(sweeps, samples, plots, stamp)
    write_page(page, sweep_section(sweeps, samples, made, page, stamp, bounds))
    failed = sum(point.failed for points in sweeps.values() for point in points)
    print(f"pumrect.datasheet: {len(made)} plots, {failed} failed points, {page} written")


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m pumrect.datasheet")
    parser.add_argument("--out", type=Path, default=Path("build/datasheet"))
    parser.add_argument("--plots", type=Path, default=Path("doc/plots"))
    parser.add_argument("--page", type=Path, default=Path("doc/datasheet.md"))
    parser.add_argument("-j", "--cores", type=int, default=2)
    parser.add_argument("--no-run", action="store_true", help="draw from the runs already in --out")
    arguments = parser.parse_args(argv)
    try:
        stamp = stamp_of("python -m pumrect.datasheet --no-run, from the runs of make datasheet" if arguments.no_run else "make datasheet")
        if not arguments.no_run:
            run_sweeps(arguments.out, arguments.cores)
        draw(arguments.out, arguments.plots, arguments.page, stamp)
    except DatasheetError as error:
        print(f"pumrect.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The datasheet's sweeps of the extracted rectifier, and their tables and plots."""

from __future__ import annotations

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

CONFIG = "signoff/datasheet.toml"
CORNERS = ("tt", "ss_cold", "ff_cold", "ff_hot")
CORNER_NAMES = {"tt": "tt 27 C", "ss_cold": "ss -40 C", "ss_hot": "ss 125 C", "ff_cold": "ff -40 C", "ff_hot": "ff 125 C"}
SUPPLIES = (1.4, 2.2, 3.3)
VIN = "2.5"
LOAD = 20e3
FIGURES = ("vce", "pce", "reverse", "startup")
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
        return not all(name in self.figures for name in ("vce", "pce", "reverse"))


def number(text: str) -> float:
    """A SPICE number such as 2.2n, 1meg or 20k."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", text.strip().lower())
    if not found:
        raise DatasheetError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2)]


def read_values(path: Path) -> list[Value]:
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
        words = where.split()
        if not words or any("=" not in word for word in words[1:]):
            raise DatasheetError(f"{path} line {line} has an unread condition '{where}'")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {line} has a value '{text}' that is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {line} has a value '{text}' that is not finite")
        conditions = dict(word.split("=", 1) for word in words[1:])
        values.append(Value(name, words[0], conditions, value))
    if not values:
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


def collect(sweep: Sweep, values: list[Value], current: dict[str, dict[float, float]]) -> list[Point]:
    """Every point of the sweep at every corner, those that the run did not print marked failed."""
    points = {(corner, setting): Point(sweep.name, corner, setting) for corner in CORNERS for setting in sweep.values}
    wanted = {number(setting): setting for setting in sweep.values}
    for value in values:
        if value.row not in FIGURES or value.corner not in CORNERS:
            continue
        if value.conditions.get("vin") != VIN and sweep.parameter != "vin":
            raise DatasheetError(f"{sweep.name}: a {value.row} value at vin={value.conditions.get('vin')}, not {VIN}")
        setting = value.conditions.get(sweep.parameter)
        if setting is None:
            raise DatasheetError(f"{sweep.name}: a {value.row} value without {sweep.parameter}")
        key = wanted.get(number(setting))
        if key is None:
            raise DatasheetError(f"{sweep.name}: {sweep.parameter}={setting} is not a point of the sweep")
        point = points[(value.corner, key)]
        if value.row in point.figures:
            raise DatasheetError(f"{sweep.name}: two {value.row} values at {value.corner} {sweep.parameter}={setting}")
        point.figures[value.row] = value.number
    for point in points.values():
        point.share_pct = share_pct(point, current.get(point.corner, {}))
    return list(points.values())


def offsets(values: list[Value]) -> dict[float, list[float]]:
    """The offset samples at each supply."""
    found: dict[float, list[float]] = {}
    for value in values:
        if value.row == "offset_samples":
            found.setdefault(number(value.conditions.get("vdd", "nan")), []).append(value.number)
    if not found or any(len(samples) < 2 for samples in found.values()):
        raise DatasheetError("the offset samples are missing")
    return found


def cell(value: float | None, digits: int) -> str:
    return "failed" if value is None else f"{value:.{digits}f}"


def table(sweep: Sweep, points: list[Point]) -> list[str]:
    heading = sweep.label[0].upper() + sweep.label[1:]
    lines = [f"| {heading} | Corner | VCE (%) | PCE (%) | Reverse (%) | Start-up (us) | Controller share (%) |",
             "|---|---|---|---|---|---|---|"]
    order = {setting: index for index, setting in enumerate(sweep.values)}
    for point in sorted(points, key=lambda point: (order[point.setting], CORNERS.index(point.corner))):
        shown = f"{number(point.setting) / sweep.unit:g}"
        if point.failed:
            lines.append(f"| {shown} | {CORNER_NAMES[point.corner]} | failed | failed | failed | failed | failed |")
            continue
        startup = point.figures.get("startup")
        lines.append(" | ".join([
            f"| {shown}", CORNER_NAMES[point.corner], cell(point.figures["vce"], 2), cell(point.figures["pce"], 2),
            cell(point.figures["reverse"], 3), "not reached" if startup is None else f"{startup:.1f}",
            cell(point.share_pct, 3)]) + " |")
    return lines


def plot(sweeps: dict[str, list[Point]], samples: dict[float, list[float]], folder: Path, stamp: str) -> list[Path]:
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    made = []
    colours = dict(zip(CORNERS, ("black", "tab:blue", "tab:orange", "tab:red")))
    for figures, name, label in ((("vce", "pce"), "efficiency", "efficiency (%)"), (("reverse",), "reverse", "reverse charge (%)")):
        figure, axes = pyplot.subplots(2, 2, figsize=(9, 6.5))
        for axis, sweep in zip(axes.flat, SWEEPS):
            points = sweeps[sweep.name]
            for corner in CORNERS:
                mine = sorted((point for point in points if point.corner == corner), key=lambda point: number(point.setting))
                good = [point for point in mine if not point.failed]
                xs = [number(point.setting) / sweep.unit for point in good]
                for figure_name, style in zip(figures, ("-o", "--s")):
                    ys = [point.figures[figure_name] for point in good]
                    axis.plot(xs, ys, style, color=colours[corner], markersize=3,
                              label=f"{figure_name.upper() if figure_name != 'reverse' else 'reverse'} {CORNER_NAMES[corner]}")
                bad = [number(point.setting) / sweep.unit for point in mine if point.failed]
                if bad:
                    axis.plot(bad, [0] * len(bad), "x", color=colours[corner], markersize=9, markeredgewidth=2,
                              label=f"failed run {CORNER_NAMES[corner]}")
            if sweep.log:
                axis.set_xscale("log")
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
        axis.hist(found, bins=12, color="tab:blue")
        for edge in (mean - 3 * sigma, mean + 3 * sigma):
            axis.axvline(edge, color="tab:red", linestyle="--")
        for limit in (-15, 15):
            axis.axvline(limit, color="grey")
        axis.set_title(f"VOUT {supply:g} V: mean {mean:.2f}, sigma {sigma:.2f} mV", fontsize=8)
        axis.set_xlabel("turn-off offset (mV)")
    figure.text(0.01, 0.005, stamp, fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    path = folder / "offset_histogram.png"
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    made.append(path)
    return made


def sweep_section(sweeps: dict[str, list[Point]], samples: dict[float, list[float]], plots: list[Path], page: Path, stamp: str) -> str:
    lines = [BEGIN, "", f"The tables and plots of this part are written by `python -m pumrect.datasheet` ({stamp}).", ""]
    for path in plots:
        lines += [f"![{path.stem}]({path.relative_to(page.parent).as_posix()})", ""]
    for sweep in SWEEPS:
        lines += [f"#### Against {sweep.label.split(' (')[0]}", ""] + table(sweep, sweeps[sweep.name]) + [""]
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


def run_sweeps(out: Path, cores: int) -> None:
    corners = ",".join(CORNERS)
    calls = [(sweep.name, ["rect", "--samples", "0", "--corner", corners]
              + (["--at", f"vin={','.join(sweep.values)}"] if sweep.parameter == "vin"
                 else ["--at", f"vin={VIN}", "--at", f"{sweep.parameter}={','.join(sweep.values)}"]))
             for sweep in SWEEPS]
    calls.append(("controller", ["iq", "--samples", "0", "--corner", corners]))
    calls.append(("offset", ["offset", "--samples", "40", "--corner", "tt"]))
    for name, arguments in calls:
        command = ["signoff", "sim", CONFIG, *arguments, "-j", str(cores), "--out", str(out / name)]
        print(" ".join(command), flush=True)
        if subprocess.run(command).returncode != 0:
            raise DatasheetError(f"{' '.join(command)} failed")


def stamp_of(command: str) -> str:
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        raise DatasheetError("the commit is unknown")
    return f"commit {head.stdout.strip()}{'-dirty' if dirty.stdout.strip() else ''}, {command}"


def draw(out: Path, plots: Path, page: Path, stamp: str) -> None:
    controller = read_values(out / "controller" / "spec" / "values.csv")
    current = {corner: controller_current(controller, corner) for corner in CORNERS}
    missing = [corner for corner, found in current.items() if sorted(found) != list(SUPPLIES)]
    if missing:
        raise DatasheetError(f"the controller's current is missing at {', '.join(missing)}")
    sweeps = {sweep.name: collect(sweep, read_values(out / sweep.name / "spec" / "values.csv"), current) for sweep in SWEEPS}
    samples = offsets(read_values(out / "offset" / "spec" / "values.csv"))
    made = plot(sweeps, samples, plots, stamp)
    write_page(page, sweep_section(sweeps, samples, made, page, stamp))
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
        stamp = stamp_of("make datasheet")
        if not arguments.no_run:
            run_sweeps(arguments.out, arguments.cores)
        draw(arguments.out, arguments.plots, arguments.page, stamp)
    except DatasheetError as error:
        print(f"pumrect.datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

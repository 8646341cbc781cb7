"""Rerun the rect samples that once stopped, and judge each against the other samples of its draw.

A kept sample passes when its run finished with every figure, and each figure lies within the range of
the other samples of the same draw, widened by half that range on each side. A mismatch sample may be
the extreme of its draw, but never by more than that.
"""

import argparse
import csv
import subprocess
import sys
from collections.abc import Iterator
from dataclasses import dataclass, replace
from pathlib import Path
from typing import TypeVar

FIGURES = ("vce_pct", "pce_pct", "reverse_pct", "drift_mv", "startup_us", "closings", "transitions")
COLUMNS = ("seed", "sample", "corner", "vin", "netlist", "stopped_at_s", "found")
# VOUT never reaches 80 % of a low source peak, so the bench prints no start-up time there
LOW_INPUT_V = 1.0


class KeptError(Exception):
    pass


@dataclass(frozen=True)
class Kept:
    seed: int
    sample: int
    corner: str
    vin: float
    netlist: str

    @property
    def draw(self) -> tuple[int, str, float, str]:
        return self.seed, self.corner, self.vin, self.netlist

    @property
    def sample_seed(self) -> int:
        # signoff numbers the samples of a draw from (seed mod 1e5) * 1e4 + 1
        return (self.seed % 100000) * 10000 + self.sample


Case = TypeVar("Case", bound=Kept)


def read_rows(path: Path, columns: tuple[str, ...]) -> list[tuple[int, dict[str, str]]]:
    """The rows of a hand-written list below its comment lines, each with its line number."""
    if not path.is_file():
        raise KeptError(f"{path}: no list of kept runs")
    with path.open(newline="") as stream:
        lines = stream.read().splitlines()
    comments = next((index for index, line in enumerate(lines) if not line.startswith("#")), len(lines))
    reader = csv.DictReader(lines[comments:])
    if tuple(reader.fieldnames or ()) != columns:
        raise KeptError(f"{path}: columns {reader.fieldnames}, expected {', '.join(columns)}")
    rows = []
    for number, row in enumerate(reader, start=comments + 2):
        # DictReader files surplus fields under None and fills missing ones with None
        if None in row or None in row.values():
            raise KeptError(f"{path}: row {number} cannot be read: not {len(columns)} fields")
        rows.append((number, row))
    if not rows:
        raise KeptError(f"{path}: no kept runs listed")
    return rows


def read_case(path: Path, number: int, row: dict[str, str]) -> Kept:
    try:
        case = Kept(int(row["seed"]), int(row["sample"]), row["corner"], float(row["vin"]), row["netlist"])
    except ValueError as error:
        raise KeptError(f"{path}: row {number} cannot be read: {error}") from None
    if case.sample < 1 or not case.corner or case.netlist not in ("schematic", "extracted"):
        raise KeptError(f"{path}: row {number} names no sample, corner or netlist")
    return case


def read_kept(path: Path) -> list[Kept]:
    return [read_case(path, number, row) for number, row in read_rows(path, COLUMNS)]


def group_draws(cases: list[Case]) -> dict[tuple[int, str, float, str], list[Case]]:
    draws: dict[tuple[int, str, float, str], list[Case]] = {}
    for case in cases:
        draws.setdefault(case.draw, []).append(case)
    return draws


def read_figures(log: Path) -> dict[str, float]:
    """The figures that a rect run printed, or an error if it stopped or printed a garbled figure."""
    if not log.is_file():
        raise KeptError(f"{log}: no run log")
    figures: dict[str, float] = {}
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("rect: transient stopped"):
            raise KeptError(f"{log}: {line}")
        name, _, value = line.partition(" = ")
        if name in FIGURES:
            try:
                figures[name] = float(value)
            except ValueError:
                raise KeptError(f"{log}: garbled figure: {line}") from None
    return figures


def expected(case: Kept) -> tuple[str, ...]:
    return tuple(name for name in FIGURES if name != "startup_us" or case.vin > LOW_INPUT_V)


def judge(case: Kept, kept_figures: dict[str, float], others: list[dict[str, float]]) -> list[str]:
    """Reasons why a kept run fails; none when it finished inside the spread of the others."""
    missing = [name for name in expected(case) if name not in kept_figures]
    if missing:
        return [f"no {', '.join(missing)}"]
    if len(others) < 2:
        return [f"{len(others)} other samples finished, too few for a spread"]
    reasons = []
    for name in expected(case):
        values = [figures[name] for figures in others if name in figures]
        if len(values) < 2:
            reasons.append(f"{name}: {len(values)} other samples printed it, too few for a spread")
            continue
        low, high = min(values), max(values)
        margin = (high - low) / 2
        if not low - margin <= kept_figures[name] <= high + margin:
            reasons.append(f"{name} = {kept_figures[name]:g} outside {low - margin:g} to {high + margin:g} "
                           f"(others {low:g} to {high:g})")
    return reasons


def run_folder(out: Path, case: Kept, sample_seed: int) -> Path:
    return out / "spec/rect" / f"{case.corner}_vin_{case.vin:g}_sample_{sample_seed}"


def draw_folder(out: Path, case: Kept) -> Path:
    return out / f"{case.corner}_vin_{case.vin:g}_seed_{case.seed}_{case.netlist}"


def sim_command(config: str, case: Kept, samples: int, cores: int, out: Path) -> list[str]:
    command = ["signoff", "sim", config, "rect", "--samples", str(samples), "--seed", str(case.seed),
               "--corner", case.corner, "--at", f"vin={case.vin:g}", "-j", str(cores), "--out", str(out)]
    if case.netlist == "schematic":
        command.append("--schematic")
    return command


def run_draw(command: list[str]) -> None:
    print(" ".join(command), flush=True)
    # signoff's own verdict on the rows is not the question here, so only a missing run folder fails
    subprocess.run(command, stdout=subprocess.DEVNULL, check=False)


def run_draws(cases: list[Case], config: str, cores: int, out: Path, least: int = 0) -> Iterator[tuple[list[Case], Path, int]]:
    """Run each draw of the cases, with at least least samples and at least its highest listed one, and give
    its cases, its run folder and its sample count."""
    for group in group_draws(cases).values():
        first = group[0]
        samples = max(least, max(case.sample for case in group))
        folder = draw_folder(out, first)
        run_draw(sim_command(config, first, samples, cores, folder))
        yield group, folder, samples


def judge_draw(out: Path, cases: list[Kept], samples: int) -> list[str]:
    """Judge the kept cases of one finished draw whose runs are under out."""
    first = cases[0]
    others = []
    for sample in range(1, samples + 1):
        if any(case.sample == sample for case in cases):
            continue
        try:
            others.append(read_figures(run_folder(out, first, replace(first, sample=sample).sample_seed) / "run.log"))
        except KeptError:
            continue
    failures = []
    for case in cases:
        try:
            figures = read_figures(run_folder(out, case, case.sample_seed) / "run.log")
        except KeptError as error:
            failures.append(f"sample {case.sample_seed}: {error}")
            continue
        failures += [f"sample {case.sample_seed}: {reason}" for reason in judge(case, figures, others)]
    return failures


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kept", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/kept"))
    parser.add_argument("--config", default="signoff/rectifier.toml")
    parser.add_argument("--samples", type=int, default=20,
                        help="samples of each draw, at least the highest kept one")
    parser.add_argument("-j", dest="cores", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        cases = read_kept(arguments.kept)
    except KeptError as error:
        print(error, file=sys.stderr)
        return 1
    failures = []
    for group, out, samples in run_draws(cases, arguments.config, arguments.cores, arguments.out, arguments.samples):
        first = group[0]
        failures += [f"{first.corner} vin={first.vin:g} seed {first.seed} {first.netlist}: {failure}"
                     for failure in judge_draw(out, group, samples)]

    for failure in failures:
        print(failure)
    if failures:
        print(f"kept runs: {len(failures)} failures among {len(cases)} cases")
        return 1
    print(f"kept runs: all {len(cases)} finished inside the spread of their draws")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Rerun the rect samples that once stopped, and judge each against the other samples of its draw.

A kept sample passes when its run finished with every figure, and each figure lies within the range of
the other samples of the same draw, widened by half that range on each side. A mismatch sample may be
the extreme of its draw, but never by more than that.
"""

import argparse
import csv
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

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


def read_kept(path: Path) -> list[Kept]:
    if not path.is_file():
        raise KeptError(f"{path}: no list of kept runs")
    with path.open(newline="") as stream:
        lines = stream.read().splitlines()
        comments = next((index for index, line in enumerate(lines) if not line.startswith("#")), len(lines))
        reader = csv.DictReader(lines[comments:])
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise KeptError(f"{path}: columns {reader.fieldnames}, expected {', '.join(COLUMNS)}")
        kept = []
        for number, row in enumerate(reader, start=comments + 2):
            try:
                case = Kept(int(row["seed"]), int(row["sample"]), row["corner"], float(row["vin"]), row["netlist"])
            except (TypeError, ValueError) as error:
                raise KeptError(f"{path}: row {number} cannot be read: {error}") from None
            if case.sample < 1 or not case.corner or case.netlist not in ("schematic", "extracted"):
                raise KeptError(f"{path}: row {number} names no sample, corner or netlist")
            kept.append(case)
    if not kept:
        raise KeptError(f"{path}: no kept runs listed")
    return kept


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
    draws: dict[tuple[int, str, float, str], list[Kept]] = {}
    for case in cases:
        draws.setdefault(case.draw, []).append(case)

    failures = []
    for (seed, corner, vin, netlist), group in draws.items():
        samples = max(arguments.samples, max(case.sample for case in group))
        out = arguments.out / f"{corner}_vin_{vin:g}_seed_{seed}_{netlist}"
        command = ["signoff", "sim", arguments.config, "rect", "--samples", str(samples), "--seed", str(seed),
                   "--corner", corner, "--at", f"vin={vin:g}", "-j", str(arguments.cores), "--out", str(out)]
        if netlist == "schematic":
            command.append("--schematic")
        print(" ".join(command), flush=True)
        # signoff's own verdict on the rows is not the question here, so only a missing run folder fails
        subprocess.run(command, stdout=subprocess.DEVNULL, check=False)
        failures += [f"{corner} vin={vin:g} seed {seed} {netlist}: {failure}"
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

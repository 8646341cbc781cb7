"""Rerun the rect samples whose reverse charge once went past the reverse row's limit, and judge each against it."""

import argparse
import math
import sys
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from pumrect.kept import Kept, KeptError, read_case, read_figures, read_rows, run_draws, run_folder

COLUMNS = ("seed", "sample", "corner", "vin", "netlist", "reverse_pct", "found")
ROW = "reverse"
FIGURE = "reverse_pct"


@dataclass(frozen=True)
class Reverse(Kept):
    found_pct: float | None = None


def read_reverse(path: Path) -> list[Reverse]:
    cases = []
    for number, row in read_rows(path, COLUMNS):
        case = read_case(path, number, row)
        try:
            found = float(row["reverse_pct"]) if row["reverse_pct"] else None
        except ValueError as error:
            raise KeptError(f"{path}: row {number} cannot be read: {error}") from None
        cases.append(Reverse(**asdict(case), found_pct=found))
    return cases


def read_limit(path: Path) -> float:
    """The max of the reverse row in the locked limits file."""
    if not path.is_file():
        raise KeptError(f"{path}: no limits file")
    try:
        specs = tomllib.loads(path.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise KeptError(f"{path}: {error}") from None
    rows = [spec for spec in specs if isinstance(spec, dict) and spec.get("name") == ROW]
    if len(rows) != 1:
        raise KeptError(f"{path}: {len(rows)} rows named {ROW}, expected one")
    limit = rows[0].get("max")
    if rows[0].get("figure") != f"rect.{FIGURE}" or isinstance(limit, bool) or not isinstance(limit, int | float):
        raise KeptError(f"{path}: row {ROW} sets no max of rect.{FIGURE}")
    return float(limit)


def judge_case(out: Path, case: Reverse, limit: float) -> tuple[bool, str]:
    """Whether the case's run finished inside the limit, with its figure or the reason it has none."""
    log = run_folder(out, case, case.sample_seed) / "run.log"
    try:
        figure = read_figures(log).get(FIGURE)
    except KeptError as error:
        return False, str(error)
    if figure is None:
        return False, f"{log}: no {FIGURE}"
    return math.isfinite(figure) and figure <= limit, f"{FIGURE} = {figure:g} %"


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kept", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/kept_reverse"))
    parser.add_argument("--config", default="signoff/rectifier.toml")
    parser.add_argument("--limits", type=Path, default=Path("signoff/rectifier.limits.toml"))
    parser.add_argument("-j", dest="cores", type=int, default=2)
    arguments = parser.parse_args(argv)

    try:
        cases = read_reverse(arguments.kept)
        limit = read_limit(arguments.limits)
    except KeptError as error:
        print(error, file=sys.stderr)
        return 1

    failures = 0
    for group, out, _ in run_draws(cases, arguments.config, arguments.cores, arguments.out):
        for case in group:
            passed, figure = judge_case(out, case, limit)
            failures += not passed
            found = "" if case.found_pct is None else f", {case.found_pct:g} % when found"
            print(f"{case.corner} vin={case.vin:g} seed {case.seed} {case.netlist} sample {case.sample_seed}: "
                  f"{'pass' if passed else 'FAIL'}, {figure}, limit {limit:g} %{found}")

    if failures:
        print(f"kept reverse-charge cases: {failures} failures among {len(cases)} cases")
        return 1
    print(f"kept reverse-charge cases: all {len(cases)} finished within the limit of {limit:g} %")
    return 0


if __name__ == "__main__":
    sys.exit(main())

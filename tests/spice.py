"""Run a bench deck in ngspice with the kit's models, as signoff does for a schematic."""

from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"

CORNERS = {
    "tt": ("tt", 27, "typ"),
    "ss_cold": ("ss", -40, "wcs"),
    "ff_hot": ("ff", 125, "bcs"),
}

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def header(corner: str, vdd: float, cells: list[Path]) -> str:
    process, temp, passive = CORNERS[corner]
    lines = [
        f"* {corner} at {vdd} V",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passive}",
        f".lib {MODELS}/cornerCAP.lib cap_{passive}",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    lines += [f".include {cell}" for cell in cells]
    return "\n".join(lines) + "\n"


def parse_figures(text: str) -> dict[str, list[float]]:
    """Every name = value line, in the order printed, so a figure printed twice keeps both values."""
    figures: dict[str, list[float]] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures


def run(body: str, workdir: Path, corner: str = "tt", vdd: float = 3.3,
        cells: list[Path] | None = None) -> dict[str, float]:
    """Run a deck body (title line dropped) and return the last value of each name = value figure."""
    return {name: values[-1] for name, values in run_all(body, workdir, corner, vdd, cells).items()}


def simulate(body: str, workdir: Path, corner: str = "tt", vdd: float = 3.3,
             cells: list[Path] | None = None) -> subprocess.CompletedProcess[str]:
    """Run a deck body (title line dropped) in ngspice and return the finished process, judged by nobody."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "".join(f"osdi '{OSDI}/{name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    deck = header(corner, vdd, cells or []) + body.split("\n", 1)[1]
    (workdir / "run.sp").write_text(deck)
    return subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True, timeout=600)


def run_all(body: str, workdir: Path, corner: str = "tt", vdd: float = 3.3,
            cells: list[Path] | None = None, may_fail: tuple[str, ...] = ()) -> dict[str, list[float]]:
    """Run a deck body (title line dropped) and return every value of each name = value figure.

    Any error or failed measure fails the run, except a failed measure named in may_fail, as in the
    bench's may_fail list of the sign-off configuration.
    """
    result = simulate(body, workdir, corner, vdd, cells)
    errors = [line for line in result.stderr.splitlines()
              if "rror" in line and not (line.startswith("Error: measure") and line.split()[2] in may_fail)]
    failed = [line for line in result.stdout.splitlines()
              if "failed" in line and not (line.split()[:1] == ["meas"] and line.split()[2] in may_fail)]
    if result.returncode != 0 or errors or failed:
        raise SimulationError(f"ngspice failed in {workdir}: {result.stderr[-500:]}")
    return parse_figures(result.stdout)

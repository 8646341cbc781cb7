"""rect on the rectifier extracted with wire resistance, and the dips of the comparator's and driver's VOUT pieces."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parent.parent
RECT = ROOT / "benches/rect.sp"
FIGURES = ("vce_pct", "pce_pct", "reverse_pct", "drift_mv", "startup_us", "closings", "transitions")

# the measure that the rect bench may fail, as in its may_fail list
MAY_FAIL = ("reached",)

PIN = "vout"
SWITCH_GATE = "xdiode_gate"
COMPARATOR_REFERENCE = "xdiode_xcontroller_xcomparator_g"
DRIVER_INPUT = "xdiode_xcontroller_outb"

# Gate edges run from 10 % to 90 % of VOUT. The comparator's buffer and the driver's first stage switch
# just before the gate moves, and on the extracted rectifier the comparator's piece dips most about 1 ns
# before the gate starts to rise, so each edge is widened by 20 ns on both sides.
EDGE_LOW = 0.1
EDGE_HIGH = 0.9
MARGIN = 20e-9

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")
WINDOW = re.compile(r"^dip window from (\S+) to (\S+)\s*$", re.MULTILINE)


class BenchError(RuntimeError):
    pass


class Device(NamedTuple):
    name: str
    nodes: list[str]
    model: str


VALUE = re.compile(r"[-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?[a-zA-Z]*")


def read_netlist(path: Path) -> list[Device]:
    """The devices of pumrect_rectifier in a flat extracted netlist, refusing any line it cannot read."""
    if not path.is_file():
        raise BenchError(f"no netlist at {path}")
    lines: list[str] = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    devices: list[Device] = []
    inside = found = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pumrect_rectifier"
            found = found or inside
            continue
        if keyword.startswith(".ends"):
            inside = False
            continue
        if not inside:
            continue

        kind = keyword[0]
        plain = [word for word in words[1:] if "=" not in word]
        if kind == "x" and len(plain) >= 2 and all("=" in word for word in words[1 + len(plain):]):
            nodes, model = [node.lower() for node in plain[:-1]], plain[-1].lower()
            if not model.startswith("sg13_hv_") or len(nodes) == 4:
                devices.append(Device(words[0], nodes, model))
                continue
        elif kind in "rc" and len(words) == 4 and VALUE.fullmatch(words[3]):
            continue
        raise BenchError(f"{path}: cannot read '{line}'")
    if not found:
        raise BenchError(f"{path}: no subcircuit pumrect_rectifier")
    return devices


def on(node: str, net: str) -> bool:
    """Whether a node is the net itself or one of its pieces."""
    return node == net or node.startswith(net + "__")


def supply_pieces(devices: list[Device], gate: str, drain: str) -> list[str]:
    """The VOUT pieces on the far side of every PMOS with its gate on one net and a diffusion on another.

    Magic names a device's diffusions in either order, so both are tried.
    """
    pieces: set[str] = set()
    for device in devices:
        if device.model != "sg13_hv_pmos" or not on(device.nodes[1], gate):
            continue
        for near, far in ((device.nodes[0], device.nodes[2]), (device.nodes[2], device.nodes[0])):
            if on(near, drain) and on(far, PIN):
                pieces.add(far)
    return sorted(pieces)


def deck(header: Path, netlist: Path, pieces: list[str]) -> str:
    """The rect bench on the extracted netlist, saving the pieces and writing them out with the gate."""
    body = RECT.read_text()
    saved = " ".join(f"v(xdut.{piece})" for piece in pieces)
    anchors = {
        "save v(vout)": f"save {saved} v(vout)",
        "v(xdut.xdiode.gate)": f"v(xdut.{SWITCH_GATE})",
        'echo "transitions = $&transitions"': (
            'echo "transitions = $&transitions"\n'
            'echo "dip window from $&last to $&stop"\n'
            f"wrdata edges.txt v(vout) v(xdut.{SWITCH_GATE}) {saved}"),
    }
    for old, new in anchors.items():
        if old not in body:
            raise BenchError(f"{RECT} has no '{old}'")
        body = body.replace(old, new)
    title, rest = body.split("\n", 1)
    return f"{title}, extracted with wire resistance\n.include {header}\n.include {netlist}\n{rest}"


def edges(times: list[float], pin: list[float], gate: list[float], start: float) -> list[tuple[float, float]]:
    """The gate's moves between 10 % and 90 % of the VOUT pin that end after start, widened by the margin.

    Each runs from the last sample at one rail to the first at a rail again, so that an edge quicker
    than the time step, with no sample between the rails, still counts.
    """
    windows: list[tuple[float, float]] = []
    rail: str | None = None
    left = times[0]
    moved = False
    for time, supply, level in zip(times, pin, gate):
        if level <= EDGE_LOW * supply:
            state = "low"
        elif level >= EDGE_HIGH * supply:
            state = "high"
        else:
            moved = True
            continue
        if moved or (rail is not None and state != rail):
            windows.append((left, time))
        rail, left, moved = state, time, False
    if moved:
        windows.append((left, times[-1]))
    return [(begin - MARGIN, end + MARGIN) for begin, end in windows if end > start]


def dip(times: list[float], pin: list[float], piece: list[float], windows: list[tuple[float, float]]) -> float:
    """The largest drop of a piece below the VOUT pin inside any window, in volts."""
    drops = [pin[index] - piece[index] for index, time in enumerate(times)
             if any(begin <= time <= end for begin, end in windows)]
    if not drops:
        raise BenchError("no sample inside a gate edge")
    return max(drops)


def allowed(line: str) -> bool:
    """Whether an ngspice message is about a measure that the rect bench may fail."""
    words = line.split()
    return len(words) > 2 and words[2] in MAY_FAIL


def main() -> int:
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        workdir = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"rect_rc: {missing} not set", file=sys.stderr)
        return 1

    try:
        devices = read_netlist(netlist)
        comparator = supply_pieces(devices, COMPARATOR_REFERENCE, COMPARATOR_REFERENCE)
        driver = supply_pieces(devices, DRIVER_INPUT, SWITCH_GATE)
        if not comparator or not driver:
            raise BenchError(f"{netlist}: no VOUT piece at the comparator's reference pair or the driver")
        # a netlist extracted with capacitance only has VOUT itself there, and every dip would be zero
        if PIN in comparator + driver:
            raise BenchError(f"{netlist}: VOUT is not split into pieces, so it holds no wire resistance")
        if not any(SWITCH_GATE in device.nodes for device in devices):
            raise BenchError(f"{netlist}: no net {SWITCH_GATE}")
        (workdir / "run.sp").write_text(deck(header, netlist, comparator + driver))
    except BenchError as error:
        print(f"rect_rc: {error}", file=sys.stderr)
        return 1

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=workdir, capture_output=True, text=True)
    (workdir / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in result.stderr.splitlines()
              if "rror" in line and not (line.startswith("Error: measure") and allowed(line))]
    failed = [line for line in result.stdout.splitlines()
              if "failed" in line and not (line.startswith("meas") and allowed(line))]
    window = WINDOW.search(result.stdout)
    if result.returncode != 0 or errors or failed or not window:
        print(f"rect_rc: ngspice failed or stopped, see {workdir / 'run.log'}", file=sys.stderr)
        return 1

    # wrdata writes every vector after a time column of its own
    try:
        rows = [[float(value) for value in line.split()] for line in (workdir / "edges.txt").read_text().splitlines()]
        start = float(window.group(1))
        last = [row for row in rows if row[0] >= start]
        times = [row[0] for row in last]
        pin = [row[1] for row in last]
        windows = edges(times, pin, [row[3] for row in last], start)
        if not windows:
            raise BenchError("no gate edge in the last period")
        dips = [dip(times, pin, [row[5 + 2 * column] for row in last], windows)
                for column in range(len(comparator + driver))]
    except (BenchError, ValueError, IndexError, OSError) as error:
        print(f"rect_rc: {error}", file=sys.stderr)
        return 1

    printed = {match.group(1): match.group(2) for match in map(FIGURE.match, result.stdout.splitlines()) if match}
    for name in FIGURES:
        if name in printed:
            print(f"{name} = {printed[name]}")
    print(f"dip_mv = {max(dips[:len(comparator)]) * 1e3:.2f}")
    print(f"driver_dip_mv = {max(dips[len(comparator):]) * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

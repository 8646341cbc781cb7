"""Merge the parallel fingers of an extracted netlist into multi-finger transistors."""

from __future__ import annotations

import argparse
import re
import sys
from collections.abc import Sequence
from pathlib import Path

# The kit's transistors that we draw. Magic writes each gate finger as a device of its own, and PSP103
# gives each seven inner nodes, so the 400 um switch alone brings 280 nodes to the matrix.
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")

# Parameters that add up over parallel fingers; the rest must agree
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist line that cannot be read as we expect."""


def value(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError(f"{where}: '{text}' is no number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def logical_lines(text: str) -> list[str]:
    """Lines with their '+' continuations joined."""
    lines: list[str] = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("the netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def merge(text: str) -> tuple[str, int, int]:
    """The netlist with parallel transistors merged, and the transistor counts before and after.

    Fingers are parallel when model, gate, bulk, length and every other parameter agree and their drain
    and source are the same two nets, in either order. The merged device keeps the first finger's name and
    orientation, adds up w, the junction areas and perimeters (drain and source swapped for a finger that
    lies the other way), and counts its fingers in ng.
    """
    out: list[str | None] = []
    groups: dict[tuple[object, ...], list[int]] = {}
    fingers: list[tuple[str, list[str], dict[str, str], list[str]]] = []
    for number, line in enumerate(logical_lines(text), 1):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "Xx" or not any(token in TRANSISTORS for token in tokens[1:7]):
            out.append(line)
            continue
        where = f"line {number}"
        if len(tokens) < 6 or tokens[5] not in TRANSISTORS or any("=" in token for token in tokens[1:6]):
            raise NetlistError(f"{where}: a transistor needs drain, gate, source, bulk and model: {line}")
        order = [token.partition("=")[0].lower() for token in tokens[6:]]
        parameters = dict(token.lower().partition("=")[::2] for token in tokens[6:])
        if any(not token.partition("=")[2] for token in tokens[6:]) or len(parameters) != len(order):
            raise NetlistError(f"{where}: garbled parameters: {line}")
        missing = [name for name in (*SUMMED, "l") if name not in parameters]
        if missing:
            raise NetlistError(f"{where}: no {', '.join(missing)}: {line}")
        if value(parameters.get("m", "1"), where) != 1:
            raise NetlistError(f"{where}: a multiplier other than 1: {line}")
        for name in (*SUMMED, "l", "ng"):
            if name in parameters:
                value(parameters[name], where)
        drain, gate, source, bulk, model = tokens[1:6]
        fixed = tuple(sorted((name, text) for name, text in parameters.items() if name not in (*SUMMED, "ng")))
        key = (model, gate, bulk, frozenset((drain, source)), fixed)
        groups.setdefault(key, []).append(len(fingers))
        fingers.append((tokens[0], [drain, gate, source, bulk, model], parameters, order))
        out.append(None)

    merged: dict[int, str] = {}
    for members in groups.values():
        name, nets, first, order = fingers[members[0]]
        totals = dict.fromkeys(SUMMED, 0.0)
        count = 0
        for index in members:
            _, other, found, _ = fingers[index]
            flipped = other[0] != nets[0]
            for summed in SUMMED:
                totals[SWAPPED.get(summed, summed) if flipped else summed] += value(found[summed], name)
            count += round(value(found.get("ng", "1"), name))
        written = {summed: f"{totals[summed]:.6g}" for summed in SUMMED} | {"ng": str(count)}
        names = order + (["ng"] if "ng" not in order else [])
        values = first | written
        line = " ".join(f"{parameter}={values[parameter]}" for parameter in names)
        merged[members[0]] = f"{name} {' '.join(nets)} {line}"

    lines = []
    seen = 0
    for kept in out:
        if kept is not None:
            lines.append(kept)
            continue
        if seen in merged:
            lines.append(merged[seen])
        seen += 1
    return "\n".join(lines) + "\n", len(fingers), len(groups)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m pumrect.extracted", description=__doc__)
    parser.add_argument("source", type=Path, help="netlist from the extraction")
    parser.add_argument("target", type=Path, help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text, before, after = merge(args.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"pumrect.extracted: {error}", file=sys.stderr)
        return 1
    if not before:
        print(f"pumrect.extracted: {args.source} holds no transistor", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* Generated by pumrect.extracted from {args.source}: {before} fingers as {after} transistors\n" + text)
    print(f"pumrect.extracted: {before} fingers as {after} transistors in {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

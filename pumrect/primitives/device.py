"""Independent transistors in one row, each with its own nets, in a guard ring."""

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass

import klayout.db as db

from pumrect import tech
from pumrect.netlist import Built
from pumrect.primitives.rows import Finger, Row, build_rows, with_dummies


@dataclass(frozen=True)
class Transistor:
    """Finger width and length in um, and the finger count."""

    width: float
    length: float
    fingers: int = 1


def device(
    kind: str,
    transistors: Transistor | Sequence[Transistor],
    dummies: int = 0,
    name: str | None = None,
    layout: db.Layout | None = None,
    kit: str = tech.KIT,
) -> Built:
    """One transistor (ports D G S B) or several (D1 G1 S1 D2 G2 S2 .. B), left to right in the row."""
    found = tech.device_kind(kind, kit)
    if isinstance(transistors, Transistor):
        transistors = [transistors]
    if not transistors:
        raise tech.LayoutError("a device cell needs at least one transistor")
    for one in transistors:
        tech.check_size(found, one.width, one.length, one.fingers)
    if not isinstance(dummies, int) or dummies < 0:
        raise tech.LayoutError(f"dummy count {dummies} must be a whole number")

    single = len(transistors) == 1
    fingers = []
    ports = []
    for index, one in enumerate(transistors, start=1):
        suffix = "" if single else str(index)
        drain, gate, source = f"D{suffix}", f"G{suffix}", f"S{suffix}"
        ports += [drain, gate, source]
        width, length = tech.on_grid(one.width, "finger width"), tech.on_grid(one.length, "length")
        for finger in range(1, one.fingers + 1):
            fingers.append(Finger(f"M{index}_{finger}", width, length, gate, source, drain))
    ports.append("B")
    name = name or (
        f"pumrect_device_{found.name}_"
        + "_".join(f"w{tech.tag(round(one.width * 1000))}_l{tech.tag(round(one.length * 1000))}_f{one.fingers}" for one in transistors)
    )
    rows = [Row(with_dummies(fingers, dummies, "B"))]
    return build_rows(name, found, rows, ports, "B", layout=layout, generator="pumrect.primitives.device")

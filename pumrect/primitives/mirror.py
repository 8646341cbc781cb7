"""Current mirror with its ratio set by finger counts, interdigitated, with dummies, each finger a single
transistor or a stack of transistors in series."""

from __future__ import annotations

from collections.abc import Sequence

import klayout.db as db

from pumrect import tech
from pumrect.netlist import Built
from pumrect.primitives.rows import Finger, Row, build_rows, faces_middle, with_dummies


def _spread(counts: list[int]) -> list[int]:
    """Devices spread evenly along a sequence, each index as often as its count."""
    places = [((step + 0.5) / count, device) for device, count in enumerate(counts) for step in range(count)]
    return [device for _, device in sorted(places)]


def interdigitate(counts: Sequence[int]) -> list[int]:
    """A row order, symmetric about its centre where the counts allow: 1:4 gives 1 1 0 1 1."""
    half = _spread([count // 2 for count in counts])
    centre = [device for device, count in enumerate(counts) if count % 2]
    return half + centre + half[::-1]


def split_rows(counts: Sequence[int], rows: int) -> list[list[int]]:
    """Finger orders of each row: counts shared out evenly, odd rows with their halves reversed."""
    orders = []
    for index in range(rows):
        share = [count // rows + (1 if index < count % rows else 0) for count in counts]
        order = interdigitate(share)
        if index % 2:
            half = len(order) // 2
            order = order[:half][::-1] + order[half:-half or None] + order[len(order) - half:][::-1]
        orders.append(order)
    return orders


def _stack(name: str, width: int, length: int, drain: str, series: int, reversed: bool) -> list[Finger]:
    """The transistors of one finger from S up to drain, each with a letter after name when there are several."""
    if series == 1:
        return [Finger(name, width, length, "G", "S", drain, reversed=reversed)]
    inner = [f"{name}_N{step}" for step in range(1, series)]
    sources = ["S"] + inner
    drains = inner + [drain]
    return [Finger(f"{name}{chr(ord('A') + step)}", width, length, "G", sources[step], drains[step], reversed=reversed)
            for step in range(series)]


def mirror(
    kind: str,
    width: float,
    length: float,
    ratio: Sequence[int] = (1, 1),
    diode: bool = True,
    dummies: int = 1,
    rows: int = 1,
    name: str | None = None,
    layout: db.Layout | None = None,
    kit: str = tech.KIT,
    facing: bool = False,
    pins: Sequence[str] | None = None,
    series: int = 1,
) -> Built:
    """A reference and one or more outputs of equal fingers, ratio giving the finger count of each.

    With a diode-connected reference the ports are G D1 .. Dk S B (G is the reference drain), else
    D0 D1 .. Dk G S B. B is the bulk on the ring. With rows of 2 or more, each row holds an even share
    of every device and is symmetric about its middle where the counts allow. With facing, the fingers
    right of the middle are drawn reversed, so every device's drains face the middle and the centre device's
    two drains sit side by side. pins orders the pins from left to right (the ports by default).

    With series above 1, every finger is a stack of that many transistors side by side, the source of each
    on the drain of the one before, joined by a track of its own. A stack conducts like one transistor of
    series times the length and matches like one of series times the area. The order of every second row
    is then reversed whole, so that two rows of one stack per device are cross-coupled.
    """
    found = tech.device_kind(kind, kit)
    if len(ratio) < 2 or any(not isinstance(count, int) or count < 1 for count in ratio):
        raise tech.LayoutError(f"ratio {tuple(ratio)} needs a reference and at least one output, each of 1 or more fingers")
    if not isinstance(rows, int) or not 1 <= rows <= max(ratio):
        raise tech.LayoutError(f"row count {rows} must be a whole number from 1 to the largest finger count")
    tech.check_size(found, width, length, max(ratio))
    if not isinstance(dummies, int) or dummies < 0:
        raise tech.LayoutError(f"dummy count {dummies} must be a whole number")
    if isinstance(series, bool) or not isinstance(series, int) or series < 1:
        raise tech.LayoutError(f"series count {series!r} must be a whole number of 1 or more")
    width_nm = tech.on_grid(width, "finger width")
    length_nm = tech.on_grid(length, "length")

    outputs = [f"D{index}" for index in range(1, len(ratio))]
    drains = (["G"] if diode else ["D0"]) + outputs
    ports = (["G"] + outputs if diode else ["D0"] + outputs + ["G"]) + ["S", "B"]
    name = name or (
        f"pumrect_mirror_{found.name}_w{tech.tag(width_nm)}_l{tech.tag(length_nm)}_"
        + "to".join(map(str, ratio)) + ("" if diode else "_open") + (f"_r{rows}" if rows > 1 else "")
        + (f"_s{series}" if series > 1 else "")
    )

    used = [0] * len(ratio)
    drawn = []
    for index, order in enumerate(split_rows(ratio, rows)):
        if series > 1 and index % 2:
            order = order[::-1]
        fingers = []
        for position, device in enumerate(order):
            used[device] += 1
            right_half = facing and faces_middle(position, len(order))
            stack = _stack(f"M{device}_{used[device]}", width_nm, length_nm, drains[device], series, right_half)
            fingers += stack[::-1] if right_half else stack
        drawn.append(Row(with_dummies(fingers, dummies, "B")))
    return build_rows(name, found, drawn, ports, "B", list(pins) if pins else None, layout=layout,
                      generator="pumrect.primitives.mirror")

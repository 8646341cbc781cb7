"""Current mirror with its ratio set by finger counts, interdigitated, with dummies."""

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
) -> Built:
    """A reference and one or more outputs of equal fingers, ratio giving the finger count of each.

    With a diode-connected reference the ports are G D1 .. Dk S B (G is the reference drain), else
    D0 D1 .. Dk G S B. B is the bulk on the ring. With rows of 2 or more, each row holds an even share
    of every device and is symmetric about its middle where the counts allow. With facing, the fingers
    right of the middle are drawn reversed, so every device's drains face the middle and the centre device's
    two drains sit side by side. pins orders the pins from left to right (the ports by default).
    """
    found = tech.device_kind(kind, kit)
    if len(ratio) < 2 or any(not isinstance(count, int) or count < 1 for count in ratio):
        raise tech.LayoutError(f"ratio {tuple(ratio)} needs a reference and at least one output, each of 1 or more fingers")
    if not isinstance(rows, int) or not 1 <= rows <= max(ratio):
        raise tech.LayoutError(f"row count {rows} must be a whole number from 1 to the largest finger count")
    tech.check_size(found, width, length, max(ratio))
    if not isinstance(dummies, int) or dummies < 0:
        raise tech.LayoutError(f"dummy count {dummies} must be a whole number")
    width_nm = tech.on_grid(width, "finger width")
    length_nm = tech.on_grid(length, "length")

    outputs = [f"D{index}" for index in range(1, len(ratio))]
    drains = (["G"] if diode else ["D0"]) + outputs
    ports = (["G"] + outputs if diode else ["D0"] + outputs + ["G"]) + ["S", "B"]
    name = name or (
        f"pumrect_mirror_{found.name}_w{tech.tag(width_nm)}_l{tech.tag(length_nm)}_"
        + "to".join(map(str, ratio)) + ("" if diode else "_open") + (f"_r{rows}" if rows > 1 else "")
    )

    used = [0] * len(ratio)
    drawn = []
    for order in split_rows(ratio, rows):
        fingers = []
        for position, device in enumerate(order):
            used[device] += 1
            right_half = facing and faces_middle(position, len(order))
            fingers.append(Finger(f"M{device}_{used[device]}", width_nm, length_nm, "G", "S", drains[device], reversed=right_half))
        drawn.append(Row(with_dummies(fingers, dummies, "B")))
    return build_rows(name, found, drawn, ports, "B", list(pins) if pins else None, layout=layout,
                      generator="pumrect.primitives.mirror")

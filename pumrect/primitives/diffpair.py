"""Common-centroid differential pair with dummies, gate-coupled or source-coupled."""

from __future__ import annotations

from collections.abc import Sequence

import klayout.db as db

from pumrect import tech
from pumrect.netlist import Built
from pumrect.primitives.rows import Finger, Row, build_rows, faces_middle, with_dummies

CONNECTIONS = ("gate", "source")


def pattern(fingers: int, single_row: bool = False) -> list[str]:
    """Device order of each row: ABBA in one row for two fingers a device, a cross-quad for more, or ABBA
    repeated in one row with single_row."""
    if fingers < 2 or fingers % 2:
        raise tech.LayoutError(f"a common-centroid pair needs an even finger count of 2 or more, not {fingers}")
    if fingers == 2 or single_row:
        return ["ABBA" * (fingers // 2)]
    first = ("ABBA" * fingers)[:fingers]
    return [first, first.translate(str.maketrans("AB", "BA"))]


def diffpair(
    kind: str,
    width_a: float,
    width_b: float,
    length: float,
    fingers: int = 2,
    connection: str = "gate",
    dummies: int = 1,
    name: str | None = None,
    layout: db.Layout | None = None,
    kit: str = tech.KIT,
    facing: bool = True,
    pins: Sequence[str] | None = None,
    length_b: float | None = None,
    single_row: bool = False,
    spaced: Sequence[str] = (),
) -> Built:
    """Devices A and B, each of fingers fingers of its own finger width, in a guard ring.

    B's fingers are length_b long where it is given, and length long otherwise.

    A gate-coupled pair shares the gate (ports DA DB SA SB G B), a source-coupled pair the source
    (ports DA DB GA GB S B). B is the bulk on the ring. With facing, the fingers right of the middle of
    each row are drawn reversed, so the drains of each device face the middle, mirror-symmetric, and
    the inner device's drains sit side by side. pins orders the pins from left to right. With single_row,
    more than two fingers a device stay in one row, ABBA repeated, so that each net has a single track.
    The tracks of spaced ports keep a free track on each side.
    """
    found = tech.device_kind(kind, kit)
    length_b = length if length_b is None else length_b
    tech.check_size(found, width_a, length, fingers)
    tech.check_size(found, width_b, length_b, fingers)
    if connection not in CONNECTIONS:
        raise tech.LayoutError(f"unknown connection '{connection}' ({' or '.join(CONNECTIONS)})")
    if not isinstance(dummies, int) or dummies < 0:
        raise tech.LayoutError(f"dummy count {dummies} must be a whole number")
    rows_pattern = pattern(fingers, single_row)
    widths = {"A": tech.on_grid(width_a, "finger width"), "B": tech.on_grid(width_b, "finger width")}
    lengths = {"A": tech.on_grid(length, "length"), "B": tech.on_grid(length_b, "length")}

    bulk = "B"
    if connection == "gate":
        ports = ["DA", "DB", "SA", "SB", "G", "B"]
        default_pins = ["DA", "SA", "G", "B", "SB", "DB"]
        nets = {device: ("G", f"S{device}", f"D{device}") for device in "AB"}
    else:
        ports = ["DA", "DB", "GA", "GB", "S", "B"]
        default_pins = ["DA", "GA", "S", "B", "GB", "DB"]
        nets = {device: (f"G{device}", "S", f"D{device}") for device in "AB"}
    name = name or (
        f"pumrect_pair_{found.name}_{connection}_w{tech.tag(widths['A'])}"
        + (f"_{tech.tag(widths['B'])}" if widths["A"] != widths["B"] else "")
        + f"_l{tech.tag(lengths['A'])}"
        + (f"_{tech.tag(lengths['B'])}" if lengths["A"] != lengths["B"] else "")
        + f"_f{fingers}" + ("_r1" if single_row and fingers > 2 else "")
    )

    rows = []
    counts = {"A": 0, "B": 0}
    for order in rows_pattern:
        fingers_of_row = []
        for position, device in enumerate(order):
            counts[device] += 1
            gate, source, drain = nets[device]
            right_half = facing and faces_middle(position, len(order))
            fingers_of_row.append(
                Finger(f"M{device}{counts[device]}", widths[device], lengths[device], gate, source, drain, reversed=right_half)
            )
        rows.append(Row(with_dummies(fingers_of_row, dummies, bulk)))
    unknown = [net for net in spaced if net not in ports]
    if unknown:
        raise tech.LayoutError(f"spaced nets {unknown} are not ports of the pair")
    return build_rows(name, found, rows, ports, bulk, list(pins) if pins else default_pins, layout, "pumrect.primitives.diffpair",
                      spaced=spaced)

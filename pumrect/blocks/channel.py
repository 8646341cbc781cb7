"""A routing channel above a line of cells: one Metal2 track per net, Metal3 drops from the pins."""

from __future__ import annotations

from collections.abc import Sequence
from dataclasses import dataclass

import klayout.db as db

from pumrect import route, tech
from pumrect.tech import RULES


@dataclass(frozen=True)
class Drop:
    """A Metal3 pin of a placed cell that the channel picks up, in the block's coordinates."""

    net: str
    x: int
    y: int


def pins_of(cell: db.Cell, transform: db.Trans, nets: dict[str, str] | None = None) -> list[Drop]:
    """The labelled Metal3 pins of cell as placed by transform, renamed through nets."""
    layout = cell.layout()
    drops = []
    for shape in cell.shapes(layout.layer(*tech.METAL3_LABEL)).each():
        if not shape.is_text():
            continue
        point = transform * db.Point(shape.text.trans.disp)
        name = shape.text.string
        drops.append(Drop(nets.get(name, name) if nets else name, point.x, point.y))
    return drops


def draw_channel(cell: db.Cell, drops: Sequence[Drop], floor: int, ports: Sequence[str]) -> int:
    """Join the drops of each net over a track above floor, and bring every port up to a Metal3 pin.

    Returns the top of the channel.
    """
    columns = [drop.x for drop in drops]
    if len(set(columns)) != len(columns):
        raise tech.LayoutError("two drops of the channel share a column")
    for drop in drops:
        if drop.y > floor:
            raise tech.LayoutError(f"a pin of {drop.net} lies above the channel floor")
    missing = [port for port in ports if not any(drop.net == port for drop in drops)]
    if missing:
        raise tech.LayoutError(f"port {' '.join(missing)} has no pin to route from")

    nets: dict[str, list[Drop]] = {}
    for drop in drops:
        nets.setdefault(drop.net, []).append(drop)

    # a track only for nets with more than one pin
    half = RULES.metal_width // 2
    first = floor + RULES.metal_space + half
    shared = [net for net, found in nets.items() if len(found) > 1]
    stranded = [net for net in nets if net not in shared and net not in ports]
    if stranded:
        raise tech.LayoutError(f"net {' '.join(stranded)} has a single pin and no port")
    tracks = {net: first + index * RULES.track_pitch for index, net in enumerate(shared)}
    top = first + len(shared) * RULES.track_pitch + RULES.pin_size

    for net, found in nets.items():
        exit_column = min(drop.x for drop in found) if net in ports else None
        if net in tracks:
            xs = [drop.x for drop in found]
            route.horizontal(cell, tech.METAL2, min(xs) - half, max(xs) + half, tracks[net])
        for drop in found:
            if drop.x == exit_column:
                route.vertical(cell, tech.METAL3, drop.x, drop.y, top)
            else:
                route.vertical(cell, tech.METAL3, drop.x, drop.y, tracks[net] + half)
            if net in tracks:
                route.via(cell, 2, drop.x, tracks[net], pads=False)
        if exit_column is not None:
            box = route.centred(exit_column, top - RULES.pin_size // 2, RULES.pin_size, RULES.pin_size)
            route.pin(cell, "Metal3", box, net)
    return top

"""A routing channel between two rows of cells: Metal2 tracks, Metal3 drops from the pins on both sides."""

from __future__ import annotations

from collections.abc import Mapping, Sequence
from dataclasses import dataclass

import klayout.db as db

from pumrect import route, tech
from pumrect.netlist import Built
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


ORIENTATIONS = {(False, False): db.Trans.R0, (True, False): db.Trans.M0, (False, True): db.Trans.M90, (True, True): db.Trans.R180}


def placement(built: Built, x: int, y: int, flipped: bool = False, mirrored: bool = False) -> db.Trans:
    """The transform that puts the left of built's box at x and its bottom at y, upside down when flipped and
    left to right when mirrored."""
    turned = db.Trans(ORIENTATIONS[flipped, mirrored], 0, 0)
    placed = built.cell.bbox().transformed(turned)
    return db.Trans(ORIENTATIONS[flipped, mirrored], x - placed.left, y - placed.bottom)


def place(cell: db.Cell, built: Built, x: int, y: int, flipped: bool = False, mirrored: bool = False) -> db.Trans:
    """Insert built as placement() puts it, and return the transform."""
    transform = placement(built, x, y, flipped, mirrored)
    cell.insert(db.CellInstArray(built.cell.cell_index(), transform))
    return transform


def track_y(floor: int, index: int) -> int:
    return floor + RULES.metal_space + RULES.metal_width // 2 + index * RULES.track_pitch


def height(tracks: int) -> int:
    """Floor to ceiling of a channel of tracks tracks."""
    return track_y(0, tracks - 1) + RULES.metal_width // 2 + RULES.metal_space


def draw_channel(
    cell: db.Cell,
    drops: Sequence[Drop],
    floor: int,
    tracks: Sequence[Sequence[str]],
    exits: Mapping[str, int] | None = None,
) -> int:
    """Join the drops of each net over its track and return the ceiling.

    tracks lists the nets of each track from the floor up, and nets on one track must not overlap. A net
    whose drops all share one column needs no track and is joined by its Metal3 alone. A net in exits runs
    out along its track to the given x and gets a Metal2 pin there.
    """
    exits = exits or {}
    ceiling = floor + height(len(tracks))
    half = RULES.metal_width // 2
    for drop in drops:
        if floor < drop.y < ceiling:
            raise tech.LayoutError(f"a pin of {drop.net} lies inside the channel")

    nets: dict[str, list[Drop]] = {}
    for drop in drops:
        nets.setdefault(drop.net, []).append(drop)
    levels = {net: track_y(floor, index) for index, names in enumerate(tracks) for net in names}
    for net, found in nets.items():
        if net not in levels and (len({drop.x for drop in found}) > 1 or len(found) < 2 or net in exits):
            raise tech.LayoutError(f"net {net} needs a track in the channel")

    # spans of the tracks, out to the edge for an exit
    spans: dict[str, tuple[int, int]] = {}
    for net in levels:
        xs = [drop.x for drop in nets.get(net, [])]
        if not xs:
            raise tech.LayoutError(f"net {net} has a track but no pin in the channel")
        left, right = route.track_span(xs)
        if net in exits:
            left, right = min(left, exits[net]), max(right, exits[net])
        spans[net] = (left, right)
    for names in tracks:
        ordered = sorted(names, key=lambda net: spans[net][0])
        for first, second in zip(ordered, ordered[1:]):
            if spans[second][0] - spans[first][1] < RULES.metal_space:
                raise tech.LayoutError(f"nets {first} and {second} overlap on one track")

    # Metal3 of each drop, from its pin to its track or along its column
    segments = []
    for net, found in nets.items():
        for drop in found:
            end = levels[net] if net in levels else (floor if drop.y > floor else ceiling)
            segments.append((net, drop.x, min(drop.y, end), max(drop.y, end)))
    for index, (net, x, bottom, top) in enumerate(segments):
        for other, column, low, high in segments[index + 1:]:
            if other != net and abs(column - x) < RULES.track_pitch and low < top + RULES.metal_space and bottom < high + RULES.metal_space:
                raise tech.LayoutError(f"drops of {net} and {other} collide near x = {x}")

    for net, found in nets.items():
        if net in levels:
            left, right = spans[net]
            route.horizontal(cell, tech.METAL2, left, right, levels[net])
            for drop in found:
                route.vertical(cell, tech.METAL3, drop.x, drop.y, levels[net] + (-half if drop.y > levels[net] else half))
                route.via(cell, 2, drop.x, levels[net], pads=False)
        else:
            ys = [drop.y for drop in found]
            route.vertical(cell, tech.METAL3, found[0].x, min(ys), max(ys))
        if net in exits:
            edge = exits[net]
            inward = RULES.pin_size if edge == spans[net][0] else -RULES.pin_size
            box = db.Box(min(edge, edge + inward), levels[net] - half, max(edge, edge + inward), levels[net] + half)
            route.pin(cell, "Metal2", box, net)
    return ceiling

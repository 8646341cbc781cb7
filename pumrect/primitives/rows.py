"""Rows of single-finger transistors with their routing tracks, pins and guard ring.

Every finger is its own ng=1 PCell with its own active, so fingers of any nets can sit side by side in any
order. Gate contacts lie on one side of a row with the gate tracks (Metal2) beyond them, and the source and
drain tracks lie on the other side. Every second row is mirrored, and each port comes up on Metal3 to a pin on
the ring's top side.
"""

from __future__ import annotations

from collections.abc import Collection
from dataclasses import dataclass, field, replace

import klayout.db as db

from pumrect import route, tech
from pumrect.netlist import Built, Device, Subckt
from pumrect.primitives import ring
from pumrect.tech import RULES

# Finger geometry of the kit's ng=1 nmosHV and pmosHV, relative to the active's lower left corner
COLUMN = 150
POLY = 340
ISLAND_EXTRA = 680
ISLAND_SPACE = 300

# Gate contact below the active, relative to its edge
GATE_CONT_NEAR = 280
GATE_POLY_FAR = 510
GATE_PAD_NEAR = 230
GATE_PAD_FAR = 490
BAND_GAP = 300

# GDS property of each finger instance that holds its device name
FINGER_PROPERTY = 1

PIN_ALIGNS = ("left", "centre", "right")
PIN_SIDES = ("top", "bottom")


@dataclass(frozen=True)
class Finger:
    """One ng=1 transistor, sizes in nm, with its device name in the subcircuit and its nets.

    The source is drawn on the left of the gate and the drain on the right, or the other way round when
    reversed.
    """

    name: str
    width: int
    length: int
    gate: str
    source: str
    drain: str
    dummy: bool = False
    reversed: bool = False

    @property
    def island(self) -> int:
        return self.length + ISLAND_EXTRA


@dataclass
class Row:
    fingers: list[Finger]
    flipped: bool = False
    placed: list[int] = field(default_factory=list)
    edge: int = 0
    gate_tracks: dict[str, int] = field(default_factory=dict)
    diffusion_tracks: dict[str, int] = field(default_factory=dict)

    @property
    def sign(self) -> int:
        return -1 if self.flipped else 1

    @property
    def width(self) -> int:
        return sum(finger.island for finger in self.fingers) + ISLAND_SPACE * (len(self.fingers) - 1)


def ordered(nets: list[str], last: str) -> list[str]:
    """Nets in order of first use, with last (the bulk) at the end."""
    found = list(dict.fromkeys(nets))
    if last in found:
        found.remove(last)
        found.append(last)
    return found


def with_dummies(fingers: list[Finger], count: int, bulk: str) -> list[Finger]:
    """fingers with count dummies at each end, tied to bulk, each as wide and long as its neighbour.

    The dummies are named when the rows are built.
    """
    if not fingers:
        return fingers
    left = [Finger("", fingers[0].width, fingers[0].length, bulk, bulk, bulk, True)] * count
    right = [Finger("", fingers[-1].width, fingers[-1].length, bulk, bulk, bulk, True)] * count
    return left + fingers + right


def _track_y(row: Row, band: str, index: int) -> int:
    """Centre of a track, counted outwards from the row."""
    widest = max(finger.width for finger in row.fingers)
    if band == "diffusion":
        reach = widest + BAND_GAP + RULES.metal_width // 2 + index * RULES.track_pitch
    else:
        reach = -(GATE_PAD_FAR + BAND_GAP + RULES.metal_width // 2 + index * RULES.track_pitch)
    return row.edge + row.sign * reach


def _span(row: Row, near: int, far: int) -> tuple[int, int]:
    a, b = row.edge + row.sign * near, row.edge + row.sign * far
    return min(a, b), max(a, b)


def gate_contact(row: Row, position: int) -> db.Point:
    """Where the gate of the finger at position meets its track, in the built cell's coordinates."""
    finger = row.fingers[position]
    x = tech.snap_down(row.placed[position] + POLY + finger.length // 2)
    return db.Point(x, _track_y(row, "gate", row.gate_tracks[finger.gate]))


def faces_middle(position: int, count: int) -> bool:
    """Whether a finger lies right of a row's middle, where facing rows draw it reversed; an odd
    row's centre finger is not."""
    return 2 * position >= count + count % 2


def track_indices(nets: list[str], spaced: Collection[str] = ()) -> dict[str, int]:
    """Track of each net counted outwards, with a free track on both sides of every spaced net."""
    indices: dict[str, int] = {}
    index = 0
    for net in nets:
        if net in spaced and index and index - 1 in indices.values():
            index += 1
        indices[net] = index
        index += 2 if net in spaced else 1
    return indices


def _place(rows: list[Row], bulk: str, spaced: Collection[str] = ()) -> None:
    """Positions of the fingers, and the rows stacked upwards with their tracks."""
    widest = max(row.width for row in rows)
    cursor = 0
    pitch = RULES.track_pitch
    for row in rows:
        x = tech.snap_down((widest - row.width) // 2)
        row.placed = []
        for finger in row.fingers:
            row.placed.append(x)
            x += finger.island + ISLAND_SPACE
        gates = ordered([finger.gate for finger in row.fingers], bulk)
        diffusions = ordered([net for finger in row.fingers for net in (finger.source, finger.drain)], bulk)
        row.gate_tracks = track_indices(gates, spaced)
        row.diffusion_tracks = track_indices(diffusions, spaced)
        gate_count = max(row.gate_tracks.values()) + 1
        diffusion_count = max(row.diffusion_tracks.values()) + 1
        tallest = max(finger.width for finger in row.fingers)
        if not row.flipped:
            row.edge = cursor + gate_count * pitch + GATE_PAD_FAR
            cursor = row.edge + tallest + diffusion_count * pitch + 2 * BAND_GAP
        else:
            row.edge = cursor + tallest + diffusion_count * pitch
            cursor = row.edge + GATE_PAD_FAR + gate_count * pitch + 2 * BAND_GAP


def _draw_fingers(cell: db.Cell, kind: tech.DeviceKind, row: Row, vias: dict[tuple[str, int], list[int]]) -> None:
    """Fingers, gate contacts and Metal1 up to each finger's tracks; the via positions land in vias."""
    layout = cell.layout()
    masters: dict[tuple[int, int], db.Cell] = {}
    half = RULES.metal1_strap // 2
    for finger, x in zip(row.fingers, row.placed):
        key = (finger.width, finger.length)
        if key not in masters:
            masters[key] = tech.pcell(layout, kind.pcell, w=tech.um(finger.width), l=tech.um(finger.length), ng="1")
        transform = db.Trans(0, row.flipped, x, row.edge)
        instance = cell.insert(db.CellInstArray(masters[key].cell_index(), transform))
        instance.set_property(FINGER_PROPERTY, finger.name)

        # source and drain columns up to their tracks
        sides = (finger.drain, finger.source) if finger.reversed else (finger.source, finger.drain)
        for column, net in zip((x + COLUMN, x + finger.length + ISLAND_EXTRA - COLUMN), sides):
            track = _track_y(row, "diffusion", row.diffusion_tracks[net])
            far = abs(track - row.edge) + RULES.metal_width // 2
            low, high = _span(row, 0, far)
            route.draw(cell, tech.METAL1, db.Box(column - half, low, column + half, high))
            route.via(cell, 1, column, track, pads=False)
            vias.setdefault((net, track), []).append(column)

        # gate contact row beyond the active, and Metal1 down to the gate track
        poly_left = x + POLY
        poly_right = poly_left + finger.length
        low, high = _span(row, 0, -GATE_POLY_FAR)
        route.draw(cell, tech.GATPOLY, db.Box(poly_left, low, poly_right, high))
        pitch = RULES.cont + RULES.cont_space
        count = max(1, (finger.length - 2 * RULES.cont_in_poly + RULES.cont_space) // pitch)
        total = count * RULES.cont + (count - 1) * RULES.cont_space
        first = tech.snap_down(poly_left + (finger.length - total) // 2)
        low, high = _span(row, -GATE_CONT_NEAR, -GATE_CONT_NEAR - RULES.cont)
        for index in range(count):
            left = first + index * pitch
            route.draw(cell, tech.CONT, db.Box(left, low, left + RULES.cont, high))
        centre = tech.snap_down(poly_left + finger.length // 2)
        pad_left = min(first - RULES.via_enclosure, centre - half)
        pad_right = max(first + total + RULES.via_enclosure, centre + half)
        low, high = _span(row, -GATE_PAD_NEAR, -GATE_PAD_FAR)
        route.draw(cell, tech.METAL1, db.Box(pad_left, low, pad_right, high))
        track = _track_y(row, "gate", row.gate_tracks[finger.gate])
        low, high = _span(row, -GATE_PAD_FAR, -abs(track - row.edge) - RULES.metal_width // 2)
        route.draw(cell, tech.METAL1, db.Box(centre - half, low, centre + half, high))
        route.via(cell, 1, centre, track, pads=False)
        vias.setdefault((finger.gate, track), []).append(centre)


def _region(cell: db.Cell, layers: list[tech.Layer]) -> db.Region:
    layout = cell.layout()
    region = db.Region()
    for layer in layers:
        region.insert(db.Region(cell.begin_shapes_rec(layout.layer(*layer))))
    return region


def build_rows(
    name: str,
    kind: tech.DeviceKind,
    rows: list[Row],
    ports: list[str],
    bulk: str,
    pins: list[str] | None = None,
    layout: db.Layout | None = None,
    generator: str = "",
    inner_size: tuple[int, int] = (0, 0),
    spaced: Collection[str] = (),
    pin_align: str = "centre",
    pin_side: str = "top",
) -> Built:
    """Draw rows of fingers inside the guard ring of their kind, and write their subcircuit.

    pins gives the order of the pins from left to right (the ports by default), and pin_align puts their
    run at the centre of the devices or at their left or right end. The pins lie on the ring's top side,
    or on its bottom side with pin_side "bottom", which keeps the pins of a single row's gates short. The
    ring encloses at least inner_size (nm). The tracks of spaced nets keep a free track on each side.
    """
    pins = pins or ports
    if sorted(pins) != sorted(ports):
        raise tech.LayoutError(f"pins {pins} are not the ports {ports}")
    if pin_align not in PIN_ALIGNS:
        raise tech.LayoutError(f"unknown pin alignment '{pin_align}' ({', '.join(PIN_ALIGNS)})")
    if pin_side not in PIN_SIDES:
        raise tech.LayoutError(f"unknown pin side '{pin_side}' ({' or '.join(PIN_SIDES)})")
    layout = tech.new_layout() if layout is None else layout
    cell = layout.create_cell(name)
    dummies = 0
    for index, row in enumerate(rows):
        row.flipped = bool(index % 2)
        for position, finger in enumerate(row.fingers):
            if finger.dummy:
                dummies += 1
                row.fingers[position] = replace(finger, name=f"MDUM{dummies}")
    _place(rows, bulk, spaced)

    vias: dict[tuple[str, int], list[int]] = {}
    for row in rows:
        _draw_fingers(cell, kind, row, vias)

    devices_box = _region(cell, [tech.ACTIV, tech.GATPOLY]).bbox()
    run = (len(pins) - 1) * RULES.pin_pitch
    centre = {
        "left": tech.snap_down(devices_box.left + run // 2),
        "centre": tech.snap_down(devices_box.center().x),
        "right": tech.snap_down(devices_box.right - run // 2),
    }[pin_align]
    places = dict(zip(pins, route.pin_positions(len(pins), centre)))
    for port in ports:
        if port != bulk and not any(net == port for net, _ in vias):
            raise tech.LayoutError(f"port {port} is on no device of {name}")

    # tracks long enough for their vias and their pin's Metal3 line
    half = RULES.metal_width // 2
    tracks: dict[str, list[int]] = {}
    for (net, y), columns in vias.items():
        ends = columns + ([places[net]] if net in places and net != bulk else [])
        route.horizontal(cell, tech.METAL2, *route.track_span(ends), y)
        tracks.setdefault(net, []).append(y)
    span = db.Box(min(places.values()) - RULES.pin_size, devices_box.bottom, max(places.values()) + RULES.pin_size, devices_box.bottom)
    content = _region(cell, [tech.ACTIV, tech.GATPOLY, tech.METAL1, tech.METAL2]).bbox() + span

    if kind.name == "pmos":
        route.draw(cell, tech.PSD, devices_box.enlarged(RULES.psd_over_gate, RULES.psd_over_gate))
    inner = content.enlarged(RULES.ring_clearance, RULES.ring_clearance)
    grow_x = tech.snap_up(max(0, inner_size[0] - inner.width()) // 2)
    grow_y = tech.snap_up(max(0, inner_size[1] - inner.height()) // 2)
    inner = inner.enlarged(grow_x, grow_y)
    outer = ring.draw_ring(cell, inner, ring.ring_kind(kind), bulk)

    # bulk tracks run out to both sides of the ring
    sides = (outer.left + RULES.ring_activ // 2, outer.right - RULES.ring_activ // 2)
    for y in tracks.get(bulk, []):
        route.horizontal(cell, tech.METAL2, sides[0] - half, sides[1] + half, y)
        for x in sides:
            route.via(cell, 1, x, y)

    # a pin on Metal3 for every port on the ring's top or bottom side
    if pin_side == "top":
        edge = outer.top - RULES.ring_activ // 2
    else:
        edge = outer.bottom + RULES.ring_activ // 2
    for net, x in places.items():
        if net == bulk:
            route.stack(cell, x, edge)
        else:
            for y in tracks[net]:
                route.via(cell, 2, x, y, pads=False)
            far = min(tracks[net]) - half if pin_side == "top" else max(tracks[net]) + half
            route.vertical(cell, tech.METAL3, x, far, edge)
        route.pin(cell, "Metal3", route.centred(x, edge, RULES.pin_size, RULES.pin_size), net)

    subckt = Subckt(name, list(ports), generator=generator)
    for row in rows:
        for finger in row.fingers:
            params = (("w", tech.um(finger.width)), ("l", tech.um(finger.length)), ("ng", "1"))
            subckt.devices.append(Device(finger.name, kind.model, (finger.drain, finger.gate, finger.source, bulk), params))
    subckt.devices.sort(key=lambda device: (device.name.startswith("MDUM"), device.name))
    return Built(cell, subckt)

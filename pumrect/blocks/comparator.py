"""The common-gate comparator with turn-off hysteresis, from the pair, the branch sinks and three device cells."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from pumrect import route, tech
from pumrect.blocks import schematic
from pumrect.blocks.channel import Drop, draw_channel, pins_of, placement, track_y
from pumrect.blocks.channel import height as channel_height
from pumrect.netlist import Built, Subckt
from pumrect.primitives.diffpair import diffpair
from pumrect.primitives.mirror import mirror
from pumrect.primitives.rows import Finger, Row, build_rows, gate_contact, with_dummies
from pumrect.tech import RULES

NAME = "pumrect_comparator"
SCHEMATIC = Path(__file__).resolve().parents[2] / "cells" / f"{NAME}.spice"

# Space between the boxes of the two device rows, with the X column in the middle
CELL_GAP = 1000

# Space from the pair's well to any other well. No other well may come within 4 um, so that the pair's
# ring stays its only well tie.
WELL_SPACE = 4500

# Pins of the pair and of the sinks with X in the middle, so that the drain tracks stay short, and the ring's
# via stack on one side of it. The sinks are turned upside down, so their pins read S B D1 D0 G from the left.
PAIR_PINS = ["G", "B", "DB", "SB", "DA", "SA"]
PAIR_NETS = {"DA": "G", "SA": "VOUT", "G": "G", "B": "VB", "SB": "SI", "DB": "X"}
SINK_PINS = ["G", "D0", "D1", "B", "S"]
SINK_NETS = {"D0": "G", "D1": "X", "G": "NBIAS", "S": "VSS", "B": "VSS"}

# Tracks of each channel from its floor up. X crosses the upper channel on its column alone, and Y has
# empty tracks on both sides over its span.
LOWER_TRACKS = (("SI",), ("VB",), ("G",), ("VOUT", "NBIAS"), ("VSS",))
UPPER_TRACKS = (("OUT",), ("YB",), ("NBIAS", "READY"), ("Y", "A"), ("NVC",), ("VSS", "VB"))

# Ports that leave each channel at the block's edge
LOWER_EXITS = {"VOUT": "right", "VB": "right", "NBIAS": "left", "VSS": "left"}
UPPER_EXITS = {"NVC": "right", "READY": "right", "OUT": "left"}

# Columns of the risers of NBIAS and VSS left of X, clear of the NMOS row's pins
LEFT_RISERS = {"VSS": -10000, "NBIAS": -11000}


def read_schematic(path: Path = SCHEMATIC) -> Subckt:
    """The hand-written subcircuit: its ports and its kit devices."""
    return schematic.read_schematic(NAME, path)


def pmos_row(layout: db.Layout, kit: str = tech.KIT) -> tuple[Built, db.Point]:
    """XMPS, the start-up hold XMPU, the buffer's PMOS and the hysteresis devices in one row, XMPS at the left
    end, and the point where the gate of XMPS meets its track.

    X has no pin. It comes in over the ring on Metal2 straight to the gate track, which keeps it off the
    other gate tracks. The bulk pin comes first because it has no riser beside Y's.
    """
    fingers = [
        Finger("XMPS", 1000, 500, "X", "A", "Y"),
        Finger("XMP1", 1000, 500, "Y", "VOUT", "YB"),
        Finger("XMPU", 300, 2000, "READY", "VOUT", "Y", reversed=True),
        Finger("XMP2", 1000, 500, "YB", "VOUT", "OUT"),
        Finger("XMPH", 2000, 500, "OUT", "NVC", "SI"),
        Finger("XMPD", 1000, 6000, "G", "NVC", "SI"),
    ]
    ports = ["VB", "Y", "READY", "YB", "OUT", "G", "SI", "VOUT", "NVC", "A"]
    row = Row(with_dummies(fingers, 1, "VB")[1:])
    built = build_rows(f"{NAME}_pmos", tech.device_kind("pmos", kit), [row], ports, "VB", layout=layout,
                       generator=__name__, pin_align="left", pin_side="bottom")
    return built, gate_contact(row, 0)


def load(layout: db.Layout, kit: str = tech.KIT) -> Built:
    """XMPL1 to XMPL4, the starved inverter's pull-up limit, in two rows in their own well beside the pair.

    They have no dummies, which keeps the cell no taller than the pair.
    """
    rows = [Row([Finger(f"XMPL{first + index}", 6000, 1500, "G", "VOUT", "A") for index in range(2)]) for first in (1, 3)]
    return build_rows(f"{NAME}_load", tech.device_kind("pmos", kit), rows, ["G", "VOUT", "A", "VB"], "VB", layout=layout,
                      generator=__name__)


def nmos_row(layout: db.Layout, kit: str = tech.KIT) -> tuple[Built, db.Point]:
    """The starved inverter's pull-down, its current limit, the turn-on boost and the buffer's NMOS in one row,
    XMNS at the left end, and the point where the gate of XMNS meets its track. X comes in as in the PMOS row."""
    # XMNS has its source and drain swapped so that B reaches XMNL over the buffer fingers only. The dummy
    # beside XMNL is short, because XMNL matches nothing.
    fingers = [
        Finger("XMNS", 300, 500, "X", "Y", "B"),
        Finger("XMN1", 500, 500, "Y", "VSS", "YB"),
        Finger("XMN2", 500, 500, "YB", "VSS", "OUT"),
        Finger("XMNO", 500, 500, "OUT", "B", "BB"),
        Finger("XMNL2", 1500, 10000, "NBIAS", "BB", "VSS"),
        Finger("XMNL", 500, 10000, "NBIAS", "B", "VSS"),
        Finger("", 500, 500, "VSS", "VSS", "VSS", dummy=True),
    ]
    ports = ["VSS", "Y", "NBIAS", "YB", "OUT"]
    row = Row(fingers)
    built = build_rows(f"{NAME}_nmos", tech.device_kind("nmos", kit), [row], ports, "VSS", layout=layout,
                       generator=__name__, pin_align="left", pin_side="bottom")
    return built, gate_contact(row, 0)


def _pin_x(built: Built, net: str, transform: db.Trans) -> int:
    return next(drop.x for drop in pins_of(built.cell, transform) if drop.net == net)


def _place(cell: db.Cell, built: Built, transform: db.Trans) -> db.Box:
    cell.insert(db.CellInstArray(built.cell.cell_index(), transform))
    return built.cell.bbox().transformed(transform)


def feedback_size(subckt: Subckt, kit: str = tech.KIT) -> tuple[int, int]:
    """Width and length in nm of the feedback capacitor XCF, which must be a MIM with its top plate on Y and
    its bottom plate on OUT."""
    kind = tech.capacitor_kind("cmim", kit)
    found = [device for device in subckt.devices if device.name == "XCF"]
    if len(found) != 1:
        raise tech.LayoutError(f"{subckt.name} has no feedback capacitor XCF")
    device = found[0]
    if device.model != kind.model or device.nets != ("Y", "OUT"):
        raise tech.LayoutError(f"XCF must be a {kind.model} from Y to OUT, not a {device.model} from {' to '.join(device.nets)}")
    params = dict(device.params)
    if "w" not in params or "l" not in params:
        raise tech.LayoutError("XCF needs both w and l")
    width, length = (tech.to_nm(params[key]) / 1000 for key in ("w", "l"))
    return tech.check_range(kind, width, length, ("XCF width", "XCF length"))


def feedback_cap(cell: db.Cell, width: int, length: int, landing: db.Point, out: Drop, out_bottom: int, outline: db.Box) -> None:
    """XCF left of its top plate's landing on Y, level with it, and its bottom plate on OUT's drop.

    Y comes up to the landing and over to the top plate on TopMetal1. The kit's TopMetal1 on a MIM this
    small is narrower than TM1.a allows, so our lead is drawn at full width over it. OUT comes up through
    the rim of the bottom plate, outside the MIM.
    """
    layout = cell.layout()
    mim = tech.pcell(layout, "cmim", w=tech.um(width), l=tech.um(length))
    local = {layer: db.Region(mim.begin_shapes_rec(layout.layer(*layer))).bbox() for layer in (tech.MIM, tech.METAL5, tech.TOPMETAL1)}

    # plate a space left of the landing's Metal5, the MIM level with the landing
    island = RULES.top_via // 2 + RULES.top_via_in_metal5
    right = landing.x - island - RULES.metal_space
    transform = db.Trans(right - local[tech.METAL5].right, tech.snap_down(landing.y - local[tech.MIM].center().y))
    plate = local[tech.METAL5].transformed(transform)
    capacitor = local[tech.MIM].transformed(transform)
    via_y = tech.snap_down((plate.bottom + capacitor.bottom) // 2)
    half = RULES.metal_width // 2
    size = f"XCF of {tech.um(width)} x {tech.um(length)}"
    if not plate.inside(outline):
        raise tech.LayoutError(f"{size} reaches out of the comparator")
    if not plate.left + half <= out.x <= plate.right - half or not out_bottom <= via_y <= out.y:
        raise tech.LayoutError(f"{size} has its rim off OUT's drop at x = {out.x / 1000:g} um")
    cell.insert(db.CellInstArray(mim.cell_index(), transform))

    # Y up to the landing and over on TopMetal1
    route.stack(cell, landing.x, landing.y, top=5, bottom=3)
    lead = route.top_via(cell, landing.x, landing.y) + local[tech.TOPMETAL1].transformed(transform)
    grow = tech.snap_up(max(0, RULES.top_metal_width - lead.height()) // 2)
    route.draw(cell, tech.TOPMETAL1, lead.enlarged(0, grow))

    # OUT up through the bottom rim
    route.stack(cell, out.x, via_y, top=5, bottom=3)


def comparator(layout: db.Layout | None = None, kit: str = tech.KIT, source: Path = SCHEMATIC) -> Built:
    """The comparator in three tiers: the pair with XMPL, the branch sinks upside down, and the device rows.

    X runs straight up on one Metal3 column from the pair's drain pin through the sinks' into the gap between
    the rows, and from there on Metal2 to the gates of XMNS and XMPS. The pair's nets rise over the sinks
    to the PMOS row. The feedback capacitor sits over the upper channel beside Y's drop from the NMOS row.
    """
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic(source)
    feedback = feedback_size(schematic, kit)
    cell = layout.create_cell(NAME)

    # The pair's ring is its only well tie, so no other well may come near the pair.
    pair = diffpair("pmos", width_a=3.0, width_b=4.52, length=1.5, length_b=2.4, fingers=4, layout=layout, kit=kit, pins=PAIR_PINS,
                    single_row=True, spaced=("DB",))
    sinks = mirror("nmos", 3.0, 10.0, (2, 2), diode=False, rows=2, layout=layout, kit=kit, facing=True, pins=SINK_PINS,
                   series=2)
    limit = load(layout, kit)
    pmos, pmos_gate = pmos_row(layout, kit)
    nmos, nmos_gate = nmos_row(layout, kit)

    # the column of X, from the sinks' pin with their box at the left edge
    turned = placement(sinks, 0, 0, flipped=True, mirrored=True)
    column = _pin_x(sinks, "D1", turned)

    # pair at the bottom, pins up, its X pin on the column, raised by as much as XMPL is taller
    base = max(0, limit.cell.bbox().height() - pair.cell.bbox().height())
    transform = placement(pair, 0, base)
    transform = placement(pair, column - _pin_x(pair, "DB", transform), base)
    boxes = [_place(cell, pair, transform)]
    lower = pins_of(pair.cell, transform, PAIR_NETS)
    lower_floor = boxes[0].top

    # XMPL right of the pair, level with its top
    transform = placement(limit, boxes[0].right + WELL_SPACE, lower_floor - limit.cell.bbox().height())
    boxes.append(_place(cell, limit, transform))
    load_pins = pins_of(limit.cell, transform)
    lower += load_pins
    lower_ceiling = lower_floor + channel_height(len(LOWER_TRACKS))

    # sinks upside down above the lower channel
    transform = placement(sinks, 0, lower_ceiling, flipped=True, mirrored=True)
    boxes.append(_place(cell, sinks, transform))
    sink_pins = pins_of(sinks.cell, transform, SINK_NETS)
    lower += sink_pins
    upper_floor = boxes[-1].top
    upper_ceiling = upper_floor + channel_height(len(UPPER_TRACKS))

    # rows above the upper channel on either side of the X column
    transform = placement(nmos, column - CELL_GAP // 2 - nmos.cell.bbox().width(), upper_ceiling, mirrored=True)
    boxes.append(_place(cell, nmos, transform))
    nmos_pins = pins_of(nmos.cell, transform)
    upper = list(nmos_pins)
    gates = [transform * nmos_gate]
    transform = placement(pmos, column + CELL_GAP // 2, upper_ceiling)
    boxes.append(_place(cell, pmos, transform))
    rows = pins_of(pmos.cell, transform)
    gates.append(transform * pmos_gate)
    upper += rows

    # every other well keeps its distance from the pair's
    pair_box = boxes[0]
    for box in (boxes[1], boxes[-1]):
        apart = max(box.left - pair_box.right, pair_box.left - box.right, box.bottom - pair_box.top, pair_box.bottom - box.top)
        if apart < WELL_SPACE:
            raise tech.LayoutError(f"a well comes within {WELL_SPACE / 1000:g} um of the pair's")

    # Risers cross the sinks on Metal3: X on its column, the pair's nets onto the PMOS row's pins, A from
    # XMPL, and NBIAS and VSS left of X, clear of it.
    places = {drop.net: drop.x for drop in rows}
    risers = {"X": column, "G": places["G"], "SI": places["SI"], "VOUT": places["VOUT"], "VB": places["A"] + RULES.pin_pitch}
    risers.update({drop.net: drop.x for drop in load_pins if drop.net == "A"})
    risers.update({net: column + offset for net, offset in LEFT_RISERS.items()})
    for net, x in risers.items():
        for pin in sink_pins:
            if pin.net != net and abs(pin.x - x) < RULES.track_pitch:
                raise tech.LayoutError(f"the riser of {net} runs into the sinks' {pin.net} pin")
        lower.append(Drop(net, x, lower_ceiling))
        upper.append(Drop(net, x, upper_floor))
        route.vertical(cell, tech.METAL3, x, lower_ceiling, upper_floor)

    # X up the rows' gap and across each ring on Metal2 to the gate track of XMNS and of XMPS
    upper.append(Drop("X", column, upper_ceiling))
    route.vertical(cell, tech.METAL3, column, upper_ceiling, max(gate.y for gate in gates) + RULES.metal_width // 2)
    for gate in gates:
        route.via(cell, 2, column, gate.y)
        route.horizontal(cell, tech.METAL2, column, gate.x, gate.y)

    left = min(box.left for box in boxes)
    right = max(box.right for box in boxes)
    exits = {"left": left, "right": right}
    draw_channel(cell, lower, lower_floor, LOWER_TRACKS, {net: exits[side] for net, side in LOWER_EXITS.items()})
    draw_channel(cell, upper, upper_floor, UPPER_TRACKS, {net: exits[side] for net, side in UPPER_EXITS.items()})

    # feedback capacitor, its top plate landing where Y's drop from the NMOS row meets its track
    levels = {net: track_y(upper_floor, index) for index, names in enumerate(UPPER_TRACKS) for net in names}
    drops = {drop.net: drop for drop in nmos_pins}
    landing = db.Point(drops["Y"].x, levels["Y"])
    feedback_cap(cell, *feedback, landing, drops["OUT"], levels["OUT"], cell.bbox())
    return Built(cell, schematic)

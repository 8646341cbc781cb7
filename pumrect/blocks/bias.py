"""The beta-multiplier bias generator with its power-on start-up, in three tiers over the rppd resistor."""

from __future__ import annotations

import klayout.db as db

from pumrect import route, tech
from pumrect.blocks.channel import Drop, draw_channel, pins_of, place
from pumrect.blocks.channel import height as channel_height
from pumrect.blocks.schematic import read_schematic
from pumrect.netlist import Built
from pumrect.primitives.resistor import resistor
from pumrect.primitives.rows import Finger, Row, build_rows, with_dummies
from pumrect.tech import RULES

NAME = "pumrect_bias"

# Common-centroid order of the matched NMOS, XM1 in the middle
MATCHED = ("XM2A", "XM2B", "XM1", "XM2C", "XM2D")

# Tracks of each channel from its floor up
LOWER_TRACKS = (("R", "VSS"),)
UPPER_TRACKS = (("NBIAS", "READY"),)
UPPER_EXITS = {"NBIAS": "left", "READY": "right"}

# Height of the VOUT and VSS straps, and the pitch of their vias onto the rings
STRAP = 1000
STRAP_VIA_PITCH = 1000


def nmos_row(layout: db.Layout, kit: str = tech.KIT) -> Built:
    """The generator's NMOS in common centroid between two dummies, and the start-up capacitor beyond them."""
    unit = {"XM1": ("NBIAS", "VSS", "NBIAS")}
    fingers = [Finger(name, 1000, 10000, *unit.get(name, ("NBIAS", "R", "P"))) for name in MATCHED]
    fingers = with_dummies(fingers, 1, "VSS") + [Finger("XMC", 2000, 4000, "READY", "VSS", "VSS")]
    ports = ["R", "NBIAS", "P", "READY", "VSS"]
    return build_rows(f"{NAME}_nmos", tech.device_kind("nmos", kit), [Row(fingers)], ports, "VSS", layout=layout,
                      generator=__name__, pin_align="left")


def pmos_row(layout: db.Layout, kit: str = tech.KIT) -> Built:
    """The generator's PMOS pair between two dummies, then the start-up's current copy and injector."""
    pair = [Finger("XM3", 1000, 10000, "P", "VOUT", "NBIAS"), Finger("XM4", 1000, 10000, "P", "VOUT", "P")]
    fingers = with_dummies(pair, 1, "VOUT") + [
        Finger("XMR", 1000, 10000, "P", "VOUT", "READY"),
        Finger("XMS", 1000, 1000, "READY", "VOUT", "NBIAS"),
    ]
    ports = ["NBIAS", "P", "READY", "VOUT"]
    return build_rows(f"{NAME}_pmos", tech.device_kind("pmos", kit), [Row(fingers)], ports, "VOUT", layout=layout,
                      generator=__name__, pin_align="left", pin_side="bottom")


def ring_box(built: Built, transform: db.Trans) -> db.Box:
    """Outer edge of the ring's active as placed; the ring is the only active drawn in the cell itself."""
    cell = built.cell
    return db.Region(cell.shapes(cell.layout().layer(*tech.ACTIV))).bbox().transformed(transform)


def strap(cell: db.Cell, ring: db.Box, left: int, right: int, side: str, net: str) -> None:
    """A Metal2 pin from left to right over the top or bottom side of a ring, with vias onto its Metal1."""
    half = RULES.ring_activ // 2
    if side == "top":
        y = ring.top - half
        box = db.Box(left, ring.top - RULES.ring_activ, right, ring.top - RULES.ring_activ + STRAP)
    else:
        y = ring.bottom + half
        box = db.Box(left, ring.bottom + RULES.ring_activ - STRAP, right, ring.bottom + RULES.ring_activ)
    route.pin(cell, "Metal2", box, net)
    count = (ring.width() - STRAP_VIA_PITCH) // STRAP_VIA_PITCH + 1
    first = tech.snap_down(ring.center().x - (count - 1) * STRAP_VIA_PITCH // 2)
    for index in range(count):
        route.via(cell, 1, first + index * STRAP_VIA_PITCH, y, pads=False)


def bias(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    """The resistor at the bottom, upside down with its ends up, the NMOS row above it and the PMOS row on top.

    R runs on Metal3 from the NMOS row's pin straight down across the row to the lower channel. The PMOS row
    is placed with its NBIAS pin over the NMOS row's, so NBIAS, P and READY cross the upper channel in columns.
    """
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic(NAME)
    cell = layout.create_cell(NAME)

    res = resistor(0.5, 40.0, 90, layout=layout, kit=kit)
    nmos = nmos_row(layout, kit)
    pmos = pmos_row(layout, kit)
    width = max(built.cell.bbox().width() for built in (res, nmos, pmos))

    # resistor at the bottom, its pins up, with the VSS strap below its ring
    res_box = res.cell.bbox()
    margin = ring_box(res, db.Trans.M0).bottom - res_box.transformed(db.Trans.M0).bottom
    res_transform = place(cell, res, tech.snap_down((width - res_box.width()) // 2), STRAP - RULES.ring_activ - margin, flipped=True)
    res_ring = ring_box(res, res_transform)
    ends = {drop.net: drop for drop in pins_of(res.cell, res_transform)}
    plus, minus = ends["PLUS"], ends["MINUS"]
    lower = [Drop("R", plus.x, plus.y), Drop("VSS", minus.x, minus.y)]
    lower_floor = res_box.transformed(res_transform).top
    lower_ceiling = lower_floor + channel_height(len(LOWER_TRACKS))

    # NMOS row above, R brought down across it
    nmos_transform = place(cell, nmos, tech.snap_down((width - nmos.cell.bbox().width()) // 2), lower_ceiling)
    nmos_ring = ring_box(nmos, nmos_transform)
    nmos_pins = pins_of(nmos.cell, nmos_transform)
    lower += [drop for drop in nmos_pins if drop.net == "R"]

    # The resistor's ring and the NMOS row's ring join VSS at MINUS, so its track stays clear of R.
    ring_tap = minus.x - RULES.pin_pitch
    route.stack(cell, ring_tap, res_ring.top - RULES.ring_activ // 2)
    route.stack(cell, minus.x, nmos_ring.bottom + RULES.ring_activ // 2)
    lower.append(Drop("VSS", ring_tap, res_ring.top - RULES.ring_activ // 2))
    lower.append(Drop("VSS", minus.x, nmos_ring.bottom + RULES.ring_activ // 2))
    draw_channel(cell, lower, lower_floor, LOWER_TRACKS)

    # PMOS row on top, its NBIAS pin over the NMOS row's
    upper_floor = nmos.cell.bbox().transformed(nmos_transform).top
    upper_ceiling = upper_floor + channel_height(len(UPPER_TRACKS))
    column = next(drop.x for drop in nmos_pins if drop.net == "NBIAS")
    local = next(drop.x for drop in pins_of(pmos.cell, db.Trans()) if drop.net == "NBIAS")
    pmos_transform = place(cell, pmos, column - local + pmos.cell.bbox().left, upper_ceiling)
    pmos_ring = ring_box(pmos, pmos_transform)
    upper = [drop for drop in nmos_pins + pins_of(pmos.cell, pmos_transform) if drop.net in ("NBIAS", "P", "READY")]
    exits = {"left": 0, "right": width}
    draw_channel(cell, upper, upper_floor, UPPER_TRACKS, {net: exits[side] for net, side in UPPER_EXITS.items()})

    # supplies along the top and bottom edges
    strap(cell, pmos_ring, 0, width, "top", "VOUT")
    strap(cell, res_ring, 0, width, "bottom", "VSS")
    return Built(cell, schematic)

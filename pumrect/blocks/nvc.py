"""The cross-coupled negative-voltage converter, from two NMOS and two PMOS power switches."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from pumrect import route, tech
from pumrect.blocks import parts
from pumrect.blocks.bias import ring_box
from pumrect.blocks.channel import Drop, draw_channel
from pumrect.blocks.channel import height as channel_height
from pumrect.blocks.schematic import read_schematic
from pumrect.netlist import Built, Subckt
from pumrect.primitives.switch import METAL2_DENSITY, PEAK, em_width
from pumrect.tech import RULES

NAME = "pumrect_nvc"
PORTS = ("INP", "INN", "NVC", "VSS")

# One column for each input from the left, holding the two switches that drain to it
COLUMNS = ("INP", "INN")

# Metal3 and Metal4 take the 2 mA/um of Metal2, and Via2 and Via3 the 0.4 mA a cut of Via1, as the kit's
# tech LEF (sg13g2_tech.lef) gives them.
STRAP = em_width(PEAK, METAL2_DENSITY)
VIA_CURRENT = 0.4

# Gate tracks of the channel between the rows, from the NMOS row up. The gates draw only their charge, so
# their taps and tracks are of the narrow width.
TRACKS = (("INN",), ("INP",))

# The channel is at least as high as NW.f1 (well to the NMOS ring) and TGO.e (thick oxide of both rings) need.
WELL_TO_TIE = 620
TGO_SPACE = 860

# The rings of a row stand apart, because the contacts of a shared side would come too close to each other
# (Cnt.b). The gap is filled with pSD between the NMOS rings (pSD.b).
RING_GAP = 300

# Metal2 landing of a gate tap. It is only 0.2 um high, so that it keeps 0.26 um from the switch's bars,
# and long enough for the Metal2 area rule.
LANDING = (750, 200)


def check_schematic(schematic: Subckt, nmos: Built, pmos: Built) -> None:
    """Refuse any schematic but the one drawn: both switches of an input drain to it and take the other input as gate."""
    wanted = []
    for net, other in zip(COLUMNS, reversed(COLUMNS)):
        wanted.append((nmos.cell.name, (net, other, "VSS", "VSS")))
        wanted.append((pmos.cell.name, (net, other, "NVC", "NVC")))
    found = [(model, nets) for _, model, nets in schematic.instances]
    if sorted(schematic.ports) != sorted(PORTS) or schematic.devices or sorted(found) != sorted(wanted):
        raise tech.LayoutError(f"the schematic of {NAME} is not the cross-coupled converter that the generator draws")


def terminals(built: Built, transform: db.Trans) -> dict[str, list[db.Box]]:
    """Pin shapes of a placed cell by label, such as a switch's D and S strips, both G buses and B on the ring."""
    layout = built.layout
    found: dict[str, list[db.Box]] = {}
    for metal in tech.METALS:
        _, pin, label = tech.METALS[metal]
        shapes = db.Region(built.cell.shapes(layout.layer(*pin)))
        for text in built.cell.shapes(layout.layer(*label)).each():
            if not text.is_text():
                continue
            point = db.Point(text.text.trans.disp)
            for polygon in shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).each():
                found.setdefault(text.text.string, []).append(polygon.bbox().transformed(transform))
    return found


def junction(cell: db.Cell, level: int, box: db.Box) -> None:
    """Vias where two straps cross, refused if they carry less than the peak."""
    if route.via_array(cell, level, box) * VIA_CURRENT < PEAK:
        raise tech.LayoutError(f"the Via{level} cuts in {box} carry less than {PEAK:g} mA")


def ring_tie(cell: db.Cell, box: db.Box) -> None:
    """Via1 and Via2 from a ring side up to the Metal3 strap over it, on a Metal2 landing."""
    route.draw(cell, tech.METAL2, box)
    route.via_array(cell, 1, box)
    route.via_array(cell, 2, box)


def gate_tap(cell: db.Cell, net: str, bus: db.Box) -> Drop:
    """Via1 and Via2 at the middle of a gate bus, and the drop that takes it into the channel."""
    x, y = tech.snap_down(bus.center().x), tech.snap_down(bus.center().y)
    route.via(cell, 1, x, y, pads=False)
    route.draw(cell, tech.METAL2, route.centred(x, y, *LANDING))
    route.via(cell, 2, x, y, pads=False)
    route.draw(cell, tech.METAL3, route.centred(x, y, RULES.metal_width, RULES.pin_size))
    return Drop(net, x, y)


def nvc(layout: db.Layout | None = None, kit: str = tech.KIT, path: Path | None = None) -> Built:
    """The NMOS row at the bottom and the PMOS row above it, one column for each input.

    In each column the drain strips are joined by one Metal3 strap, and the gates come from the other column
    over the channel between the rows. Metal4 straps carry VSS along the bottom edge, NVC along the top edge,
    and INP and INN from the channel to the left and right edges. Metal5 stays free for the rectifier's
    straps over the block.
    """
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic(NAME, path)
    nmos = parts.nvc_nmos(layout, kit)
    pmos = parts.nvc_pmos(layout, kit)
    check_schematic(schematic, nmos, pmos)
    cell = layout.create_cell(NAME)

    nmos_ring = ring_box(nmos, db.Trans())
    pmos_ring = ring_box(pmos, db.Trans())
    pitch = max(nmos_ring.width(), pmos_ring.width()) + RING_GAP

    # NMOS row at the bottom, PMOS row above the channel
    gap = max(channel_height(len(TRACKS)), RULES.nwell_over_tie + WELL_TO_TIE, TGO_SPACE + 2 * RULES.tgo_over_activ)
    left = -pmos.cell.bbox().left
    nmos_y = -nmos.cell.bbox().bottom
    floor = nmos_y + nmos_ring.top
    ceiling = floor + gap
    pmos_y = ceiling - pmos_ring.bottom
    placed = {}
    for index, net in enumerate(COLUMNS):
        for kind, built, y in (("nmos", nmos, nmos_y), ("pmos", pmos, pmos_y)):
            transform = db.Trans(left + index * pitch, y)
            cell.insert(db.CellInstArray(built.cell.cell_index(), transform))
            placed[net, kind] = (terminals(built, transform), ring_box(built, transform))
    block = cell.bbox()
    first, second = (placed[net, "nmos"][1] for net in COLUMNS)
    grow = RULES.psd_over_tie
    route.draw(cell, tech.PSD, db.Box(first.right, first.bottom - grow, second.left, first.top + grow))

    drops = []
    drains = {}
    grounds = []
    supplies = []
    for net, other in zip(COLUMNS, reversed(COLUMNS)):
        lower, lower_ring = placed[net, "nmos"]
        upper, upper_ring = placed[net, "pmos"]

        # drains on one Metal3 strap up the column
        low, high = lower["D"][0], upper["D"][0]
        if (low.left, low.right) != (high.left, high.right):
            raise tech.LayoutError("the NMOS and PMOS drain strips are not in line")
        drains[net] = route.draw(cell, tech.METAL3, db.Box(low.left, low.bottom, low.right, high.top))
        for strip in (low, high):
            route.via_array(cell, 2, strip)
        drops.append(Drop(net, tech.snap_down(drains[net].center().x), floor))

        # NMOS source down to the VSS strap, tied to the ring on the way
        source = lower["S"][0]
        route.draw(cell, tech.METAL3, db.Box(source.left, block.bottom, source.right, source.top))
        route.via_array(cell, 2, source)
        ring_tie(cell, db.Box(source.left, lower_ring.bottom, source.right, lower_ring.bottom + RULES.ring_activ))
        grounds.append(source)

        # PMOS source up to the NVC strap, tied to the ring on the way
        source = upper["S"][0]
        route.draw(cell, tech.METAL3, db.Box(source.left, source.bottom, source.right, block.top))
        route.via_array(cell, 2, source)
        ring_tie(cell, db.Box(source.left, upper_ring.top - RULES.ring_activ, source.right, upper_ring.top))
        supplies.append(source)

        # gates from the buses that face the channel
        drops.append(gate_tap(cell, other, max(lower["G"], key=lambda bus: bus.top)))
        drops.append(gate_tap(cell, other, min(upper["G"], key=lambda bus: bus.bottom)))

    draw_channel(cell, drops, floor, TRACKS)

    # Metal4 straps, each with its pin
    middle = tech.snap_down((floor + ceiling) // 2)
    straps = {
        "VSS": (db.Box(block.left, block.bottom, block.right, block.bottom + STRAP), grounds),
        "NVC": (db.Box(block.left, block.top - STRAP, block.right, block.top), supplies),
        "INP": (db.Box(block.left, middle - STRAP // 2, drains["INP"].right, middle + STRAP // 2), [drains["INP"]]),
        "INN": (db.Box(drains["INN"].left, middle - STRAP // 2, block.right, middle + STRAP // 2), [drains["INN"]]),
    }
    for net, (box, crossings) in straps.items():
        route.pin(cell, "Metal4", box, net)
        for strap in crossings:
            junction(cell, 3, db.Box(strap.left, box.bottom, strap.right, box.top))
    return Built(cell, schematic)

"""The whole rectifier: the converter over the active diode's switch, wide Metal5 straps and a substrate ring."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db

from pumrect import route, tech
from pumrect.blocks.active_diode import active_diode
from pumrect.blocks.channel import place
from pumrect.blocks.nvc import junction, nvc, terminals
from pumrect.blocks.schematic import read_schematic
from pumrect.netlist import Built, Subckt
from pumrect.primitives.ring import draw_ring
from pumrect.primitives.switch import PEAK, em_width
from pumrect.tech import RULES

NAME = "pumrect_rectifier"
PORTS = ("INP", "INN", "VOUT", "VSS")

# Metal5 takes 2 mA/um (sg13g2_tech.lef), and the straps are sized for twice the peak. The long VSS column
# carries only the controller's current and the gate driver's edges, because the load returns to the VSS
# pin over the converter.
METAL5_DENSITY = 2.0
STRAP = em_width(2 * PEAK, METAL5_DENSITY)

# The converter stands upside down on the active diode, so that its NVC strap faces the diode's. The gap
# keeps the two blocks' n-wells, which are on NVC and VB, 3 um apart (NW.b1 asks for 1.8 um), and the
# Metal4 filled into it makes one NVC strap of both.
BLOCK_GAP = 1500

# Metal5 of different nets, and the VSS column from the converter
STRAP_SPACE = 2000

# Tall Metal4 and Metal5 landings for the inputs where they leave the converter
INPUT_HEIGHT = 6000

# Ring from the blocks, and the room under the active diode for the stack that ties it to VSS
RING_CLEARANCE = 2500
TIE_SPACE = 600


def check_schematic(schematic: Subckt, converter: Built, diode: Built) -> None:
    """Refuse any schematic but the converter followed by the active diode."""
    wanted = [
        (converter.cell.name, ("INP", "INN", "NVC", "VSS")),
        (diode.cell.name, ("NVC", "VOUT", "VSS")),
    ]
    found = [(model, nets) for _, model, nets in schematic.instances]
    if sorted(schematic.ports) != sorted(PORTS) or schematic.devices or sorted(found) != sorted(wanted):
        raise tech.LayoutError(f"the schematic of {NAME} is not the converter and active diode that the generator draws")


def metal5(cell: db.Cell, box: db.Box, landing: db.Box) -> db.Box:
    """A Metal5 strap joined to the Metal4 under it by a Via4 array over landing."""
    route.draw(cell, tech.METAL5, box)
    junction(cell, 4, landing)
    return box


def tie_stack(cell: db.Cell, box: db.Box) -> None:
    """Metal1 to Metal5 with a via array at every level, filling box."""
    for level in range(1, 5):
        route.draw(cell, tech.METALS[f"Metal{level}"][0], box)
        route.via_array(cell, level, box)
    route.draw(cell, tech.METAL5, box)


def rectifier(layout: db.Layout | None = None, kit: str = tech.KIT, path: Path | None = None) -> Built:
    """The active diode at the bottom and the converter upside down over the switch at its right end.

    The two NVC straps face each other across a Metal4 fill, so the converter's output reaches the switch's
    drain over a few microns. Metal5 straps widen NVC and VOUT over the active diode's row of PMOS cells,
    carry VSS from the converter's strap at the top down a column beside it to the active diode's strap at
    the bottom, and bring INP and INN out to the left and right edges. A substrate ring on VSS goes round
    both blocks and is tied to the VSS strap by a via stack under the active diode.
    """
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic(NAME, path)
    converter = nvc(layout, kit)
    diode = active_diode(layout, kit)
    check_schematic(schematic, converter, diode)
    cell = layout.create_cell(NAME)

    # active diode at the origin, converter upside down over its right end
    cell.insert(db.CellInstArray(diode.cell.cell_index(), db.Trans()))
    lower = diode.cell.bbox()
    width = converter.cell.bbox().width()
    transform = place(cell, converter, lower.right - width, lower.top + BLOCK_GAP, flipped=True)
    upper = converter.cell.bbox().transformed(transform)
    below = {net: boxes[0] for net, boxes in terminals(diode, db.Trans()).items()}
    above = {net: boxes[0] for net, boxes in terminals(converter, transform).items()}
    if below["NVC"].top != lower.top or above["NVC"].bottom != upper.bottom:
        raise tech.LayoutError("the NVC straps of the converter and the active diode do not face each other")

    # NVC: Metal4 between the straps, and Metal5 over both and over the row of PMOS cells
    column = db.Box(upper.left - STRAP_SPACE - STRAP, lower.bottom, upper.left - STRAP_SPACE, upper.top)
    start = column.right + STRAP_SPACE
    route.draw(cell, tech.METAL4, db.Box(above["NVC"].left, below["NVC"].top, above["NVC"].right, above["NVC"].bottom))
    supply = db.Box(start, below["NVC"].bottom - 2 * STRAP, lower.right, above["NVC"].top)
    metal5(cell, supply, db.Box(upper.left, below["NVC"].bottom, lower.right, above["NVC"].top))

    # VOUT: Metal5 over the active diode's strap, the pin at the right edge
    strap = below["VOUT"]
    output = db.Box(start, strap.bottom - STRAP, lower.right, strap.top + STRAP)
    metal5(cell, output, db.Box(start, strap.bottom, lower.right, strap.top))
    route.pin(cell, "Metal5", output, "VOUT")

    # VSS: the converter's strap at the top, down the column to the active diode's strap at the bottom
    ring = db.Box(lower.left, lower.bottom, lower.right, upper.top).enlarged(RING_CLEARANCE, RING_CLEARANCE)
    outer = ring.enlarged(RULES.ring_activ, RULES.ring_activ)
    strap = above["VSS"]
    top = metal5(cell, db.Box(column.left, strap.top - STRAP, lower.right, strap.top), strap)
    route.draw(cell, tech.METAL5, column)
    strap = below["VSS"]
    metal5(cell, db.Box(lower.left, outer.bottom, lower.right, strap.top + STRAP), strap)
    route.pin(cell, "Metal5", top, "VSS")

    # inputs: tall Metal4 and Metal5 from each of the converter's input straps to its edge of the block
    for net, edge in (("INP", lower.left), ("INN", lower.right)):
        strap = above[net]
        middle = tech.snap_down(strap.center().y)
        bottom, top_edge = middle - INPUT_HEIGHT // 2, middle + INPUT_HEIGHT // 2
        if net == "INP":
            route.draw(cell, tech.METAL4, db.Box(edge, bottom, strap.left, top_edge))
            landing = db.Box(edge, bottom, column.left - STRAP_SPACE, top_edge)
        else:
            landing = db.Box(strap.left, bottom, edge, top_edge)
            route.draw(cell, tech.METAL4, landing)
        metal5(cell, landing, landing)
        route.pin(cell, "Metal5", landing, net)

    # substrate ring round both blocks, tied under the active diode
    draw_ring(cell, ring, "substrate", "VSS", thick=False, label=False)
    tie_stack(cell, db.Box(lower.left, outer.bottom, lower.right, lower.bottom - TIE_SPACE))
    return Built(cell, schematic)

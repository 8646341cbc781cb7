"""The controller: the bias generator, the comparator above it and the switch-gate driver beside the comparator."""

from __future__ import annotations

import klayout.db as db

from pumrect import route, tech
from pumrect.blocks.bias import STRAP, bias, ring_box
from pumrect.blocks.channel import draw_channel, pins_of, place
from pumrect.blocks.channel import height as channel_height
from pumrect.blocks.comparator import comparator
from pumrect.blocks.schematic import read_schematic
from pumrect.netlist import Built, Device
from pumrect.primitives.rows import Finger, Row, build_rows
from pumrect.tech import RULES

NAME = "pumrect_controller"

# The bias's PMOS well lies along its top edge, under the comparator's pair. The gap keeps it well over the
# 4 um that the pair's ring needs to stay the pair's only well tie.
WELL_GAP = 6000

# Spine columns beside the blocks, counted outwards from the bias's edge
SPINE_CLEARANCE = RULES.metal_space + RULES.metal_width
LEFT_SPINES = ("VOUT", "READY")
RIGHT_SPINES = ("NBIAS", "VSS")

# Driver pins from the left, and the channel between its rows. OUTB faces itself across the channel, so it
# needs no track.
DRIVER_PINS = ["OUT", "OUTB", "GATE"]
DRIVER_TRACKS = (("OUT",), ("GATE",))

# Space from the comparator's right edge to the driver, and how far the NMOS ring reaches past the VSS spine
DRIVER_GAP = 1000
RING_OVERHANG = 1000


def driver_row(layout: db.Layout, devices: list[Device], kind: str, bulk: str, side: str, kit: str = tech.KIT) -> Built:
    """One row of the driver, its fingers in schematic order with the sizes of the schematic."""
    fingers = []
    for device in devices:
        drain, gate, source, _ = device.nets
        params = dict(device.params)
        fingers.append(Finger(device.name, tech.to_nm(params["w"]), tech.to_nm(params["l"]), gate, source, drain))
    ports = DRIVER_PINS + [bulk]
    return build_rows(f"{NAME}_{kind}", tech.device_kind(kind, kit), [Row(fingers)], ports, bulk, layout=layout,
                      generator=__name__, pin_align="right", pin_side=side)


def edge_pins(built: Built, transform: db.Trans) -> dict[str, db.Point]:
    """The Metal2 pin labels of a placed block, in the controller's coordinates."""
    layout = built.layout
    labels = built.cell.shapes(layout.layer(*tech.METAL2_LABEL))
    return {shape.text.string: transform * db.Point(shape.text.trans.disp) for shape in labels.each() if shape.is_text()}


def stub(cell: db.Cell, start: int, end: int, y: int) -> None:
    """A Metal2 stub from a block's edge pin to a spine, with the via onto the spine."""
    route.horizontal(cell, tech.METAL2, start, end, y)
    route.via(cell, 2, end, y)


def edge_pin(cell: db.Cell, start: int, edge: int, y: int, net: str) -> None:
    """A Metal2 stub from a block's edge pin out to a pin on the controller's edge."""
    route.horizontal(cell, tech.METAL2, start, edge, y)
    inward = RULES.pin_size if edge < start else -RULES.pin_size
    box = db.Box(min(edge, edge + inward), y - RULES.metal_width // 2, max(edge, edge + inward), y + RULES.metal_width // 2)
    route.pin(cell, "Metal2", box, net)


def controller(layout: db.Layout | None = None, kit: str = tech.KIT) -> Built:
    """The bias at the bottom and the comparator above it, both mirrored, with Metal3 spines on either side.

    The spines carry READY and VOUT on the left and NBIAS and VSS on the right between the blocks' edge pins.
    The driver sits right of the comparator over its NBIAS and VSS stubs, NMOS below and PMOS above a
    channel whose OUT track is level with the comparator's OUT pin.
    """
    layout = layout or tech.new_layout(kit)
    schematic = read_schematic(NAME)
    cell = layout.create_cell(NAME)

    generator = bias(layout, kit)
    sense = comparator(layout, kit)
    devices = [device for device in schematic.devices if device.name.startswith("XMD")]
    nmos = driver_row(layout, [device for device in devices if "nmos" in device.model], "nmos", "VSS", "top", kit)
    pmos = driver_row(layout, [device for device in devices if "pmos" in device.model], "pmos", "VDRV", "bottom", kit)

    # spine columns on both sides of the bias
    pitch = RULES.track_pitch
    left = RULES.pin_size + SPINE_CLEARANCE + (len(LEFT_SPINES) - 1) * pitch
    spines = {net: left - index * pitch for index, net in enumerate(LEFT_SPINES)}
    bias_left = left + SPINE_CLEARANCE
    bias_right = bias_left + generator.cell.bbox().width()
    spines.update({net: bias_right + SPINE_CLEARANCE + index * pitch for index, net in enumerate(RIGHT_SPINES)})

    # bias at the bottom, the comparator above it, both mirrored so that READY and NBIAS face their spines
    bias_transform = place(cell, generator, bias_left, 0, mirrored=True)
    bias_pins = edge_pins(generator, bias_transform)
    bias_top = generator.cell.bbox().transformed(bias_transform).top
    sense_transform = place(cell, sense, bias_left, bias_top + WELL_GAP, mirrored=True)
    sense_box = sense.cell.bbox().transformed(sense_transform)
    sense_pins = edge_pins(sense, sense_transform)

    # driver rows, pin columns aligned, the NMOS ring over the VSS spine
    out = sense_pins["OUT"]
    floor = out.y - RULES.metal_space - RULES.metal_width // 2
    nmos_ring = ring_box(nmos, db.Trans())
    nmos_box = nmos.cell.bbox()
    nmos_x = spines["VSS"] + RING_OVERHANG - (nmos_ring.right - nmos_box.left)
    nmos_transform = place(cell, nmos, nmos_x, floor - nmos_box.height())
    nmos_pins = pins_of(nmos.cell, nmos_transform)
    ceiling = floor + channel_height(len(DRIVER_TRACKS))
    column = next(drop.x for drop in nmos_pins if drop.net == "OUT")
    local = next(drop.x for drop in pins_of(pmos.cell, db.Trans()) if drop.net == "OUT")
    pmos_transform = place(cell, pmos, column - local + pmos.cell.bbox().left, ceiling)
    pmos_pins = pins_of(pmos.cell, pmos_transform)
    driver_left = min(built.cell.bbox().transformed(transform).left for built, transform in ((nmos, nmos_transform), (pmos, pmos_transform)))
    if driver_left - sense_box.right < DRIVER_GAP:
        raise tech.LayoutError("the driver runs into the comparator")
    if nmos.cell.bbox().transformed(nmos_transform).bottom < sense_pins["VSS"].y + RULES.metal_width // 2 + RULES.metal_space:
        raise tech.LayoutError("the driver runs into the comparator's VSS stub")
    block = cell.bbox()
    right = max(block.right, spines["VSS"] + RULES.metal_width // 2)

    # left spines: READY from the bias to the comparator, VOUT from the comparator down to the bias's strap
    strap_y = bias_top - STRAP // 2
    route.pin(cell, "Metal2", db.Box(0, bias_top - STRAP, bias_left, bias_top), "VOUT")
    route.via(cell, 2, spines["VOUT"], strap_y)
    stub(cell, sense_box.left, spines["VOUT"], sense_pins["VOUT"].y)
    route.vertical(cell, tech.METAL3, spines["VOUT"], strap_y, sense_pins["VOUT"].y)
    stub(cell, bias_left, spines["READY"], bias_pins["READY"].y)
    stub(cell, sense_box.left, spines["READY"], sense_pins["READY"].y)
    route.vertical(cell, tech.METAL3, spines["READY"], bias_pins["READY"].y, sense_pins["READY"].y)

    # NVC and VB straight out to the left edge
    for net in ("NVC", "VB"):
        edge_pin(cell, sense_box.left, 0, sense_pins[net].y, net)

    # right spines: NBIAS from the bias to the comparator, VSS from the bias's strap up to the driver's ring
    stub(cell, bias_right, spines["NBIAS"], bias_pins["NBIAS"].y)
    stub(cell, sense_box.right, spines["NBIAS"], sense_pins["NBIAS"].y)
    route.vertical(cell, tech.METAL3, spines["NBIAS"], bias_pins["NBIAS"].y, sense_pins["NBIAS"].y)
    ground_y = STRAP // 2
    route.pin(cell, "Metal2", db.Box(bias_left, 0, spines["VSS"] + RULES.metal_width // 2, STRAP), "VSS")
    route.via(cell, 2, spines["VSS"], ground_y)
    stub(cell, sense_box.right, spines["VSS"], sense_pins["VSS"].y)
    ring_y = ring_box(nmos, nmos_transform).bottom + RULES.ring_activ // 2
    route.stack(cell, spines["VSS"], ring_y)
    route.vertical(cell, tech.METAL3, spines["VSS"], ground_y, ring_y)

    # driver channel, OUT in from the comparator and GATE out to the right edge
    drops = [drop for drop in nmos_pins + pmos_pins if drop.net in DRIVER_PINS]
    draw_channel(cell, drops, floor, DRIVER_TRACKS, {"GATE": right})
    route.horizontal(cell, tech.METAL2, sense_box.right, column, out.y)

    # VDRV up from the PMOS ring to the top edge
    pmos_ring = ring_box(pmos, pmos_transform)
    supply_x = tech.snap_down(pmos_ring.center().x)
    supply_y = pmos_ring.top - RULES.ring_activ // 2
    top = block.top
    route.stack(cell, supply_x, supply_y)
    route.vertical(cell, tech.METAL3, supply_x, supply_y, top)
    route.pin(cell, "Metal3", db.Box(supply_x - RULES.pin_size // 2, top - RULES.pin_size, supply_x + RULES.pin_size // 2, top), "VDRV")
    return Built(cell, schematic)

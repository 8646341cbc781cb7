"""An rppd poly resistor of straight segments joined in series on Metal1, in a substrate ring."""

from __future__ import annotations

import klayout.db as db

from pumrect import route, tech
from pumrect.netlist import Built, Device, Subckt
from pumrect.primitives import ring
from pumrect.tech import RULES

# GDS property of each segment instance that holds its device name
SEGMENT_PROPERTY = 1


def check_resistor(found: tech.DeviceKind, width: float, length: float, segments: int) -> tuple[int, int]:
    """Segment width and length in nm, refused unless the kit's PCell takes them and segments is a count."""
    width_nm, length_nm = tech.check_range(found, width, length, ("segment width", "segment length"))
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise tech.LayoutError(f"segment count {segments!r} must be a positive integer")
    return width_nm, length_nm


def _pads(master: db.Cell) -> tuple[db.Box, db.Box]:
    """The Metal1 pads over the contacts of an unbent segment, bottom then top."""
    layer = master.layout().layer(*tech.METAL1)
    pads = sorted((shape.bbox() for shape in master.shapes(layer).each()), key=lambda box: box.bottom)
    if len(pads) != 2:
        raise tech.LayoutError(f"the {master.name} PCell drew {len(pads)} Metal1 pads, not 2")
    return pads[0], pads[1]


def _centre(box: db.Box) -> tuple[int, int]:
    centre = box.center()
    return tech.snap_down(centre.x), tech.snap_down(centre.y)


def resistor(
    width: float,
    length: float,
    segments: int,
    name: str | None = None,
    layout: db.Layout | None = None,
    kit: str = tech.KIT,
) -> Built:
    """A string of segments, each an rppd of width x length um, from PLUS to MINUS with its bulk on B.

    PLUS is a Metal3 pin on the ring's bottom side and B one on its left side. MINUS is on the bottom side
    for an even segment count and on the top side for an odd one.
    """
    found = tech.resistor_kind("rppd", kit)
    width_nm, length_nm = check_resistor(found, width, length, segments)
    name = name or f"pumrect_res_rppd_w{tech.tag(width_nm)}_l{tech.tag(length_nm)}_s{segments}"
    layout = tech.new_layout(kit) if layout is None else layout
    cell = layout.create_cell(name)

    # Every segment is an unbent PCell (b=0), so that its netlist line holds exactly the drawn w and l. From
    # b=2 on the PCell shortens its stripes to move the contacts out, and a bend's share is only estimated.
    master = tech.pcell(layout, found.pcell, w=tech.um(width_nm), l=tech.um(length_nm), b="0")
    bottom, top = _pads(master)
    pitch = width_nm + RULES.poly_space
    for index in range(segments):
        instance = cell.insert(db.CellInstArray(master.cell_index(), db.Trans(index * pitch, 0)))
        instance.set_property(SEGMENT_PROPERTY, f"R{index + 1}")

    # joins at the top after even segments and at the bottom after odd ones
    for index in range(segments - 1):
        pad = top if index % 2 == 0 else bottom
        route.draw(cell, tech.METAL1, db.Box(pad.left + index * pitch, pad.bottom, pad.right + (index + 1) * pitch, pad.top))

    # free ends up to Metal3
    shift = db.Vector((segments - 1) * pitch, 0)
    ends = {
        "PLUS": (bottom, "bottom"),
        "MINUS": (top.moved(shift), "top") if segments % 2 else (bottom.moved(shift), "bottom"),
    }
    for pad, _ in ends.values():
        route.stack(cell, *_centre(pad))

    content = cell.bbox()
    inner = content.enlarged(RULES.ring_clearance, RULES.ring_clearance)
    # no transistor inside, so no ThickGateOx
    outer = ring.draw_ring(cell, inner, "substrate", "B", thick=False)

    # The end pins are only a track wide, because both ends of a two-segment string lie on the bottom
    # side one pitch apart, which is less than the pin pitch.
    half = RULES.ring_activ // 2
    for net, (pad, side) in ends.items():
        x, y = _centre(pad)
        edge = outer.bottom + half if side == "bottom" else outer.top - half
        route.vertical(cell, tech.METAL3, x, y, edge)
        route.pin(cell, "Metal3", route.centred(x, edge, RULES.metal_width, RULES.pin_size), net)
    x, y = outer.left + half, tech.snap_down(outer.center().y)
    route.stack(cell, x, y)
    route.pin(cell, "Metal3", route.centred(x, y, RULES.pin_size, RULES.pin_size), "B")

    subckt = Subckt(name, ["PLUS", "MINUS", "B"], generator="pumrect.primitives.resistor")
    nets = ["PLUS", *(f"N{index}" for index in range(1, segments)), "MINUS"]
    params = (("w", tech.um(width_nm)), ("l", tech.um(length_nm)), ("b", "0"))
    for index in range(segments):
        subckt.devices.append(Device(f"R{index + 1}", found.model, (nets[index], nets[index + 1], "B"), params))
    return Built(cell, subckt)

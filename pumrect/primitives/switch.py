"""Multi-finger power switch: rows of one multi-finger PCell each, strapped source and drain, gate at both ends."""

from __future__ import annotations

import math
from dataclasses import dataclass

import klayout.db as db

from pumrect import route, tech
from pumrect.netlist import Built, Device, Subckt
from pumrect.primitives import ring
from pumrect.tech import RULES

# Maximum current densities for 11 years at 105 C, from the SG13G2 Process Specification (Rev. 1.2,
# section 2.15): Metal1 1 mA/um, Metal2 2 mA/um, 0.3 mA a contact and 0.4 mA a Via1. We hold narrow lines
# to the same densities, which is stricter than the flat 0.36 mA (Metal1) and 0.6 mA (Metal2) given for them.
METAL1_DENSITY = 1.0
METAL2_DENSITY = 2.0
VIA1_CURRENT = 0.4

# Start-up peak through the active diode's switch, in mA
PEAK = 3.0

# Finger geometry of the kit's multi-finger nmosHV and pmosHV: first column centre, poly start and pitch over l
COLUMN = 150
POLY = 340
PITCH_EXTRA = 380
ACTIV_EXTRA = 300

# Gate band beyond an active edge: poly, contact row and Metal1 bus, from that edge
BAND = 720
BAND_POLY = (180, 540)
BAND_CONT = (280, 440)
BAND_METAL = (230, 490)

# Metal1 spacing where a line is wider than 0.3 um over a run of 1 um (M1.e)
METAL1_WIDE_SPACE = 220

PORTS = ["D", "G", "S", "B"]


@dataclass(frozen=True)
class Straps:
    """Widths in nm of the source and drain straps, and the Via1 cuts of each column under its bar."""

    column: int
    bar: int
    strip: int
    vias: int


def _number(value: object, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise tech.LayoutError(f"{what} {value!r} is not a number")
    return float(value)


def _bbox(cell: db.Cell, layers: list[tech.Layer]) -> db.Box:
    box = db.Box()
    for layer in layers:
        box += cell.bbox_per_layer(cell.layout().layer(*layer))
    return box


def em_width(current: float, density: float) -> int:
    """Narrowest line in nm, on a 10 nm step so that it can be centred on the grid, for current in mA."""
    return -(-math.ceil(current / density * 1000) // (2 * tech.GRID)) * 2 * tech.GRID


def vias_per_column(bar: int) -> int:
    return max(0, (bar - 2 * RULES.via_enclosure - RULES.via) // (RULES.via + RULES.via_space) + 1)


def straps(width: int, length: int, fingers: int, rows: int, peak: float) -> Straps:
    """Strap widths for peak mA shared evenly by the fingers, refused where the finger pitch or width is too small.

    An inner diffusion column carries two fingers. Its Metal1 carries only what the far half of the column
    collects, because its vias lie under the bar on its own half. The PCell's contacts carry more than the
    vias of the same column at every finger width, so only the vias are checked.
    """
    bar = tech.snap_down((width - RULES.metal_space) // 2)
    column_current = 2 * peak / fingers
    far = column_current * (width - bar) / width
    column = max(RULES.metal1_strap, em_width(far, METAL1_DENSITY))
    widest = length + PITCH_EXTRA - METAL1_WIDE_SPACE
    if column > widest:
        raise tech.LayoutError(
            f"{peak:g} mA needs {tech.um(column)} of Metal1 on each column, more than the {tech.um(widest)}"
            " that the finger pitch leaves; use more fingers")
    needed_bar = max(RULES.metal_width, em_width(peak / rows, METAL2_DENSITY))
    if bar < needed_bar:
        raise tech.LayoutError(
            f"{peak:g} mA in {rows} row(s) needs Metal2 bars of {tech.um(needed_bar)}, and a finger width of"
            f" {tech.um(width)} leaves {tech.um(max(bar, 0))}; use wider fingers or more rows")
    vias = vias_per_column(bar)
    if vias * VIA1_CURRENT < column_current:
        raise tech.LayoutError(f"{peak:g} mA is more than the Via1 cuts of a {tech.um(width)} finger carry; use more fingers")
    return Straps(column, bar, max(RULES.metal_width, em_width(peak, METAL2_DENSITY)), vias)


def switch(
    kind: str,
    width: float,
    length: float,
    fingers: int,
    rows: int = 1,
    peak: float = PEAK,
    name: str | None = None,
    layout: db.Layout | None = None,
    kit: str = tech.KIT,
) -> Built:
    """One transistor (ports D G S B) of fingers fingers of width x length um, in rows of one PCell each.

    Every row starts and ends with a source column. Each row has a Metal2 drain bar over the lower half of
    its active and a source bar over the upper half. The source bars join in a strip on the left and the drain
    bars on the right, which carry the S and D pins. Poly bands above and below every row hold the gate, and
    their Metal1 buses meet in straps at both ends of the rows, with G labelled on the lowest and highest bus.
    B is the bulk on the ring.
    """
    found = tech.device_kind(kind, kit)
    width = _number(width, "finger width")
    length = _number(length, "length")
    peak = _number(peak, "peak current")
    tech.check_size(found, width, length, fingers)
    if isinstance(fingers, bool) or fingers % 2:
        raise tech.LayoutError(f"a switch needs an even finger count in every row, not {fingers}")
    if isinstance(rows, bool) or not isinstance(rows, int) or rows < 1 or fingers % (2 * rows):
        raise tech.LayoutError(f"row count {rows} must share the {fingers} fingers out evenly, an even count to a row")
    per_row = fingers // rows
    most = int(tech.kit_parameters(kit)[f"{found.pcell}_maxNG"])
    if per_row > most:
        raise tech.LayoutError(f"{per_row} fingers in a row is above the {found.pcell} maximum of {most}; use more rows")
    if not 0 < peak < math.inf:
        raise tech.LayoutError(f"peak current {peak:g} mA must be positive")
    width_nm = tech.on_grid(width, "finger width")
    length_nm = tech.on_grid(length, "length")
    sizes = straps(width_nm, length_nm, fingers, rows, peak)

    name = name or (
        f"pumrect_switch_{found.name}_w{tech.tag(width_nm)}_l{tech.tag(length_nm)}_f{fingers}"
        + (f"_r{rows}" if rows > 1 else "")
    )
    layout = tech.new_layout(kit) if layout is None else layout
    cell = layout.create_cell(name)
    master = tech.pcell(layout, found.pcell, w=tech.um(width_nm * per_row), l=tech.um(length_nm), ng=str(per_row))

    pitch = length_nm + PITCH_EXTRA
    right = ACTIV_EXTRA + per_row * pitch
    columns = [COLUMN + index * pitch for index in range(per_row + 1)]
    bottoms = [row * (width_nm + BAND) for row in range(rows)]
    half = sizes.column // 2
    via_pitch = RULES.via + RULES.via_space

    # rows with their columns and vias
    for bottom in bottoms:
        cell.insert(db.CellInstArray(master.cell_index(), db.Trans(0, bottom)))
        drain = (bottom, bottom + sizes.bar)
        source = (bottom + width_nm - sizes.bar, bottom + width_nm)
        for index, x in enumerate(columns):
            route.vertical(cell, tech.METAL1, x, bottom, bottom + width_nm, sizes.column)
            low, _ = drain if index % 2 else source
            first = low + RULES.via_enclosure + RULES.via // 2
            for count in range(sizes.vias):
                route.via(cell, 1, x, first + count * via_pitch, pads=False)

    # source bars into the left strip, drain bars into the right strip
    strip_left = (-RULES.metal_space - sizes.strip, -RULES.metal_space)
    strip_right = (right + RULES.metal_space, right + RULES.metal_space + sizes.strip)
    for bottom in bottoms:
        route.draw(cell, tech.METAL2, db.Box(strip_left[0], bottom + width_nm - sizes.bar, right, bottom + width_nm))
        route.draw(cell, tech.METAL2, db.Box(0, bottom, strip_right[1], bottom + sizes.bar))
    source_strip = db.Box(strip_left[0], bottoms[0] + width_nm - sizes.bar, strip_left[1], bottoms[-1] + width_nm)
    drain_strip = db.Box(strip_right[0], bottoms[0], strip_right[1], bottoms[-1] + sizes.bar)

    # gate bands below every row and above the last
    edges = [bottom - BAND for bottom in bottoms] + [bottoms[-1] + width_nm]
    poly_left, poly_right = POLY, right - POLY
    gate_left = min(columns) - half - RULES.metal_space - RULES.metal1_strap
    gate_right = max(columns) + half + RULES.metal_space + RULES.metal1_strap
    cont_pitch = RULES.cont + RULES.cont_space
    count = (poly_right - poly_left - 2 * RULES.cont_in_poly + RULES.cont_space) // cont_pitch
    first = tech.snap_down((poly_left + poly_right - count * cont_pitch + RULES.cont_space) // 2)
    buses = []
    for edge in edges:
        route.draw(cell, tech.GATPOLY, db.Box(poly_left, edge + BAND_POLY[0], poly_right, edge + BAND_POLY[1]))
        for index in range(count):
            left = first + index * cont_pitch
            route.draw(cell, tech.CONT, db.Box(left, edge + BAND_CONT[0], left + RULES.cont, edge + BAND_CONT[1]))
        buses.append(route.draw(cell, tech.METAL1, db.Box(gate_left, edge + BAND_METAL[0], gate_right, edge + BAND_METAL[1])))
    for x in (gate_left, gate_right - RULES.metal1_strap):
        route.draw(cell, tech.METAL1, db.Box(x, buses[0].bottom, x + RULES.metal1_strap, buses[-1].top))

    # implant, ring and pins
    content = _bbox(cell, [tech.ACTIV, tech.GATPOLY, tech.METAL1, tech.METAL2])
    if found.name == "pmos":
        devices = _bbox(cell, [tech.ACTIV, tech.GATPOLY])
        route.draw(cell, tech.PSD, devices.enlarged(RULES.psd_over_gate, RULES.psd_over_gate))
    inner = content.enlarged(RULES.ring_clearance, RULES.ring_clearance)
    ring.draw_ring(cell, inner, ring.ring_kind(found), "B")
    route.pin(cell, "Metal2", source_strip, "S")
    route.pin(cell, "Metal2", drain_strip, "D")
    route.pin(cell, "Metal1", buses[0], "G")
    route.pin(cell, "Metal1", buses[-1], "G")

    subckt = Subckt(name, list(PORTS), generator="pumrect.primitives.switch")
    params = (("w", tech.um(width_nm * fingers)), ("l", tech.um(length_nm)), ("ng", str(fingers)))
    subckt.devices.append(Device("M1", found.model, ("D", "G", "S", "B"), params))
    return Built(cell, subckt)

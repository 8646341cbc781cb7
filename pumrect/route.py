"""Wires, vias and pins on the 5 nm grid."""

from __future__ import annotations

import klayout.db as db

from pumrect import tech
from pumrect.tech import RULES, Layer

VIA_LAYERS: dict[int, tuple[Layer, Layer, Layer]] = {
    1: (tech.METAL1, tech.VIA1, tech.METAL2),
    2: (tech.METAL2, tech.VIA2, tech.METAL3),
    3: (tech.METAL3, tech.VIA3, tech.METAL4),
    4: (tech.METAL4, tech.VIA4, tech.METAL5),
}


def check_grid(box: db.Box) -> db.Box:
    if any(value % tech.GRID for value in (box.left, box.bottom, box.right, box.top)):
        raise tech.LayoutError(f"box {box} is off the {tech.GRID} nm grid")
    return box


def draw(cell: db.Cell, layer: Layer, box: db.Box) -> db.Box:
    cell.shapes(cell.layout().layer(*layer)).insert(check_grid(box))
    return box


def centred(x: int, y: int, width: int, height: int) -> db.Box:
    return db.Box(x - width // 2, y - height // 2, x + width // 2, y + height // 2)


def horizontal(cell: db.Cell, layer: Layer, left: int, right: int, y: int, width: int = RULES.metal_width) -> db.Box:
    return draw(cell, layer, db.Box(min(left, right), y - width // 2, max(left, right), y + width // 2))


def vertical(cell: db.Cell, layer: Layer, x: int, bottom: int, top: int, width: int = RULES.metal_width) -> db.Box:
    return draw(cell, layer, db.Box(x - width // 2, min(bottom, top), x + width // 2, max(bottom, top)))


def via(cell: db.Cell, level: int, x: int, y: int, pads: bool = True) -> None:
    """A via of Via1 to Via4 at (x, y), with square pads on both metals when asked."""
    lower, cut, upper = VIA_LAYERS[level]
    draw(cell, cut, centred(x, y, RULES.via, RULES.via))
    if pads:
        pad = RULES.via + 2 * RULES.via_enclosure
        draw(cell, lower, centred(x, y, pad, pad))
        draw(cell, upper, centred(x, y, pad, pad))


def via_array(cell: db.Cell, level: int, box: db.Box) -> int:
    """Cuts of one via level filling box, each enclosed by box on every side; returns their count.

    The metals are the caller's. An array of more than three cuts both ways is spaced wider in y.
    """
    cut = VIA_LAYERS[level][1]

    def centres(low: int, high: int, pitch: int) -> list[int]:
        count = (high - low - 2 * RULES.via_enclosure - RULES.via) // pitch + 1
        first = tech.snap_down((low + high - (count - 1) * pitch) // 2)
        return [first + index * pitch for index in range(count)]

    pitch = RULES.via + RULES.via_space
    xs = centres(box.left, box.right, pitch)
    ys = centres(box.bottom, box.top, pitch)
    if len(xs) > 3 and len(ys) > 3:
        ys = centres(box.bottom, box.top, RULES.via + RULES.via_array_space)
    if not xs or not ys:
        raise tech.LayoutError(f"box {box} is too small for a Via{level} cut")
    for x in xs:
        for y in ys:
            draw(cell, cut, centred(x, y, RULES.via, RULES.via))
    return len(xs) * len(ys)


def stack(cell: db.Cell, x: int, y: int, top: int = 3, bottom: int = 1) -> None:
    """Vias from Metal<bottom> up to Metal<top> at (x, y), with pads large enough for the area rules."""
    for level in range(bottom, top):
        via(cell, level, x, y, pads=False)
    for level in range(bottom, top + 1):
        draw(cell, tech.METALS[f"Metal{level}"][0], centred(x, y, RULES.metal_width, RULES.pin_size))


def top_via(cell: db.Cell, x: int, y: int) -> db.Box:
    """A TopVia1 cut at (x, y) with its Metal5 pad, and the smallest TopMetal1 box around it, which the caller draws."""
    pad = RULES.top_via + 2 * RULES.top_via_in_metal5
    draw(cell, tech.TOPVIA1, centred(x, y, RULES.top_via, RULES.top_via))
    draw(cell, tech.METAL5, centred(x, y, pad, pad))
    cover = RULES.top_via + 2 * RULES.top_via_in_top_metal
    return centred(x, y, cover, cover)


def pin(cell: db.Cell, metal: str, box: db.Box, name: str) -> None:
    """A labelled pin: the metal, its pin shape and a text at its centre."""
    drawing, pin_layer, label_layer = tech.METALS[metal]
    draw(cell, drawing, box)
    draw(cell, pin_layer, box)
    centre = box.center()
    text = db.Text(name, db.Trans(tech.snap_down(centre.x), tech.snap_down(centre.y)))
    cell.shapes(cell.layout().layer(*label_layer)).insert(text)


def track_span(columns: list[int]) -> tuple[int, int]:
    """Ends of a Metal2 track over the via columns, stretched to the track's minimum length (M2.d)."""
    half = RULES.metal_width // 2
    left, right = min(columns) - half, max(columns) + half
    short = tech.snap_up(max(0, RULES.track_min_length - (right - left)) // 2)
    return left - short, right + short


def pin_positions(count: int, centre: int, pitch: int = RULES.pin_pitch) -> list[int]:
    """count x positions at pitch, centred on centre and on the grid."""
    first = tech.snap_down(centre - (count - 1) * pitch // 2)
    return [first + index * pitch for index in range(count)]

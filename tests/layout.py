"""Geometry checks that every block's layout tests share."""

from __future__ import annotations

import klayout.db as db

from pumrect import tech
from pumrect.netlist import Built


def strap_pins(block: Built) -> dict[str, db.Box]:
    """The Metal4 pin shape under each label of the top cell."""
    shapes = db.Region(block.cell.shapes(block.layout.layer(*tech.METAL4_PIN)))
    found = {}
    for text in block.cell.shapes(block.layout.layer(*tech.METAL4_LABEL)).each():
        point = db.Point(text.text.trans.disp)
        found[text.text.string] = shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()
    return found


def region(cell: db.Cell, layer: tech.Layer, recursive: bool = True) -> db.Region:
    index = cell.layout().layer(*layer)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def check_pins_on_metal(cell: db.Cell, ports: list[str]) -> None:
    """Every port is labelled once in the top cell, on its own pin shape and over drawn metal."""
    found = {}
    for drawing, pin, label in tech.METALS.values():
        for shape in cell.shapes(cell.layout().layer(*label)).each():
            if shape.is_text():
                found[shape.text.string] = (db.Point(shape.text.trans.disp), drawing, pin)
    assert sorted(found) == sorted(ports)
    for name, (point, drawing, pin) in found.items():
        marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (marker & region(cell, pin, recursive=False)).is_empty(), name
        assert not (marker & region(cell, drawing)).is_empty(), name


def cut_metal(block: Built, layer: tech.Layer, boxes: list[db.Box]) -> tuple[db.Layout, db.Cell]:
    """A flat copy of the block's metals and vias with boxes taken out of one layer, for probing nets."""
    scratch = db.Layout()
    scratch.dbu = block.layout.dbu
    top = scratch.create_cell(block.cell.name)
    removed = db.Region()
    for box in boxes:
        removed.insert(box)
    for index in block.layout.layer_indexes():
        info = block.layout.get_info(index)
        if info.datatype != 0:
            continue
        shapes = db.Region(block.cell.begin_shapes_rec(index))
        if (info.layer, info.datatype) == layer:
            shapes -= removed
        top.shapes(scratch.layer(info)).insert(shapes)
    return scratch, top

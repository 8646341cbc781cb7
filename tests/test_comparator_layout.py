"""Geometry of the comparator layout."""

from __future__ import annotations

import klayout.db as db
import pytest

from pumrect import tech
from pumrect.blocks.channel import Drop, draw_channel, height, pins_of
from pumrect.blocks.comparator import MIRROR_NETS, PAIR_NETS, comparator, read_schematic
from pumrect.netlist import Built

PORTS = ["NVC", "VOUT", "VB", "IBIAS", "OUT", "VSS"]


@pytest.fixture(scope="module")
def block() -> Built:
    return comparator()


def region(cell: db.Cell, layer: tech.Layer, recursive: bool = True) -> db.Region:
    index = cell.layout().layer(*layer)
    if recursive:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def test_ports_follow_schematic(block: Built) -> None:
    assert block.cell.name == block.subckt.name == "pumrect_comparator"
    assert block.subckt.ports == PORTS == read_schematic().ports


def test_every_port_is_a_metal_pin_in_top_cell(block: Built) -> None:
    cell = block.cell
    found = {}
    for drawing, pin, label in tech.METALS.values():
        for shape in cell.shapes(cell.layout().layer(*label)).each():
            if shape.is_text():
                found[shape.text.string] = (db.Point(shape.text.trans.disp), drawing, pin)
    assert sorted(found) == sorted(PORTS)
    for name, (point, drawing, pin) in found.items():
        marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not (marker & region(cell, pin, recursive=False)).is_empty(), name
        assert not (marker & region(cell, drawing)).is_empty(), name


def test_pair_is_one_diffpair_in_its_own_well(block: Built) -> None:
    pairs = [instance for instance in block.cell.each_inst() if instance.cell.name.startswith("pumrect_pair_pmos_gate")]
    assert len(pairs) == 1
    pair = pairs[0]

    # the ring's well is drawn in the pair cell itself and covers every device's well
    own = region(pair.cell, tech.NWELL, recursive=False)
    assert not own.is_empty()
    assert (region(pair.cell, tech.NWELL) - own).is_empty()

    # no other n-well reaches within 1 um of the pair's
    well = region(pair.cell, tech.NWELL).transformed(pair.trans)
    others = db.Region()
    for instance in block.cell.each_inst():
        if instance.cell_index != pair.cell_index:
            others += region(instance.cell, tech.NWELL).transformed(instance.trans)
    others += region(block.cell, tech.NWELL, recursive=False)
    assert not others.is_empty()
    assert others.interacting(well.sized(1000)).is_empty()


def test_shapes_on_grid(block: Built) -> None:
    layout = block.layout
    for index in layout.layer_indexes():
        for found in block.cell.begin_shapes_rec(index).each():
            shape = found.shape()
            if shape.is_text():
                points = [found.trans() * db.Point(shape.text.trans.disp)]
            else:
                points = list(shape.polygon.transformed(found.trans()).each_point_hull())
            for point in points:
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0, (layout.get_info(index), point)


def test_metal2_islands_meet_area_rule(block: Built) -> None:
    smallest = min(polygon.area() for polygon in region(block.cell, tech.METAL2).merged().each())
    assert smallest >= 144_000


def placed_pins(block: Built, prefix: str, nets: dict[str, str] | None = None) -> list[Drop]:
    instance = next(instance for instance in block.cell.each_inst() if instance.cell.name.startswith(prefix))
    return pins_of(instance.cell, instance.trans, nets)


def test_x_runs_straight_from_the_mirror_through_the_pair(block: Built) -> None:
    mirror_x = [drop for drop in placed_pins(block, "pumrect_mirror", MIRROR_NETS) if drop.net == "X"]
    pair_x = [drop for drop in placed_pins(block, "pumrect_pair", PAIR_NETS) if drop.net == "X"]
    assert len(mirror_x) == len(pair_x) == 1
    assert mirror_x[0].x == pair_x[0].x
    assert mirror_x[0].y < pair_x[0].y

    # the rows' X pins sit on either side of that column, a few um away
    rows = [drop.x for name in ("pumrect_comparator_pmos", "pumrect_comparator_nmos") for drop in placed_pins(block, name) if drop.net == "X"]
    assert rows[0] < mirror_x[0].x < rows[1]
    assert rows[1] - rows[0] < 10_000


def test_bias_mirror_has_x_in_its_centre(block: Built) -> None:
    instance = next(instance for instance in block.cell.each_inst() if instance.cell.name.startswith("pumrect_mirror"))
    x = next(drop.x for drop in placed_pins(block, "pumrect_mirror", MIRROR_NETS) if drop.net == "X")
    assert abs(x - instance.bbox().center().x) < 1000


def test_channel_joins_drops_from_both_sides() -> None:
    layout = tech.new_layout()
    cell = layout.create_cell("channel")
    floor = 0
    ceiling = floor + height(2)
    drops = [Drop("A", 0, -500), Drop("A", 3000, ceiling + 500), Drop("B", 1000, -500), Drop("B", 1000, ceiling + 500)]
    assert draw_channel(cell, drops, floor, [["A"], []]) == ceiling
    metal2 = region(cell, tech.METAL2, recursive=False).merged()
    assert metal2.count() == 1
    metal3 = region(cell, tech.METAL3, recursive=False).merged()
    assert metal3.count() == 3


@pytest.mark.parametrize(
    "drops, tracks, message",
    [
        ([Drop("A", 0, -500), Drop("A", 2000, -500), Drop("B", 2500, -500), Drop("B", 4000, -500)], [["A", "B"]], "overlap on one track"),
        ([Drop("A", 0, -500), Drop("A", 2000, -500)], [[]], "needs a track"),
        ([Drop("A", 0, -500), Drop("A", 2000, -500), Drop("B", 300, -500), Drop("B", 4000, -500)], [["A"], ["B"]], "collide"),
        ([Drop("A", 0, 200), Drop("A", 2000, -500)], [["A"]], "inside the channel"),
    ],
)
def test_channel_refuses_bad_routes(drops: list[Drop], tracks: list[list[str]], message: str) -> None:
    layout = tech.new_layout()
    with pytest.raises(tech.LayoutError, match=message):
        draw_channel(layout.create_cell("channel"), drops, 0, tracks)

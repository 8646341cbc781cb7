"""Geometry of the comparator layout."""

from __future__ import annotations

import klayout.db as db
import pytest

from pumrect import tech
from pumrect.blocks.channel import Drop, draw_channel, height, pins_of
from pumrect.blocks.comparator import PAIR_NETS, SINK_NETS, comparator, read_schematic
from pumrect.netlist import Built
from pumrect.primitives.rows import FINGER_PROPERTY

from layout import check_on_grid, check_pins_on_metal, region

PORTS = ["NVC", "VOUT", "VB", "NBIAS", "READY", "OUT", "VSS"]


@pytest.fixture(scope="module")
def block() -> Built:
    return comparator()



def test_ports_follow_schematic(block: Built) -> None:
    assert block.cell.name == block.subckt.name == "pumrect_comparator"
    assert block.subckt.ports == PORTS == read_schematic().ports


def test_every_port_is_a_metal_pin_in_top_cell(block: Built) -> None:
    check_pins_on_metal(block.cell, PORTS)


def test_pair_is_one_diffpair_in_its_own_well(block: Built) -> None:
    pairs = [instance for instance in block.cell.each_inst() if instance.cell.name.startswith("pumrect_pair_pmos_gate")]
    assert len(pairs) == 1
    pair = pairs[0]

    # the ring's well is drawn in the pair cell itself and covers every device's well
    own = region(pair.cell, tech.NWELL, recursive=False)
    assert not own.is_empty()
    assert (region(pair.cell, tech.NWELL) - own).is_empty()

    # no other n-well reaches within 4 um of the pair's
    well = region(pair.cell, tech.NWELL).transformed(pair.trans)
    others = db.Region()
    for instance in block.cell.each_inst():
        if instance.cell_index != pair.cell_index:
            others += region(instance.cell, tech.NWELL).transformed(instance.trans)
    others += region(block.cell, tech.NWELL, recursive=False)
    assert not others.is_empty()
    assert others.interacting(well.sized(4000)).is_empty()


def test_cells_hold_every_device_of_the_schematic(block: Built) -> None:
    drawn = set()
    for instance in block.cell.each_inst():
        for finger in instance.cell.each_inst():
            name = finger.property(FINGER_PROPERTY)
            if name and not name.startswith("MDUM"):
                drawn.add((instance.cell.name, name))
    names = {name for _, name in drawn}
    # the sinks and the pair name their fingers by device, the rows by schematic name
    assert {"XMPS", "XMPU", "XMP1", "XMP2", "XMPH", "XMPD", "XMPL", "XMNS", "XMN1", "XMN2", "XMNL"} <= names
    sinks = sorted(name for cell, name in drawn if cell.startswith("pumrect_mirror"))
    assert sinks == ["M0_1", "M0_2", "M0_3", "M1_1", "M1_2", "M1_3"]
    pair = sorted(name for cell, name in drawn if cell.startswith("pumrect_pair"))
    assert pair == ["MA1", "MA2", "MB1", "MB2"]
    assert len([device for device in read_schematic().devices if device.name.startswith(("XMNR", "XMNI"))]) == 6


def test_shapes_on_grid(block: Built) -> None:
    check_on_grid(block)


def test_metal2_islands_meet_area_rule(block: Built) -> None:
    smallest = min(polygon.area() for polygon in region(block.cell, tech.METAL2).merged().each())
    assert smallest >= 144_000


def placed_pins(block: Built, prefix: str, nets: dict[str, str] | None = None) -> list[Drop]:
    instance = next(instance for instance in block.cell.each_inst() if instance.cell.name.startswith(prefix))
    return pins_of(instance.cell, instance.trans, nets)


def x_net(block: Built) -> tuple[db.LayoutToNetlist, db.Net, dict[str, db.Region]]:
    """The extracted net of X, found at the pair's drain pin, and the metal layers."""
    layout = block.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, block.cell, []))
    stack = [tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3]
    layers = [l2n.make_layer(layout.layer(*layer)) for layer in stack]
    for layer in layers:
        l2n.connect(layer)
    for lower, upper in zip(layers, layers[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    drain = next(drop for drop in placed_pins(block, "pumrect_pair", PAIR_NETS) if drop.net == "X")
    net = l2n.probe_net(layers[-1], db.Point(drain.x, drain.y))
    assert net is not None
    return l2n, net, {"Metal2": layers[4], "Metal3": layers[6]}


def test_x_runs_straight_from_the_pair_through_the_sinks(block: Built) -> None:
    sinks_x = [drop for drop in placed_pins(block, "pumrect_mirror", SINK_NETS) if drop.net == "X"]
    pair_x = [drop for drop in placed_pins(block, "pumrect_pair", PAIR_NETS) if drop.net == "X"]
    assert len(sinks_x) == len(pair_x) == 1
    assert sinks_x[0].x == pair_x[0].x
    assert pair_x[0].y < sinks_x[0].y

    # the rows sit on either side of that column and have no X pin
    boxes = {instance.cell.name: instance.bbox() for instance in block.cell.each_inst()}
    assert boxes["pumrect_comparator_nmos"].right < sinks_x[0].x < boxes["pumrect_comparator_pmos"].left
    for name in ("pumrect_comparator_pmos", "pumrect_comparator_nmos"):
        assert "X" not in [drop.net for drop in placed_pins(block, name)]


def test_x_stays_on_its_column(block: Built) -> None:
    l2n, net, layers = x_net(block)
    column = next(drop.x for drop in placed_pins(block, "pumrect_pair", PAIR_NETS) if drop.net == "X")

    # all of its Metal3 is the one column, and its Metal2 stays within a few um of it
    metal3 = l2n.shapes_of_net(net, layers["Metal3"], True).merged()
    assert metal3.bbox().left >= column - tech.RULES.pin_size // 2
    assert metal3.bbox().right <= column + tech.RULES.pin_size // 2
    metal2 = l2n.shapes_of_net(net, layers["Metal2"], True).merged()
    assert metal2.bbox().width() < 8000


def test_sinks_have_x_on_their_centre_fingers(block: Built) -> None:
    instance = next(instance for instance in block.cell.each_inst() if instance.cell.name.startswith("pumrect_mirror"))
    centre = instance.bbox().center().x
    x = next(drop.x for drop in placed_pins(block, "pumrect_mirror", SINK_NETS) if drop.net == "X")
    assert abs(x - centre) < tech.RULES.pin_pitch
    pitch = max(finger.bbox().width() for finger in instance.cell.each_inst())
    for finger in instance.cell.each_inst():
        if finger.property(FINGER_PROPERTY).startswith("M1_"):
            assert abs(finger.bbox().transformed(instance.trans).center().x - centre) < pitch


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

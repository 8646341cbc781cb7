"""Geometry of the comparator layout."""

from __future__ import annotations

from pathlib import Path

import klayout.db as db
import pytest

from pumrect import tech
from pumrect.blocks.channel import Drop, draw_channel, height, pins_of
from pumrect.blocks.comparator import PAIR_NETS, SCHEMATIC, SINK_NETS, WELL_SPACE, comparator, feedback_size, load, read_schematic
from pumrect.netlist import Built
from pumrect.primitives.rows import FINGER_PROPERTY

from layout import check_pins_on_metal, region

PORTS = ["NVC", "VOUT", "VB", "NBIAS", "READY", "OUT", "VSS"]
CASES = Path(__file__).resolve().parent / "cases"
FEEDBACK = "XCF Y OUT cap_cmim w=1.8u l=1.8u"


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
    assert {"XMPS", "XMPU", "XMP1", "XMP2", "XMPH", "XMPD", "XMNS", "XMN1", "XMN2", "XMNL"} <= names
    assert {f"XMPL{index}" for index in range(1, 5)} <= names
    assert "XMPL" not in names
    # each sink is two stacks of two devices, A at VSS and B at the drain
    sinks = sorted(name for cell, name in drawn if cell.startswith("pumrect_mirror"))
    assert sinks == [f"M{device}_{stack}{step}" for device in (0, 1) for stack in (1, 2) for step in "AB"]
    pair = sorted(name for cell, name in drawn if cell.startswith("pumrect_pair"))
    assert pair == [f"M{device}{index}" for device in "AB" for index in range(1, 5)]
    assert len([device for device in read_schematic().devices if device.name.startswith(("XMNR", "XMNI"))]) == 8


def test_load_holds_every_pull_up_finger(block: Built) -> None:
    instance = next(instance for instance in block.cell.each_inst() if instance.cell.name == "pumrect_comparator_load")
    fingers = {finger.property(FINGER_PROPERTY): finger.cell.pcell_parameters_by_name() for finger in instance.cell.each_inst()}
    assert sorted(fingers) == ["XMPL1", "XMPL2", "XMPL3", "XMPL4"]
    for parameters in fingers.values():
        assert (tech.to_nm(parameters["w"]), tech.to_nm(parameters["l"])) == (6000, 1500)

    # the load's subcircuit has the schematic's devices, net for net
    drawn = [(device.name, device.model, device.nets) for device in load(tech.new_layout()).subckt.devices]
    wanted = [(device.name, device.model, device.nets) for device in read_schematic().devices if device.name.startswith("XMPL")]
    assert drawn == wanted


def test_load_keeps_its_distance_from_the_pair(block: Built) -> None:
    boxes = {instance.cell.name: instance.bbox() for instance in block.cell.each_inst()}
    pair = next(box for name, box in boxes.items() if name.startswith("pumrect_pair"))
    limit = boxes["pumrect_comparator_load"]
    assert limit.left - pair.right == WELL_SPACE
    assert limit.top == pair.top
    assert limit.right <= block.cell.bbox().right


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

    # all of its Metal3 is the one column, and its Metal2 outside the pair, whose drain track spans the
    # input fingers, stays within a few um of it
    metal3 = l2n.shapes_of_net(net, layers["Metal3"], True).merged()
    assert metal3.bbox().left >= column - tech.RULES.pin_size // 2
    assert metal3.bbox().right <= column + tech.RULES.pin_size // 2
    pair = next(instance for instance in block.cell.each_inst() if instance.cell.name.startswith("pumrect_pair"))
    metal2 = l2n.shapes_of_net(net, layers["Metal2"], True).merged() - db.Region(pair.bbox())
    assert not metal2.is_empty()
    assert metal2.bbox().width() < 8000


def test_sinks_have_x_on_their_centre_fingers(block: Built) -> None:
    instance = next(instance for instance in block.cell.each_inst() if instance.cell.name.startswith("pumrect_mirror"))
    centre = instance.bbox().center().x
    x = next(drop.x for drop in placed_pins(block, "pumrect_mirror", SINK_NETS) if drop.net == "X")
    assert abs(x - centre) < tech.RULES.pin_pitch
    # the top device of each stack of the input branch, whose drain is X, sits next to the centre
    pitch = max(finger.bbox().width() for finger in instance.cell.each_inst())
    tops = [finger for finger in instance.cell.each_inst() if finger.property(FINGER_PROPERTY).startswith("M1_")
            and finger.property(FINGER_PROPERTY).endswith("B")]
    assert len(tops) == 2
    for finger in tops:
        assert abs(finger.bbox().transformed(instance.trans).center().x - centre) < pitch


def capacitor(block: Built) -> db.Instance:
    found = [instance for instance in block.cell.each_inst() if instance.cell.is_pcell_variant()]
    assert [instance.cell.pcell_declaration().name() for instance in found] == ["cmim"]
    return found[0]


def plates(block: Built) -> tuple[db.LayoutToNetlist, dict[str, db.Region]]:
    """Metal2 up to TopMetal1 with their vias, extracted. The MIM and Vmim are left out, so the plates are
    separate nets."""
    layout = block.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, block.cell, []))
    stack = {
        "Metal2": tech.METAL2, "Via2": tech.VIA2, "Metal3": tech.METAL3, "Via3": tech.VIA3, "Metal4": tech.METAL4,
        "Via4": tech.VIA4, "Metal5": tech.METAL5, "TopVia1": tech.TOPVIA1, "TopMetal1": tech.TOPMETAL1,
    }
    layers = {name: l2n.make_layer(layout.layer(*layer), name) for name, layer in stack.items()}
    order = list(layers.values())
    for layer in order:
        l2n.connect(layer)
    for lower, upper in zip(order, order[1:]):
        l2n.connect(lower, upper)
    l2n.extract_netlist()
    return l2n, layers


def test_feedback_capacitor_has_the_schematic_size(block: Built) -> None:
    width, length = feedback_size(read_schematic())
    assert (width, length) == (1800, 1800)
    instance = capacitor(block)
    parameters = instance.cell.pcell_parameters_by_name()
    assert (tech.to_nm(parameters["w"]), tech.to_nm(parameters["l"])) == (width, length)
    mim = region(block.cell, tech.MIM).merged()
    assert mim.count() == 1
    box = mim.bbox()
    assert (box.width(), box.height()) == (width, length)
    assert (region(block.cell, tech.VMIM) - mim).is_empty()


def test_feedback_capacitor_plates_are_on_y_and_out(block: Built) -> None:
    l2n, layers = plates(block)
    centre = region(block.cell, tech.MIM).bbox().center()
    top = l2n.probe_net(layers["TopMetal1"], centre)
    bottom = l2n.probe_net(layers["Metal5"], centre)
    y = next(drop for drop in placed_pins(block, "pumrect_comparator_nmos") if drop.net == "Y")
    labels = block.cell.shapes(block.layout.layer(*tech.METAL2_LABEL))
    out = next(db.Point(shape.text.trans.disp) for shape in labels.each() if shape.is_text() and shape.text.string == "OUT")
    assert top is not None and bottom is not None
    assert top.cluster_id == l2n.probe_net(layers["Metal3"], db.Point(y.x, y.y)).cluster_id
    assert bottom.cluster_id == l2n.probe_net(layers["Metal2"], out).cluster_id
    assert top.cluster_id != bottom.cluster_id


def test_y_rises_to_the_capacitor_beside_it(block: Built) -> None:
    l2n, layers = plates(block)
    y = next(drop for drop in placed_pins(block, "pumrect_comparator_nmos") if drop.net == "Y")
    net = l2n.probe_net(layers["Metal3"], db.Point(y.x, y.y))
    mim = region(block.cell, tech.MIM).bbox()
    for name in ("Metal4", "Metal5", "TopMetal1"):
        shapes = l2n.shapes_of_net(net, layers[name], True)
        assert not shapes.is_empty(), name
        assert shapes.bbox().inside(mim.enlarged(2000, 2000)), name


def test_feedback_capacitor_stays_clear_of_x(block: Built) -> None:
    l2n, net, layers = x_net(block)
    plate = region(capacitor(block).cell, tech.METAL5).transformed(capacitor(block).trans)
    for name in ("Metal2", "Metal3"):
        assert l2n.shapes_of_net(net, layers[name], True).interacting(plate.sized(2000)).is_empty(), name


def test_feedback_capacitor_keeps_the_outline(block: Built) -> None:
    cap = capacitor(block)
    cells = db.Box()
    for instance in block.cell.each_inst():
        if instance.cell_index != cap.cell_index:
            cells += instance.bbox()
    assert cap.bbox().inside(cells)
    assert block.cell.bbox() == cells


def test_feedback_capacitor_below_the_kit_minimum_is_refused() -> None:
    with pytest.raises(tech.LayoutError, match="XCF width 1 um is below the cmim minimum"):
        comparator(source=CASES / "comparator_small_cap.spice")


def garbled(tmp_path: Path, line: str) -> Path:
    text = SCHEMATIC.read_text()
    assert FEEDBACK in text
    path = tmp_path / "pumrect_comparator.spice"
    path.write_text(text.replace(FEEDBACK, line))
    return path


@pytest.mark.parametrize(
    "line, message",
    [
        ("XCF OUT Y cap_cmim w=1.8u l=1.8u", "from Y to OUT"),
        ("XCF Y OUT cap_rfcmim w=1.8u l=1.8u", "must be a cap_cmim"),
        ("XCF Y OUT cap_cmim w=1.8u", "needs both w and l"),
        ("", "has no feedback capacitor"),
        ("XCF Y OUT cap_cmim w=1.8u l=1.803u", "off the 5 nm grid"),
        ("XCF Y OUT cap_cmim w=1.8u l=3.01u", "rim off OUT's drop"),
        ("XCF Y OUT cap_cmim w=40u l=1.8u", "reaches out of the comparator"),
    ],
)
def test_feedback_capacitor_that_does_not_fit_is_refused(tmp_path: Path, line: str, message: str) -> None:
    with pytest.raises(tech.LayoutError, match=message):
        comparator(source=garbled(tmp_path, line))


def test_longest_feedback_capacitor_that_fits(tmp_path: Path) -> None:
    built = comparator(source=garbled(tmp_path, "XCF Y OUT cap_cmim w=1.8u l=3u"))
    box = region(built.cell, tech.MIM).bbox()
    assert (box.width(), box.height()) == (1800, 3000)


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

"""Geometry and wiring of the active diode layout."""

from __future__ import annotations

import math
from collections import Counter
from collections.abc import Callable
from pathlib import Path

import klayout.db as db
import pytest

from pumrect import tech, views
from pumrect.blocks import active_diode as module
from pumrect.blocks.active_diode import NAME, active_diode
from pumrect.blocks.controller import controller
from pumrect.blocks.nvc import VIA_CURRENT
from pumrect.blocks.schematic import CELLS, read_schematic
from pumrect.netlist import Built
from pumrect.primitives.switch import METAL2_DENSITY, PEAK

from layout import check_pins_on_metal, cut_metal, region, strap_pins

PORTS = ["NVC", "VOUT", "VSS"]
CONTROLLER = "pumrect_controller"
SWITCH = "pumrect_ad_switch"
SCHEMATIC = (CELLS / f"{NAME}.spice").read_text()
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def block() -> Built:
    return active_diode()


def instance(block: Built, name: str) -> db.Instance:
    (found,) = [placed for placed in block.cell.each_inst() if placed.cell.name == name]
    return found


def labels(placed: db.Instance) -> list[tuple[str, str, db.Point]]:
    """Every pin label of a placed cell, with its metal, in the block's coordinates."""
    found = []
    for metal, (_, _, label) in tech.METALS.items():
        for text in placed.cell.shapes(placed.cell.layout().layer(*label)).each():
            if text.is_text():
                found.append((text.text.string, metal, placed.trans * db.Point(text.text.trans.disp)))
    return found


Prober = Callable[[str, db.Point], int]


def prober(layout: db.Layout, cell: db.Cell) -> Prober:
    """A function from a metal and a point to the id of the metal net there."""
    _metal, l2n, scratch = views._flat_metal(layout, cell)

    # The extractor refers to the scratch layout, so the closure holds it.
    def net(metal: str, point: db.Point) -> int:
        assert scratch is not None
        found = l2n.probe_net(l2n.layer_by_name(metal), point)
        assert found is not None, (metal, point)
        return int(found.cluster_id)

    return net


def controller_nets(block: Built, net: Prober) -> dict[str, int]:
    return {name: net(metal, point) for name, metal, point in labels(instance(block, CONTROLLER))}


def test_ports_follow_schematic(block: Built) -> None:
    assert block.cell.name == block.subckt.name == NAME
    assert block.subckt.ports == PORTS == read_schematic(NAME).ports
    assert block.subckt == read_schematic(NAME)


def test_every_port_is_a_metal4_strap_across_the_block(block: Built) -> None:
    check_pins_on_metal(block.cell, PORTS)
    box = block.cell.bbox()
    found = strap_pins(block)
    assert sorted(found) == PORTS
    assert found["VSS"].bottom == box.bottom
    assert found["NVC"].top == box.top
    assert found["VSS"].top < found["VOUT"].bottom < found["NVC"].bottom
    for name, pin in found.items():
        assert (pin.left, pin.right) == (box.left, box.right), name
        assert pin.height() >= PEAK / METAL2_DENSITY * 1000, name


def test_instances_follow_schematic(block: Built) -> None:
    instances = read_schematic(NAME).instances
    placed = Counter(placed.cell.name for placed in block.cell.each_inst())
    assert placed == Counter(model for _, model, _ in instances)


def test_controller_sits_between_the_vss_and_vout_straps(block: Built) -> None:
    found = strap_pins(block)
    box = instance(block, CONTROLLER).bbox()
    assert found["VSS"].top < box.bottom and box.top < found["VOUT"].bottom
    assert box.left > block.cell.bbox().left and box.right < block.cell.bbox().right


def test_metal_joins_the_instances_as_the_schematic_does(block: Built) -> None:
    net = prober(block.layout, block.cell)
    names = {net("Metal4", pin.center()): name for name, pin in strap_pins(block).items()}
    assert len(names) == len(PORTS)

    drawn = []
    wanted = []
    for _, model, nets in read_schematic(NAME).instances:
        ports = read_schematic(model).ports
        found: dict[str, set[int]] = {}
        for name, metal, point in labels(instance(block, model)):
            found.setdefault(name, set()).add(net(metal, point))
        assert sorted(found) == sorted(ports), model
        assert all(len(ids) == 1 for ids in found.values()), (model, found)
        for port, wanted_net in zip(ports, nets):
            names.setdefault(next(iter(found[port])), wanted_net)
        drawn.append((model, tuple(names[next(iter(found[port]))] for port in ports)))
        wanted.append((model, nets))
    assert drawn == wanted
    # no two schematic nets share metal
    assert len(set(names.values())) == len(names)


def test_sense_lines_meet_the_other_currents_only_at_the_switch_strips(block: Built) -> None:
    switch = instance(block, SWITCH)
    metal2 = region(switch.cell, tech.METAL2_PIN, recursive=False).transformed(switch.trans)
    points = [point for _, metal, point in labels(switch) if metal == "Metal2"]
    boxes = [metal2.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox() for point in points]
    assert len(boxes) == 2 and all(not box.empty() for box in boxes)

    for layout, cell, joined in ((block.layout, block.cell, True), (*cut_metal(block, tech.METAL2, boxes), False)):
        net = prober(layout, cell)
        ports = {name: net("Metal4", pin.center()) for name, pin in strap_pins(block).items()}
        inputs = controller_nets(block, net)
        # driver supply and well come from the VOUT strap whether or not the strips are there
        assert inputs["VDRV"] == inputs["VB"] == ports["VOUT"]
        assert (inputs["VOUT"] == ports["VOUT"]) is joined
        assert (inputs["NVC"] == ports["NVC"]) is joined


def test_gate_reaches_both_ends_of_the_switch(block: Built) -> None:
    switch = instance(block, SWITCH)
    cuts = region(block.cell, tech.VIA1, recursive=False)
    buses = [point for name, metal, point in labels(switch) if name == "G"]
    assert len(buses) == 2
    metal1 = region(switch.cell, tech.METAL1_PIN, recursive=False).transformed(switch.trans)
    for point in buses:
        bus = metal1.interacting(db.Region(db.Box(point, point).enlarged(1, 1)))
        assert not (cuts & bus).is_empty(), point
    net = prober(block.layout, block.cell)
    assert {net("Metal1", point) for point in buses} == {controller_nets(block, net)["GATE"]}


def test_straps_and_their_vias_carry_the_peak(block: Built) -> None:
    metal3 = region(block.cell, tech.METAL3).merged()
    cuts = region(block.cell, tech.VIA3)
    needed = math.ceil(PEAK / VIA_CURRENT)
    wide: Counter[str] = Counter()
    for name, pin in strap_pins(block).items():
        for strap in metal3.interacting(cuts & db.Region(pin)).each():
            box = strap.bbox()
            if min(box.width(), box.height()) >= PEAK / METAL2_DENSITY * 1000:
                assert (cuts & db.Region(pin) & db.Region(strap)).count() >= needed, name
                wide[name] += 1
    # switch and bypass on NVC and VOUT, three junctions onto the controller's VSS
    assert wide == {"NVC": 2, "VOUT": 2, "VSS": 3}


def test_a_larger_controller_moves_the_rest(block: Built, monkeypatch: pytest.MonkeyPatch) -> None:
    grow = 4000

    def larger(layout: db.Layout, kit: str) -> Built:
        built = controller(layout, kit)
        corner = built.cell.bbox().p2
        built.cell.shapes(layout.layer(*tech.METAL1)).insert(db.Box(corner, corner + db.Vector(grow, grow)))
        return built

    monkeypatch.setattr(module, "controller", larger)
    grown = active_diode()
    assert grown.cell.bbox().width() == block.cell.bbox().width() + grow
    assert grown.cell.bbox().height() == block.cell.bbox().height() + grow
    test_metal_joins_the_instances_as_the_schematic_does(grown)


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt pumrect_active_diode ", ".subckt pumrect_active_dyode ", "holds no subcircuit pumrect_active_diode"),
        ("Xcontroller NVC VOUT VOUT VOUT GATE VSS", "Xcontroller NVC VOUT VB VOUT GATE VSS", "not the active diode"),
        ("Xcontroller NVC VOUT VOUT VOUT GATE VSS", "Xcontroller NVC VOUT VOUT VB GATE VSS", "not the active diode"),
        ("XMY VOUT VOUT NVC VB", "XMY NVC VOUT VOUT VB", "not the active diode"),
        ("XMB VB VOUT NVC VB VSS VOUT VB", "XMB VB VOUT NVC VB NVC VOUT VB", "not the active diode"),
        ("XMS NVC GATE VOUT VB pumrect_ad_switch", "XMS NVC GATE VOUT VB pumrect_switch_pmos_w5_l0p45_f16", "not the active diode"),
    ],
)
def test_other_schematics_are_refused(tmp_path: Path, old: str, new: str, message: str) -> None:
    assert old in SCHEMATIC
    path = tmp_path / f"{NAME}.spice"
    path.write_text(SCHEMATIC.replace(old, new))
    with pytest.raises(tech.LayoutError, match=message):
        active_diode(path=path)


def test_garbled_schematic_is_refused() -> None:
    with pytest.raises(tech.LayoutError, match="not the active diode"):
        active_diode(path=CASES / "active_diode_garbled.spice")


def test_missing_schematic_fails(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        active_diode(path=tmp_path / f"{NAME}.spice")


def test_unknown_kit_is_refused() -> None:
    with pytest.raises(tech.LayoutError, match="ihp-sg13g2 kit only"):
        active_diode(kit="nokit")

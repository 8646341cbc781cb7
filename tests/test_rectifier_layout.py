"""Geometry and wiring of the rectifier layout."""

from __future__ import annotations

import math
from pathlib import Path

import klayout.db as db
import pytest

from pumrect import tech, views
from pumrect.blocks.nvc import VIA_CURRENT
from pumrect.blocks.rectifier import METAL5_DENSITY, NAME, rectifier
from pumrect.blocks.schematic import CELLS, read_schematic
from pumrect.netlist import Built
from pumrect.primitives.switch import PEAK

from layout import check_pins_on_metal, region

PORTS = ["INP", "INN", "VOUT", "VSS"]
CONVERTER = "pumrect_nvc"
DIODE = "pumrect_active_diode"
SCHEMATIC = (CELLS / f"{NAME}.spice").read_text()
RING_HALF = tech.RULES.ring_activ // 2


@pytest.fixture(scope="module")
def block() -> Built:
    return rectifier()


def instance(block: Built, name: str) -> db.Instance:
    (found,) = [placed for placed in block.cell.each_inst() if placed.cell.name == name]
    return found


def pins(block: Built) -> dict[str, db.Box]:
    """The Metal5 pin shape under each label of the top cell."""
    shapes = region(block.cell, tech.METAL5_PIN, recursive=False)
    found = {}
    for text in block.cell.shapes(block.layout.layer(*tech.METAL5_LABEL)).each():
        point = db.Point(text.text.trans.disp)
        found[text.text.string] = shapes.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).bbox()
    return found


def block_pins(placed: db.Instance) -> dict[str, db.Point]:
    """The Metal4 label of each pin of a placed block, in the rectifier's coordinates."""
    layout = placed.cell.layout()
    return {
        text.text.string: placed.trans * db.Point(text.text.trans.disp)
        for text in placed.cell.shapes(layout.layer(*tech.METAL4_LABEL)).each()
    }


def test_ports_follow_schematic(block: Built) -> None:
    assert block.cell.name == block.subckt.name == NAME
    assert block.subckt.ports == PORTS == read_schematic(NAME).ports
    assert block.subckt == read_schematic(NAME)


def test_every_port_is_a_metal5_pin_labelled_once(block: Built) -> None:
    check_pins_on_metal(block.cell, PORTS)
    texts = [
        shape.text.string
        for _, _, label in tech.METALS.values()
        for shape in block.cell.shapes(block.layout.layer(*label)).each()
        if shape.is_text()
    ]
    assert sorted(texts) == sorted(PORTS)
    assert sorted(pins(block)) == sorted(PORTS)


def test_inputs_leave_at_the_sides(block: Built) -> None:
    found = pins(block)
    lower = instance(block, DIODE).bbox()
    assert found["INP"].left == lower.left
    assert found["INN"].right == found["VOUT"].right == lower.right


def test_converter_stands_upside_down_over_the_switch(block: Built) -> None:
    upper = instance(block, CONVERTER)
    lower = instance(block, DIODE)
    assert upper.trans.is_mirror() and upper.trans.angle == 0
    assert upper.bbox().bottom > lower.bbox().top
    assert upper.bbox().right == lower.bbox().right
    assert block_pins(upper)["NVC"].y < block_pins(upper)["VSS"].y


def test_metal_joins_the_blocks_as_the_schematic_does(block: Built) -> None:
    _metal, l2n, _scratch = views._flat_metal(block.layout, block.cell)

    def net(metal: str, point: db.Point) -> int:
        found = l2n.probe_net(l2n.layer_by_name(metal), point)
        assert found is not None, (metal, point)
        return int(found.cluster_id)

    names = {net("Metal5", pin.center()): name for name, pin in pins(block).items()}
    assert len(names) == len(PORTS)
    for _, model, nets in read_schematic(NAME).instances:
        placed = instance(block, model)
        found = block_pins(placed)
        ports = read_schematic(model).ports
        assert sorted(found) == sorted(ports), model
        for port, wanted in zip(ports, nets):
            names.setdefault(net("Metal4", found[port]), wanted)
        assert [names[net("Metal4", found[port])] for port in ports] == list(nets), model
    # no two schematic nets share metal
    assert len(set(names.values())) == len(names)


def test_ring_goes_round_both_blocks_on_vss(block: Built) -> None:
    active = region(block.cell, tech.ACTIV, recursive=False).merged()
    (ring,) = list(active.each())
    assert ring.holes() == 1
    inside = db.Polygon(list(ring.each_point_hole(0)))
    for name in (CONVERTER, DIODE):
        assert inside.bbox().contains(instance(block, name).bbox().p1), name
        assert inside.bbox().contains(instance(block, name).bbox().p2), name
    _metal, l2n, _scratch = views._flat_metal(block.layout, block.cell)
    corner = ring.bbox().p1 + db.Vector(RING_HALF, RING_HALF)
    on_ring = l2n.probe_net(l2n.layer_by_name("Metal1"), corner)
    on_vss = l2n.probe_net(l2n.layer_by_name("Metal5"), pins(block)["VSS"].center())
    assert on_ring is not None and on_vss is not None
    assert on_ring.cluster_id == on_vss.cluster_id


def test_straps_and_their_vias_carry_the_peak(block: Built) -> None:
    metal5 = region(block.cell, tech.METAL5, recursive=False).merged()
    cuts = region(block.cell, tech.VIA4, recursive=False)
    needed = math.ceil(PEAK / VIA_CURRENT)
    narrowest = 2 * PEAK / METAL5_DENSITY * 1000
    joined = 0
    for strap in metal5.each():
        landed = cuts & db.Region(strap)
        assert landed.count() >= needed, strap.bbox()
        assert db.Region(strap).width_check(round(narrowest)).is_empty(), strap.bbox()
        joined += 1
    # NVC, VOUT, VSS, INP and INN
    assert joined == len(PORTS) + 1


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt pumrect_rectifier ", ".subckt pumrect_rectifyer ", "holds no subcircuit pumrect_rectifier"),
        ("Xnvc INP INN NVC VSS pumrect_nvc", "Xnvc INN INP NVC VSS pumrect_nvc", "not the converter and active diode"),
        ("Xdiode NVC VOUT VSS pumrect_active_diode", "Xdiode NVC VOUT VSS pumrect_nvc", "not the converter and active diode"),
        ("Xdiode NVC VOUT VSS pumrect_active_diode", "Xdiode NVC VOUT VSS pumrect_active_diode\nXextra NVC VOUT VSS pumrect_active_diode",
         "not the converter and active diode"),
    ],
)
def test_other_schematics_are_refused(tmp_path: Path, old: str, new: str, message: str) -> None:
    assert old in SCHEMATIC
    path = tmp_path / f"{NAME}.spice"
    path.write_text(SCHEMATIC.replace(old, new))
    with pytest.raises(tech.LayoutError, match=message):
        rectifier(path=path)


def test_missing_schematic_fails(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        rectifier(path=tmp_path / f"{NAME}.spice")


def test_unknown_kit_is_refused() -> None:
    with pytest.raises(tech.LayoutError, match="ihp-sg13g2 kit only"):
        rectifier(kit="nokit")

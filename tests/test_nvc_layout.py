"""Geometry of the negative-voltage converter layout."""

from __future__ import annotations

import math
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from pumrect import tech, views
from pumrect.blocks.nvc import NAME, VIA_CURRENT, nvc
from pumrect.blocks.schematic import CELLS, read_schematic
from pumrect.netlist import Built
from pumrect.primitives.switch import METAL2_DENSITY, PEAK

from layout import check_pins_on_metal, region, strap_pins

PORTS = ["INP", "INN", "NVC", "VSS"]
SWITCH_PINS = ("D", "G", "S", "B")
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
SCHEMATIC = (CELLS / f"{NAME}.spice").read_text()


@pytest.fixture(scope="module")
def block() -> Built:
    return nvc()


def test_ports_follow_schematic(block: Built) -> None:
    assert block.cell.name == block.subckt.name == NAME
    assert block.subckt.ports == PORTS == read_schematic(NAME).ports


def test_every_port_is_a_metal4_pin_in_top_cell(block: Built) -> None:
    check_pins_on_metal(block.cell, PORTS)
    assert sorted(strap_pins(block)) == sorted(PORTS)


def test_pins_on_their_edges_and_wide_enough(block: Built) -> None:
    box = block.cell.bbox()
    found = strap_pins(block)
    assert found["INP"].left == box.left
    assert found["INN"].right == box.right
    assert found["NVC"].top == box.top
    assert found["VSS"].bottom == box.bottom
    for name, pin in found.items():
        assert min(pin.width(), pin.height()) >= PEAK / METAL2_DENSITY * 1000, name


def test_switches_and_sizes_follow_schematic(block: Built) -> None:
    instances = read_schematic(NAME).instances
    placed = Counter(instance.cell.name for instance in block.cell.each_inst())
    assert placed == Counter(model for _, model, _ in instances)

    for instance in block.cell.each_inst():
        (device,) = read_schematic(instance.cell.name).devices
        wanted = dict(device.params)
        fingers = list(instance.cell.each_inst())
        assert {finger.cell.basic_name() for finger in fingers} == {PCELLS[device.model]}
        parameters = [finger.cell.pcell_parameters_by_name() for finger in fingers]
        assert sum(tech.to_nm(found["w"]) for found in parameters) == tech.to_nm(wanted["w"])
        assert {tech.to_nm(found["l"]) for found in parameters} == {tech.to_nm(wanted["l"])}
        assert sum(int(found["ng"]) for found in parameters) == int(wanted["ng"])


def test_metal_joins_the_switches_as_the_schematic_does(block: Built) -> None:
    _metal, l2n, _scratch = views._flat_metal(block.layout, block.cell)

    def net(metal: str, point: db.Point) -> int:
        found = l2n.probe_net(l2n.layer_by_name(metal), point)
        assert found is not None, (metal, point)
        return int(found.cluster_id)

    ports = {net("Metal4", pin.center()): name for name, pin in strap_pins(block).items()}
    assert len(ports) == len(PORTS)

    drawn = []
    for instance in block.cell.each_inst():
        nets: dict[str, set[str | None]] = {}
        for metal in ("Metal1", "Metal2"):
            label = instance.cell.layout().layer(*tech.METALS[metal][2])
            for text in instance.cell.shapes(label).each():
                point = instance.trans * db.Point(text.text.trans.disp)
                nets.setdefault(text.text.string, set()).add(ports.get(net(metal, point)))
        assert all(len(found) == 1 for found in nets.values()), nets
        drawn.append((instance.cell.name, tuple(next(iter(nets[pin])) for pin in SWITCH_PINS)))
    assert sorted(drawn) == sorted((model, nets) for _, model, nets in read_schematic(NAME).instances)


def test_straps_and_their_vias_carry_the_peak(block: Built) -> None:
    metal3 = region(block.cell, tech.METAL3).merged()
    cuts = region(block.cell, tech.VIA3)
    needed = math.ceil(PEAK / VIA_CURRENT)
    landed = 0
    for name, pin in strap_pins(block).items():
        for strap in metal3.interacting(cuts & db.Region(pin)).each():
            assert min(strap.bbox().width(), strap.bbox().height()) >= PEAK / METAL2_DENSITY * 1000, name
            assert (cuts & db.Region(pin) & db.Region(strap)).count() >= needed, name
            landed += 1
    # both PMOS sources on NVC, both NMOS sources on VSS, one drain strap on each input
    assert landed == 6


@pytest.mark.parametrize(
    "old, new, message",
    [
        (".subckt pumrect_nvc ", ".subckt pumrect_nvx ", "holds no subcircuit pumrect_nvc"),
        ("XMPN INN INP NVC NVC pumrect_switch_pmos_w10_l0p45_f30_r3", "XMPN INN INP NVC NVC pumrect_switch_pmos_w5_l0p45_f16",
         "not the cross-coupled converter"),
        ("XMNN INN INP VSS VSS", "XMNN INN INN VSS VSS", "not the cross-coupled converter"),
        ("XMPP INP INN NVC NVC", "XMPP INP INN NVC VSS", "not the cross-coupled converter"),
    ],
)
def test_other_schematics_are_refused(tmp_path: Path, old: str, new: str, message: str) -> None:
    assert old in SCHEMATIC
    path = tmp_path / f"{NAME}.spice"
    path.write_text(SCHEMATIC.replace(old, new))
    with pytest.raises(tech.LayoutError, match=message):
        nvc(path=path)


def test_missing_schematic_fails(tmp_path: Path) -> None:
    with pytest.raises(FileNotFoundError):
        nvc(path=tmp_path / f"{NAME}.spice")


def test_unknown_kit_is_refused() -> None:
    with pytest.raises(tech.LayoutError, match="ihp-sg13g2 kit only"):
        nvc(kit="nokit")

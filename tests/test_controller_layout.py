"""Geometry of the controller layout."""

from __future__ import annotations

import klayout.db as db
import pytest

from pumrect import tech, views
from pumrect.blocks.controller import NAME, controller
from pumrect.blocks.schematic import read_schematic
from pumrect.netlist import Built
from pumrect.primitives.rows import FINGER_PROPERTY

from layout import region

PORTS = ["NVC", "VOUT", "VDRV", "VB", "GATE", "VSS"]
PCELLS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}
PAIR = "pumrect_pair_pmos_gate"


@pytest.fixture(scope="module")
def block() -> Built:
    return controller()


def labels(block: Built) -> dict[str, tuple[db.Point, str]]:
    """Every label in the top cell, with its metal."""
    found = {}
    for metal, (_, _, label) in tech.METALS.items():
        for shape in block.cell.shapes(block.layout.layer(*label)).each():
            if shape.is_text():
                found[shape.text.string] = (db.Point(shape.text.trans.disp), metal)
    return found


def test_ports_follow_schematic(block: Built) -> None:
    assert block.cell.name == block.subckt.name == NAME
    assert block.subckt.ports == PORTS == read_schematic(NAME).ports
    assert [(name, model) for name, model, _ in block.subckt.instances] == [
        ("Xbias", "pumrect_bias"),
        ("Xcomparator", "pumrect_comparator"),
    ]


def test_every_port_is_a_metal_pin_on_the_boundary(block: Built) -> None:
    cell = block.cell
    box = cell.bbox()
    found = labels(block)
    assert sorted(found) == sorted(PORTS)
    for name, (point, metal) in found.items():
        drawing, pin, _ = tech.METALS[metal]
        marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pins = region(cell, pin, recursive=False).interacting(marker)
        assert pins.count() == 1, name
        assert not (marker & region(cell, drawing)).is_empty(), name
        edge = pins.bbox()
        assert box.left in (edge.left, edge.right) or box.right in (edge.left, edge.right) \
            or box.bottom in (edge.bottom, edge.top) or box.top in (edge.bottom, edge.top), name


def test_pins_on_their_edges(block: Built) -> None:
    box = block.cell.bbox()
    found = labels(block)
    pins = {}
    for name, (point, metal) in found.items():
        layer = block.layout.layer(*tech.METALS[metal][1])
        marker = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        pins[name] = db.Region(block.cell.shapes(layer)).interacting(marker).bbox()
    assert pins["NVC"].left == pins["VB"].left == pins["VOUT"].left == box.left
    assert pins["GATE"].right == box.right
    assert pins["VDRV"].top == box.top
    assert pins["VSS"].bottom == box.bottom


def test_driver_supply_is_apart_from_vout(block: Built) -> None:
    metal, l2n, _scratch = views._flat_metal(block.layout, block.cell)
    found = labels(block)
    nets = {}
    for name, (point, layer) in found.items():
        net = l2n.probe_net(l2n.layer_by_name(layer), point)
        assert net is not None, name
        nets[name] = net.cluster_id
    assert len(set(nets.values())) == len(PORTS)
    assert nets["VDRV"] != nets["VOUT"]


def test_pair_ring_has_no_other_well_within_4_um(block: Built) -> None:
    sense = next(instance for instance in block.cell.each_inst() if instance.cell.name == "pumrect_comparator")
    pair = next(instance for instance in sense.cell.each_inst() if instance.cell.name.startswith(PAIR))
    well = region(pair.cell, tech.NWELL).transformed(sense.trans * pair.trans).merged()
    wells = region(block.cell, tech.NWELL).merged()

    # the pair's well touches no other, and none comes within 4 um of it
    assert (wells.interacting(well) - well).is_empty()
    others = wells.not_interacting(well)
    assert others.count() >= 4
    assert others.interacting(well.sized(4000)).is_empty()


def fingers(block: Built) -> dict[str, tuple[str, str, str]]:
    """Named fingers of the driver's rows with their PCell, width and length."""
    found = {}
    for instance in block.cell.each_inst():
        if not instance.cell.name.startswith(f"{NAME}_"):
            continue
        for finger in instance.cell.each_inst():
            name = finger.property(FINGER_PROPERTY)
            parameters = finger.cell.pcell_parameters_by_name()
            found[name] = (finger.cell.basic_name(), parameters["w"], parameters["l"])
    return found


def test_driver_sizes_follow_schematic(block: Built) -> None:
    wanted = {}
    for device in read_schematic(NAME).devices:
        params = dict(device.params)
        assert params["ng"] == "1"
        wanted[device.name] = (PCELLS[device.model], params["w"], params["l"])
    assert fingers(block) == wanted
    assert len(wanted) == 8

"""Geometry and netlists of the guard rings, the pair, the mirror and the device row."""

from __future__ import annotations

from collections import Counter

import klayout.db as db
import pytest

from pumrect import tech
from pumrect.netlist import Built
from pumrect.primitives.rows import COLUMN, FINGER_PROPERTY, ISLAND_EXTRA, POLY, Finger, Row, build_rows, gate_contact, track_indices, with_dummies
from pumrect.primitives.device import Transistor, device
from pumrect.primitives.diffpair import diffpair, pattern
from pumrect.primitives.guardring import guard_ring
from pumrect.primitives.mirror import interdigitate, mirror, split_rows


def rows(built: Built) -> list[list[str]]:
    """Device names of the finger instances, row by row from the bottom, left to right."""
    found: dict[int, list[tuple[int, str]]] = {}
    for instance in built.cell.each_inst():
        found.setdefault(instance.trans.disp.y, []).append((instance.trans.disp.x, instance.property(FINGER_PROPERTY)))
    return [[name for _, name in sorted(row)] for _, row in sorted(found.items())]


def centres(built: Built) -> dict[str, db.DPoint]:
    return {instance.property(FINGER_PROPERTY): instance.dbbox().center() for instance in built.cell.each_inst()}


def devices(built: Built) -> dict[str, tuple[tuple[str, ...], dict[str, str]]]:
    return {device.name: (device.nets, dict(device.params)) for device in built.subckt.devices}


def labels(built: Built, layer: tuple[int, int]) -> dict[str, db.Point]:
    shapes = built.cell.shapes(built.cell.layout().layer(*layer))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


@pytest.fixture(scope="module")
def pair() -> Built:
    return diffpair("pmos", 4, 4, 4, fingers=2)


@pytest.fixture(scope="module")
def quad() -> Built:
    return diffpair("nmos", 1, 1, 0.5, fingers=4, connection="source")


def test_patterns():
    assert pattern(2) == ["ABBA"]
    assert pattern(4) == ["ABBA", "BAAB"]
    assert pattern(6) == ["ABBAAB", "BAABBA"]
    assert pattern(4, single_row=True) == ["ABBAABBA"]
    assert pattern(2, single_row=True) == ["ABBA"]
    assert interdigitate([1, 4]) == [1, 1, 0, 1, 1]
    assert interdigitate([1, 2, 2]) == [1, 2, 0, 2, 1]
    assert interdigitate([2, 2]) == [0, 1, 1, 0]


def test_pair_is_abba_with_dummies(pair):
    assert rows(pair) == [["MDUM1", "MA1", "MB1", "MB2", "MA2", "MDUM2"]]


def test_cross_quad_shares_its_centroid(quad):
    order = [[name[:2] for name in row] for row in rows(quad)]
    assert order == [["MD", "MA", "MB", "MB", "MA", "MD"], ["MD", "MB", "MA", "MA", "MB", "MD"]]
    places = centres(quad)
    mean = {}
    for device in ("MA", "MB"):
        points = [point for name, point in places.items() if name.startswith(device)]
        mean[device] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    assert mean["MA"] == pytest.approx(mean["MB"], abs=0.01)


def test_dummies_are_tied_off(pair, quad):
    for built in (pair, quad):
        for name, (nets, _) in devices(built).items():
            if name.startswith("MDUM"):
                assert nets == ("B", "B", "B", "B")
        for row in rows(built):
            assert row[0].startswith("MDUM") and row[-1].startswith("MDUM")


def test_pair_connections(pair, quad):
    assert pair.subckt.ports == ["DA", "DB", "SA", "SB", "G", "B"]
    assert devices(pair)["MA1"][0] == ("DA", "G", "SA", "B")
    assert devices(pair)["MB2"][0] == ("DB", "G", "SB", "B")
    assert quad.subckt.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    assert devices(quad)["MB4"][0] == ("DB", "GB", "S", "B")
    models = {device.model for device in quad.subckt.devices}
    assert models == {"sg13_hv_nmos"}


def test_pair_with_one_device_halved():
    built = diffpair("pmos", 4, 2, 4, fingers=2)
    sizes = devices(built)
    assert sizes["MA1"][1] == {"w": "4u", "l": "4u", "ng": "1"}
    assert sizes["MB1"][1]["w"] == "2u"
    assert sizes["MDUM1"][1]["w"] == "4u"
    assert sizes["MDUM2"][1]["w"] == "4u"


@pytest.mark.parametrize("ratio, counts", [((1, 1), [1, 1]), ((1, 4), [1, 4]), ((1, 2, 3), [1, 2, 3])])
def test_mirror_ratio_by_fingers(ratio, counts):
    built = mirror("nmos", 2, 10, ratio)
    found = Counter(name.split("_")[0] for name in devices(built) if not name.startswith("MDUM"))
    assert [found[f"M{index}"] for index in range(len(ratio))] == counts
    nets = devices(built)
    assert nets["M0_1"][0] == ("G", "G", "S", "B")
    assert all(nets[f"M{index}_1"][0] == (f"D{index}", "G", "S", "B") for index in range(1, len(ratio)))
    assert built.subckt.ports == ["G"] + [f"D{index}" for index in range(1, len(ratio))] + ["S", "B"]
    row = rows(built)[0]
    assert row[0].startswith("MDUM") and row[-1].startswith("MDUM")


def test_mirror_interdigitated_and_symmetric():
    row = [name.split("_")[0] for name in rows(mirror("pmos", 1, 2, (1, 4)))[0]]
    assert row == ["MDUM1", "M1", "M1", "M0", "M1", "M1", "MDUM2"]


def test_mirror_in_two_rows():
    assert split_rows((4, 4, 4, 1), 2) == [[0, 1, 2, 3, 2, 1, 0], [2, 1, 0, 0, 1, 2]]
    built = mirror("nmos", 0.5, 10, (4, 4, 4, 1), rows=2)
    found = Counter(name.split("_")[0] for name in devices(built) if not name.startswith("MDUM"))
    assert [found[f"M{index}"] for index in range(4)] == [4, 4, 4, 1]
    drawn = rows(built)
    assert len(drawn) == 2
    assert all(row[0].startswith("MDUM") and row[-1].startswith("MDUM") for row in drawn)


def test_mirror_of_stacks():
    built = mirror("nmos", 3, 10, (2, 2), diode=False, rows=2, facing=True, series=2)
    assert built.cell.name == "pumrect_mirror_nmos_w3_l10_2to2_open_r2_s2"
    nets = devices(built)
    # each finger is two devices in series through a net of its own, A at the source
    for device, drain in (("M0", "D0"), ("M1", "D1")):
        for stack in (1, 2):
            inner = f"{device}_{stack}_N1"
            assert nets[f"{device}_{stack}A"][0] == (inner, "G", "S", "B")
            assert nets[f"{device}_{stack}B"][0] == (drain, "G", inner, "B")
    assert built.subckt.ports == ["D0", "D1", "G", "S", "B"]
    # the second row is the first reversed, so that the two rows are cross-coupled, and with facing the
    # drain ends of the stacks meet in the middle
    drawn = [[name for name in row if not name.startswith("MDUM")] for row in rows(built)]
    assert drawn == [["M0_1A", "M0_1B", "M1_1B", "M1_1A"], ["M1_2A", "M1_2B", "M0_2B", "M0_2A"]]


def test_single_row_pair_spaces_its_drain():
    built = diffpair("pmos", 3, 4.52, 1.5, length_b=2.4, fingers=4, single_row=True, spaced=("DB",))
    assert built.cell.name == "pumrect_pair_pmos_gate_w3_4p52_l1p5_2p4_f4_r1"
    drawn = [[name[:2] for name in row if not name.startswith("MDUM")] for row in rows(built)]
    assert drawn == [["MA", "MB", "MB", "MA", "MA", "MB", "MB", "MA"]]


def test_open_mirror_ports():
    built = mirror("nmos", 1, 1, (2, 3), diode=False)
    assert built.subckt.ports == ["D0", "D1", "G", "S", "B"]
    assert devices(built)["M0_2"][0] == ("D0", "G", "S", "B")


def test_device_rows():
    single = device("pmos", Transistor(0.3, 10))
    assert single.subckt.ports == ["D", "G", "S", "B"]
    assert devices(single) == {"M1_1": (("D", "G", "S", "B"), {"w": "0.3u", "l": "10u", "ng": "1"})}
    several = device("nmos", [Transistor(0.5, 0.5, 2), Transistor(1, 10)], dummies=1)
    assert several.subckt.ports == ["D1", "G1", "S1", "D2", "G2", "S2", "B"]
    assert rows(several) == [["MDUM1", "M1_1", "M1_2", "M2_1", "MDUM2"]]


def test_rings():
    substrate = guard_ring("substrate", 5, 3)
    assert substrate.subckt.ports == ["VSS"]
    assert "VSS" in labels(substrate, tech.METAL1_LABEL)
    nwell = guard_ring("nwell", 5, 3, dummy=False)
    assert nwell.subckt.ports == ["B"] and not nwell.subckt.devices
    assert "B" in labels(nwell, tech.METAL1_LABEL)
    assert not nwell.cell.shapes(nwell.cell.layout().layer(*tech.NWELL)).is_empty()


@pytest.mark.parametrize("built", ["pair", "quad"])
def test_pins_along_the_top(built, request):
    built = request.getfixturevalue(built)
    layout = built.cell.layout()
    found = labels(built, tech.METAL3_LABEL)
    assert sorted(found) == sorted(built.subckt.ports)
    metal = db.Region(built.cell.begin_shapes_rec(layout.layer(*tech.METAL3)))
    pins = db.Region(built.cell.shapes(layout.layer(*tech.METAL3_PIN)))
    for point in found.values():
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
    assert pins.count() == len(built.subckt.ports)
    tops = {box.top for box in (polygon.bbox() for polygon in pins.each())}
    assert len(tops) == 1
    assert abs(tops.pop() - built.cell.bbox_per_layer(layout.layer(*tech.ACTIV)).top) < 500
    xs = sorted(point.x for point in found.values())
    assert min(b - a for a, b in zip(xs, xs[1:])) >= tech.RULES.pin_pitch
    assert "B" in labels(built, tech.METAL1_LABEL)


@pytest.mark.parametrize(
    "make, message",
    [
        (lambda layout: diffpair("pmos", 0.2, 0.2, 4, layout=layout), "below the pmosHV minimum"),
        (lambda layout: diffpair("pmos", 4, 4, 4.001, layout=layout), "off the 5 nm grid"),
        (lambda layout: diffpair("pmos", 4, 4, 10.005, layout=layout), "above the pmosHV maximum"),
        (lambda layout: diffpair("pmos", 4, 4, 4, fingers=3, layout=layout), "even finger count"),
        (lambda layout: diffpair("pmos", 4, 4, 4, fingers=1, layout=layout), "even finger count"),
        (lambda layout: diffpair("pmos", 4, 4, 4, connection="drain", layout=layout), "unknown connection"),
        (lambda layout: diffpair("cmos", 4, 4, 4, layout=layout), "unknown device kind"),
        (lambda layout: diffpair("pmos", 4, 4, 4, layout=layout, kit="nokit"), "nokit"),
        (lambda layout: mirror("nmos", 2, 10, (1,), layout=layout), "at least one output"),
        (lambda layout: mirror("nmos", 0.25, 10, (1, 4), layout=layout), "below the nmosHV minimum"),
        (lambda layout: mirror("nmos", 2, 10.005, (1, 4), layout=layout), "above the nmosHV maximum"),
        (lambda layout: mirror("nmos", 2, 10, (1, 4), layout=layout, kit="nokit"), "nokit"),
        (lambda layout: mirror("nmos", 2, 10, (1, 2), rows=3, layout=layout), "row count"),
        (lambda layout: mirror("nmos", 2, 10, (1, 2), rows=0, layout=layout), "row count"),
        (lambda layout: mirror("nmos", 2, 10, (1, 2), series=0, layout=layout), "series count"),
        (lambda layout: mirror("nmos", 2, 10, (1, 2), series=True, layout=layout), "series count"),
        (lambda layout: diffpair("pmos", 4, 4, 4, spaced=("X",), layout=layout), "not ports of the pair"),
        (lambda layout: device("nmos", Transistor(1, 0.4), layout=layout), "below the nmosHV minimum"),
        (lambda layout: device("pmos", Transistor(0.3, 10.005), layout=layout), "above the pmosHV maximum"),
        (lambda layout: device("pmos", [Transistor(0.3, 10), Transistor(0.3, 20)], layout=layout), "above the pmosHV maximum"),
        (lambda layout: device("nmos", [], layout=layout), "at least one transistor"),
        (lambda layout: guard_ring("deep", 5, 5, layout=layout), "unknown ring kind"),
        (lambda layout: guard_ring("nwell", 5.0025, 5, layout=layout), "off the 5 nm grid"),
        (lambda layout: build_rows("row", tech.device_kind("nmos"), [Row([Finger("M1", 500, 500, "G", "S", "D")])], ["D", "G", "S", "B"], "B",
                                   layout=layout, pin_side="left"), "unknown pin side"),
        (lambda layout: build_rows("row", tech.device_kind("nmos"), [Row([Finger("M1", 500, 500, "G", "S", "D")])], ["D", "G", "S", "B"], "B",
                                   layout=layout, pin_align="top"), "unknown pin alignment"),
    ],
)
def test_bad_input_refused_before_drawing(make, message):
    layout = tech.new_layout()
    with pytest.raises(tech.LayoutError, match=message):
        make(layout)
    assert layout.cells() == 0


@pytest.mark.parametrize("kind, length", [("nmosHV", 450), ("pmosHV", 400), ("pmosHV", 4000)])
def test_finger_geometry_matches_the_pcell(kind, length):
    layout = tech.new_layout()
    cell = tech.pcell(layout, kind, w="1u", l=tech.um(length), ng="1")
    contacts = sorted({shape.bbox().center().x for shape in cell.shapes(layout.layer(*tech.CONT)).each()})
    poly = cell.bbox_per_layer(layout.layer(*tech.GATPOLY))
    activ = cell.bbox_per_layer(layout.layer(*tech.ACTIV))
    assert contacts == [COLUMN, length + ISLAND_EXTRA - COLUMN]
    assert (poly.left, poly.right) == (POLY, POLY + length)
    assert (activ.left, activ.right, activ.bottom) == (0, length + ISLAND_EXTRA, 0)


def metal1_nets(built: Built) -> int:
    """Nets that reach Metal1, with the front end and Metal1 to Metal3 connected."""
    layout = built.cell.layout()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, built.cell, []))
    stack = [tech.ACTIV, tech.GATPOLY, tech.CONT, tech.METAL1, tech.VIA1, tech.METAL2, tech.VIA2, tech.METAL3]
    regions = [l2n.make_layer(layout.layer(*layer), f"layer{index}") for index, layer in enumerate(stack)]
    for lower, upper in zip(regions, regions[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(regions[0], regions[2])
    l2n.connect(regions[1], regions[2])
    l2n.connect(regions[-1])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(built.cell.name)
    return sum(1 for net in circuit.each_net() if not l2n.shapes_of_net(net, regions[3], True).is_empty())


@pytest.mark.parametrize("width, height", [(5.0, 3.0), (1.0, 30.0)])
def test_substrate_ring_is_one_net(width, height):
    # Stands in for the wiring figure that signoff's pex cannot give a substrate-only cell.
    built = guard_ring("substrate", width, height)
    assert metal1_nets(built) == 1
    assert built.subckt.ports == ["VSS"]
    assert all(set(device.nets) == {"VSS"} for device in built.subckt.devices)


def test_device_cell_is_more_than_one_net():
    # the same count tells a cell with signal nets apart
    assert metal1_nets(device("nmos", Transistor(0.5, 0.5))) > 1


def test_spaced_tracks_keep_free_neighbours():
    assert track_indices(["S", "G", "D1", "D2", "B"], ["D2"]) == {"S": 0, "G": 1, "D1": 2, "D2": 4, "B": 6}
    assert track_indices(["X", "Y"], ["X"]) == {"X": 0, "Y": 2}
    assert track_indices(["A", "B"]) == {"A": 0, "B": 1}


def track_vias(built: Built) -> list[list[int]]:
    """x of the Via1 cuts on each Metal2 track that has exactly two."""
    layout = built.cell.layout()
    found: dict[int, list[int]] = {}
    for polygon in db.Region(built.cell.shapes(layout.layer(*tech.VIA1))).each():
        centre = polygon.bbox().center()
        found.setdefault(centre.y, []).append(centre.x)
    return [sorted(xs) for xs in found.values() if len(xs) == 2]


def test_facing_mirror_puts_the_centre_drains_side_by_side():
    built = mirror("nmos", 1.0, 10.0, (2, 2, 2), facing=True)
    assert rows(built) == [["MDUM1", "M0_1", "M1_1", "M2_1", "M2_2", "M1_2", "M0_2", "MDUM2"]]
    assert devices(built)["M2_2"][0] == ("D2", "G", "S", "B")
    gaps = sorted(right - left for left, right in track_vias(built))
    assert gaps[0] < 1000
    assert min(right - left for left, right in track_vias(mirror("nmos", 1.0, 10.0, (2, 2, 2)))) > 10000


def test_pair_drains_face_its_middle(pair):
    assert devices(pair)["MB2"][0] == ("DB", "G", "SB", "B")
    assert min(right - left for left, right in track_vias(pair)) < 1000
    assert min(right - left for left, right in track_vias(diffpair("pmos", 4, 4, 4, fingers=2, facing=False))) > 4000


def test_pins_at_the_left_end_of_the_bottom_side():
    fingers = [Finger("M1", 1000, 500, "X", "VSS", "Y"), Finger("M2", 500, 500, "Y", "VSS", "OUT")]
    built = build_rows("pumrect_test_bottom", tech.device_kind("nmos"), [Row(with_dummies(fingers, 1, "VSS"))], ["X", "Y", "OUT", "VSS"], "VSS",
                       pin_align="left", pin_side="bottom")
    found = labels(built, tech.METAL3_LABEL)
    ring = built.cell.bbox_per_layer(built.cell.layout().layer(*tech.ACTIV))
    assert {point.y for point in found.values()} == {ring.bottom + tech.RULES.ring_activ // 2}
    assert found["X"].x == min(point.x for point in found.values())


def test_pins_in_a_given_order():
    built = mirror("nmos", 1.0, 10.0, (3, 3), diode=False, rows=2, facing=True, pins=["G", "D0", "D1", "B", "S"])
    found = labels(built, tech.METAL3_LABEL)
    assert sorted(found, key=lambda name: found[name].x) == ["G", "D0", "D1", "B", "S"]
    assert built.subckt.ports == ["D0", "D1", "G", "S", "B"]
    order = ["G", "B", "DB", "SB", "DA", "SA"]
    found = labels(diffpair("pmos", 4, 3.3, 2, fingers=2, pins=order), tech.METAL3_LABEL)
    assert sorted(found, key=lambda name: found[name].x) == order


def test_gate_contact_is_on_the_gate_via():
    row = Row([Finger("M1", 1000, 500, "X", "VSS", "Y"), Finger("M2", 500, 500, "Y", "VSS", "OUT")])
    built = build_rows("pumrect_test_contact", tech.device_kind("nmos"), [row], ["Y", "OUT", "VSS"], "VSS", pin_side="bottom")
    point = gate_contact(row, 0)
    cuts = db.Region(built.cell.shapes(built.cell.layout().layer(*tech.VIA1)))
    assert cuts.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1
    assert point.y < row.edge


def test_pair_with_longer_second_device():
    built = diffpair("pmos", 3, 3.7, 1.5, fingers=2, length_b=2)
    sizes = devices(built)
    assert sizes["MA1"][1] == {"w": "3u", "l": "1.5u", "ng": "1"}
    assert sizes["MB2"][1] == {"w": "3.7u", "l": "2u", "ng": "1"}
    assert sizes["MDUM1"][1]["l"] == "1.5u"
    assert built.cell.name == "pumrect_pair_pmos_gate_w3_3p7_l1p5_2_f2"
    places = centres(built)
    mean = {device: sum(p.x for name, p in places.items() if name.startswith(device)) / 2 for device in ("MA", "MB")}
    assert mean["MA"] == pytest.approx(mean["MB"], abs=0.01)


def test_pair_refuses_a_second_length_past_the_kit():
    with pytest.raises(tech.LayoutError, match="above"):
        diffpair("pmos", 3, 3, 1.5, fingers=2, length_b=10.005)

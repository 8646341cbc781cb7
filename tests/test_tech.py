"""Tests of pumrect.tech: kit layers, sizes, grid and PCell loading."""

from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from pumrect import tech

ROOT = Path(__file__).resolve().parents[1]


def kit_layers() -> dict[str, tuple[int, int]]:
    deck = tech.kit_root() / "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    found = re.findall(r"^(\w+) = (?:get_polygons|labels)\((\d+), (\d+)\)", deck.read_text(), re.M)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in found}


@pytest.mark.parametrize(
    "ours, theirs",
    [
        (tech.ACTIV, "activ_drw"),
        (tech.GATPOLY, "gatpoly_drw"),
        (tech.CONT, "cont_drw"),
        (tech.METAL1, "metal1_drw"),
        (tech.METAL1_PIN, "metal1_pin"),
        (tech.METAL1_LABEL, "metal1_text"),
        (tech.METAL2, "metal2_drw"),
        (tech.METAL3, "metal3_drw"),
        (tech.METAL3_PIN, "metal3_pin"),
        (tech.METAL3_LABEL, "metal3_text"),
        (tech.METAL4, "metal4_drw"),
        (tech.METAL4_PIN, "metal4_pin"),
        (tech.METAL4_LABEL, "metal4_text"),
        (tech.VIA1, "via1_drw"),
        (tech.VIA2, "via2_drw"),
        (tech.VIA3, "via3_drw"),
        (tech.VIA4, "via4_drw"),
        (tech.METAL5, "metal5_drw"),
        (tech.METAL5_PIN, "metal5_pin"),
        (tech.METAL5_LABEL, "metal5_text"),
        (tech.MIM, "mim_drw"),
        (tech.VMIM, "vmim_drw"),
        (tech.TOPVIA1, "topvia1_drw"),
        (tech.TOPMETAL1, "topmetal1_drw"),
        (tech.PSD, "psd_drw"),
        (tech.NWELL, "nwell_drw"),
        (tech.THICKGATEOX, "thickgateox_drw"),
    ],
)
def test_layers_match_the_kit(ours, theirs):
    assert kit_layers()[theirs] == ours


def test_device_kinds_from_the_kit():
    nmos, pmos = tech.device_kind("nmos"), tech.device_kind("pmos")
    assert (nmos.model, nmos.pcell, nmos.min_width, nmos.min_length) == ("sg13_hv_nmos", "nmosHV", 300, 450)
    assert (pmos.model, pmos.pcell, pmos.min_width, pmos.min_length) == ("sg13_hv_pmos", "pmosHV", 300, 400)
    assert (nmos.max_width, nmos.max_length, pmos.max_width, pmos.max_length) == (10000, 10000, 10000, 10000)


def test_capacitor_kind_from_the_kit():
    cmim = tech.capacitor_kind()
    assert (cmim.model, cmim.pcell, cmim.min_width, cmim.min_length) == ("cap_cmim", "cmim", 1140, 1140)
    assert (cmim.max_width, cmim.max_length) == (1000000, 1000000)
    assert tech.check_range(cmim, 1.14, 1.8) == (1140, 1800)
    with pytest.raises(tech.LayoutError, match="below the cmim minimum"):
        tech.check_range(cmim, 1.135, 1.8)
    with pytest.raises(tech.LayoutError, match="unknown capacitor kind"):
        tech.capacitor_kind("rfcmim")
    with pytest.raises(tech.LayoutError, match="nokit"):
        tech.capacitor_kind(kit="nokit")


def test_sizes_and_grid():
    assert tech.to_nm("0.45u") == 450
    assert tech.to_nm(2) == 2000
    assert tech.to_nm("1m") == 1000000
    assert tech.um(450) == "0.45u"
    assert tech.um(20000) == "20u"
    assert tech.on_grid(0.455, "length") == 455
    assert tech.tag(2500) == "2p5"


@pytest.mark.parametrize(
    "arguments, message",
    [
        (("nmos", 0.25, 1.0), "below the nmosHV minimum"),
        (("pmos", 1.0, 0.35), "below the pmosHV minimum"),
        (("nmos", 1.0, 0.4), "below the nmosHV minimum"),
        (("nmos", 10.005, 1.0), "above the nmosHV maximum"),
        (("nmos", 1.0, 10.005), "above the nmosHV maximum"),
        (("pmos", 1.0, 10.005), "above the pmosHV maximum"),
        (("nmos", 1.002, 1.0), "off the 5 nm grid"),
        (("pmos", 1.0, 0.4525), "off the 5 nm grid"),
        (("nmos", 1.0, 1.0, 0), "finger count"),
        (("nmos", "1", 1.0), "is no length"),
    ],
)
def test_bad_devices_are_refused(arguments, message):
    kind, *sizes = arguments
    with pytest.raises(tech.LayoutError, match=message):
        tech.check_size(tech.device_kind(kind), *sizes)


@pytest.mark.parametrize("kind, width, length", [("nmos", 0.3, 0.45), ("pmos", 0.3, 0.4), ("nmos", 10.0, 10.0), ("pmos", 10.0, 10.0)])
def test_sizes_at_the_limits_are_taken(kind, width, length):
    tech.check_size(tech.device_kind(kind), width, length)


def test_unknown_device_kind_is_refused():
    with pytest.raises(tech.LayoutError, match="unknown device kind"):
        tech.device_kind("lvnmos")


def test_error_is_a_value_error():
    assert issubclass(tech.LayoutError, ValueError)


def test_unknown_kit_is_refused():
    with pytest.raises(tech.LayoutError, match="nokit"):
        tech.new_layout("nokit")
    with pytest.raises(tech.LayoutError, match="nokit"):
        tech.device_kind("nmos", kit="nokit")


def test_pcells_load_without_a_gui():
    layout = tech.new_layout()
    assert layout.technology_name == "sg13g2"
    assert layout.dbu == pytest.approx(0.001)
    cell = tech.pcell(layout, "nmosHV", w="2u", l="0.45u", ng="1")
    activ = layout.layer(*tech.ACTIV)
    assert cell.bbox_per_layer(activ).height() == 2000
    assert tech.pcell_library() is tech.pcell_library()


def test_missing_kit_root_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(tech.LayoutError, match="PDK_ROOT"):
        tech.kit_root()


def test_pcells_load_beside_another_build(tmp_path):
    # Another build's file at the loader's fixed name in the shared temporary folder, here a folder so that
    # writing over it fails, must not stop our load, and ours must leave nothing there.
    blocked = tmp_path / "bondpad_code_pre.py"
    blocked.mkdir()
    code = "from pumrect import tech; tech.pcell_library(); print(tech.PCELL_LIBRARY)"
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, timeout=300,
                            env={**os.environ, "TMPDIR": str(tmp_path)}, cwd=ROOT)
    assert result.returncode == 0, result.stderr[-2000:]
    assert result.stdout.split()[-1] == "SG13_dev"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]

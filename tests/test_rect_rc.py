"""The wire-resistance rect script: its dip measure against a hand calculation, and its failures."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from spice import OSDI, ROOT, header, parse_figures

SCRIPT = ROOT / "benches/rect_rc.py"
NETLIST = ROOT / "tests/cases/rc_rectifier.spice"

specification = importlib.util.spec_from_file_location("rect_rc", SCRIPT)
assert specification and specification.loader
rect_rc = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rect_rc)


def command(workdir: Path, netlist: Path) -> subprocess.CompletedProcess[str]:
    # as signoff runs a command bench, from the project's root with the run's files in its folder
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "".join(f"osdi '{OSDI}/{name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    (workdir / "header.spice").write_text(header("tt", 3.3, []) + ".param vin=2.5\n")
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(workdir / "header.spice"),
                       SIGNOFF_DIR=str(workdir), SIGNOFF_VIN="2.5")
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=600)


def edited(tmp_path: Path, old: str, new: str) -> Path:
    text = NETLIST.read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new))
    return path


def test_dip_of_a_hand_made_waveform() -> None:
    # The gate falls from 2.2 V to 0 between 10 and 20 ns, rises again between 500 and 600 ns, and falls
    # at 800 ns with no sample between the rails. The piece sags by 30 mV at 15 ns, by 60 mV at 540 ns,
    # by 40 mV 15 ns after the rise ends and by 50 mV 15 ns after the last fall, which the margin takes
    # in, but by 200 mV at 300 ns, where the gate is still.
    times = [0, 10e-9, 15e-9, 20e-9, 300e-9, 500e-9, 540e-9, 600e-9, 615e-9, 700e-9, 800e-9, 801e-9, 816e-9, 900e-9]
    pin = [2.2] * len(times)
    gate = [2.2, 2.2, 1.1, 0.0, 0.0, 0.0, 1.0, 2.2, 2.2, 2.2, 2.2, 0.0, 0.0, 0.0]
    piece = [2.2, 2.2, 2.17, 2.2, 2.0, 2.2, 2.14, 2.2, 2.16, 2.2, 2.2, 2.2, 2.15, 2.2]
    windows = rect_rc.edges(times, pin, gate, 0.0)
    margin = rect_rc.MARGIN
    assert windows == [pytest.approx((10e-9 - margin, 20e-9 + margin)),
                       pytest.approx((500e-9 - margin, 600e-9 + margin)),
                       pytest.approx((800e-9 - margin, 801e-9 + margin))]
    assert rect_rc.dip(times, pin, piece, windows) == pytest.approx(0.06)
    assert rect_rc.dip(times, pin, piece, windows[:1]) == pytest.approx(0.03)
    assert rect_rc.dip(times, pin, piece, windows[2:]) == pytest.approx(0.05)
    narrow = [(begin + margin, end - margin) for begin, end in windows]
    assert rect_rc.dip(times, pin, piece, narrow) == pytest.approx(0.06)
    assert rect_rc.edges(times, pin, gate, 850e-9) == []


def test_pieces_found_in_either_order_of_the_diffusions() -> None:
    devices = rect_rc.read_netlist(NETLIST)
    assert rect_rc.supply_pieces(devices, rect_rc.COMPARATOR_REFERENCE, rect_rc.COMPARATOR_REFERENCE) == [
        "vout__label0xt1", "vout__label0xt2"]
    assert rect_rc.supply_pieces(devices, rect_rc.DRIVER_INPUT, rect_rc.SWITCH_GATE) == ["vout__label0xt3"]


def test_dips_of_a_test_netlist_by_hand(tmp_path: Path) -> None:
    # 0.5 mA through 200 ohm at the worse reference piece and through 300 ohm at the driver's, with
    # larger drops away from the edges of the last period left out
    result = command(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr
    found = parse_figures(result.stdout)
    assert found["dip_mv"] == [pytest.approx(100, abs=1)]
    assert found["driver_dip_mv"] == [pytest.approx(150, abs=1)]
    assert found["closings"] == [1]
    assert 80 < found["vce_pct"][0] < 95


def test_missing_netlist_fails(tmp_path: Path) -> None:
    result = command(tmp_path, tmp_path / "none.spice")
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}


@pytest.mark.parametrize("edits", [
    # no reference device on net G
    [("X37 ", "* X37 "), ("X59 ", "* X59 ")],
    # the driver fed from NVC
    [("VOUT__label0xt3 VOUT sg13", "NVC VOUT sg13"), ("X128 VOUT__label0xt3", "X128 NVC")],
])
def test_netlist_without_the_piece_fails(tmp_path: Path, edits: list[tuple[str, str]]) -> None:
    text = NETLIST.read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    result = command(tmp_path, netlist)
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}


def test_netlist_without_wire_resistance_fails(tmp_path: Path) -> None:
    # the reference device X59 on VOUT itself, as in a netlist extracted with capacitance only
    result = command(tmp_path, edited(tmp_path, "X59 VOUT__label0xt2 ", "X59 VOUT "))
    assert result.returncode != 0
    assert "no wire resistance" in result.stderr
    assert parse_figures(result.stdout) == {}


@pytest.mark.parametrize("old, new", [
    ("xdiode_xcontroller_xcomparator_g__a_1t1 VOUT sg13_hv_pmos", "VOUT sg13_hv_pmos"),
    ("Rw2 VOUT VOUT__label0xt2 200", "Rw2 VOUT VOUT__label0xt2 two"),
    ("Rg xdiode", "Qg xdiode"),
])
def test_garbled_line_fails(tmp_path: Path, old: str, new: str) -> None:
    result = command(tmp_path, edited(tmp_path, old, new))
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}


def test_stopped_transient_prints_no_figure(tmp_path: Path) -> None:
    # a current into VOUT that overflows from 200 us on
    netlist = edited(tmp_path, "Cw3 VOUT__label0xt3 VSS 1p", "Cw3 VOUT__label0xt3 VSS 1p\nXstop VOUT VSS test_stop")
    netlist.write_text(netlist.read_text() + (
        ".subckt test_stop VOUT VSS\nBstop VOUT VSS I = time > 200u ? exp(1e4 * v(VOUT)) : 0\n.ends\n"))
    result = command(tmp_path, netlist)
    assert result.returncode != 0
    assert parse_figures(result.stdout) == {}
    assert "rect: transient stopped" in (tmp_path / "run.log").read_text()

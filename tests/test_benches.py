"""Signs of the offset, ramp and hysteresis benches, and their failure on a deck that never trips."""

from pathlib import Path

import pytest

from spice import ROOT, SimulationError, run

OFFSET = (ROOT / "benches/offset.sp").read_text()
RAMP = (ROOT / "benches/ramp.sp").read_text()
HYSTERESIS = (ROOT / "benches/hysteresis.sp").read_text()
COMPARATOR = ROOT / "cells/pumrect_comparator.spice"
DUT = "Xdut nvc vout vb ibias out 0 pumrect_comparator"


def figure(body: str, workdir: Path, name: str, vdd: float = 2.2) -> float:
    figures = run(body, workdir, vdd=vdd, cells=[COMPARATOR])
    if name not in figures:
        raise SimulationError(f"{name} not printed")
    return figures[name]


def forced(body: str) -> str:
    # A +5 mV source between the swept node and the comparator's NVC pin, so the
    # comparator sees NVC 5 mV higher than the bench's own node.
    assert DUT in body
    return body.replace(DUT, "Vforce nvcd nvc dc 5m\n" + DUT.replace(" nvc ", " nvcd ", 1))


def with_slope(body: str, slope: float) -> str:
    # signoff sets the slope as a parameter; here it follows the title line
    return body.replace("\n", f"\n.param slope={slope}\n", 1)


def test_forced_offset_moves_trip_down(tmp_path: Path) -> None:
    # the comparator trips 5 mV lower on the falling sweep
    plain = figure(OFFSET, tmp_path / "plain", "offset_mv")
    shifted = figure(forced(OFFSET), tmp_path / "forced", "offset_mv")
    assert shifted == pytest.approx(plain - 5.0, abs=0.5)


def test_designed_offset_is_early(tmp_path: Path) -> None:
    # the turn-off trip sits a few millivolts above VOUT at tt
    assert 3.0 < figure(OFFSET, tmp_path, "offset_mv") < 8.0


def test_offset_without_trip_fails(tmp_path: Path) -> None:
    # a sweep that never leaves the on state prints no offset and must fail
    stuck = OFFSET.replace("{vdd - 0.08})", "{vdd + 0.07})")
    assert stuck != OFFSET
    with pytest.raises(SimulationError):
        figure(stuck, tmp_path, "offset_mv")


@pytest.mark.parametrize("slope", [2.7, 5.2])
def test_forced_offset_delays_ramp(tmp_path: Path, slope: float) -> None:
    # the comparator opens 5 mV / slope later; negative means early
    plain = figure(with_slope(RAMP, slope), tmp_path / "plain", "ramp_ns", vdd=3.3)
    shifted = figure(with_slope(forced(RAMP), slope), tmp_path / "forced", "ramp_ns", vdd=3.3)
    assert shifted - plain == pytest.approx(5.0 / slope * 1e3, rel=0.15)
    assert plain < 400


def test_ramp_without_trip_fails(tmp_path: Path) -> None:
    stuck = RAMP.replace("{vdd - 0.04})", "{vdd + 0.03})")
    assert stuck != RAMP
    with pytest.raises(SimulationError):
        figure(with_slope(stuck, 2.7), tmp_path, "ramp_ns", vdd=3.3)


def test_forced_offset_moves_turn_on_down(tmp_path: Path) -> None:
    plain = figure(HYSTERESIS, tmp_path / "plain", "turn_on_mv")
    shifted = figure(forced(HYSTERESIS), tmp_path / "forced", "turn_on_mv")
    assert shifted == pytest.approx(plain - 5.0, abs=0.5)
    assert plain > 60


def test_turn_on_without_trip_fails(tmp_path: Path) -> None:
    stuck = HYSTERESIS.replace("380u {vdd + 0.3})", "380u {vdd + 0.05})")
    assert stuck != HYSTERESIS
    with pytest.raises(SimulationError):
        figure(stuck, tmp_path, "turn_on_mv")

"""Signs of the offset and ramp benches, and their failure on a deck that never trips."""

from pathlib import Path

import pytest

from spice import ROOT, SimulationError, run

BENCH = (ROOT / "benches/offset.sp").read_text()
RAMP = (ROOT / "benches/ramp.sp").read_text()
HYSTERESIS = (ROOT / "benches/hysteresis.sp").read_text()
COMPARATOR = ROOT / "cells/pumrect_comparator.spice"
DUT = "Xdut nvc vout vb ibias out 0 pumrect_comparator"


def offset(body: str, workdir: Path, vdd: float = 2.2) -> float:
    figures = run(body, workdir, vdd=vdd, cells=[COMPARATOR])
    if "offset_mv" not in figures:
        raise SimulationError("offset_mv not printed")
    return figures["offset_mv"]


def test_forced_offset_moves_trip_down(tmp_path: Path) -> None:
    # A +5 mV source between the swept node and the comparator's NVC pin makes the
    # comparator see NVC 5 mV higher, so it trips 5 mV lower on the falling sweep.
    assert DUT in BENCH
    shifted = BENCH.replace(DUT, "Vforce nvcd nvc dc 5m\n" + DUT.replace(" nvc ", " nvcd ", 1))
    plain = offset(BENCH, tmp_path / "plain")
    forced = offset(shifted, tmp_path / "forced")
    assert forced == pytest.approx(plain - 5.0, abs=0.5)


def test_designed_offset_is_early(tmp_path: Path) -> None:
    # the turn-off trip sits a few millivolts above VOUT at tt
    assert 3.0 < offset(BENCH, tmp_path) < 8.0


def test_no_trip_fails(tmp_path: Path) -> None:
    # a sweep that never leaves the on state prints no offset and must fail
    stuck = BENCH.replace("{vdd - 0.08})", "{vdd + 0.07})")
    assert stuck != BENCH
    with pytest.raises(SimulationError):
        offset(stuck, tmp_path)


def ramp(body: str, workdir: Path, slope: float) -> float:
    # signoff sets the slope as a parameter; here it follows the title line
    figures = run(body.replace("\n", f"\n.param slope={slope}\n", 1), workdir, cells=[COMPARATOR])
    if "ramp_ns" not in figures:
        raise SimulationError("ramp_ns not printed")
    return figures["ramp_ns"]


@pytest.mark.parametrize("slope", [2.7, 5.2])
def test_forced_offset_delays_ramp(tmp_path: Path, slope: float) -> None:
    # The comparator sees NVC 5 mV higher, so it opens 5 mV / slope later; negative means early.
    assert DUT in RAMP
    shifted = RAMP.replace(DUT, "Vforce nvcd nvc dc 5m\n" + DUT.replace(" nvc ", " nvcd ", 1))
    plain = ramp(RAMP, tmp_path / "plain", slope)
    forced = ramp(shifted, tmp_path / "forced", slope)
    assert forced - plain == pytest.approx(5.0 / slope * 1e3, rel=0.15)
    assert plain < 400


def test_ramp_without_trip_fails(tmp_path: Path) -> None:
    stuck = RAMP.replace("{vdd - 0.04})", "{vdd + 0.03})")
    assert stuck != RAMP
    with pytest.raises(SimulationError):
        ramp(stuck, tmp_path, 2.7)


def turn_on(body: str, workdir: Path) -> float:
    figures = run(body, workdir, vdd=2.2, cells=[COMPARATOR])
    if "turn_on_mv" not in figures:
        raise SimulationError("turn_on_mv not printed")
    return figures["turn_on_mv"]


def test_forced_offset_moves_turn_on_down(tmp_path: Path) -> None:
    assert DUT in HYSTERESIS
    shifted = HYSTERESIS.replace(DUT, "Vforce nvcd nvc dc 5m\n" + DUT.replace(" nvc ", " nvcd ", 1))
    plain = turn_on(HYSTERESIS, tmp_path / "plain")
    forced = turn_on(shifted, tmp_path / "forced")
    assert forced == pytest.approx(plain - 5.0, abs=0.5)
    assert plain > 60


def test_turn_on_without_trip_fails(tmp_path: Path) -> None:
    stuck = HYSTERESIS.replace("380u {vdd + 0.3})", "380u {vdd + 0.05})")
    assert stuck != HYSTERESIS
    with pytest.raises(SimulationError):
        turn_on(stuck, tmp_path)

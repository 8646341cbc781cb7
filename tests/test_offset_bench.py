"""The offset bench's sign and its failure on a garbled deck."""

from pathlib import Path

import pytest

from spice import ROOT, SimulationError, run

BENCH = (ROOT / "benches/offset.sp").read_text()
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

"""Checks of the amplitude-step bench's figures on test-only rectifiers, and its failures."""

from pathlib import Path

import pytest

from spice import ROOT, SimulationError, parse_figures, run_all, simulate

STEP = (ROOT / "benches/step.sp").read_text()
RECT = (ROOT / "benches/rect.sp").read_text()
CASES = ROOT / "tests/cases"
BRIDGE = [CASES / "rect_ideal_bridge.spice"]
STOPS = [CASES / "rect_stops.spice"]
HAND_GATE = [CASES / "step_hand_gate.spice"]
FIGURES = ("vce_high_pct", "vce_low_pct", "vce_back_pct", "drift_high_mv", "drift_low_mv", "drift_back_mv",
           "recovery_us", "closings", "closings_least")

PERIOD = 50e-6
HIGH = 2.5
LOW = 0.8


def replaced(body: str, old: str, new: str) -> str:
    assert old in body
    return body.replace(old, new)


def step(workdir: Path, cells: list[Path], body: str = STEP) -> dict[str, float]:
    found = run_all(body, workdir, cells=cells)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SimulationError(f"{' '.join(missing)} not printed")
    assert all(len(found[name]) == 1 for name in FIGURES)
    return {name: found[name][0] for name in FIGURES}


def mean(rows: list[list[float]], begin: float, end: float) -> float:
    inside = [(row[0], row[1]) for row in rows if begin <= row[0] <= end]
    area = sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(inside, inside[1:]))
    return area / (inside[-1][0] - inside[0][0])


def test_lines_kept_in_step_with_rect() -> None:
    # the piezo's passives, the senses, the load, the solver options and the time step
    kept = ("Cpiezo", "Rpiezo", "Rgroundp", "Rgroundn", "Vinp", "Xdut", "Vinn", "Vload", "Rload", "Cload",
            ".option", "set", ".param")
    lines = [line for line in RECT.splitlines() if line.split()[:1] and line.split()[0] in kept]
    assert len(lines) == 15
    assert all(line in STEP.splitlines() for line in lines)
    assert "tran 50n $&stop 0 50n" in RECT
    assert "tran 50n $&stop 0 50n" in STEP


@pytest.fixture(scope="module")
def short_phases(tmp_path_factory: pytest.TempPathFactory) -> tuple[dict[str, float], list[list[float]]]:
    # Phases of 3, 3 and 5 periods and a 100 nF load, so that VOUT is still moving at the end of each
    # and every drift is large. The bench's own VOUT is written out and averaged here.
    workdir = tmp_path_factory.mktemp("short")
    body = replaced(STEP, "Cload load 0 10n", "Cload load 0 100n")
    for old, new in (("down = 312.5u", "down = 162.5u"), ("up = 1412.5u", "up = 312.5u"),
                     ("stop = 1812.5u", "stop = 562.5u")):
        body = replaced(body, old, new)
    body = replaced(body, 'echo "recovery_us = $&recovery"',
                    'echo "recovery_us = $&recovery"\nwrdata step.txt v(vout)')
    found = step(workdir, BRIDGE, body)
    rows = [[float(value) for value in line.split()] for line in (workdir / "step.txt").read_text().splitlines()]
    return found, rows


@pytest.mark.parametrize("name, end, peak", [
    ("high", 162.5e-6, HIGH), ("low", 312.5e-6, LOW), ("back", 562.5e-6, HIGH)])
def test_phase_figures_from_the_written_vout(short_phases: tuple[dict[str, float], list[list[float]]],
                                             name: str, end: float, peak: float) -> None:
    found, rows = short_phases
    last = mean(rows, end - PERIOD, end)
    before = mean(rows, end - 2 * PERIOD, end - PERIOD)
    assert found[f"vce_{name}_pct"] == pytest.approx(100 * last / peak, abs=0.02)
    assert abs(last - before) > 20e-3
    assert found[f"drift_{name}_mv"] == pytest.approx(abs(last - before) * 1e3, rel=0.01)


def test_recovery_from_the_written_vout(short_phases: tuple[dict[str, float], list[list[float]]]) -> None:
    found, rows = short_phases
    after = [row for row in rows if row[0] >= 312.5e-6]
    crossing = next(index for index, row in enumerate(after) if row[1] >= 0.8 * HIGH)
    (t0, v0), (t1, v1) = after[crossing - 1][:2], after[crossing][:2]
    reached = t0 + (0.8 * HIGH - v0) * (t1 - t0) / (v1 - v0)
    assert found["recovery_us"] == pytest.approx((reached - 312.5e-6) * 1e6, abs=0.05)
    assert 5 < found["recovery_us"] < 100


def test_vce_of_each_phase_against_rect(tmp_path: Path) -> None:
    # An ideal bridge settles within the phases, so each phase's VCE is the rect bench's at its peak.
    # The diodes' drop makes the two peaks differ by about 1 %.
    found = step(tmp_path / "step", BRIDGE)
    for name, peak in (("high", HIGH), ("low", LOW), ("back", HIGH)):
        rect = run_all(RECT.replace("\n", f"\n.param vin={peak}\n", 1), tmp_path / name, cells=BRIDGE,
                       may_fail=("reached",))
        assert found[f"vce_{name}_pct"] == pytest.approx(rect["vce_pct"][0], abs=0.1)
    assert found["vce_high_pct"] - found["vce_low_pct"] > 0.5
    assert found["closings"] == found["closings_least"] == 0


def test_closings_counted_on_falls_in_each_half_period(tmp_path: Path) -> None:
    # the hand-made gate falls twice in the first half of the last period and rises once in the second
    found = step(tmp_path, HAND_GATE)
    assert found["closings"] == 2
    assert found["closings_least"] == 0


def test_no_return_fails(tmp_path: Path) -> None:
    # A 2 kohm load holds the ideal bridge at 76 % of the peak, so VOUT never reaches 80 % again.
    heavy = replaced(STEP, ".param rload = 20k", ".param rload = 2k")
    with pytest.raises(SimulationError):
        step(tmp_path, BRIDGE, heavy)


def test_stopped_transient_prints_no_figure(tmp_path: Path) -> None:
    result = simulate(STEP, tmp_path, cells=STOPS)
    assert "step: transient stopped at 0.0002" in result.stdout
    assert parse_figures(result.stdout) == {}
    with pytest.raises(SimulationError):
        step(tmp_path / "judged", STOPS)


def test_missing_rectifier_fails(tmp_path: Path) -> None:
    with pytest.raises(SimulationError):
        step(tmp_path, [])

"""Hand checks of the rect bench's figures on test-only rectifiers, and its failures."""

from pathlib import Path

import math

import pytest

from spice import ROOT, SimulationError, parse_figures, run_all, simulate

RECT = (ROOT / "benches/rect.sp").read_text()
CASES = ROOT / "tests/cases"
BRIDGE = [CASES / "rect_ideal_bridge.spice"]
STOPS = [CASES / "rect_stops.spice"]
FORCED = [ROOT / f"cells/{name}.spice" for name in (
    "pumrect_switch_nmos_w10_l0p45_f10", "pumrect_switch_pmos_w10_l0p45_f30_r3", "pumrect_nvc")]
FORCED.append(CASES / "rect_forced_offset.spice")
FIGURES = ("vce_pct", "pce_pct", "reverse_pct", "drift_mv", "startup_us", "closings", "transitions")

# the measures that the rect bench may fail, as in its may_fail list of the sign-off configuration
MAY_FAIL = ("reached",)

# Norton source and load of the bench
FREQ = 20e3
CP = 10e-9
LOAD = 20e3
PERIOD = 1 / FREQ
STOP = 1.5125e-3


def with_params(body: str, **params: float) -> str:
    # signoff sets vin and the row's parameters; here they follow the title line
    lines = "".join(f".param {name}={value}\n" for name, value in params.items())
    return body.replace("\n", "\n" + lines, 1)


def replaced(body: str, old: str, new: str) -> str:
    assert old in body
    return body.replace(old, new)


def rect(workdir: Path, cells: list[Path], body: str = RECT, **params: float) -> dict[str, float]:
    found = run_all(with_params(body, vin=2.5, **params), workdir, cells=cells, may_fail=MAY_FAIL)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SimulationError(f"{' '.join(missing)} not printed")
    assert all(len(found[name]) == 1 for name in FIGURES)
    return {name: found[name][0] for name in FIGURES}


def integral(samples: list[tuple[float, float]]) -> float:
    return sum((t1 - t0) * (y0 + y1) / 2 for (t0, y0), (t1, y1) in zip(samples, samples[1:]))


def test_vce_of_an_ideal_bridge(tmp_path: Path) -> None:
    # Each half-period the source moves 2 Cp vin of charge, of which 2 Cp VOUT turns the piezo
    # capacitance round, so VOUT / vin = 4 f Cp R / (1 + 4 f Cp R), 94.1 % here. The formula holds for
    # a flat VOUT, so the load capacitor is made 100 nF, which leaves 1.25 % of ripple and lowers the
    # mean by about half of that. The two diodes in the path drop about 7 mV each at a few mA.
    big = replaced(RECT, "Cload load 0 10n", "Cload load 0 100n")
    found = rect(tmp_path, BRIDGE, big)
    ideal = 4 * FREQ * CP * LOAD / (1 + 4 * FREQ * CP * LOAD)
    ripple = PERIOD / 2 / (LOAD * 100e-9)
    expected = 100 * ideal * (1 - 2 * 0.0072 / 2.5) * (1 - ripple / 2)
    assert found["vce_pct"] == pytest.approx(expected, abs=0.5)
    assert found["reverse_pct"] < 0.05
    assert found["closings"] == 0
    assert found["drift_mv"] < 2


def test_pce_from_powers_integrated_apart(tmp_path: Path) -> None:
    # The bench's own data over its last period, written out and integrated here
    probe = replaced(RECT, 'echo "transitions = $&transitions"', (
        'echo "transitions = $&transitions"\n'
        "wrdata rect.txt v(vout) v(inp) v(inn) i(vinp)"))
    found = rect(tmp_path, BRIDGE, probe)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "rect.txt").read_text().splitlines()]
    last = [row for row in rows if row[0] >= STOP - PERIOD]
    load = integral([(row[0], row[1] ** 2 / LOAD) for row in last])
    source = integral([(row[0], (row[3] - row[5]) * row[7]) for row in last])
    assert 0 < load < source
    assert found["pce_pct"] == pytest.approx(100 * load / source, abs=0.1)


@pytest.fixture(scope="module")
def forced_runs(tmp_path_factory: pytest.TempPathFactory) -> dict[float, dict[str, float]]:
    workdir = tmp_path_factory.mktemp("forced")
    return {offset: rect(workdir / f"offset_{offset}", FORCED, turn_off=offset * 1e-3, turn_on=0.1)
            for offset in (4.0, -4.0)}


def test_early_offset_gives_less_reverse_charge(forced_runs: dict[float, dict[str, float]]) -> None:
    early, late = forced_runs[4.0], forced_runs[-4.0]
    assert early["reverse_pct"] < 0.5 * late["reverse_pct"]
    assert early["closings"] == late["closings"] == 1


def test_late_reverse_charge_by_hand(forced_runs: dict[float, dict[str, float]]) -> None:
    # After the current zero the switch current falls at Ip w CL / (Cp + CL) with CL = Cp, and the
    # switch opens once it has reached 4 mV / 15 ohm, so each event returns I^2 / (2 slope). Forward
    # charge in a half-period is the load current over that time.
    late = forced_runs[-4.0]
    slope = 2 * math.pi * FREQ * CP * 2.5 * 2 * math.pi * FREQ / 2
    reverse = (4e-3 / 15) ** 2 / (2 * slope)
    forward = late["vce_pct"] / 100 * 2.5 / LOAD * PERIOD / 2
    assert late["reverse_pct"] == pytest.approx(100 * reverse / forward, rel=0.3)


def test_closings_count_chatter(tmp_path: Path) -> None:
    # The last forward current lifts NVC by about 20 mV once the switch has opened 4 mV early, so a
    # turn-on threshold of 25 mV lets it close a second time in some half-periods.
    found = rect(tmp_path, FORCED, turn_off=4e-3, turn_on=25e-3)
    assert found["closings"] > 1


def test_startup_that_never_reaches_80_percent_prints_no_startup(tmp_path: Path) -> None:
    # A 2 kohm load holds the ideal bridge's peak at 76 % of vin. With no startup_us the startup row
    # has no figure and fails, while the other figures still stand for a low-input row.
    heavy = replaced(RECT, ".param rload = 20k", ".param rload = 2k")
    found = run_all(with_params(heavy, vin=2.5), tmp_path, cells=BRIDGE, may_fail=MAY_FAIL)
    assert "startup_us" not in found
    assert 40 < found["vce_pct"][0] < 76
    assert all(len(found[name]) == 1 for name in FIGURES if name != "startup_us")
    with pytest.raises(SimulationError):
        run_all(with_params(heavy, vin=2.5), tmp_path / "strict", cells=BRIDGE)


def test_startup_printed_once_the_target_is_reached(tmp_path: Path) -> None:
    # the same run's peak is 1.90 V, 0.76 of the 2.5 V source peak
    heavy = replaced(RECT, ".param rload = 20k", ".param rload = 2k")
    for fraction, printed in ((0.74, True), (0.78, False)):
        body = replaced(heavy, "let target = 0.8 * vin", f"let target = {fraction} * vin")
        found = run_all(with_params(body, vin=2.5), tmp_path / str(fraction), cells=BRIDGE, may_fail=MAY_FAIL)
        assert ("startup_us" in found) == printed
        assert "vce_pct" in found


def test_stopped_transient_prints_no_figure(tmp_path: Path) -> None:
    result = simulate(with_params(RECT, vin=2.5), tmp_path, cells=STOPS)
    assert "rect: transient stopped at 0.0002" in result.stdout
    assert parse_figures(result.stdout) == {}
    with pytest.raises(SimulationError):
        rect(tmp_path / "judged", STOPS)


def test_missing_rectifier_fails(tmp_path: Path) -> None:
    with pytest.raises(SimulationError):
        rect(tmp_path, [])

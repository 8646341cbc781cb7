"""The judging of kept reverse-charge cases, on run logs and limits written here."""

from pathlib import Path

import pytest

from pumrect import kept
from pumrect.kept import KeptError, draw_folder, run_folder
from pumrect.kept_reverse import Reverse, judge_case, main, read_limit, read_reverse

CASE = Reverse(20261225, 16, "tt", 2.5, "extracted", 3.57)
HEADER = "seed,sample,corner,vin,netlist,reverse_pct,found\n"
LIMITS = '[[spec]]\nname = "reverse"\nfigure = "rect.reverse_pct"\nmax = 2\n'


def write_log(out: Path, case: Reverse, text: str) -> None:
    folder = run_folder(out, case, case.sample_seed)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)


@pytest.mark.parametrize(("figure", "passed"), [("1.99", True), ("2", True), ("2.01", False), ("nan", False)])
def test_figure_against_the_limit(tmp_path: Path, figure: str, passed: bool) -> None:
    write_log(tmp_path, CASE, f"vce_pct = 89.5\nreverse_pct = {figure}\n")
    assert judge_case(tmp_path, CASE, 2.0) == (passed, f"reverse_pct = {float(figure):g} %")


@pytest.mark.parametrize(("text", "reason"), [
    ("reverse_pct = 0.5\nrect: transient stopped at 2.22206E-04 s, before 0.0015125 s\n", "stopped"),
    ("vce_pct = 89.5\ndrift_mv = 0.01\n", "no reverse_pct"),
    ("reverse_pct = 0.5.1\n", "garbled"),
])
def test_run_without_a_good_figure_fails(tmp_path: Path, text: str, reason: str) -> None:
    write_log(tmp_path, CASE, text)
    passed, line = judge_case(tmp_path, CASE, 2.0)
    assert not passed and reason in line


def test_missing_log_fails(tmp_path: Path) -> None:
    passed, line = judge_case(tmp_path, CASE, 2.0)
    assert not passed and "no run log" in line


def test_limit(tmp_path: Path) -> None:
    assert read_limit(Path(__file__).parents[1] / "signoff/rectifier.limits.toml") == 2
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS.replace('"reverse"', '"reverse_mismatch"'))
    with pytest.raises(KeptError, match="0 rows named reverse"):
        read_limit(path)
    path.write_text(LIMITS.replace("max", "min"))
    with pytest.raises(KeptError, match="no max"):
        read_limit(path)
    with pytest.raises(KeptError, match="no limits file"):
        read_limit(tmp_path / "absent.toml")


def test_kept_list(tmp_path: Path) -> None:
    cases = read_reverse(Path(__file__).parent / "cases/kept_reverse.csv")
    assert CASE in cases
    # the run folders of signoff sim name these sample seeds
    assert {case.sample_seed for case in cases} == {612250016, 320020008, 320020010}
    path = tmp_path / "kept.csv"
    path.write_text(HEADER + "32002,10,ss_cold,2.5,extracted,,fresh draw\n")
    assert read_reverse(path)[0].found_pct is None
    for row in ("32002,10,ss_cold,2.5,extracted,high,fresh draw", "32002,10,ss_cold,2.5,extracted,2.2",
                "32002,10,ss_cold,2.5,extracted,2.2,fresh, draw"):
        path.write_text(HEADER + row + "\n")
        with pytest.raises(KeptError, match="row 2 cannot be read"):
            read_reverse(path)
    with pytest.raises(KeptError, match="no list"):
        read_reverse(tmp_path / "absent.csv")


@pytest.mark.parametrize("order", [1, -1])
def test_draw_in_either_order(tmp_path: Path, monkeypatch: pytest.MonkeyPatch, capsys: pytest.CaptureFixture[str],
                              order: int) -> None:
    worse = Reverse(32002, 8, "ss_cold", 2.5, "extracted")
    better = Reverse(32002, 10, "ss_cold", 2.5, "extracted")
    out = tmp_path / "out"
    folder = draw_folder(out, worse)
    write_log(folder, worse, "reverse_pct = 2.01\n")
    write_log(folder, better, "reverse_pct = 1.99\n")
    rows = ["32002,8,ss_cold,2.5,extracted,2.64,draw\n", "32002,10,ss_cold,2.5,extracted,,draw\n"][::order]
    (tmp_path / "kept.csv").write_text(HEADER + "".join(rows))
    (tmp_path / "limits.toml").write_text(LIMITS)
    commands: list[list[str]] = []
    monkeypatch.setattr(kept, "run_draw", commands.append)
    arguments = [str(tmp_path / "kept.csv"), "--out", str(out), "--limits", str(tmp_path / "limits.toml")]

    assert main(arguments) == 1
    assert commands == [["signoff", "sim", "signoff/rectifier.toml", "rect", "--samples", "10", "--seed", "32002",
                         "--corner", "ss_cold", "--at", "vin=2.5", "-j", "2", "--out", str(folder)]]
    lines = capsys.readouterr().out.splitlines()
    assert any("sample 320020008: FAIL, reverse_pct = 2.01 %, limit 2 %" in line for line in lines)
    assert any("sample 320020010: pass, reverse_pct = 1.99 %, limit 2 %" in line for line in lines)

    write_log(folder, worse, "reverse_pct = 2\n")
    assert main(arguments) == 0

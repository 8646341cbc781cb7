"""Merging the parallel fingers of an extracted netlist."""

from __future__ import annotations

from pathlib import Path

import pytest

from pumrect import extracted
from pumrect.extracted import NetlistError, merge, value

import spice

CASES = Path(__file__).parent / "cases"
FINGERS = (CASES / "extracted_fingers.spice").read_text()


def devices(text: str) -> dict[str, dict[str, str]]:
    found = {}
    for line in text.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and "sg13_hv_nmos" in tokens:
            found[tokens[0]] = dict(zip(("d", "g", "s", "b"), tokens[1:5])) | dict(
                token.partition("=")[::2] for token in tokens[6:])
    return found


def test_parallel_fingers_become_one_transistor() -> None:
    text, before, after = merge(FINGERS)
    assert (before, after) == (6, 3)
    found = devices(text)
    assert sorted(found) == ["X0", "X3", "X5"]
    first = found["X0"]
    assert (first["d"], first["s"], first["ng"]) == ("D", "S", "4")
    assert value(first["w"], "w") == pytest.approx(20e-6)
    # X1 lies the other way round, so its source area counts on the drain side
    assert value(first["ad"], "ad") == pytest.approx((1 + 4 + 1 + 1) * 1e-12)
    assert value(first["as"], "as") == pytest.approx((2 + 3 + 2 + 2) * 1e-12)
    assert value(first["pd"], "pd") == pytest.approx((5 + 8 + 5 + 5) * 1e-6)
    assert value(first["ps"], "ps") == pytest.approx((6 + 7 + 6 + 6) * 1e-6)
    assert first["l"] == "0.45u" and first["pre_layout"] == "0"


def test_a_finger_of_the_other_orientation_first() -> None:
    swapped = FINGERS.replace("X0 D G S B", "X0 S G D B")
    found = devices(merge(swapped)[0])["X0"]
    assert (found["d"], found["s"]) == ("S", "D")
    assert value(found["ad"], "ad") == pytest.approx((2 + 3 + 2 + 2) * 1e-12)


def test_other_lines_stay_in_order() -> None:
    text = merge(FINGERS)[0]
    kept = [line.split()[0] for line in text.splitlines() if line and not line.startswith(("*", "X0", "X3", "X5"))]
    assert kept == [".subckt", "Cw0", "X6", "Cw1", ".ends"]


@pytest.mark.parametrize("old, new", [("l=0.45u", "l=0.5u"), ("D B sg13_hv_nmos", "D D sg13_hv_nmos")])
def test_fingers_that_differ_stay_apart(old: str, new: str) -> None:
    text = FINGERS.replace("X1 S G D B sg13_hv_nmos ad=3p pd=7u as=4p ps=8u w=5u l=0.45u",
                           "X1 S G D B sg13_hv_nmos ad=3p pd=7u as=4p ps=8u w=5u l=0.45u".replace(old, new))
    assert merge(text)[2] == 4


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("X2 D G S B sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u", "X2 D G S B sg13_hv_nmos ad=1p pd=5u as=2p ps=6u", "no w"),
        ("w=5u l=0.45u pre_layout=0\nX3", "w=5x l=0.45u pre_layout=0\nX3", "no number"),
        ("X2 D G S B sg13_hv_nmos ad=1p", "X2 D G S B sg13_hv_nmos m=2 ad=1p", "multiplier"),
        ("X2 D G S B sg13_hv_nmos", "X2 D G S sg13_hv_nmos", "needs drain"),
        ("X2 D G S B sg13_hv_nmos ad=1p", "X2 D G S B sg13_hv_nmos ad= ad=1p", "garbled"),
    ],
)
def test_garbled_lines_are_refused(old: str, new: str, message: str) -> None:
    assert old in FINGERS
    with pytest.raises(NetlistError, match=message):
        merge(FINGERS.replace(old, new, 1))


def test_leading_continuation_is_refused() -> None:
    with pytest.raises(NetlistError, match="continuation"):
        merge("+ w=1u\n" + FINGERS)


def test_missing_or_empty_netlist_fails(tmp_path: Path) -> None:
    target = tmp_path / "out.spice"
    assert extracted.main([str(tmp_path / "none.spice"), str(target)]) == 1
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt empty A\nR1 A 0 1k\n.ends\n")
    assert extracted.main([str(empty), str(target)]) == 1
    assert not target.exists()


def test_merged_fingers_draw_the_same_current(tmp_path: Path) -> None:
    """Four 5 um fingers against the merged 20 um transistor, at a point in saturation and one in triode."""
    split = tmp_path / "split.spice"
    split.write_text(FINGERS.replace(".subckt fingers", ".subckt fingers_split"))
    target = tmp_path / "merged.spice"
    assert extracted.main([str(CASES / "extracted_fingers.spice"), str(target)]) == 0
    body = (
        "* fingers\n"
        "Xsplit d1 g 0 0 g2 fingers_split\n"
        "Xmerged d2 g 0 0 g2 fingers\n"
        "Vd1 d1 0 dc 1.5\nVd2 d2 0 dc 1.5\nVg g 0 dc 1.2\nVg2 g2 0 dc 0\n"
        ".control\nop\n"
        "let split = -i(vd1)\nlet merged = -i(vd2)\necho \"split = $&split\"\necho \"merged = $&merged\"\n"
        "alter vd1 dc 0.1\nalter vd2 dc 0.1\nop\n"
        "let split = -i(vd1)\nlet merged = -i(vd2)\necho \"split = $&split\"\necho \"merged = $&merged\"\n"
        ".endc\n.end\n"
    )
    figures = spice.run_all(body, tmp_path / "run", cells=[split, target])
    assert len(figures["split"]) == 2
    for split, merged in zip(figures["split"], figures["merged"]):
        assert split > 1e-6
        assert merged == pytest.approx(split, rel=1e-3)

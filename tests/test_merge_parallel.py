# ------------------------------------------------------------------------------
# test_merge_parallel.py  parallel units of an extracted netlist merged
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from pyramp.merge_parallel import NetlistError, join_continuations, main, merge

CASES = Path(__file__).parent / "cases"


def merged_cards():
    cards = join_continuations((CASES / "merge_units.spice").read_text().splitlines())
    return merge(cards)


def params_of(card):
    return dict(word.split("=", 1) for word in card.split() if "=" in word)


def test_counts():
    cards, before, after = merged_cards()
    assert (before, after) == (6, 3)


def test_units_drawn_either_way_round_join():
    cards, _, _ = merged_cards()
    leg = [c for c in cards if c.startswith("X0 ")]
    assert len(leg) == 1
    words = leg[0].split()
    assert words[1:5] == ["LEG0", "IBIAS", "VDDA", "VDDA"]
    p = params_of(leg[0])
    assert (p["m"], p["mult"]) == ("3", "3")
    # Means of the three units, with X1's source and drain exchanged
    assert float(p["ad"]) == pytest.approx((1.74 + 0.87 + 1.74) / 3)
    assert float(p["as"]) == pytest.approx(1.74)
    assert float(p["pd"]) == pytest.approx((12.58 + 6.29 + 12.58) / 3)
    assert float(p["ps"]) == pytest.approx(12.58)


def test_junction_totals_kept():
    cards, _, _ = merged_cards()
    dummy = params_of([c for c in cards if c.startswith("X3 ")][0])
    assert 2 * float(dummy["as"]) == pytest.approx(1647.03)
    assert 2 * float(dummy["ps"]) == pytest.approx(11924.34)


def test_other_size_stays_apart():
    cards, _, _ = merged_cards()
    single = [c for c in cards if c.startswith("X5 ")][0]
    assert "m=" not in single and "l=3" in single


def test_other_cards_copied():
    cards, _, _ = merged_cards()
    assert "X6 LEG0 VSSA sky130_fd_pr__cap_mim_m3_1 l=18 w=28" in cards
    assert "Cw0 LEG0 IBIAS 1.2e-15" in cards
    assert cards[-1] == ".ends"


def test_series_stack_kept():
    unit = "sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6"
    stack = [f"X0 FINE_1 IBIAS VDDA VDDA {unit}",
             f"X1 FINE_2 IBIAS FINE_1 VDDA {unit}",
             f"X2 FINE_2 IBIAS FINE_3 VDDA {unit}",
             f"X3 FINE IBIAS FINE_3 VDDA {unit}"]
    cards, before, after = merge(stack)
    assert (before, after) == (4, 4)
    assert not any("m=" in card for card in cards)


def test_parallel_pair_in_stack_merged():
    unit = "sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6"
    stack = [f"X0 FINE_1 IBIAS VDDA VDDA {unit}",
             f"X1 FINE IBIAS FINE_1 VDDA {unit}",
             f"X2 FINE_1 IBIAS FINE VDDA {unit}"]
    cards, before, after = merge(stack)
    assert (before, after) == (3, 2)
    assert params_of(cards[1])["m"] == "2"


def test_already_multiplied_refused():
    with pytest.raises(NetlistError):
        merge(["X0 A G B B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=1 l=1 m=2"])


def test_missing_size_refused():
    with pytest.raises(NetlistError):
        merge(["X0 A G B B sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 w=1 l=1"])


def test_no_mosfet_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt empty A B\nCw0 A B 1f\n.ends\n")
    assert main(["merge_parallel", str(source), str(tmp_path / "out.spice")]) == 1


def test_writes_header(tmp_path):
    out = tmp_path / "out.spice"
    assert main(["merge_parallel", str(CASES / "merge_units.spice"), str(out)]) == 0
    assert out.read_text().startswith("* Written by pyramp/merge_parallel.py from merge_units.spice: 6 MOSFETs merged into 3")

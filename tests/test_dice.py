import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim_dice as dice  # noqa: E402
from trim import Setting  # noqa: E402

CASES = ROOT / "tests/cases"


def test_table_by_die():
    table = dice.read_dice_table(CASES / "dice_codes.csv")
    assert table[("ff", 10002)] == Setting(730, 17)
    assert table[("tt", 10001)] == Setting(516, 14)
    assert len(table) == 3


def test_table_round_trip(tmp_path):
    table = {("ss", 10003): Setting(338, 15), ("ff", 10001): Setting(728, 18)}
    dice.write_dice_table(tmp_path / "codes.csv", table)
    assert dice.read_dice_table(tmp_path / "codes.csv") == table


@pytest.mark.parametrize("name, match", [("dice_repeated.csv", "repeated"), ("dice_garbled.csv", "cannot read"),
                                         ("trim_header.csv", "first line"), ("no_such_table.csv", "No such")])
def test_bad_table_fails(name, match):
    with pytest.raises(dice.DiceError, match=match):
        dice.read_dice_table(CASES / name)


def test_window_edges_are_inside():
    extremes = {("ff", 1, "ff_a"): {"code_5p2": 92, "code_5p6": 308},
                ("ff", 2, "ff_a"): {"code_5p2": 108, "code_5p6": 292}}
    assert dice.misses(extremes) == []


def test_misses_on_either_side_and_either_code():
    extremes = {("ff", 1, "ff_a"): {"code_5p2": 91, "code_5p6": 300},
                ("ff", 2, "ff_a"): {"code_5p2": 100, "code_5p6": 309},
                ("tt", 3, "tt_b"): {"code_5p2": 109, "code_5p6": 291}}
    assert dice.misses(extremes) == [("ff", 1, "ff_a", "code_5p2", 91), ("ff", 2, "ff_a", "code_5p6", 309),
                                     ("tt", 3, "tt_b", "code_5p2", 109), ("tt", 3, "tt_b", "code_5p6", 291)]


def test_solve_uses_the_trim_tools_solve():
    table = {("tt", 1): Setting(321, 16)}
    results = {("tt", 1, "tt_x"): {"code_5p2": 150, "code_5p6": 350}}
    report, failed = {}, []
    solved = dice.solve_all(table, results, report, failed)
    assert not failed
    import trim
    assert solved[("tt", 1)] == trim.solve(Setting(321, 16), 150, 350)
    assert report[("tt", 1)] == [(Setting(321, 16), 150, 350)]


def test_die_without_codes_or_with_clipped_codes_is_listed():
    table = {("tt", 1): Setting(321, 16), ("tt", 2): Setting(321, 16)}
    results = {("tt", 2, "tt_x"): {"code_5p2": 0, "code_5p6": 350}}
    failed = []
    solved = dice.solve_all(table, results, {}, failed)
    assert solved == {}
    assert len(failed) == 2 and "die 1" in failed[0] and "clipped" in failed[1]

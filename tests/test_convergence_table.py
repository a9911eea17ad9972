import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import convergence_table  # noqa: E402

OUTPUT = """convergence tt cs=6p: t_start=1.57e-05, code_gear_1e4=500, code_gear_1e3=500, code_gear_1e5=501, code_edge_1e3=499
convergence ff cs=5.2p: code_gear_1e4=332, code_gear_1e3=332, code_gear_1e5=332, code_edge_1e3=332, timepoints=12000
Not a sign-off.
"""


def test_table_gives_each_code_and_the_spread():
    text = convergence_table.table(convergence_table.results(OUTPUT))
    assert "| tt | 6 pF | 500 | 500 | 501 | 499 | 2 |" in text
    assert "| ff | 5.2 pF | 332 | 332 | 332 | 332 | 0 |" in text


def test_missing_setting_fails():
    with pytest.raises(convergence_table.TableError):
        convergence_table.results(OUTPUT.replace("code_edge_1e3=499", "code_edge_1e3=499..500"))
    with pytest.raises(convergence_table.TableError):
        convergence_table.results("Not a sign-off.\n")

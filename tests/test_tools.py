import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def sim(*args, tmp_path):
    return subprocess.run([str(ROOT / "tools" / "sim"), "-o", str(tmp_path / "run"), *map(str, args)],
                          capture_output=True, text=True, cwd=ROOT)


def figure(text, name):
    found = re.findall(rf"^{name} *= *(\S+)", text, re.M)
    assert len(found) == 1, text
    return float(found[0])


@pytest.mark.parametrize("corner, supply", [("tt", 1.2), ("ss", 1.08), ("ff", 1.32)])
def test_sim_runs_at_the_corner_supply(tmp_path, corner, supply):
    done = sim("-c", corner, CASES / "divider.spice", tmp_path=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "v_mid") == pytest.approx(0.3 * supply, rel=1e-6)


def test_sim_override_moves_the_supply(tmp_path):
    done = sim("-c", "tt", "-p", "vdd=1.0", CASES / "divider.spice", tmp_path=tmp_path)
    assert done.returncode == 0, done.stderr
    assert figure(done.stdout, "v_mid") == pytest.approx(0.3, rel=1e-6)


def test_sim_missing_deck_fails(tmp_path):
    assert sim(CASES / "no_such_deck.spice", tmp_path=tmp_path).returncode != 0


def test_sim_garbled_deck_fails(tmp_path):
    assert sim(CASES / "garbled.spice", tmp_path=tmp_path).returncode != 0


def test_sim_unknown_corner_fails(tmp_path):
    assert sim("-c", "nokit", CASES / "divider.spice", tmp_path=tmp_path).returncode != 0

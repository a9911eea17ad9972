import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "cmp_drift.spice"


def run_planted(name, millivolts):
    """The drift bench on the nominal comparator at ff, with a source of `millivolts` in series
    with INP from the hot point on; its log, and whether the run gave figures."""
    work = ROOT / "build" / "test_cmp_drift" / name
    work.mkdir(parents=True, exist_ok=True)
    text = DECK.read_text()
    assert "rinp inp1 inp 1k" in text and "* fast and hot at low supply\n" in text
    text = text.replace("rinp inp1 inp 1k", "vplant inp2 inp1 0\nrinp inp2 inp 1k")
    text = text.replace("* fast and hot at low supply\n", f"* fast and hot at low supply\nalter vplant dc={millivolts}m\n")
    (work / "deck.spice").write_text(text)
    rel = work.relative_to(ROOT)
    (work / "config.toml").write_text(
        'include = "signoff/ditcap.limits.toml"\n'
        f'name = "cmp_drift_{name}"\n'
        '[library]\ncells = ["cmp"]\nschematic = "build/cells/{cell}.spice"\n'
        f'[[bench]]\nname = "cmp_drift"\ndeck = "{rel}/deck.spice"\n')
    done = subprocess.run(["signoff", "sim", str(rel / "config.toml"), "cmp_drift", "--corner", "ff", "--schematic",
                           "-j", "1", "--out", str(rel / "out")], cwd=ROOT, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr


def figure(log, name):
    found = re.search(rf"\b{name}=(\S+?)[,\s]", log)
    assert found, log
    return float(found[1])


@pytest.mark.parametrize("millivolts", [0.3, -0.3])
def test_planted_offset_reads_back_with_its_sign(millivolts):
    log = run_planted(f"plant_{'plus' if millivolts > 0 else 'minus'}", millivolts)
    # a source in series with INP moves the trip, read as INP - INN, by minus its value
    base = run_planted("plant_none", 0)
    assert figure(log, "dvos_mv") - figure(base, "dvos_mv") == pytest.approx(-millivolts, abs=0.01)


def test_trip_outside_the_sweep_gives_no_figure():
    log = run_planted("plant_far", 10)
    assert "dvos_mv=" not in log

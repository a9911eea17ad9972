"""tools/seq_current.py, and the measurements of the gate-level current decks on a stand-in for
the routed sequencer whose supply current is known (tests/cases/seq_gates_known.spice)."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
import seq_current  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
MODELS = PDK / "ihp-sg13g2/libs.tech/ngspice/models"
GATES = ".include $ROOT/build/flow/seq_gates.spice"
STATE = ".include $ROOT/build/flow/seq_awake.ic"

LOG = """Circuit: gate-level deck
i_pd                =  -3.387e-06 from=  3.68e-07 to=  8.85e-07
ivddd_pd_ua = 3.38736
ivddd_stopped_na = 1.18332e+03
pda_high = 1.000000e+00
sink_low = 1.000000e+00
"""


def test_figures_from_a_log():
    values = seq_current.read_figures(LOG, ["ivddd_pd_ua", "ivddd_stopped_na"], ["pda_high", "sink_low"])
    assert values == {"ivddd_pd_ua": pytest.approx(3.38736), "ivddd_stopped_na": pytest.approx(1183.32)}


def test_missing_repeated_or_garbled_figure_fails():
    with pytest.raises(seq_current.BenchError, match="not printed: ivddd_stopped_na"):
        seq_current.read_figures(LOG.replace("ivddd_stopped_na", "other"), ["ivddd_stopped_na"], [])
    with pytest.raises(seq_current.BenchError, match="printed twice"):
        seq_current.read_figures(LOG + "ivddd_pd_ua = 1.0\n", ["ivddd_pd_ua"], [])
    with pytest.raises(seq_current.BenchError, match="not a number"):
        seq_current.read_figures(LOG.replace("3.38736", "nan"), ["ivddd_pd_ua"], [])


def test_flag_not_set_fails():
    with pytest.raises(seq_current.BenchError, match="sink_low = 0"):
        seq_current.read_figures(LOG.replace("sink_low = 1.000000e+00", "sink_low = 0"), ["ivddd_pd_ua"],
                                 ["pda_high", "sink_low"])


def test_deck_needs_a_title_and_gets_the_header(tmp_path):
    deck = tmp_path / "deck.spice"
    deck.write_text("Title\n.include $ROOT/x.spice\n.include $PDK_ROOT/y.spice\n")
    text = seq_current.deck_text(deck, "/h/header.spice", "/r", "/p")
    assert text == "Title\n.include /h/header.spice\n.include /r/x.spice\n.include /p/y.spice\n"
    deck.write_text("* no title\n.end\n")
    with pytest.raises(seq_current.BenchError, match="no title line"):
        seq_current.deck_text(deck, "/h/header.spice", "/r", "/p")


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert seq_current.main([str(ROOT / "benches/seq_pd_current.spice"), "--figure", "ivddd_pd_ua"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def run_on_stand_in(tmp_path, deck, figures, flags, stand_in=CASES / "seq_gates_known.spice"):
    """The deck through the runner at tt, 1.2 V, with the stand-in in place of the routed gates."""
    assert MODELS.is_dir(), f"kit models missing: {MODELS}"
    header = tmp_path / "header.spice"
    header.write_text(f""".lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.lib {MODELS}/cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
.param vddd=1.2
.param vref=0.8
.param fclk=13560000.0
""")
    text = (ROOT / deck).read_text()
    assert GATES in text
    copy = tmp_path / "deck.spice"
    copy.write_text(text.replace(GATES, f".include {stand_in}").replace(STATE, "* no registers in the stand-in"))
    os.environ.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header))
    try:
        return seq_current.run(copy, figures, flags)
    finally:
        del os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"]


def test_power_down_deck_known_currents(tmp_path):
    values = run_on_stand_in(tmp_path, "benches/seq_pd_current.spice", ["ivddd_pd_ua", "ivddd_stopped_na"],
                             ["pda_high", "sink_low"])
    assert values["ivddd_pd_ua"] == pytest.approx(2.0, rel=0.01)
    assert values["ivddd_stopped_na"] == pytest.approx(50.0, rel=0.01)


def test_power_down_deck_sees_pda_low(tmp_path):
    stand_in = tmp_path / "pda_low.spice"
    stand_in.write_text((CASES / "seq_gates_known.spice").read_text().replace("rpda pda VDDD 1k", "rpda pda VSSD 1k"))
    with pytest.raises(seq_current.BenchError, match="pda_high = 0"):
        run_on_stand_in(tmp_path, "benches/seq_pd_current.spice", ["ivddd_pd_ua"], ["pda_high", "sink_low"],
                        stand_in)


def test_conversion_deck_known_charge(tmp_path):
    values = run_on_stand_in(tmp_path, "benches/seq_current.spice",
                             ["qclk_convert_pc", "ivddd_convert_ua", "convert_clocks", "code_read", "ready_start"],
                             [], CASES / "seq_gates_known_conversion.spice")
    # 3 uA for 118 periods of 73.75 ns: 0.2212 pC a clock, 3 uA at 13.56 MHz
    assert values["qclk_convert_pc"] == pytest.approx(3e-6 / 13.56e6 * 1e12, rel=0.01)
    assert values["ivddd_convert_ua"] == pytest.approx(3.0, rel=0.01)
    assert values["convert_clocks"] == 118
    assert values["code_read"] == 10
    assert values["ready_start"] == 1

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import trim  # noqa: E402
from trim import Setting, TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def converter(unit_fF, counts_per_pF_at_mid):
    """Codes of an ideal converter: array of unit cells, sink current set by GTRIM."""
    offset = trim.PEDESTAL - trim.LATENCY

    def code(setting, cs_pF):
        array = (trim.BASE_UNITS + setting.otrim) * unit_fF * 1e-3
        slope = counts_per_pF_at_mid / (1 + (setting.gtrim - trim.GTRIM_MID) * trim.GAIN_STEP)
        return round(slope * (cs_pF - array) - offset)

    return code


@pytest.mark.parametrize("unit_fF, slope", [(2.352, 500.0), (2.568, 488.0), (2.136, 515.0)])
def test_two_passes_land_on_the_targets(unit_fF, slope):
    code = converter(unit_fF, slope)
    setting = Setting(trim.OTRIM_CAL, trim.GTRIM_MID)
    for _ in range(2):
        setting = trim.solve(setting, code(setting, 5.2), code(setting, 5.6))
    assert abs(code(setting, 5.2) - 100) <= 1
    assert abs(code(setting, 5.6) - 300) <= 1


def test_known_answer():
    # 500 counts/pF at GTRIM 16 and a 2.352 fF unit: the zero sits 24 counts below 5.0 pF
    assert trim.PEDESTAL - trim.LATENCY == 24
    code = converter(2.352, 500.0)
    solved = trim.solve(Setting(321, 16), code(Setting(321, 16), 5.2), code(Setting(321, 16), 5.6))
    assert solved.gtrim == 16
    assert solved.otrim == round((5.0 - 24 / 500) / 2.352e-3) - trim.BASE_UNITS


def test_gain_trim_moves_the_right_way():
    # a steep converter needs more sink current, so a higher GTRIM
    steep = trim.solve(Setting(321, 16), 100, 310)
    shallow = trim.solve(Setting(321, 16), 100, 290)
    assert steep.gtrim > 16 > shallow.gtrim


def test_swapped_codes_fail():
    with pytest.raises(TrimError, match="not above"):
        trim.solve(Setting(321, 16), 330, 130)


@pytest.mark.parametrize("low, high", [(0, 200), (300, 1023)])
def test_clipped_codes_fail(low, high):
    with pytest.raises(TrimError, match="clipped|overflowed"):
        trim.solve(Setting(321, 16), low, high)


def test_solution_off_the_trim_range_fails():
    with pytest.raises(TrimError, match="outside"):
        trim.solve(Setting(321, 16), 20, 900)


def test_table_round_trip(tmp_path):
    table = {"tt": Setting(485, 16, 1003), "ss": Setting(350, 20, 997)}
    trim.write_table(tmp_path / "codes.csv", table)
    assert trim.read_table(tmp_path / "codes.csv") == table
    assert trim.lookup(tmp_path / "codes.csv", "ss") == Setting(350, 20, 997)


def test_missing_process_fails(tmp_path):
    trim.write_table(tmp_path / "codes.csv", {"tt": Setting(485, 16, 1000)})
    with pytest.raises(TrimError, match="no row"):
        trim.lookup(tmp_path / "codes.csv", "nokit")


@pytest.mark.parametrize("case", ["trim_garbled.csv", "trim_header.csv", "trim_range.csv", "trim_rref_range.csv",
                                  "trim_rref_missing.csv"])
def test_garbled_table_fails(case):
    with pytest.raises(TrimError):
        trim.read_table(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TrimError):
        trim.read_table(tmp_path / "none.csv")


def test_figures_read_once():
    assert trim.figures("code_5p2 = 1.000000e+02\ncode_5p6 = 3.010000e+02\n") == {"code_5p2": 100.0, "code_5p6": 301.0}
    with pytest.raises(TrimError):
        trim.figures("code = 1\ncode = 2\n")
    with pytest.raises(TrimError):
        trim.figures("code = nan!\n")


SUMMARY = ("trimcal ss: t_start=1.5701e-05, t_done=3.2378e-05..4.7126e-05, code_5p2=119, "
           "timepoints=12837, code_5p6=319\nNot a sign-off. Schematic of buf\n")


def test_summary_gives_the_codes():
    values = trim.summary(SUMMARY, "trimcal")
    assert [trim.whole(values, name, "ss") for name in ("code_5p2", "code_5p6")] == [119, 319]


def test_summary_refuses_a_code_printed_twice():
    values = trim.summary(SUMMARY.replace("code_5p2=119", "code_5p2=119..120"), "trimcal")
    with pytest.raises(TrimError):
        trim.whole(values, "code_5p2", "ss")


def test_summary_missing_line_fails():
    with pytest.raises(TrimError):
        trim.summary("Not a sign-off.\n", "trimcal")
    with pytest.raises(TrimError):
        trim.whole(trim.summary(SUMMARY.replace("code_5p6=319", "code_5p6=nan"), "trimcal"), "code_5p6", "ss")


def test_frozen_deck_reads_in_the_project_includes(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = trim.frozen_deck(CASES / "frozen_top.spice", Setting(400, 18), "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0] == "frozen deck case"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/cells.spice",
                          ".param otrim_frozen=400 gtrim_frozen=18 rref_frozen=0"]
    assert lines[4] == ".param process_typical=1"
    assert "r1 a 0 {otrim_frozen}" in lines
    assert f"* from {ROOT}" in lines
    assert ".include /kit/models.lib" in lines


def test_frozen_deck_says_whether_the_process_is_typical(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    for process, flag in (("ss", 0), ("tt", 1), ("ff", 0)):
        text = trim.frozen_deck(CASES / "frozen_top.spice", Setting(400, 18), "h", "n", process)
        assert text.splitlines()[4] == f".param process_typical={flag}"


def test_frozen_deck_without_title_or_include_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    (tmp_path / "untitled.spice").write_text(".param a=1\n")
    with pytest.raises(TrimError, match="title"):
        trim.frozen_deck(tmp_path / "untitled.spice", Setting(1, 1), "h", "n")
    (tmp_path / "broken.spice").write_text("title\n.include $ROOT/tests/cases/none.spice\n")
    with pytest.raises(TrimError):
        trim.frozen_deck(tmp_path / "broken.spice", Setting(1, 1), "h", "n")


@pytest.mark.parametrize("process", trim.PROCESSES)
def test_calibration_runs_at_the_trim_point(process):
    command = trim.calibration_command(process, trim.Setting(321, 16), "out")
    settings = [command[i + 1] for i, word in enumerate(command) if word == "--at"]
    assert command[command.index("--corner") + 1] == process
    assert {"vdd=1.2", "vddd=1.2", "temp=27", "otrim=321", "gtrim=16", "readings=0"} == set(settings)
    second = trim.calibration_command(process, trim.Setting(330, 15), "out", trim.READINGS)
    assert "readings=1" in [second[i + 1] for i, word in enumerate(second) if word == "--at"]


def test_table_without_rref_fails(tmp_path):
    (tmp_path / "codes.csv").write_text("process,otrim,gtrim\ntt,485,16\n")
    with pytest.raises(TrimError, match="first line"):
        trim.read_table(tmp_path / "codes.csv")
    trim.write_table(tmp_path / "zero.csv", {"tt": Setting(485, 16)})
    with pytest.raises(TrimError, match="out of range"):
        trim.read_table(tmp_path / "zero.csv")


def test_rref_is_the_mean_reading():
    at = Setting(500, 16)
    assert trim.rref_from_readings([1000, 1001, 1001, 1002], at, at, 4) == 1001
    # a mean that is exactly half a count rounds up
    assert trim.rref_from_readings([1000, 1001, 1000, 1001], at, at, 4) == 1001
    # make trim's one reading
    assert trim.rref_from_readings([1003], at, at) == 1003


def test_rref_follows_the_frozen_gain():
    measured = Setting(500, 16)
    # one GTRIM step up gives GAIN_STEP more current, so the count is that much shorter
    up = trim.rref_from_readings([1000], measured, Setting(500, 17))
    down = trim.rref_from_readings([1000] * 4, measured, Setting(500, 15), 4)
    assert up == round(1000 / (1 + trim.GAIN_STEP)) == 996
    assert down == round(1000 / (1 - trim.GAIN_STEP)) == 1004
    # from a reading at GTRIM 17 back to 16: the other way
    assert trim.rref_from_readings([1000], Setting(500, 17), Setting(500, 16)) == 1004


@pytest.mark.parametrize("rcodes", [[1000, 1000, 1000], [1000, 1000, 1000, 1000, 1000], [1000, 0, 1000, 1000],
                                    [1000, 1000, 4095, 1000], [1000, 1000, 1000, 1000.5], [1000, None, 1000, 1000]])
def test_rref_refuses_bad_readings(rcodes):
    with pytest.raises(TrimError):
        trim.rref_from_readings(rcodes, Setting(500, 16), Setting(500, 16), 4)


@pytest.mark.parametrize("rcodes", [[], [1000, 1000], [0], [4095], [True]])
def test_rref_refuses_a_bad_single_reading(rcodes):
    with pytest.raises(TrimError):
        trim.rref_from_readings(rcodes, Setting(500, 16), Setting(500, 16))


def test_summary_gives_the_reference_counts():
    values = trim.summary(SUMMARY.replace("code_5p6=319", "code_5p6=319, rcode_r1=1001, rcode_r2=1002"), "trimcal")
    assert [trim.whole(values, f"rcode_r{n}", "ss") for n in (1, 2)] == [1001, 1002]
    with pytest.raises(TrimError):
        trim.whole(values, "rcode_r3", "ss")


def test_frozen_deck_carries_rref():
    text = trim.frozen_deck(CASES / "frozen_top.spice", Setting(400, 18, 1004), "h", "n")
    assert ".param otrim_frozen=400 gtrim_frozen=18 rref_frozen=1004" in text

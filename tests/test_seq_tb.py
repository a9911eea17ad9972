import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
MODEL = ROOT / "model/ditcap_model.sv"
CHECKS = 3031


def icarus(folder, *sources, plusargs=()):
    binary = folder / "sim"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True, cwd=folder)
    return subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, check=True,
                          cwd=folder, timeout=300).stdout


def bench(folder, rtl=ROOT / "rtl/seq.sv", model=MODEL, trim=ROOT / "trim/codes.csv", extra=()):
    return icarus(folder, rtl, model, ROOT / "tb/seq_tb.sv",
                  plusargs=[f"+trim_table={trim}", "+ditcap_seed=1", *extra])


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", text)}


def failed(text):
    return re.findall(r"(?m)^FAIL ([\w.]+):", text)


def test_bench_passes_on_the_product(tmp_path):
    out = bench(tmp_path)
    assert figures(out) == {"checks": CHECKS, "failures": 0}, out
    assert "conversion: 5.600 pF on input 1 gives CODE" in out


def test_bench_passes_without_model_noise(tmp_path):
    out = bench(tmp_path, extra=["+ditcap_noise=0"])
    assert figures(out) == {"checks": CHECKS, "failures": 0}, out


def test_bench_sees_start_honoured_while_busy(tmp_path):
    product = failed(bench(tmp_path))
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/start_while_busy.patch")], check=True,
                   cwd=tmp_path)
    out = bench(tmp_path, rtl=tmp_path / "rtl/seq.sv")
    added = set(failed(out)) - set(product)
    assert figures(out)["checks"] == CHECKS
    assert "start_while_busy.phase_order" in added, out
    assert all(name.startswith("start_while_busy.") for name in added), out


def test_bench_sees_power_down_entry_wait_for_a_clock_edge(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/pd_entry_clocked.patch")], check=True,
                   cwd=tmp_path)
    out = bench(tmp_path, rtl=tmp_path / "rtl/seq.sv")
    names = set(failed(out))
    assert figures(out)["checks"] == CHECKS
    # with CLK stopped, PD never reaches the outputs: in every phase, and for a PD pulse
    for case in ("stopped_while_done", "stopped_in_reset", "stopped_in_charge", "stopped_in_gap_lines",
                 "stopped_in_distribution", "stopped_in_discharge", "stopped_in_discharge_high"):
        assert f"{case}.pda_at_once" in names, out
        assert f"{case}.held_stopped" in names, out
    assert "stopped_pulse_in_discharge.pda_at_once" in names, out


def test_bench_sees_the_divider_truncate(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/divider_truncates.patch")], check=True,
                   cwd=tmp_path)
    out = bench(tmp_path, rtl=tmp_path / "rtl/seq.sv")
    names = set(failed(out))
    assert figures(out)["checks"] == CHECKS
    # odd A_S at A_R = RREF rounds up to every code; truncated, each reads one low
    assert "logic.every_code_exact" in names, out
    assert "logic.every_code_reached" in names, out
    assert "logic.random_exact" in names, out


def test_reset_test_misses_start_honoured_while_busy(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/start_while_busy.patch")], check=True,
                   cwd=tmp_path)
    out = icarus(tmp_path, tmp_path / "rtl/seq.sv", ROOT / "tb/seq_reset.sv")
    assert figures(out) == {"unknown_outputs": 0}


def test_bench_sees_a_register_without_reset(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/code_not_reset.patch")], check=True,
                   cwd=tmp_path)
    out = bench(tmp_path, rtl=tmp_path / "rtl/seq.sv")
    assert "reset.outputs_known" in failed(out), out


def test_waits_are_bounded(tmp_path):
    out = bench(tmp_path, model=CASES / "ditcap_model_no_done.sv")
    assert figures(out)["checks"] == CHECKS
    assert "conversion.done" in failed(out)
    assert figures(out)["failures"] > 20


def test_missing_model_fails_the_build(tmp_path):
    with pytest.raises(subprocess.CalledProcessError):
        bench(tmp_path, model=tmp_path / "ditcap_model.sv")


def test_missing_trim_table_fails(tmp_path):
    out = bench(tmp_path, trim=tmp_path / "codes.csv")
    assert figures(out) == {"checks": 1, "failures": 1}
    assert failed(out) == ["trim_table"]


@pytest.mark.parametrize("table", ["trim_header.csv", "trim_range.csv"])
def test_garbled_trim_table_fails(tmp_path, table):
    out = bench(tmp_path, trim=CASES / table)
    assert figures(out) == {"checks": 1, "failures": 1}
    assert failed(out) == ["trim_table"]

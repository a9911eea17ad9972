import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def icarus(folder, *sources):
    binary = folder / "sim"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)], check=True, cwd=folder)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True, cwd=folder).stdout


def figures(text):
    return {name: int(value) for name, value in re.findall(r"(?m)^(\w+) = (-?\d+)$", text)}


def test_reset_leaves_no_unknown_output(tmp_path):
    out = icarus(tmp_path, ROOT / "rtl/seq.sv", ROOT / "tb/seq_reset.sv")
    assert figures(out) == {"unknown_outputs": 0}


def test_reset_test_sees_a_register_without_reset(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/code_not_reset.patch")], check=True, cwd=tmp_path)
    out = icarus(tmp_path, tmp_path / "rtl/seq.sv", ROOT / "tb/seq_reset.sv")
    assert figures(out) == {"unknown_outputs": 10}


def test_held_start(tmp_path):
    out = icarus(tmp_path, ROOT / "rtl/seq.sv", ROOT / "tests/cases/seq_start_held.sv")
    assert figures(out) == {"failures": 0, "checks": 5}, out

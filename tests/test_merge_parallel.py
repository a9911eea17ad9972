import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import merge_parallel  # noqa: E402
from merge_parallel import NetlistError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "merge_fingers.spice"


def instances(lines):
    out = {}
    for line in lines:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            out[tokens[0]] = (tokens[1:5], params)
    return out


def merged(text):
    lines, count_in, written, dropped = merge_parallel.merge(text.splitlines(True))
    return instances(lines), lines, (count_in, written, dropped)


def test_fingers_merge_and_keep_each_nets_diffusion():
    found, lines, counts = merged(CASE.read_text())
    assert counts == (8, 4, 1)
    nets, params = found["X0"]
    assert nets == ["A", "G", "B", "VSS"]
    # X0, X1 (swapped) and X2 (m=2) are four fingers; on net A: 0.1 + 0.4 + 2 x 0.1 = 0.7 pm2
    assert float(params["m"]) == 4
    assert float(params["ad"]) == pytest.approx(0.7e-12 / 4)
    assert float(params["as"]) == pytest.approx((0.2 + 0.3 + 2 * 0.2) * 1e-12 / 4)
    assert float(params["pd"]) == pytest.approx(7e-6 / 4)
    assert float(params["ps"]) == pytest.approx(9e-6 / 4)
    assert "X1" not in found and "X2" not in found


def test_shorted_dummy_dropped_other_devices_kept():
    found, lines, _ = merged(CASE.read_text())
    assert "X3" not in found
    assert float(found["X4"][1]["m"]) == 1          # another width
    assert found["X5"][0] == ["A", "B", "G", "VSS"]  # another gate
    assert "X8 A B VSS rppd w=0.5u l=10u" in lines
    assert "C0 A B 1.5e-15" in lines


def test_drain_and_source_on_one_net_split_evenly():
    found, _, _ = merged(CASE.read_text())
    params = found["X6"][1]
    assert float(params["m"]) == 2
    assert float(params["ad"]) == pytest.approx(float(params["as"]))
    assert 2 * 2 * float(params["ad"]) == pytest.approx(0.8e-12)


def test_order_of_fingers_does_not_matter():
    lines = CASE.read_text().splitlines(True)
    forward, _, _ = merged("".join(lines))
    swapped = lines[:2] + [lines[3], lines[2]] + lines[4:]
    backward, _, _ = merged("".join(swapped))
    a, b = forward["X0"][1], backward["X1"][1]
    assert forward["X0"][0] == ["A", "G", "B", "VSS"] and backward["X1"][0] == ["B", "G", "A", "VSS"]
    # the same device seen from the other side: drain and source areas exchange
    assert float(a["ad"]) == pytest.approx(float(b["as"]))
    assert float(a["as"]) == pytest.approx(float(b["ad"]))


@pytest.mark.parametrize("old, new, message", [
    ("ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=1u pre_layout=0 m=2", "ad=0.1q pd=1u w=0.5u l=1u m=2", "not a number"),
    ("X5 A B G VSS", "X5 A B", "four nets"),
    ("w=1u l=1u pre_layout=0", "w=1u pre_layout=0", "has no l"),
    ("m=2\nX3", "m=2 junk\nX3", "not key=value"),
    (".ends blk", "", "no .subckt"),
])
def test_garbled_netlists_fail(old, new, message):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(NetlistError, match=message):
        merged(text.replace(old, new, 1))


def test_no_transistor_fails():
    with pytest.raises(NetlistError, match="no transistor"):
        merged(".subckt x a b\nC0 a b 1f\n.ends x\n")


def test_command_line(tmp_path):
    out = tmp_path / "out.spice"
    done = subprocess.run([sys.executable, ROOT / "tools" / "merge_parallel.py", CASE, out],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "8 transistors in, 4 written, 1 shorted dummies dropped" in out.read_text().splitlines()[0]
    missing = subprocess.run([sys.executable, ROOT / "tools" / "merge_parallel.py", tmp_path / "none", out],
                             capture_output=True, text=True)
    assert missing.returncode == 1 and "none" in missing.stderr

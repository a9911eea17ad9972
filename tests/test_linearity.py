import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import linearity  # noqa: E402


# 500 counts a pF from 5.05 pF, ramp 30 counts there

def line(cs):
    return 30.0 + 500.0 * (cs - 5.05)


def test_straight_transfer_has_no_deviation():
    points = [(5.05, line(5.05)), (6.0, line(6.0)), (6.95, line(6.95))]
    deviation, _ = linearity.end_line_deviation(points)
    assert deviation == pytest.approx(0.0, abs=1e-9)


def test_bow_gives_its_deviation_and_sign():
    # 0.4 count low at 6.0 pF; a factor of 2 or a lost sign would read 0.8 or +0.4
    points = [(5.05, line(5.05)), (6.0, line(6.0) - 0.4), (6.95, line(6.95))]
    deviation, cs = linearity.end_line_deviation(points)
    assert deviation == pytest.approx(-0.4, abs=1e-9)
    assert cs == 6.0


def test_end_offset_tilts_the_line():
    # the high end 0.6 count high: the line at 6.0 pF rises by 0.3, so the middle reads -0.3
    points = [(5.05, line(5.05)), (6.0, line(6.0)), (6.95, line(6.95) + 0.6)]
    deviation, _ = linearity.end_line_deviation(points)
    assert deviation == pytest.approx(-0.3, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    # +0.2 at 5.5 pF and -0.7 at 6.5 pF, and the mirror
    bends = [(5.5, 0.2), (6.5, -0.7)] if order == 1 else [(5.5, -0.7), (6.5, 0.2)]
    points = [(5.05, line(5.05)), (6.95, line(6.95))] + [(cs, line(cs) + bend) for cs, bend in bends]
    deviation, cs = linearity.end_line_deviation(points[::order])
    assert deviation == pytest.approx(-0.7, abs=1e-9)
    assert cs == (6.5 if order == 1 else 5.5)


def test_unsorted_points_take_the_outer_ends():
    points = [(6.0, line(6.0) + 0.25), (6.95, line(6.95)), (5.05, line(5.05))]
    assert linearity.end_line_deviation(points)[0] == pytest.approx(0.25, abs=1e-9)


def test_two_points_fail():
    with pytest.raises(linearity.LinearityError, match="two ends"):
        linearity.end_line_deviation([(5.05, 30.0), (6.95, 980.0)])


def test_falling_ramp_fails():
    with pytest.raises(linearity.LinearityError, match="does not grow"):
        linearity.end_line_deviation([(5.05, 980.0), (6.0, 500.0), (6.95, 30.0)])


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), "500"])
def test_garbled_ramp_fails(bad):
    with pytest.raises(linearity.LinearityError, match="cannot use"):
        linearity.end_line_deviation([(5.05, 30.0), (6.0, bad), (6.95, 980.0)])


def test_repeated_sensor_value_fails():
    with pytest.raises(linearity.LinearityError, match="one sensor value"):
        linearity.end_line_deviation([(5.05, 30.0), (6.0, 505.0), (6.0, 506.0), (6.95, 980.0)])


def test_missing_ramp_figure_fails():
    values = {"ramp_code_5p05": 30.0, "ramp_code_6p95": 980.0, "ramp_code_6p0_mid": 505.0}
    with pytest.raises(linearity.LinearityError, match="ramp_code_6p0_trim"):
        linearity.ramp_points(values)


def test_ramp_points_from_figures():
    values = {"ramp_code_5p05": 30.5, "ramp_code_6p0_trim": 505.0, "ramp_code_6p95": 980.0, "ramp_code_6p0_mid": 506.0,
              "ramp_code_warmup": 20.0}
    assert sorted(linearity.ramp_points(values)) == [(5.05, 30.5), (6.0, 505.0), (6.95, 980.0)]

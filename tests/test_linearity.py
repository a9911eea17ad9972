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


# charge audit: 13.56 MHz, VREFB 0.8 V, Cs 6.0 pF against Cr 4.5 pF, 20 nA: the ramp lasts
# 13.56e6 * 0.8 * 1.5e-12 / 20e-9 = 813.6 clock periods

def audit_ramp(ramp_counts=814.1, **change):
    values = {"ramp_counts": ramp_counts, "vrefb_ramp": 0.8, "audit_from_us": 36.0, "audit_to_us": 96.0,
              "audit_cs_pf": 6.0}
    values.update(change)
    return values


FIXTURES = {"i_fixture_na": 20.0, "c_array_pf": 4.5}


def test_audit_known_answer():
    transfer, error = linearity.audit(audit_ramp(), FIXTURES, 13.56e6)
    assert transfer == pytest.approx(813.6, abs=1e-6)
    assert error == pytest.approx(0.5, abs=1e-6)


def test_audit_scales_with_the_current():
    # twice the current halves the transfer: a lost factor of 2 reads 813.6 again
    transfer, _ = linearity.audit(audit_ramp(), {"i_fixture_na": 40.0, "c_array_pf": 4.5}, 13.56e6)
    assert transfer == pytest.approx(406.8, abs=1e-6)


def test_audit_short_ramp_is_negative():
    _, error = linearity.audit(audit_ramp(ramp_counts=812.6), FIXTURES, 13.56e6)
    assert error == pytest.approx(-1.0, abs=1e-6)


def test_audit_array_enters_against_the_sensor():
    # a larger Cr shortens the transfer: 4.6 pF leaves 1.4 pF, 759.36 periods
    transfer, _ = linearity.audit(audit_ramp(), {"i_fixture_na": 20.0, "c_array_pf": 4.6}, 13.56e6)
    assert transfer == pytest.approx(759.36, abs=1e-6)


@pytest.mark.parametrize("name", ["i_fixture_na", "c_array_pf"])
def test_audit_missing_fixture_figure_fails(name):
    fixtures = {key: value for key, value in FIXTURES.items() if key != name}
    with pytest.raises(linearity.LinearityError, match=name):
        linearity.audit(audit_ramp(), fixtures, 13.56e6)


def test_audit_missing_ramp_figure_fails():
    values = audit_ramp()
    del values["vrefb_ramp"]
    with pytest.raises(linearity.LinearityError, match="vrefb_ramp"):
        linearity.audit(values, FIXTURES, 13.56e6)


def test_audit_garbled_figure_fails():
    with pytest.raises(linearity.LinearityError, match="not a number"):
        linearity.audit(audit_ramp(), {"i_fixture_na": float("nan"), "c_array_pf": 4.5}, 13.56e6)


def test_audit_reversed_window_fails():
    with pytest.raises(linearity.LinearityError, match="runs from"):
        linearity.audit(audit_ramp(audit_from_us=96.0, audit_to_us=36.0), FIXTURES, 13.56e6)


def test_audit_array_above_sensor_fails():
    with pytest.raises(linearity.LinearityError, match="against Cr"):
        linearity.audit(audit_ramp(), {"i_fixture_na": 20.0, "c_array_pf": 6.5}, 13.56e6)

import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_bench as bench  # noqa: E402
from trim import Setting  # noqa: E402

CASES = ROOT / "tests/cases"


def run(name):
    return bench.read_run((CASES / name).read_text())


# transfer: transitions at 2 fF a count, codes 1 to 9, the range 1 to 19 fF

def test_bow_gives_its_inl_and_dnl():
    # code 3 moves 0.5 fF up (+0.25 count), code 5 moves 1 fF up (+0.5 count) between samples
    # 0.2 fF apart; reading either sample in place of their middle gives 0.45 or 0.55
    inl, dnl = bench.linearity(run("model_bow.txt")[0], 1.0, 19.0)
    assert inl == pytest.approx(0.5, abs=1e-9)
    assert dnl == pytest.approx(-0.5, abs=1e-9)


def test_missing_code_reads_minus_one():
    inl, dnl = bench.linearity(run("model_missing.txt")[0], 1.0, 19.0)
    assert dnl == pytest.approx(-1.0, abs=1e-9)
    assert inl == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("name", ["model_inl_low_first.txt", "model_inl_low_last.txt"])
def test_worst_inl_and_dnl_in_either_order(name):
    # -0.6 count at code 3 and +0.3 at code 7, and the mirror
    inl, dnl = bench.linearity(run(name)[0], 1.0, 19.0)
    assert inl == pytest.approx(0.6, abs=1e-9)
    assert dnl == pytest.approx(-0.6, abs=1e-9)


def test_transfer_must_span_the_range():
    with pytest.raises(bench.ModelError, match="span"):
        bench.linearity(run("model_bow.txt")[0], 0.0, 19.0)


def test_coarse_sweep_fails():
    points = [(0.5, 0), (1.0, 0), (3.0, 1), (5.0, 2), (7.0, 3), (9.5, 4)]
    with pytest.raises(bench.ModelError, match="coarser"):
        bench.linearity(points, 1.0, 9.0)


def test_garbled_run_fails():
    with pytest.raises(bench.ModelError, match="cannot read"):
        run("model_garbled.txt")


def test_run_without_its_end_fails():
    with pytest.raises(bench.ModelError, match="before its end"):
        run("model_truncated.txt")


# gain trim: the code at 6.8 pF against GTRIM

def test_binary_gain_trim_step():
    assert bench.gain_step_min(run("model_gain_binary.txt")[1]) == 3


def test_miswired_leg_gives_a_negative_step():
    # GTRIM 4 to 7 and 20 to 23 lose a leg: the code rises 7 counts from GTRIM 3 to 4 and 8 from
    # 19 to 20
    assert bench.gain_step_min(run("model_gain_miswired.txt")[1]) == -8


def test_smallest_gain_step_at_the_last_code():
    assert bench.gain_step_min(run("model_gain_late.txt")[1]) == 1


def test_missing_gain_code_fails():
    with pytest.raises(bench.ModelError, match="not 0 to 31"):
        bench.gain_step_min(run("model_gain_short.txt")[1])


# block figures and the parameters made from them

SINK = {**{f"i_gtrim{code}_na": 90.0 + code for code in range(32)}, "i_frozen_na": 95.0,
        "sink_lambda_per_v": 1e-3}
ARRAY = {"cr_0_ff": 3744.0, "cr_1023_ff": 6150.0, "cr_frozen_ff": 4958.0, "cu_ff": 2.0, "cref_ff": 850.0}
BUFFER = {"buf_gain": 1.002, "buf_offset_mv": 0.4, "vrefb_mv": 801.0}
COMPARATOR = {"cmp_offset_mv": 0.5, "slope_low_v_per_s": 1400.0, "slope_high_v_per_s": 2100.0,
              "delay_low_ns": 530.0, "delay_high_ns": 520.0}
# the node's three ramps with 95 nA and no output conductance: 0.5 fC and 0.2 % of the shared
# charge left out, nothing quadratic, against Cr = 4958 fF and VREFB 0.8 V
NODE = {"ctot_pf": 13.0, "c_fixed_pf": 8.0, "cs_node_pf": 4.978, "vrefb_node_mv": 800.0,
        "t_ramp_ns": (0.016e-12 * 0.998 - 0.5e-15) / 95e-9 * 1e9,
        "cs_large_pf": 5.958, "vrefb_large_mv": 800.0, "t_large_us": (0.8e-12 * 0.998 - 0.5e-15) / 95e-9 * 1e6,
        "cs_full_pf": 6.958, "vrefb_full_mv": 800.0, "t_full_us": (1.6e-12 * 0.998 - 0.5e-15) / 95e-9 * 1e6,
        "c_fixed2_pf": 8.1, "c_fixed_ref_pf": 6.7}
SINK_FLAT = {**SINK, "sink_lambda_per_v": 0.0}


def test_parameters_from_block_figures():
    values = bench.parameters(SINK, ARRAY, BUFFER, COMPARATOR, NODE, Setting(479, 5), 0.8)
    # the sink's current at each code as the block run gave it
    assert values["i_gtrim0"] == pytest.approx(90e-9)
    assert values["i_gtrim5"] == pytest.approx(95e-9)
    assert values["i_gtrim31"] == pytest.approx(121e-9)
    assert values["c_fixed"] == pytest.approx(8e-12)
    # 4958 fF of 2 fF units at OTRIM 479
    assert values["base_units"] == pytest.approx(2000.0)
    assert values["buf_offset"] == pytest.approx(0.801 - 1.002 * 0.8)
    assert values["cmp_delay_low"] == pytest.approx(530e-9)
    # the reference bank and the node besides the sensor with input 2 on SNS and with both pads off
    assert values["cref"] == pytest.approx(0.85e-12)
    assert values["c_fixed2"] == pytest.approx(8.1e-12)
    assert values["c_fixed_ref"] == pytest.approx(6.7e-12)
    # the model bench runs with noise off, and says so in its parameter file
    assert values["noise_ff"] == 0.0


@pytest.mark.parametrize("block, name", [("array", "cref_ff"), ("node", "c_fixed_ref_pf"), ("node", "c_fixed2_pf")])
def test_non_positive_ratiometric_capacitance_fails(block, name):
    array = {**ARRAY, name: 0.0} if block == "array" else ARRAY
    node = {**NODE, name: -1.0} if block == "node" else NODE
    with pytest.raises(bench.ModelError, match="not positive"):
        bench.parameters(SINK, array, BUFFER, COMPARATOR, node, Setting(479, 5), 0.8)


def test_parameter_file_notes_the_noise(tmp_path):
    values = bench.parameters(SINK, ARRAY, BUFFER, COMPARATOR, NODE, Setting(479, 5), 0.8)
    path = tmp_path / "params.txt"
    bench.write_parameters(path, values, f"block runs; {bench.NOISE_NOTE}")
    text = path.read_text()
    assert text.startswith("# block runs; noise_ff = 0")
    assert "\nnoise_ff = 0\n" in text
    assert "\ncref = 8.5e-13\n" in text


def test_missing_charge_from_the_node_runs():
    values = bench.parameters(SINK_FLAT, ARRAY, BUFFER, COMPARATOR, NODE, Setting(479, 5), 0.8)
    assert values["q_inj"] == pytest.approx(-0.5e-15, rel=1e-6)
    assert values["q_gain"] == pytest.approx(-2e-3, rel=1e-6)
    assert values["q_bend"] == pytest.approx(0.0, abs=1e-3)


def test_quadratic_through_three_points_in_either_order():
    # q = 1 - 2 Q + 3 Q^2, at Q = 0.5, 1.5 and 3
    points = [(0.5, 0.75), (1.5, 4.75), (3.0, 22.0)]
    for order in (points, points[::-1]):
        q0, gain, bend = bench.missing_charge(order)
        assert (q0, gain, bend) == pytest.approx((1.0, -2.0, 3.0))


def test_repeated_or_missing_node_run_fails():
    with pytest.raises(bench.ModelError, match="three different"):
        bench.missing_charge([(0.5, 1.0), (0.5, 1.2), (3.0, 2.0)])
    with pytest.raises(bench.ModelError, match="not 3"):
        bench.missing_charge([(0.5, 1.0), (3.0, 2.0)])


def test_left_out_charge_follows_the_models_sink():
    # a sink 5 %/V steeper ends the ramp early: read with that slope the charge is the shared one,
    # read with none it shows as charge left out
    current, c_node, vrefb, shared, lam = 20e-9, 13e-12, 0.8, 0.8e-12, 0.05
    u_start = 1 + lam * (vrefb + shared / c_node - 0.8)
    t_ramp = c_node / (lam * current) * math.log(u_start / (1 + lam * (vrefb - 0.8)))
    assert bench.left_out(t_ramp, vrefb, shared, c_node, current, lam) == pytest.approx(0.0, abs=1e-22)
    flat = bench.left_out(t_ramp, vrefb, shared, c_node, current, 0.0)
    assert flat == pytest.approx(current * t_ramp - shared)
    assert flat < -1e-17


def test_garbled_node_figure_fails():
    with pytest.raises(bench.ModelError, match="not a number"):
        bench.left_out(float("nan"), 0.8, 0.8e-12, 13e-12, 20e-9, 0.0)
    with pytest.raises(bench.ModelError, match="node run"):
        bench.left_out(-1e-6, 0.8, 0.8e-12, 13e-12, 20e-9, 0.0)


def test_frozen_current_off_the_table_fails():
    # the table's GTRIM 5 and the frozen run disagree: the two runs were not of one circuit
    with pytest.raises(bench.ModelError, match="frozen GTRIM"):
        bench.parameters({**SINK, "i_frozen_na": 96.0}, ARRAY, BUFFER, COMPARATOR, NODE, Setting(479, 5), 0.8)


def test_missing_block_figure_fails():
    log = "i_gtrim0_na = 20.5\ni_gtrim1_na = 20.58\n"
    with pytest.raises(bench.ModelError, match="printed no i_gtrim2_na"):
        bench.block_figures(log, bench.SINK, "model_sink")


def test_unparsed_block_figure_fails():
    log = "\n".join(f"{name} = 1.0" for name in bench.ARRAY[:-1]) + "\ncu_ff = nan\n"
    with pytest.raises(bench.ModelError, match="cu_ff"):
        bench.block_figures(log, bench.ARRAY, "model_array")


def test_block_figure_printed_twice_fails():
    log = "\n".join(f"{name} = 1.0" for name in bench.ARRAY) + "\ncu_ff = 2.0\n"
    with pytest.raises(bench.ModelError, match="twice"):
        bench.block_figures(log, bench.ARRAY, "model_array")


# the model itself, in Icarus: its parameter file and one conversion

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return bench.compile_model(tmp_path_factory.mktemp("model"))


def test_model_converts_with_a_parameter_file(model):
    text = bench.run_model(model, CASES / "model_params_good.txt", Setting(516, 14), "single", 5600.0)
    points = bench.read_run(text)[0]
    assert bench.single_code(points, 5600.0) == 300


@pytest.mark.parametrize("name", ["model_params_garbled.txt", "model_params_unknown.txt",
                                  "model_params_short_table.txt", "model_params_code32.txt"])
def test_model_refuses_a_bad_parameter_file(model, name):
    with pytest.raises(bench.ModelError, match="(?i)fatal"):
        bench.run_model(model, CASES / name, Setting(516, 14), "single", 5600.0)


def test_model_recovers_from_a_power_down_abort(model):
    text = bench.run_model(model, CASES / "model_params_good.txt", Setting(516, 14), "abort", 5600.0)
    points = bench.read_run(text)[0]
    assert [code for _, code in points] == [300, 300]


def test_missing_charge_grows_with_the_shared_charge(model):
    # 1 % of the shared charge left out at 5.6 pF, about 321 counts of ramp: 3 counts fewer
    text = bench.run_model(model, CASES / "model_params_qgain.txt", Setting(516, 14), "single", 5600.0)
    assert bench.single_code(bench.read_run(text)[0], 5600.0) == 297


def test_sink_current_is_the_tables_entry_at_the_code(model):
    # 1 % more current at GTRIM 14 shortens the ramp by about 3 counts; at GTRIM 13 it is not used
    high = bench.run_model(model, CASES / "model_params_gtrim14_high.txt", Setting(516, 14), "single", 5600.0)
    other = bench.run_model(model, CASES / "model_params_gtrim13_high.txt", Setting(516, 14), "single", 5600.0)
    assert bench.single_code(bench.read_run(high)[0], 5600.0) == 297
    assert bench.single_code(bench.read_run(other)[0], 5600.0) == 300


def test_missing_charge_bends_with_the_square_of_the_shared_charge(model):
    # 0.51 pC shared at 5.6 pF: -1.82e10 / C of it squared is 4.8 fC, 3 counts fewer
    text = bench.run_model(model, CASES / "model_params_qbend.txt", Setting(516, 14), "single", 5600.0)
    assert bench.single_code(bench.read_run(text)[0], 5600.0) == 297


# ratiometric readings: "rpoint CS RATIO RCODE RERR" and input 2's "point2 CS CODE"

def test_ratio_run_reads_its_lines():
    points, gains, ratios, points2 = run("model_ratio_skip.txt")
    assert points == [] and gains == {}
    assert ratios[2] == (2.01, 1, 909, 0)
    assert points2 == [(19.5, 9)]


def test_garbled_ratio_line_fails():
    with pytest.raises(bench.ModelError, match="cannot read"):
        run("model_ratio_garbled.txt")


def test_skipped_ratio_code_reads_minus_one():
    # code 4 never appears between 9.99 and 10.01 fF: the divider's gain skipped it
    transfer = bench.ratio_transfer(run("model_ratio_skip.txt")[2])
    inl, dnl = bench.linearity(transfer, 1.0, 19.0)
    assert dnl == pytest.approx(-1.0, abs=1e-9)
    assert inl == pytest.approx(1.0, abs=1e-9)


def test_reading_with_rerr_fails():
    ratios = run("model_ratio_rerr.txt")[2]
    with pytest.raises(bench.ModelError, match="RERR set at 12.01"):
        bench.ratio_transfer(ratios)
    with pytest.raises(bench.ModelError, match="RERR set at 12.01"):
        bench.single_ratio(ratios, 12.01)


def test_single_ratio_and_its_reference_count():
    ratios = [(5600.0, 300, 1001, 0), (6000.0, 500, 1001, 0)]
    assert bench.single_ratio(ratios, 6000.0) == (500, 1001)
    with pytest.raises(bench.ModelError, match="found 0"):
        bench.single_ratio(ratios, 7000.0)
    with pytest.raises(bench.ModelError, match="found 2"):
        bench.single_ratio(ratios + [(5600.0, 301, 1001, 0)], 5600.0)
    with pytest.raises(bench.ModelError, match="no ratiometric"):
        bench.ratio_transfer([])


@pytest.mark.parametrize("cases", [[(0.3, -0.1), (0.8, -0.6), (0.5, -0.2)],
                                   [(0.5, -0.6), (0.8, -0.2), (0.3, -0.1)]])
def test_worst_linearity_of_the_cases_in_either_order(cases):
    assert bench.worst_linearity(cases) == (0.8, -0.6)
    assert bench.worst_linearity(cases[::-1]) == (0.8, -0.6)


def test_no_linearity_case_fails():
    with pytest.raises(bench.ModelError, match="no linearity"):
        bench.worst_linearity([])


def test_largest_error_either_side_and_order():
    # 3 counts low beats 1 count high, whichever comes first
    assert bench.largest_error([497, 501], 500) == 3
    assert bench.largest_error([501, 497], 500) == 3
    assert bench.largest_error([502, 499], 500) == 2
    with pytest.raises(bench.ModelError, match="no readings"):
        bench.largest_error([], 500)


def test_top_of_the_range():
    assert bench.top_figures(998) == (2, 0)
    assert bench.top_figures(1003) == (3, 0)
    # an overflowed reading is printed as 1024
    assert bench.top_figures(1024) == (24, 1)
    for bad in (-1, 1025):
        with pytest.raises(bench.ModelError, match="outside"):
            bench.top_figures(bad)


def test_ratio_against_code_in_either_order():
    assert bench.pair_error([(100, 100), (1001, 999)]) == 2
    assert bench.pair_error([(999, 1001), (100, 101)]) == 2
    with pytest.raises(bench.ModelError, match="no ratio"):
        bench.pair_error([])


def test_scaled_parameters():
    values = bench.parameters(SINK, ARRAY, BUFFER, COMPARATOR, NODE, Setting(479, 5), 0.8)
    low = bench.scaled(values, iref_scale=0.9)
    # every sink current, and nothing else
    assert low["i_gtrim0"] == pytest.approx(0.9 * 90e-9)
    assert low["i_gtrim31"] == pytest.approx(0.9 * 121e-9)
    assert low["cref"] == values["cref"] and low["vref"] == 0.8
    moved = bench.scaled(values, vref=0.84, cmp_shift=-2.79e-3)
    assert moved["vref"] == 0.84
    assert moved["cmp_offset"] == pytest.approx(0.5e-3 - 2.79e-3)
    assert moved["i_gtrim5"] == values["i_gtrim5"]
    with pytest.raises(bench.ModelError, match="not positive"):
        bench.scaled(values, iref_scale=0.0)


def test_parameter_file_reads_back(tmp_path):
    values = bench.parameters(SINK, ARRAY, BUFFER, COMPARATOR, NODE, Setting(479, 5), 0.8)
    path = tmp_path / "params.txt"
    bench.write_parameters(path, values, "block runs")
    back = bench.read_parameters(path)
    assert list(back) == list(values)
    assert back["i_gtrim7"] == pytest.approx(97e-9, rel=1e-8)


@pytest.mark.parametrize("text, message", [("vref = 0.8\ncu 2.3e-15\n", "cannot read"),
                                           ("vref = 0.8\ncu = two\n", "not a number"),
                                           ("vref = 0.8\nvref = 0.8\n", "repeated"),
                                           ("# nothing\n", "no parameter")])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(bench.ModelError, match=message):
        bench.read_parameters(path)
    with pytest.raises(bench.ModelError, match="No such file"):
        bench.read_parameters(tmp_path / "none.txt")


# the ratiometric reading in the model: RATIO is the absolute code at the model's own RREF, and
# follows neither the clock nor IREF

def test_ratio_at_its_own_rref_is_the_absolute_code(model):
    params = CASES / "model_params_good.txt"
    _, rcode = bench.ratio_reading(model, params, Setting(516, 14, 1000), 5600.0, 1000)
    assert 900 < rcode < 1100
    assert bench.ratio_reading(model, params, Setting(516, 14, rcode), 5600.0, rcode)[0] == 300
    assert bench.input2_code(model, params, Setting(516, 14, rcode), 5600.0) == 300


def test_ratio_does_not_follow_the_clock(model):
    # 2 % more clock lengthens the ramp of about 324 counts by 6.5 counts in the absolute code
    params = CASES / "model_params_good.txt"
    _, rcode = bench.ratio_reading(model, params, Setting(516, 14, 1000), 5600.0, 1000)
    fast = bench.run_model(model, params, Setting(516, 14), "single", 5600.0, fclk_scale=1.02)
    assert bench.single_code(bench.read_run(fast)[0], 5600.0) in (306, 307)
    assert bench.ratio_reading(model, params, Setting(516, 14, rcode), 5600.0, rcode, fclk_scale=1.02)[0] == 300


def test_ratio_does_not_follow_iref(model, tmp_path):
    params = CASES / "model_params_good.txt"
    _, rcode = bench.ratio_reading(model, params, Setting(516, 14, 1000), 5600.0, 1000)
    low = tmp_path / "iref_0.9.txt"
    bench.write_parameters(low, bench.scaled(bench.read_parameters(params), iref_scale=0.9), "IREF 0.9 times")
    assert bench.input2_code(model, low, Setting(516, 14, rcode), 5600.0) in (335, 336)
    assert bench.ratio_reading(model, low, Setting(516, 14, rcode), 5600.0, rcode)[0] == 300


def test_reference_count_out_of_range_fails(model):
    params = CASES / "model_params_good.txt"
    _, rcode = bench.ratio_reading(model, params, Setting(516, 14, 1000), 5600.0, 1000)
    with pytest.raises(bench.ModelError, match="RERR"):
        bench.ratio_reading(model, params, Setting(516, 14, 2 * rcode), 5600.0, 2 * rcode)

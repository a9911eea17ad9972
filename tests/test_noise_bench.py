import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import noise_bench  # noqa: E402
from noise_bench import NoiseError  # noqa: E402

CASES = ROOT / "tests" / "cases"

DECK = {"ctot_pf": 14.2, "discharge_counts": 524.0, "tdis_us": 38.6, "ff_per_uv": 0.01775,
        "buf_sample_uv": 50.0, "buf_compare_ff": 0.4, "cmp_ff": 0.3, "ktc_ff": 0.2,
        "ctot_ref_pf": 7.1, "cref_pf": 1.0, "ref_counts": 262.0, "tdis_ref_us": 19.3}


def spectrum(density, decades=(0, 8), per_decade=50):
    freqs = [10 ** (k / per_decade) for k in range(decades[0] * per_decade, decades[1] * per_decade + 1)]
    return freqs, [density(f) for f in freqs]


def test_white_noise_gives_half_the_window():
    freqs, densities = spectrum(lambda f: 50e-15)
    window = 38.6e-6
    assert noise_bench.window_rms(freqs, densities, window) == pytest.approx(50e-15 * math.sqrt(window / 2), rel=0.01)
    longer = noise_bench.window_rms(freqs, densities, 2 * window)
    assert longer == pytest.approx(50e-15 * math.sqrt(window), rel=0.01)


def test_flicker_below_the_window_counts_in_full():
    # K / f from 1 to 10 Hz, far below 1 / T, where the window passes T^2
    freqs, densities = spectrum(lambda f: math.sqrt(1e-24 / f) if f <= 10 else 0.0, decades=(0, 3), per_decade=500)
    window = 1e-6
    expected = math.sqrt(1e-24 * window ** 2 * math.log(10))
    assert noise_bench.window_rms(freqs, densities, window) == pytest.approx(expected, rel=0.02)


def test_noise_far_above_the_window_falls_as_its_square():
    window = 1e-6
    band = (10 / window, 100 / window)
    freqs, densities = spectrum(lambda f: 1e-12 if band[0] <= f <= band[1] else 0.0, decades=(5, 9), per_decade=500)
    expected = math.sqrt(1e-24 / (2 * math.pi ** 2) * (1 / band[0] - 1 / band[1]))
    assert noise_bench.window_rms(freqs, densities, window) == pytest.approx(expected, rel=0.03)


def test_window_must_be_positive():
    freqs, densities = spectrum(lambda f: 1e-15)
    for window in (0.0, -1e-6):
        with pytest.raises(NoiseError, match="not positive"):
            noise_bench.window_rms(freqs, densities, window)


def test_spectrum_from_a_file(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.000000e+00  5.000000e-14\n 1.047129e+00  4.000000e-14\n")
    assert noise_bench.read_spectrum(path) == ([1.0, 1.047129], [5e-14, 4e-14])


@pytest.mark.parametrize("case, message", [("noise_garbled.txt", "not two numbers"),
                                           ("noise_falling.txt", "does not rise"),
                                           ("noise_missing.txt", "No such file")])
def test_garbled_or_missing_spectrum_fails(case, message):
    with pytest.raises(NoiseError, match=message):
        noise_bench.read_spectrum(CASES / case)


def test_single_point_spectrum_fails(tmp_path):
    path = tmp_path / "spectrum.txt"
    path.write_text(" 1.000000e+00  5.000000e-14\n")
    with pytest.raises(NoiseError, match="fewer than two"):
        noise_bench.read_spectrum(path)


def test_device_sources_add_in_power_without_its_total():
    expected = math.sqrt(1.0454206592e-05 ** 2 + 2 * 1.46e-06 ** 2)
    assert noise_bench.device_rms(CASES / "noise_contrib.txt", "xrh") == pytest.approx(expected, rel=1e-3)


def test_unknown_device_and_garbled_summary_fail():
    with pytest.raises(NoiseError, match="no noise source of xsw"):
        noise_bench.device_rms(CASES / "noise_contrib.txt", "xsw")
    with pytest.raises(NoiseError, match="unparsed"):
        noise_bench.device_rms(CASES / "noise_contrib_garbled.txt", "xrh")
    with pytest.raises(NoiseError, match="No such file"):
        noise_bench.device_rms(CASES / "noise_missing.txt", "xrh")


def test_summary_without_its_total_fails(tmp_path):
    path = tmp_path / "summary.txt"
    path.write_text("onoise_total_n.xrh.nr1_body thermal noise = 1e-05\n")
    with pytest.raises(NoiseError, match="no onoise_total"):
        noise_bench.device_rms(path, "xrh")


def test_terms_add_in_power():
    values = noise_bench.combine(DECK, 1e-16, 30e-6, 0.8)
    assert values["buf_sample_ff"] == pytest.approx(40.0 * 0.01775)
    assert values["sink_ff"] == pytest.approx(0.125)
    assert values["reset_switch_uv"] == pytest.approx(30.0)
    terms = (0.71, 0.4, 0.3, 0.125, 0.2)
    assert values["in_ff"] == pytest.approx(math.sqrt(sum(term ** 2 for term in terms)))
    assert "buf_sample_uv" not in values


def test_missing_deck_figure_and_switch_above_its_term_fail():
    with pytest.raises(NoiseError, match="printed no cmp_ff"):
        noise_bench.combine({name: value for name, value in DECK.items() if name != "cmp_ff"}, 1e-16, 30e-6, 0.8)
    with pytest.raises(NoiseError, match="exceeds"):
        noise_bench.combine(DECK, 1e-16, 60e-6, 0.8)


def test_transistor_sources_each_count_once():
    # ididedge extends idid's name but is a source of its own, and flicker is printed twice
    assert noise_bench.device_rms(CASES / "noise_contrib.txt", "xmp") == pytest.approx(13e-6, rel=1e-6)


# the ratiometric reading: the reference conversion on a node of half the capacitance, with half
# the sensor conversion's counts, so its terms weigh twice

def test_reference_conversion_adds_in_power_times_the_counts_ratio():
    out = noise_bench.combine(DECK, 1e-16, 30e-6, 0.8)
    values = noise_bench.ratio_terms(out, 0.8e-16, 0.8)
    assert values["ratio_weight"] == pytest.approx(2.0)
    assert values["ref_buf_sample_ff"] == pytest.approx(0.71 / 2)
    assert values["ref_buf_compare_ff"] == pytest.approx(0.2)
    assert values["ref_cmp_ff"] == pytest.approx(0.15)
    assert values["ref_sink_ff"] == pytest.approx(0.1)
    assert values["ref_ktc_ff"] == pytest.approx(0.2 / math.sqrt(2))
    ref = math.sqrt(0.355 ** 2 + 0.2 ** 2 + 0.15 ** 2 + 0.1 ** 2 + 0.02)
    assert values["ref_in_ff"] == pytest.approx(ref)
    assert values["ratio_in_ff"] == pytest.approx(math.sqrt(out["in_ff"] ** 2 + (2 * ref) ** 2))


def test_reference_node_larger_than_the_sensors_weighs_more():
    out = noise_bench.combine({**DECK, "ctot_ref_pf": 28.4}, 1e-16, 30e-6, 0.8)
    values = noise_bench.ratio_terms(out, 0.0, 0.8)
    assert values["ref_cmp_ff"] == pytest.approx(0.6)
    assert values["ref_ktc_ff"] == pytest.approx(0.2 * math.sqrt(2))


@pytest.mark.parametrize("name", ["ctot_ref_pf", "ref_counts"])
def test_missing_or_zero_reference_figure_fails(name):
    with pytest.raises(NoiseError, match=f"printed no {name}"):
        noise_bench.combine({key: value for key, value in DECK.items() if key != name}, 1e-16, 30e-6, 0.8)
    out = noise_bench.combine({**DECK, name: 0.0}, 1e-16, 30e-6, 0.8)
    with pytest.raises(NoiseError, match=f"{name} = 0.0 is not positive"):
        noise_bench.ratio_terms(out, 1e-16, 0.8)

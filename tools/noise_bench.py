#!/usr/bin/env python3
"""Noise bench of Ditcap at the frozen trim, run by signoff as a command bench at each corner.

benches/noise.spice gives each block's .noise figure, the sink's current spectrum and the sampled
buffer term's contributions; this adds the sink's charge over the discharge window and the sum.
A ratiometric reading adds its reference conversion's noise, on that conversion's own node and
discharge window, times A_S / A_R.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = trim.ROOT
DECK = ROOT / "benches" / "noise.spice"

# figures that the deck must print
DECK_FIGURES = ("ctot_pf", "discharge_counts", "tdis_us", "ff_per_uv", "buf_sample_uv", "buf_compare_ff",
                "cmp_ff", "ktc_ff", "ctot_ref_pf", "cref_pf", "ref_counts", "tdis_ref_us")

# the sink's spectrum starts at about one reading a second
LOWEST_HZ = 1.0

# the reset switch in the sampled buffer term's fixture; its noise is the kT/C term
RESET_SWITCH = "xrh"


class NoiseError(Exception):
    pass


def read_spectrum(path):
    """Frequencies and densities (unit/sqrt(Hz)) of an ngspice wrdata file of one vector."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    freqs, densities = [], []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise NoiseError(f"{path}:{number}: expected frequency and density, got {line!r}")
        try:
            f, d = float(fields[0]), float(fields[1])
        except ValueError:
            raise NoiseError(f"{path}:{number}: {line!r} is not two numbers") from None
        if not (math.isfinite(f) and math.isfinite(d)) or f <= 0 or d < 0:
            raise NoiseError(f"{path}:{number}: frequency {f} or density {d} out of range")
        if freqs and f <= freqs[-1]:
            raise NoiseError(f"{path}:{number}: frequency {f} does not rise")
        freqs.append(f)
        densities.append(d)
    if len(freqs) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    return freqs, densities


def window_rms(freqs, densities, window):
    """rms of a noise current integrated over a window of `window` seconds, in coulombs.

    The window's transfer is |sin(pi f T) / (pi f)|^2; above 1/T the spectrum is sampled too
    sparsely to follow its lobes, so it takes their average, 1 / (2 (pi f)^2). A white density S
    gives S^2 T / 2."""
    if not window > 0:
        raise NoiseError(f"window {window} s is not positive")
    total = 0.0
    for k in range(len(freqs) - 1):
        f = (freqs[k] + freqs[k + 1]) / 2
        power = (densities[k] ** 2 + densities[k + 1] ** 2) / 2
        if f < 1 / window:
            weight = (math.sin(math.pi * f * window) / (math.pi * f)) ** 2
        else:
            weight = 1 / (2 * (math.pi * f) ** 2)
        total += power * weight * (freqs[k + 1] - freqs[k])
    return math.sqrt(total)


def device_rms(path, device):
    """rms of one device's noise sources in an ngspice `print all` of a noise summary: the sum
    in power of its lines onoise_total_n.DEVICE.*, each source once (the per-device total that
    ngspice prints beside its sources is left out)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"{path}: {error.strerror}") from None
    if not re.search(r"(?m)^onoise_total\s*=", text):
        raise NoiseError(f"{path} holds no onoise_total")
    prefix = f"onoise_total_n.{device}."
    lines = []
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        name, _, value = line.partition(" = ")
        try:
            lines.append((name, float(value)))
        except ValueError:
            raise NoiseError(f"{path}: unparsed line {line!r}") from None
    # an element's own total is the name that its sources extend after an underscore
    names = {name for name, _ in lines}
    sources = [rms for name, rms in lines if not any(other.startswith(name + "_") for other in names)]
    if not sources:
        raise NoiseError(f"{path} has no noise source of {device}")
    power = sum(rms ** 2 for rms in sources)
    return math.sqrt(power)


def combine(deck, sink_c, switch_v, vref):
    """The bench's figures from the deck's, the sink's windowed charge (C rms) and the reset
    switch's part of the sampled buffer term (V rms)."""
    missing = [name for name in DECK_FIGURES if name not in deck]
    if missing:
        raise NoiseError(f"the noise deck printed no {', '.join(missing)}")
    sample_uv = deck["buf_sample_uv"]
    switch_uv = switch_v * 1e6
    if switch_uv > sample_uv:
        raise NoiseError(f"the reset switch's {switch_uv:.4g} uV exceeds the sampled term's {sample_uv:.4g} uV")
    buf_sample = math.sqrt(sample_uv ** 2 - switch_uv ** 2) * deck["ff_per_uv"]
    sink = sink_c / vref * 1e15
    terms = {"buf_sample_ff": buf_sample, "buf_compare_ff": deck["buf_compare_ff"], "cmp_ff": deck["cmp_ff"],
             "sink_ff": sink, "ktc_ff": deck["ktc_ff"]}
    out = {name: deck[name] for name in deck if name != "buf_sample_uv"}
    out["reset_switch_uv"] = switch_uv
    out.update(terms)
    out["in_ff"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return out


def ratio_terms(out, sink_ref_c, vref):
    """The ratiometric reading's figures from the sensor conversion's (out, from combine) and the
    sink's charge over the reference conversion's window (C rms). The reference conversion's
    voltage terms act on its own node, so they scale with its capacitance, and its kT/C with the
    root of it; its error in CREF moves RATIO as an error in Cs times A_S / A_R."""
    for name in ("ctot_pf", "ctot_ref_pf", "discharge_counts", "ref_counts"):
        if not out.get(name, 0) > 0:
            raise NoiseError(f"{name} = {out.get(name)} is not positive")
    scale = out["ctot_ref_pf"] / out["ctot_pf"]
    terms = {"ref_buf_sample_ff": out["buf_sample_ff"] * scale, "ref_buf_compare_ff": out["buf_compare_ff"] * scale,
             "ref_cmp_ff": out["cmp_ff"] * scale, "ref_sink_ff": sink_ref_c / vref * 1e15,
             "ref_ktc_ff": out["ktc_ff"] * math.sqrt(scale)}
    ref = math.sqrt(sum(value ** 2 for value in terms.values()))
    weight = out["discharge_counts"] / out["ref_counts"]
    figures = dict(terms)
    figures["ref_in_ff"] = ref
    figures["ratio_weight"] = weight
    figures["ratio_in_ff"] = math.sqrt(out["in_ff"] ** 2 + (weight * ref) ** 2)
    return figures


def run(folder, setting, header, netlist, process, kit, vref):
    """The noise figures at one corner, from the deck run in folder."""
    folder = Path(folder)
    log = trim.run_ngspice(folder, trim.frozen_deck(DECK, setting, header, netlist, process), kit, "noise")
    deck = trim.figures("\n".join(line for line in log.splitlines() if re.match(r"^\w+ = \S+$", line)))
    freqs, densities = read_spectrum(folder / "sink_spectrum.txt")
    if "tdis_us" not in deck:
        raise NoiseError("the noise deck printed no tdis_us")
    window = deck["tdis_us"] * 1e-6
    if freqs[0] > LOWEST_HZ * 1.001 or freqs[-1] < 100 / window:
        raise NoiseError(f"the sink's spectrum spans {freqs[0]:.4g} to {freqs[-1]:.4g} Hz, "
                         f"not {LOWEST_HZ} Hz to 100 / T")
    sink_c = window_rms(freqs, densities, window)
    switch_v = device_rms(folder / "buf_sample_noise.txt", RESET_SWITCH)
    out = combine(deck, sink_c, switch_v, vref)
    sink_ref_c = window_rms(freqs, densities, deck["tdis_ref_us"] * 1e-6)
    out.update(ratio_terms(out, sink_ref_c, vref))
    return out


def main():
    try:
        process = os.environ["SIGNOFF_PROCESS"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vref = float(os.environ["SIGNOFF_VREF"])
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    except KeyError as error:
        print(f"noise: {error.args[0]} is not set: run this as a signoff command bench", file=sys.stderr)
        return 1
    try:
        setting = trim.lookup(ROOT / "trim/codes.csv", process)
        values = run(folder, setting, header, netlist, process, kit, vref)
    except (NoiseError, trim.TrimError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

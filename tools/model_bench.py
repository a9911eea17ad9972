#!/usr/bin/env python3
"""Model bench of Ditcap, run by signoff as a command bench at each corner.

Block runs at the corner give the real-number model's parameters; the model then sweeps the
sensor over 5.0 to 7.0 pF at the corner's frozen trim codes (INL, DNL), converts 6.8 pF at every
GTRIM (the gain trim's smallest step), and converts 5.6 and 6.9 pF against transistor conversions.
Its ratiometric readings on input 2 give RATIO at 5.6 pF against the transistors at every corner,
and at tt the ratio's transfer and its sensitivities to IREF, VREF, the clock and the comparator's
offset. Every model run is noise-off, so the noise bench is not run here.
The gain variant skips the transistor conversions and the ratiometric readings.
"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim  # noqa: E402

ROOT = trim.ROOT

LOW_FF, HIGH_FF = 5000.0, 7000.0
AGREEMENT_FF = 5600.0
AGREEMENT_HIGH_FF = 6900.0
GAIN_FF = 6800.0
GTRIM_CODES = 32

# a transition must be located to this fraction of a count
RESOLUTION = 0.1

# ratiometric cases at tt
RATIO_NOMINAL_FF = 6000.0
RATIO_TOP_FF = 7000.0
RATIO_TOP = 1000
RATIO_OVF = 1024
OFFSET_CASES_FF = (5200.0, 7000.0)
IREF_SCALES = (0.9, 1.1)
VREF_CASES = (0.76, 0.84)
FCLK_SCALES = (0.98, 1.02)

# comparator offset sigma, V: vos_cmp_mv over the offset bench's 30 seeds at tt with the blocks
# extracted, the larger of its recorded draws (doc/failures.md, cmp: 0.93 mV against 0.859 mV on
# the schematic)
CMP_OFFSET_SIGMA = 0.93e-3

MODEL_SOURCES = ("rtl/seq.sv", "model/ditcap_model.sv", "tb/ditcap_sweep.sv")

# figures that each block run must print
SINK = tuple(f"i_gtrim{code}_na" for code in range(GTRIM_CODES)) + ("i_frozen_na", "sink_lambda_per_v")
ARRAY = ("cr_0_ff", "cr_1023_ff", "cr_frozen_ff", "cu_ff", "cref_ff")
BUFFER = ("buf_gain", "buf_offset_mv", "vrefb_mv")
COMPARATOR = ("cmp_offset_mv", "slope_low_v_per_s", "slope_high_v_per_s", "delay_low_ns", "delay_high_ns")
NODE = ("ctot_pf", "c_fixed_pf", "cs_node_pf", "t_ramp_ns", "vrefb_node_mv", "cs_large_pf", "t_large_us",
        "vrefb_large_mv", "cs_full_pf", "t_full_us", "vrefb_full_mv", "c_fixed2_pf", "c_fixed_ref_pf")
CONVERT = ("code_5p6_transistor", "code_6p9_transistor", "code2_5p6_transistor", "ratio_5p6_transistor")

NOISE_NOTE = "noise_ff = 0: every model run here is noise-off, and the noise bench prints the noise"


class ModelError(Exception):
    pass


# block runs

def block_figures(log, names, deck):
    """The named figures of a run's log; each must be printed once, as a finite number."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", log):
        if name in names:
            if name in found:
                raise ModelError(f"{deck} printed {name} twice")
            try:
                found[name] = float(value)
            except ValueError:
                raise ModelError(f"{deck}: {name} = {value} is not a number") from None
            if not math.isfinite(found[name]):
                raise ModelError(f"{deck}: {name} = {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{deck} printed no {', '.join(missing)}")
    return found


def run_deck(deck, name, setting, corner, params=""):
    """The deck at the frozen codes through signoff's header and cells, in its own folder; its log."""
    folder = corner["dir"] / name
    folder.mkdir(parents=True, exist_ok=True)
    text = trim.frozen_deck(ROOT / deck, setting, corner["header"], corner["netlist"], corner["process"], params)
    return trim.run_ngspice(folder, text, corner["kit"], deck)


def left_out(t_ramp, vrefb, shared, c_node, current, sink_lambda, sink_v=0.8):
    """The charge that a ramp of t_ramp from the shared charge back to VREFB shows beyond it, read
    through the model's own sink, I (1 + lambda (V - sink_v)): the model, started at VREFB plus
    (shared + q) / c_node, takes exactly t_ramp to come back."""
    if not all(math.isfinite(x) for x in (t_ramp, vrefb, shared, c_node, current, sink_lambda)):
        raise ModelError("a node-run figure is not a number")
    if t_ramp <= 0 or c_node <= 0 or current <= 0:
        raise ModelError(f"node run: ramp {t_ramp} s, node {c_node} F, current {current} A")
    if abs(sink_lambda) < 1e-9:
        return current * t_ramp - shared
    u_end = 1.0 + sink_lambda * (vrefb - sink_v)
    u_start = u_end * math.exp(sink_lambda * current * t_ramp / c_node)
    v_start = sink_v + (u_start - 1.0) / sink_lambda
    return (v_start - vrefb) * c_node - shared


def missing_charge(points):
    """(q0, gain, bend) of the quadratic q = q0 + gain Q + bend Q^2 through three (Q, q) points."""
    if len(points) != 3:
        raise ModelError(f"{len(points)} node runs, not 3")
    (x0, y0), (x1, y1), (x2, y2) = sorted(points)
    if not (x0 < x1 < x2):
        raise ModelError("the node runs do not share three different charges")
    first = (y1 - y0) / (x1 - x0)
    bend = ((y2 - y1) / (x2 - x1) - first) / (x2 - x0)
    gain = first - bend * (x0 + x1)
    return y0 - gain * x0 - bend * x0 * x0, gain, bend


def node_charges(node, cr, current, sink_lambda):
    """(Q, q) of the node's three runs: the shared charge and what the ramp shows beyond it."""
    c_fixed = node["c_fixed_pf"] * 1e-12
    runs = [("cs_node_pf", "t_ramp_ns", 1e-9, "vrefb_node_mv"), ("cs_large_pf", "t_large_us", 1e-6, "vrefb_large_mv"),
            ("cs_full_pf", "t_full_us", 1e-6, "vrefb_full_mv")]
    points = []
    for cs_name, t_name, t_unit, v_name in runs:
        cs, vrefb = node[cs_name] * 1e-12, node[v_name] * 1e-3
        shared = vrefb * (cs - cr)
        points.append((shared, left_out(node[t_name] * t_unit, vrefb, shared, cs + c_fixed, current, sink_lambda)))
    return points


def parameters(sink, array, buffer, comparator, node, setting, vref):
    """The model's parameters, in its units (V, F, A, s), from the block runs' figures. The noise is
    0, since every model run of this bench is noise-off."""
    currents = [sink[f"i_gtrim{code}_na"] * 1e-9 for code in range(GTRIM_CODES)]
    if min(currents) <= 0:
        raise ModelError(f"the sink current at GTRIM {currents.index(min(currents))} is {min(currents)} A")
    # the frozen code's current is taken twice, once in the table and once for the node run
    frozen = sink["i_frozen_na"] * 1e-9
    if abs(currents[setting.gtrim] - frozen) > 1e-6 * frozen:
        raise ModelError(f"the sink run gives {currents[setting.gtrim]} A and {frozen} A at the frozen GTRIM")
    cu = array["cu_ff"] * 1e-15
    if cu <= 0:
        raise ModelError(f"the array's unit cell is {array['cu_ff']} fF")
    q_inj, q_gain, q_bend = missing_charge(node_charges(node, array["cr_frozen_ff"] * 1e-15, frozen,
                                                        sink["sink_lambda_per_v"]))
    values = {
        "vref": vref,
        "buf_gain": buffer["buf_gain"],
        "buf_offset": buffer["vrefb_mv"] * 1e-3 - buffer["buf_gain"] * vref,
        "cu": cu,
        "base_units": array["cr_frozen_ff"] * 1e-15 / cu - setting.otrim,
        "c_fixed": node["c_fixed_pf"] * 1e-12,
        "cref": array["cref_ff"] * 1e-15,
        "c_fixed_ref": node["c_fixed_ref_pf"] * 1e-12,
        "c_fixed2": node["c_fixed2_pf"] * 1e-12,
    }
    for name in ("cref", "c_fixed_ref", "c_fixed2"):
        if values[name] <= 0:
            raise ModelError(f"{name} = {values[name]} F is not positive")
    values.update({f"i_gtrim{code}": current for code, current in enumerate(currents)})
    values.update({
        "sink_lambda": sink["sink_lambda_per_v"],
        "sink_v": 0.8,
        "cmp_offset": comparator["cmp_offset_mv"] * 1e-3,
        "cmp_slope_low": comparator["slope_low_v_per_s"],
        "cmp_slope_high": comparator["slope_high_v_per_s"],
        "cmp_delay_low": comparator["delay_low_ns"] * 1e-9,
        "cmp_delay_high": comparator["delay_high_ns"] * 1e-9,
        "q_inj": q_inj,
        "q_gain": q_gain,
        "q_bend": q_bend,
        "noise_ff": 0.0,
    })
    return values


def write_parameters(path, values, note):
    lines = [f"# {note}"] + [f"{name} = {value:.9g}" for name, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """{name: value} of a parameter file that write_parameters wrote; a garbled or repeated line fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        found = re.fullmatch(r"(\w+) = (\S+)", line)
        if not found:
            raise ModelError(f"{path}:{number}: cannot read {line!r}")
        try:
            value = float(found[2])
        except ValueError:
            raise ModelError(f"{path}:{number}: {found[2]} is not a number") from None
        if not math.isfinite(value) or found[1] in values:
            raise ModelError(f"{path}:{number}: {line!r} is not finite or is repeated")
        values[found[1]] = value
    if not values:
        raise ModelError(f"{path} holds no parameter")
    return values


def q_bend_counts(values):
    """The quadratic part of the missing charge at 1 pF of signal, in counts."""
    shared = values["vref"] * 1e-12
    return values["q_bend"] * shared * shared / (2e-15 * values["vref"])


# model runs

def compile_model(folder):
    binary = Path(folder).resolve() / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / s) for s in MODEL_SOURCES)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not binary.exists():
        raise ModelError(f"the model does not compile:\n{done.stdout}{done.stderr}")
    return binary


def run_model(binary, params, setting, mode, cs_ff=None, rref=None, fclk_scale=None):
    args = ["vvp", "-n", str(binary), f"+ditcap_params={params}", "+ditcap_noise=0",
            f"+otrim={setting.otrim}", f"+gtrim={setting.gtrim}", f"+mode={mode}"]
    if cs_ff is not None:
        args.append(f"+cs_ff={cs_ff}")
    if rref is not None:
        args.append(f"+rref={rref}")
    if fclk_scale is not None:
        args.append(f"+fclk_scale={fclk_scale}")
    done = subprocess.run(args, capture_output=True, text=True, cwd=binary.parent)
    text = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?i)\b(fatal|error)\b", text):
        raise ModelError(f"the model run ({mode}) failed:\n{text[-2000:]}")
    return text


NUMBER = r"(-?\d+(?:\.\d*)?)"


def read_run(text):
    """The readings of a model run: points [(cs_ff, code)], gain codes {gtrim: code}, ratiometric
    readings [(cs_ff, ratio, rcode, rerr)] and input 2's conversions [(cs_ff, code)]. Every line
    must be read, and the run must reach its end."""
    points, gains, ratios, points2, ended = [], {}, [], [], False
    for line in text.splitlines():
        if ended and line.strip():
            if re.fullmatch(r"\S+: \$finish called at \d+ \(\w+\)", line.strip()):
                continue
            raise ModelError(f"model run: unexpected line after its end: {line!r}")
        found = re.fullmatch(rf"point {NUMBER} (\d+)", line.strip())
        if found:
            points.append((float(found[1]), int(found[2])))
            continue
        found = re.fullmatch(rf"point2 {NUMBER} (\d+)", line.strip())
        if found:
            points2.append((float(found[1]), int(found[2])))
            continue
        found = re.fullmatch(rf"rpoint {NUMBER} (\d+) (\d+) ([01])", line.strip())
        if found:
            ratios.append((float(found[1]), int(found[2]), int(found[3]), int(found[4])))
            continue
        found = re.fullmatch(r"gain (\d+) (\d+)", line.strip())
        if found:
            gtrim = int(found[1])
            if gtrim in gains:
                raise ModelError(f"model run: GTRIM {gtrim} given twice")
            gains[gtrim] = int(found[2])
            continue
        if line.strip() == "end":
            ended = True
            continue
        if line.strip():
            raise ModelError(f"model run: cannot read {line!r}")
    if not ended:
        raise ModelError("model run: it stopped before its end")
    return points, gains, ratios, points2


# measurements

def transitions(points):
    """{k: (Cs, bracket)}: where the code first reaches k, the middle of the two samples around it
    and their distance. Samples are taken in order of Cs; codes that first appear at the same
    sample share a transition, so a missing code has zero width."""
    ordered = sorted(points)
    for (cs_a, code_a), (cs_b, code_b) in zip(ordered, ordered[1:]):
        if cs_a == cs_b and code_a != code_b:
            raise ModelError(f"two codes ({code_a}, {code_b}) at {cs_a} fF")
    found = {}
    highest = ordered[0][1]
    for (cs_before, _), (cs, code) in zip(ordered, ordered[1:]):
        for k in range(highest + 1, code + 1):
            found[k] = ((cs_before + cs) / 2, cs - cs_before)
        highest = max(highest, code)
    return found


def linearity(points, low=LOW_FF, high=HIGH_FF):
    """(largest |INL|, lowest DNL) in counts over the transitions inside low to high. INL is taken
    against the end-point line through the first and last transitions in that span."""
    if not points:
        raise ModelError("no conversions")
    if min(cs for cs, _ in points) > low or max(cs for cs, _ in points) < high:
        raise ModelError(f"the conversions do not span {low} to {high} fF")
    found = transitions(points)
    inside = sorted(k for k, (cs, _) in found.items() if low <= cs <= high)
    if len(inside) < 3:
        raise ModelError(f"{len(inside)} code transitions between {low} and {high} fF")
    first, last = inside[0], inside[-1]
    lsb = (found[last][0] - found[first][0]) / (last - first)
    if lsb <= 0:
        raise ModelError("the transfer does not rise")
    coarse = [k for k in inside if found[k][1] > RESOLUTION * lsb]
    if coarse:
        raise ModelError(f"transition of code {coarse[0]} bracketed by {found[coarse[0]][1]:.4g} fF, "
                         f"coarser than {RESOLUTION} count")
    inl = max(abs(found[k][0] - found[first][0] - (k - first) * lsb) / lsb for k in inside)
    dnl = min((found[k + 1][0] - found[k][0]) / lsb - 1 for k in inside[:-1])
    return inl, dnl


def single_code(points, cs_ff):
    codes = [code for cs, code in points if cs == cs_ff]
    if len(codes) != 1:
        raise ModelError(f"expected one conversion at {cs_ff} fF, found {len(codes)}")
    return codes[0]


def ratio_transfer(ratios):
    """[(cs_ff, ratio)] of a ratiometric sweep; a reading whose reference count was out of range
    (RERR) measures nothing, so it fails."""
    if not ratios:
        raise ModelError("no ratiometric readings")
    flagged = [cs for cs, _, _, rerr in ratios if rerr]
    if flagged:
        raise ModelError(f"RERR set at {flagged[0]} fF: the reference count was out of range")
    return [(cs, ratio) for cs, ratio, _, _ in ratios]


def single_ratio(ratios, cs_ff):
    """(RATIO, RCODE) of the one ratiometric reading at cs_ff; RERR fails."""
    found = [(ratio, rcode, rerr) for cs, ratio, rcode, rerr in ratios if cs == cs_ff]
    if len(found) != 1:
        raise ModelError(f"expected one ratiometric reading at {cs_ff} fF, found {len(found)}")
    ratio, rcode, rerr = found[0]
    if rerr:
        raise ModelError(f"RERR set at {cs_ff} fF: the reference count {rcode} was out of range")
    return ratio, rcode


def worst_linearity(cases):
    """(largest |INL|, lowest DNL) over several (inl, dnl) cases."""
    if not cases:
        raise ModelError("no linearity cases")
    return max(inl for inl, _ in cases), min(dnl for _, dnl in cases)


def largest_error(values, nominal):
    """The largest |value - nominal|, in counts."""
    if not values:
        raise ModelError("no readings to compare")
    return max(abs(value - nominal) for value in values)


def top_figures(ratio):
    """(|RATIO - RATIO_TOP|, OVF) of the reading at 7.0 pF; an overflowed reading is RATIO_OVF."""
    if not 0 <= ratio <= RATIO_OVF:
        raise ModelError(f"RATIO {ratio} is outside 0 to {RATIO_OVF}")
    return abs(ratio - RATIO_TOP), int(ratio == RATIO_OVF)


def pair_error(pairs):
    """The largest |RATIO - CODE| over (ratio, code) pairs taken at one Cs each."""
    if not pairs:
        raise ModelError("no ratio and code pairs")
    return max(abs(ratio - code) for ratio, code in pairs)


def scaled(values, iref_scale=1.0, vref=None, cmp_shift=0.0):
    """The parameters with every sink current times iref_scale, VREF at vref and the comparator's
    offset moved by cmp_shift (V)."""
    if not iref_scale > 0:
        raise ModelError(f"IREF scale {iref_scale} is not positive")
    out = dict(values)
    for name in values:
        if re.fullmatch(r"i_gtrim\d+", name):
            out[name] = values[name] * iref_scale
    if vref is not None:
        out["vref"] = vref
    out["cmp_offset"] = values["cmp_offset"] + cmp_shift
    return out


def gain_step_min(gains):
    """The smallest drop of the code for one GTRIM step up, over GTRIM 0 to 31."""
    if sorted(gains) != list(range(GTRIM_CODES)):
        raise ModelError(f"gain codes for GTRIM {sorted(gains)}, not 0 to {GTRIM_CODES - 1}")
    return min(gains[g] - gains[g + 1] for g in range(GTRIM_CODES - 1))


# the bench

def corner_environment():
    try:
        return {
            "process": os.environ["SIGNOFF_PROCESS"],
            "dir": Path(os.environ["SIGNOFF_DIR"]),
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "name": os.environ["SIGNOFF_CORNER"],
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "kit": Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2",
        }
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set: run this as a signoff command bench") from None


def block_parameters(corner, setting):
    """The model's parameters from this corner's block runs, and the sink's and comparator's figures."""
    sink = block_figures(run_deck("benches/model_sink.spice", "sink", setting, corner), SINK, "model_sink")
    array = block_figures(run_deck("benches/model_array.spice", "array", setting, corner), ARRAY, "model_array")
    buffer = block_figures(run_deck("benches/model_buf.spice", "buf", setting, corner), BUFFER, "model_buf")
    comparator = block_figures(run_deck("benches/model_cmp.spice", "cmp", setting, corner), COMPARATOR,
                               "model_cmp")
    node_params = f".param cr_frozen={array['cr_frozen_ff']:.9g}f"
    node = block_figures(run_deck("benches/model_node.spice", "node", setting, corner, node_params), NODE,
                         "model_node")
    values = parameters(sink, array, buffer, comparator, node, setting, corner["vref"])
    params = corner["dir"] / "ditcap_params.txt"
    write_parameters(params, values, f"block runs at {corner['process']}, frozen OTRIM {setting.otrim}, "
                                     f"GTRIM {setting.gtrim} (tools/model_bench.py); {NOISE_NOTE}")
    return params, values, sink, comparator


def child_cpu():
    """CPU seconds of this process's finished children."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def ratio_reading(binary, params, setting, cs_ff, rref, fclk_scale=None):
    """(RATIO, RCODE) of one ratiometric reading on input 2."""
    text = run_model(binary, params, setting, "rsingle", cs_ff, rref=rref, fclk_scale=fclk_scale)
    return single_ratio(read_run(text)[2], cs_ff)


def input2_code(binary, params, setting, cs_ff):
    """Input 2's absolute code at cs_ff."""
    return single_code(read_run(run_model(binary, params, setting, "asingle2", cs_ff))[3], cs_ff)


def ratio_cases(binary, folder, setting, values):
    """The ratiometric figures at tt: the transfer's INL and DNL, the top of the range, and RATIO's
    moves with VREF, the clock and the comparator's offset; with each sweep's readings and CPU time."""
    nominal = folder / "ditcap_params.txt"

    def variant(name, **change):
        path = folder / f"ditcap_params_{name}.txt"
        write_parameters(path, scaled(values, **change), f"{name}: the block parameters of {nominal.name} with "
                         + ", ".join(f"{key} {value}" for key, value in change.items()) + f"; {NOISE_NOTE}")
        return path

    iref = {scale: variant(f"iref_{scale}", iref_scale=scale) for scale in IREF_SCALES}

    # the transfer: A_R one half-count below RREF, and IREF 0.9 and 1.1 times at the table's RREF
    _, a_r = ratio_reading(binary, nominal, setting, RATIO_NOMINAL_FF, setting.rref)
    sweeps = {"rref_above": (nominal, a_r + 1)}
    sweeps.update({f"iref_{scale:.1f}".replace(".", "p"): (iref[scale], setting.rref) for scale in IREF_SCALES})
    cases, out = [], {"ratio_a_r_model": a_r}
    for name, (params, rref) in sweeps.items():
        before = child_cpu()
        ratios = read_run(run_model(binary, params, setting, "rsweep", rref=rref))[2]
        out[f"ratio_sweep_{name}_readings"] = len(ratios)
        out[f"ratio_sweep_{name}_cpu_s"] = child_cpu() - before
        transfer = ratio_transfer(ratios)
        if name == "rref_above":
            (folder / "ratio_transfer.txt").write_text("".join(f"{cs:.6f} {ratio}\n" for cs, ratio in sorted(transfer)))
        cases.append(linearity(transfer))
    out["ratio_inl_counts"], out["ratio_dnl_min_counts"] = worst_linearity(cases)

    # 7.0 pF with IREF 0.9 times, where the sensor count passes 1,023
    top, _ = ratio_reading(binary, iref[0.9], setting, RATIO_TOP_FF, setting.rref)
    out["ratio_top_7p0"] = top
    out["ratio_top_err_counts"], out["ratio_top_ovf"] = top_figures(top)

    # VREF and the clock at 6.0 pF
    centre, _ = ratio_reading(binary, nominal, setting, RATIO_NOMINAL_FF, setting.rref)
    out["ratio_6p0_model"] = centre
    moved = [ratio_reading(binary, variant(f"vref_{vref}", vref=vref), setting, RATIO_NOMINAL_FF, setting.rref)[0]
             for vref in VREF_CASES]
    out["ratio_vref_err_counts"] = largest_error(moved, centre)
    moved = [ratio_reading(binary, nominal, setting, RATIO_NOMINAL_FF, setting.rref, fclk_scale=scale)[0]
             for scale in FCLK_SCALES]
    out["ratio_fclk_err_counts"] = largest_error(moved, centre)

    # the comparator's offset at +-3 sigma, RREF read again at each as the production trim would
    pairs = []
    for sign, label in ((1, "plus"), (-1, "minus")):
        params = variant(f"cmp_offset_{label}_3sigma", cmp_shift=sign * 3 * CMP_OFFSET_SIGMA)
        _, rref = ratio_reading(binary, params, setting, AGREEMENT_FF, setting.rref)
        for cs_ff in OFFSET_CASES_FF:
            pairs.append((ratio_reading(binary, params, setting, cs_ff, rref)[0], input2_code(binary, params, setting, cs_ff)))
    out["ratio_cmp_offset_err_counts"] = pair_error(pairs)
    return out


def bench(gain_only):
    corner = corner_environment()
    setting = trim.lookup(ROOT / "trim/codes.csv", corner["process"])
    params, values, sink, comparator = block_parameters(corner, setting)
    binary = compile_model(corner["dir"])
    gains = read_run(run_model(binary, params, setting, "gain", GAIN_FF))[1]
    step = gain_step_min(gains)
    points = read_run(run_model(binary, params, setting, "sweep"))[0]
    inl, dnl = linearity(points)
    if gain_only:
        print(f"q_gain_ppm = {values['q_gain'] * 1e6:.4g}")
        print(f"q_bend_counts_per_pf2 = {q_bend_counts(values):.4g}")
        print(f"sink_lambda_per_v = {values['sink_lambda']:.4g}")
        print(f"inl_counts = {inl:.4f}")
        print(f"dnl_min_counts = {dnl:.4f}")
        print(f"gain_trim_step_min_counts = {step}")
        return

    # model: transfer and the conversions at 5.6 and 6.9 pF
    # the swept transfer, for the datasheet's INL and DNL curves (tools/plot_linearity.py)
    (corner["dir"] / "transfer.txt").write_text("".join(f"{cs:.6f} {code}\n" for cs, code in sorted(points)))
    model_code = single_code(read_run(run_model(binary, params, setting, "single", AGREEMENT_FF))[0],
                             AGREEMENT_FF)
    model_high = single_code(read_run(run_model(binary, params, setting, "single", AGREEMENT_HIGH_FF))[0],
                             AGREEMENT_HIGH_FF)

    # input 2 at 5.6 pF: RATIO at the corner's RREF, and the absolute code
    ratio_model, _ = ratio_reading(binary, params, setting, AGREEMENT_FF, setting.rref)
    code2_model = input2_code(binary, params, setting, AGREEMENT_FF)

    # the ratiometric cases at tt; the divider's arithmetic on two counts of one node is the same
    # at every corner, and IREF at 0.9 and 1.1 times moves the counts' scale more than any process
    # corner does once the gain trim is applied
    before = child_cpu()
    ratio = ratio_cases(binary, corner["dir"], setting, values) if corner["name"] == "tt" else {}
    ratio_cpu = child_cpu() - before

    # transistor conversions at 5.6 and 6.9 pF on input 1, and input 2's code and RATIO at 5.6 pF,
    # chained from one wake-up
    log = run_deck("benches/model_convert.spice", "convert", setting, corner)
    found = block_figures(log, CONVERT, "model_convert")
    for name, value in found.items():
        if value != int(value):
            raise ModelError(f"the transistor {name} = {value} is not whole")
    code, code_high = int(found["code_5p6_transistor"]), int(found["code_6p9_transistor"])
    code2, ratio_transistor = int(found["code2_5p6_transistor"]), int(found["ratio_5p6_transistor"])

    print(f"ctot_6p0_pf = {(6.0e-12 + values['c_fixed']) * 1e12:.6g}")
    print(f"c_fixed2_pf = {values['c_fixed2'] * 1e12:.6g}")
    print(f"c_fixed_ref_pf = {values['c_fixed_ref'] * 1e12:.6g}")
    print(f"cref_pf = {values['cref'] * 1e12:.6g}")
    print(f"i_sink_frozen_na = {sink['i_frozen_na']:.6g}")
    print(f"cmp_delay_ns = {comparator['delay_low_ns']:.6g}")
    print(f"q_inj_counts = {values['q_inj'] / (2e-15 * values['vref']):.4g}")
    print(f"q_gain_ppm = {values['q_gain'] * 1e6:.4g}")
    print(f"q_bend_counts_per_pf2 = {q_bend_counts(values):.4g}")
    print(f"inl_counts = {inl:.4f}")
    print(f"dnl_min_counts = {dnl:.4f}")
    print(f"gain_trim_step_min_counts = {step}")
    print(f"code_5p6_model = {model_code}")
    print(f"code_5p6_transistor = {int(code)}")
    print(f"code_err_5p6 = {abs(model_code - int(code))}")
    print(f"code_6p9_model = {model_high}")
    print(f"code_6p9_transistor = {code_high}")
    print(f"code_err_6p9 = {abs(model_high - code_high)}")
    print(f"rref_table = {setting.rref}")
    print(f"ratio_5p6_model = {ratio_model}")
    print(f"ratio_5p6 = {ratio_transistor}")
    print(f"ratio_err_5p6 = {abs(ratio_model - ratio_transistor)}")
    print(f"code2_5p6_model = {code2_model}")
    print(f"code2_5p6_transistor = {code2}")
    print(f"input_match_counts = {abs(code2 - code)}")
    for name, value in ratio.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"ratio_model_cpu_s = {ratio_cpu:.3g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("what", nargs="?", choices=("all", "gain"), default="all",
                        help="all: every figure; gain: the gain trim's step and the transfer's INL "
                             "and DNL, without the transistor conversions and the ratiometric readings")
    args = parser.parse_args(argv)
    try:
        bench(args.what == "gain")
        return 0
    except (ModelError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""Plot RATIO and the absolute code at 6.0 pF on input 2 against IREF's scale, from the model with
the block parameters of a model bench run (ditcap_params.txt in its run folder), every sink current
scaled, at the tt row of the trim table.

Usage: python3 tools/plot_ratio.py RUN_FOLDER/ditcap_params.txt OUT.png "title"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402
import trim  # noqa: E402

CS_FF = 6000.0
SCALES = tuple(round(0.85 + 0.01 * step, 2) for step in range(31))


def sweep(binary, folder, values, setting, scales=SCALES):
    """[(scale, RATIO, absolute code)] at CS_FF, one parameter file a scale."""
    rows = []
    for scale in scales:
        params = folder / f"ditcap_params_iref_{scale}.txt"
        model_bench.write_parameters(params, model_bench.scaled(values, iref_scale=scale),
                                     f"every sink current times {scale}")
        ratio, _ = model_bench.ratio_reading(binary, params, setting, CS_FF, setting.rref)
        rows.append((scale, ratio, model_bench.input2_code(binary, params, setting, CS_FF)))
    return rows


def main(params_path, png_path, title):
    values = model_bench.read_parameters(params_path)
    setting = trim.lookup(trim.ROOT / "trim/codes.csv", "tt")
    folder = trim.ROOT / "build" / "plot_ratio"
    folder.mkdir(parents=True, exist_ok=True)
    rows = sweep(model_bench.compile_model(folder), folder, values, setting)
    scales = [row[0] for row in rows]

    figure, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100)
    ratios = [row[1] for row in rows]
    left.plot(scales, ratios, marker="o", markersize=3, color="tab:blue", linewidth=0.8)
    # a 20-count window, so that one count reads as one count
    middle = round(sum(ratios) / len(ratios))
    left.set_ylim(middle - 10, middle + 10)
    left.set_title(f"ratiometric (RATIO), RREF {setting.rref}", fontsize=9)
    right.plot(scales, [row[2] for row in rows], marker="o", markersize=3, color="tab:orange", linewidth=0.8)
    right.set_title("absolute (CODE)", fontsize=9)
    for axes in (left, right):
        axes.set_xlabel("IREF / 1 uA")
        axes.set_ylabel("code at 6.0 pF, input 2")
        axes.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png_path)
    for scale, ratio, code in rows:
        print(f"{scale:.2f} {ratio} {code}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    try:
        main(*sys.argv[1:4])
    except (model_bench.ModelError, trim.TrimError) as error:
        raise SystemExit(f"plot_ratio: {error}") from None

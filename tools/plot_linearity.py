"""Plot the model's INL and DNL over 5.0 to 7.0 pF from the transfer that the model bench writes
(transfer.txt in its run folder: one conversion a line, Cs in fF and the code).

Usage: python3 tools/plot_linearity.py RUN_FOLDER/transfer.txt OUT.png "title"
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_bench  # noqa: E402


def curves(points, low=model_bench.LOW_FF, high=model_bench.HIGH_FF):
    """Codes, INL and DNL in counts, with the end-point line of model_bench.linearity."""
    found = model_bench.transitions(points)
    inside = sorted(k for k, (cs, _) in found.items() if low <= cs <= high)
    first, last = inside[0], inside[-1]
    lsb = (found[last][0] - found[first][0]) / (last - first)
    inl = [(found[k][0] - found[first][0] - (k - first) * lsb) / lsb for k in inside]
    dnl = [(found[k + 1][0] - found[k][0]) / lsb - 1 for k in inside[:-1]]
    return inside, inl, dnl


def main(data_path, png_path, title):
    points = []
    for number, line in enumerate(Path(data_path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"{data_path}:{number}: expected Cs in fF and a code")
        points.append((float(fields[0]), int(fields[1])))
    codes, inl, dnl = curves(points)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(codes, inl, color="tab:blue", linewidth=0.8)
    top.set_ylabel("INL (count)")
    top.grid(alpha=0.3)
    bottom.plot(codes[:-1], dnl, color="tab:orange", linewidth=0.8)
    bottom.set_ylabel("DNL (count)")
    bottom.set_xlabel("code")
    bottom.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:4])

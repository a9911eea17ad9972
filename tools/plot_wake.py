"""Plot the wake-up from power-down and the first conversion from the waveforms that
benches/wake.spice writes (wake_waves.txt in its run folder: PD, READY, VREFB and SNS as
time/value pairs).

Usage: python3 tools/plot_wake.py RUN_FOLDER/wake_waves.txt OUT.png "title"
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(data_path, png_path, title):
    columns = np.loadtxt(data_path)
    if columns.ndim != 2 or columns.shape[1] != 8:
        raise SystemExit(f"{data_path}: expected 4 waveforms as time/value pairs")
    time = columns[:, 0] * 1e6
    pd, ready, vrefb, sense = columns[:, 1], columns[:, 3], columns[:, 5], columns[:, 7]
    keep = time <= 50
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time[keep], vrefb[keep], label="VREFB", color="tab:blue")
    top.plot(time[keep], sense[keep], label="SNS", color="tab:purple", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="lower right")
    top.grid(alpha=0.3)
    bottom.plot(time[keep], pd[keep], label="PD", color="tab:red")
    bottom.plot(time[keep], ready[keep], label="READY", color="tab:green")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="center right")
    bottom.grid(alpha=0.3)
    figure.suptitle(title, fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:4])

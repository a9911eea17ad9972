"""Plot one conversion from the waveforms that benches/plot_convert.spice writes."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(data_path, png_path):
    columns = np.loadtxt(data_path)
    if columns.ndim != 2 or columns.shape[1] != 8:
        raise SystemExit(f"{data_path}: expected 4 waveforms as time/value pairs")
    time = columns[:, 0] * 1e6
    sense, vrefb, comparator, busy = columns[:, 1], columns[:, 3], columns[:, 5], columns[:, 7]
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(time, (sense - vrefb) * 1e3, color="tab:blue")
    top.set_ylabel("SNS - VREFB (mV)")
    top.set_ylim(-20, 120)
    top.grid(alpha=0.3)
    bottom.plot(time, comparator, label="CMP", color="tab:orange")
    bottom.plot(time, busy, label="BUSY", color="tab:green")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left")
    bottom.grid(alpha=0.3)
    figure.suptitle("Conversion at 6.0 pF, frozen production trim, tt (buf, cmp, sw, sink extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:3])

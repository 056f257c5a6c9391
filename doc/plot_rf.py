"""rf figures as a plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna.measure import BOLTZMANN, RS, T0, read_table


def main(folder, output):
    folder = Path(folder)
    print(f"reading the rf tables in {folder}")
    ac = read_table(folder / "rf_ac.txt", "frequency", ["v(port)", "v(rfin)", "v(out)"], True)
    noise = read_table(folder / "rf_noise.txt", "frequency", ["inoise_spectrum"], False)

    # compute the curves
    s11 = 20 * np.log10(np.abs(2 * ac["v(port)"] - 1))
    gain = 20 * np.log10(np.abs(ac["v(out)"] / ac["v(rfin)"]))
    nf = 10 * np.log10(1 + noise["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * T0 * RS))

    # draw them
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    for axis, x, y, label, limit in (
            (axes[0], ac["frequency"], s11, "S11 (dB)", -10),
            (axes[1], ac["frequency"], gain, "gain (dB)", 12),
            (axes[2], noise["frequency"], nf, "NF (dB)", 4.5)):
        axis.semilogx(x, y)
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].axvspan(50e6, 2e9, color="green", alpha=0.06)
    axes[1].axvspan(50e6, 2e9, color="green", alpha=0.06)
    axes[2].axvspan(200e6, 2e9, color="green", alpha=0.06)
    axes[2].set_xlabel("frequency (Hz)")
    figure.suptitle("rf testbench, schematic, tt")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

"""rf figures as a plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna.datasheet import core_view
from lna.measure import BOLTZMANN, RS, T0, read_table


def main(output, folders):
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    views = {}
    for folder in map(Path, folders):
        corner = folder.name
        print(f"reading the rf tables of {corner} in {folder}")
        ac = read_table(folder / "rf_ac.txt", "frequency", ["v(port)", "v(rfin)", "v(out)"], True)
        noise = read_table(folder / "rf_noise.txt", "frequency", ["inoise_spectrum"], False)
        views.setdefault(core_view(folder), []).append(corner)

        # compute the curves
        s11 = 20 * np.log10(np.abs(2 * ac["v(port)"] - 1))
        gain = 20 * np.log10(np.abs(ac["v(out)"] / ac["v(rfin)"]))
        nf = 10 * np.log10(1 + noise["inoise_spectrum"] ** 2 / (4 * BOLTZMANN * T0 * RS))

        # draw them
        axes[0].semilogx(ac["frequency"], s11, label=corner)
        axes[1].semilogx(ac["frequency"], gain, label=corner)
        axes[2].semilogx(noise["frequency"], nf, label=corner)

    # limits and bands
    for axis, label, limit, low in ((axes[0], "S11 (dB)", -10, 50e6), (axes[1], "gain (dB)", 12, 50e6),
                                    (axes[2], "NF (dB)", 4.5, 200e6)):
        axis.axhline(limit, color="grey", linestyle="--", linewidth=0.8)
        axis.axvspan(low, 2e9, color="green", alpha=0.06)
        axis.set_ylabel(label)
        axis.grid(True, which="both", linewidth=0.3)
    if len(folders) > 1:
        axes[0].legend(fontsize=7, loc="lower left")
    axes[2].set_xlabel("frequency (Hz)")
    title = "; ".join(f"{view} core, {', '.join(corners)}" for view, corners in views.items())
    figure.suptitle(f"rf testbench, {title}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_rf.py OUTPUT FOLDER...")
    main(sys.argv[1], sys.argv[2:])

"""Output impedance and isolation as a plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna.datasheet import core_view, output_impedance, read_sparam


def main(folder, output):
    folder = Path(folder)
    corner = folder.name
    view = core_view(folder)
    print(f"reading the sparam tables in {folder}")
    frequency, s = read_sparam(folder)
    impedance = output_impedance(s[:, 1, 1])
    admittance = 1 / impedance

    figure, axes = plt.subplots(3, 1, figsize=(6, 7), sharex=True)

    # output impedance as parallel R and C
    axes[0].semilogx(frequency, np.abs(impedance), label="|Zout|")
    axes[0].semilogx(frequency, 1 / admittance.real, label="parallel R")
    axes[0].set_ylabel("ohm")
    axes[0].legend(fontsize=7)
    axes[1].semilogx(frequency, admittance.imag / (2 * np.pi * frequency) * 1e12)
    axes[1].set_ylabel("parallel C (pF)")

    # transmission both ways
    axes[2].semilogx(frequency, 20 * np.log10(np.abs(s[:, 1, 0])), label="S21")
    axes[2].semilogx(frequency, 20 * np.log10(np.abs(s[:, 0, 1])), label="S12")
    axes[2].set_ylabel("dB, 50 ohm")
    axes[2].legend(fontsize=7)
    axes[2].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.axvspan(50e6, 2e9, color="green", alpha=0.06)
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"sparam testbench, out with rfin ended in 50 ohm\n{view} core, {corner}",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_zout.py FOLDER OUTPUT")
    main(sys.argv[1], sys.argv[2])

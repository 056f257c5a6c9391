"""Supply and signal gain as a plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna.datasheet import core_view
from lna.measure import read_table


def main(output, folders):
    figure, axis = plt.subplots(figsize=(6, 4))
    views = {}
    for number, folder in enumerate(map(Path, folders)):
        corner = folder.name
        print(f"reading the supply tables of {corner} in {folder}")
        signal = read_table(folder / "supply_signal.txt", "frequency", ["v(rfin)", "v(out)"], True)
        supply = read_table(folder / "supply_vdd.txt", "frequency", ["v(vddx)", "v(out)"], True)
        views.setdefault(core_view(folder), []).append(corner)

        # one colour a corner, signal solid and supply dashed
        colour = f"C{number}"
        axis.semilogx(signal["frequency"], 20 * np.log10(np.abs(signal["v(out)"] / signal["v(rfin)"])),
                      color=colour, label=f"signal, {corner}")
        axis.semilogx(supply["frequency"], 20 * np.log10(np.abs(supply["v(out)"] / supply["v(vddx)"])),
                      color=colour, linestyle="--", label=f"supply, {corner}")

    axis.axvspan(10e6, 2e9, color="green", alpha=0.06)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain to out (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, ncol=2)
    title = "; ".join(f"{view} core, {', '.join(corners)}" for view, corners in views.items())
    axis.set_title(f"supply testbench, supply at VDDX against signal at rfin\n{title}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: plot_supply.py OUTPUT FOLDER...")
    main(sys.argv[1], sys.argv[2:])

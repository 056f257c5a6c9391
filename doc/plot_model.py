"""Model against transistors as a plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna import model
from lna.measure import RS


def curves(folder):
    response = model.responses(model.small_signal_tables(folder))
    table = response["all"]
    noise = response["noise_all"]
    return {
        "frequency": table["frequency"],
        "s11": 20 * np.log10(np.abs(2 * table["v(port)"] - 1)),
        "gain": 20 * np.log10(np.abs(table["v(out)"] / table["v(rfin)"])),
        "noise_frequency": noise["frequency"],
        "nf": model.noise_figure(noise["inoise_spectrum"], RS),
    }


def main(folder, output):
    folder = Path(folder)
    print(f"reading the transistor and model tables in {folder}")
    transistor = curves(folder / "transistor")
    fitted = curves(folder / "model")

    # draw both on each axis
    figure, axes = plt.subplots(3, 1, figsize=(6, 6.5), sharex=True)
    for axis, name, scale, label in ((axes[0], "s11", "frequency", "S11 (dB)"),
                                     (axes[1], "gain", "frequency", "gain (dB)"),
                                     (axes[2], "nf", "noise_frequency", "NF (dB)")):
        axis.semilogx(transistor[scale], transistor[name], label="transistors, extracted core")
        axis.semilogx(fitted[scale], fitted[name], linestyle="--", label="Verilog-A model")
        axis.set_ylabel(label)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].legend(fontsize=8)
    axes[2].set_xlabel("frequency (Hz)")
    figure.suptitle(f"model bench, {folder.name}")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

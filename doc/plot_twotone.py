"""Two-tone levels as a plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from lna.datasheet import core_view
from lna.measure import PRODUCTS, TONES, iip3_level, read_table, tone_amplitudes


def level(path):
    """Input per tone, and fundamental and IM3 at out in dBV, at one level."""
    figures = iip3_level(path)
    table = read_table(path, "time", ["v(emf)", "v(out)"], False)
    output = tone_amplitudes(table["time"], table["v(out)"], TONES + PRODUCTS, path.name)
    return figures["input_dbm"], 20 * np.log10(min(output[:2])), figures["im3_db"], figures["iip3_dbm"]


def main(folder, output):
    folder = Path(folder)
    corner = folder.name
    view = core_view(folder)
    points = []
    for name in ("iip3_lo.txt", "iip3_hi.txt"):
        print(f"fitting the tones in {folder / name}")
        points.append(level(folder / name))
    inputs, fundamentals, products, intercepts = map(np.array, zip(*points))

    # Draw the 1:1 and 3:1 lines through the upper level, as the iip3 figure does.
    intercept = intercepts[-1]
    span = np.linspace(inputs.min() - 10, intercept + 5, 50)
    fundamental_line = fundamentals[-1] + (span - inputs[-1])
    product_line = products[-1] + 3 * (span - inputs[-1])
    crossing = fundamentals[-1] + (intercept - inputs[-1])

    figure, axis = plt.subplots(figsize=(6, 4.2))
    axis.plot(span, fundamental_line, color="C0", linewidth=0.8, linestyle="--")
    axis.plot(span, product_line, color="C1", linewidth=0.8, linestyle="--")
    axis.plot(inputs, fundamentals, "o", color="C0", label="fundamental, 840 and 860 MHz")
    axis.plot(inputs, products, "s", color="C1", label="IM3, 820 and 880 MHz")
    axis.plot([intercept], [crossing], "x", color="k")
    axis.annotate(f"IIP3 {intercept:.2f} dBm", (intercept, crossing), textcoords="offset points",
                  xytext=(-90, 8), fontsize=8)
    axis.set_xlabel("available input power per tone (dBm)")
    axis.set_ylabel("amplitude at out (dBV)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title(f"iip3 testbench, {view} core, {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_twotone.py FOLDER OUTPUT")
    main(sys.argv[1], sys.argv[2])

"""Start-up waveforms as a plot"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

from lna.datasheet import core_view
from lna.measure import STARTUP_EVENTS, STARTUP_NAMES, US, read_table

TITLES = {"slow": "100 us ramp", "fast": "100 ns ramp", "brownout": "2 us at 0.4 V",
          "pause": "10 us pause at 0.7 V"}
CURRENTS = (("i(vp1)", "ib1"), ("i(vp2)", "ib2"), ("i(vp3)", "ibp"))


def main(folder, output):
    folder = Path(folder)
    corner = folder.name
    view = core_view(folder)
    figure, axes = plt.subplots(2, len(STARTUP_EVENTS), figsize=(11, 4.8), sharey="row")
    for column, event in enumerate(STARTUP_EVENTS):
        print(f"reading startup_{event}.txt in {folder}")
        table = read_table(folder / f"startup_{event}.txt", "time", STARTUP_NAMES, False)
        time = table["time"] / US

        # supply and output
        top = axes[0, column]
        top.plot(time, table["v(vdd)"], label="vdd")
        top.plot(time, table["v(out)"], label="out")
        top.set_title(TITLES[event], fontsize=9)
        top.grid(True, linewidth=0.3)

        # bias currents as delivered
        bottom = axes[1, column]
        for probe, label in CURRENTS:
            bottom.plot(time, table[probe] * 1e6, label=label)
        bottom.set_xlabel("time (us)")
        bottom.grid(True, linewidth=0.3)

    axes[0, 0].set_ylabel("voltage (V)")
    axes[1, 0].set_ylabel("bias current (uA)")
    axes[0, 0].legend(fontsize=7)
    axes[1, 0].legend(fontsize=7)
    figure.suptitle(f"startup testbench, {view} core, {corner}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    print(f"wrote {output}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_startup.py FOLDER OUTPUT")
    main(sys.argv[1], sys.argv[2])

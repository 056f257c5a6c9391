# lna_core layout

import math
import os
import sys
from collections import namedtuple
from pathlib import Path

# klayout.db, imported by load_kit so that the current table can be checked without KLayout
db = None

# device sizes as in the schematic (w and l in um); one entry sizes every copy, so M2 sizes M2, M2b, M2c and M2d
SIZES = {
    "M1n": dict(w=18, l=0.13, ng=12),
    "M1r": dict(w=1.5, l=0.13, ng=1),
    "M1p": dict(w=112, l=0.13, ng=28),
    "M2": dict(w=52, l=0.13, ng=26),
    "M2r": dict(w=2, l=0.13, ng=1),
    "M3": dict(w=80, l=0.13, ng=20),
    "M3r": dict(w=6, l=0.13, ng=2),
    "Mp": dict(w=36, l=0.3, ng=18),
    "Mpr": dict(w=2, l=0.3, ng=1),
    "Me1n": dict(w=0.5, l=0.13, ng=1),
    "Me1p": dict(w=1, l=0.13, ng=1),
    "Me2n": dict(w=0.5, l=0.13, ng=1),
    "Me2p": dict(w=2, l=0.13, ng=1),
    "Msw": dict(w=396, l=0.2, ng=18),
    "Mhp": dict(w=0.15, l=2, ng=1),
    "Mhn": dict(w=0.15, l=10, ng=1),
    "Mcs": dict(w=48, l=0.13, ng=12),
    "Mcd": dict(w=21, l=0.13, ng=6),
    "Mct": dict(w=0.3, l=20, ng=1),
    "Rf2": dict(w=4, l=1.43),
    "Rf1": dict(w=4, l=1.69),
    "RB1": dict(w=0.5, l=12),
    "RB2": dict(w=0.5, l=4),
    "RB3": dict(w=0.5, l=26),
    "RBp": dict(w=0.5, l=50),
    "C1": dict(w=52, l=52),
    "C2": dict(w=58, l=58),
    "C3": dict(w=36, l=36),
    "Cp": dict(w=30, l=30),
    "Ct": dict(w=36, l=18.8),
}

# matched arrays, left to right, in two islands of shared diffusion split by "|"; D is an end dummy, a
# reference finger is drawn between two dummy gates, and NAME:K is a piece of K fingers of quarter NAME
# Each reference sits where its stress term 1/(SA+L/2) + 1/(SB+L/2) meets its quarters' mean, which
# splits a quarter into two pieces; the pieces keep an even finger count, so that sources face each end.
M1N_ARRAY = "D D M1n:4 M1r M1n:8 M1nb:8 M1rb M1nb:4 D D | D D M1nc:4 M1rc M1nc:8 M1nd:8 M1rd M1nd:4 D D"
M2_ARRAY = "D M2:6 M2r M2:20 M2b:20 M2rb M2b:6 D | D M2c:6 M2rc M2c:20 M2d:20 M2rd M2d:6 D"
MP_ARRAY = "D Mp:4 Mpr Mp:14 Mpb:14 Mprb Mpb:4 D | D Mpc:4 Mprc Mpc:14 Mpd:14 Mprd Mpd:4 D"

# Rf units left to right, with the nets of their lower and upper heads
RF_UNITS = [
    ("Rf2g", "tap", "fb"), ("Rf2f", "tap", "fb"), ("Rf2e", "tap", "fb"), ("Rf2d", "tap", "fb"),
    ("Rf2c", "tap", "fb"), ("Rf2b", "tap", "fb"), ("Rf2a", "tap", "fb"), ("Rf1a", "tap", "rf1a"),
    ("Rf1b", "rf1b", "rf1a"), ("Rf1c", "rf1b", "rf1c"), ("Rf1d", "stg", "rf1c"),
]

# ports, each on the edge where the top level meets it and on the metal that it arrives on: the rfin pad and
# the bias block on the left, the mixer below the canceller, the supply on the right and the ground below
PORTS = {
    "rfin": ("left", "tm2"),
    "fb": ("left", "m3"),
    "en": ("left", "m3"),
    "ib1": ("left", "m5"),
    "ib2": ("left", "m5"),
    "ibp": ("left", "m5"),
    "out": ("bottom", "m4"),
    "vdd": ("right", "m5"),
    "vss": ("bottom", "m5"),
}

OUTPUT = Path("build/gds/lna_core.gds")


# Current density

# kit limits (SG13G2 Process Specification, Section 2.15, 11 years at 105 C):
# narrowest width (um), widest narrow line (um), mA on a narrow line, mA per um above it
METAL_LIMITS = {
    "m1": (0.16, 0.36, 0.36, 1.0),
    "m2": (0.2, 0.3, 0.6, 2.0),
    "m3": (0.2, 0.3, 0.6, 2.0),
    "m4": (0.2, 0.3, 0.6, 2.0),
    "m5": (0.2, 0.3, 0.6, 2.0),
    "tm1": (1.64, 1.64, 24.6, 15.0),
    "tm2": (2.0, 2.0, 32.0, 16.0),
}
CUT_LIMITS = {"cont": 0.3, "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4, "topvia2": 10.0}

# currents at fast_hot in mA (devices testbench on the schematic); the mirror ratios give the references
INVERTER = 2.86
M2_CURRENT = 8.36
MP_CURRENT = 5.11
M3_CURRENT = 3.96
IB1 = INVERTER / 12
IB2 = M2_CURRENT / 26
IBP = MP_CURRENT / 18

Segment = namedtuple("Segment", "current metals widths width cuts at cuts_at")


# a metal written as m2:10.7 has a width of its own, the others take width
def segment(current, metals="", width=0.0, at=None, cuts_at=None, **cuts):
    names, widths = [], []
    for token in metals.split():
        name, _, own = token.partition(":")
        names.append(name)
        widths.append(float(own) if own else width)
    least = min(widths) if widths else width
    return Segment(current, tuple(names), tuple(widths), least, cuts, at, cuts_at)


# where the precharge's table entries are drawn (um)
PRECHARGE_STRIP = (54.62, 30.88)
PRECHARGE_BAR = (60.8, 30.88)
Q_LINE = (100.0, 15.3)
Q_RISER = (157.41, 0.0)
RFIN_DROP = (61.89, 45.0)
RFIN_DROP_CUT = (61.89, 34.33)
Q_CROSSING = (157.41, 12.15)

# supply current through the vdd strap beside its pin at the right edge
SUPPLY = INVERTER + M2_CURRENT / 26 * 4 + MP_CURRENT + IBP * 4 + M3_CURRENT

# each segment's worst current, the metals that carry it side by side, their least width, cuts per via level,
# and where it is drawn (um): at is a point on every listed metal, cuts_at a cut of each listed array
CURRENTS = {
    # inverter
    "M1n drain strip": segment(INVERTER / 24, "m2", 0.2, at=(11.53, 2.75), via1=1, via2=1),
    "M1n drain bar, left pair": segment(INVERTER * 10 / 24, "m3", 0.65, at=(12.04, 2.75)),
    "M1n drain bar, right pair": segment(INVERTER * 10 / 24, "m3", 0.65, at=(43.74, 2.75)),
    "stg riser": segment(INVERTER / 2, "m5", 0.8, at=(23.77, 8.0), cuts_at=(23.77, 2.75), via3=4, via4=4),
    "M1p drain strip": segment(INVERTER / 14, "m2", 0.2, at=(20.71, 16.5), via1=1, via2=1),
    "M1p drain bar": segment(INVERTER * 3 / 14, "m3", 0.4, at=(21.22, 16.5)),
    "M1p source strip": segment(INVERTER / 14, "m1", 0.16, at=(20.2, 14.4), cuts_at=(20.2, 14.7), via1=1),
    "M1p vp bus": segment(INVERTER / 2, "m1 m2:2.0 m3:2.0", 0.61, at=(20.71, 13.9), via1=33, via2=132),
    "stg spine": segment(0.0, "m4", 0.6, at=(52.36, 30.0), cuts_at=(52.36, 16.5), via3=4),
    "M1n source stack": segment(INVERTER + IB1, cuts_at=(20.0, 0.9), via1=228, via2=2205, via3=2205, via4=2205),
    "M1n vss strap": segment(INVERTER + IB1, "m2:10.7 m3 m4 m5 tm1", 10.2, at=(25.0, -4.0)),
    "M1n return": segment(INVERTER + IB1, "m2 m3 m4 m5 tm1:10.2", 4.5, at=(75.0, -6.75)),

    # canceller and follower
    "M2 drain strip": segment(M2_CURRENT / 52, "m2", 0.2, at=(70.05, 2.6), via1=1, via2=1),
    "M2 source stack": segment(M2_CURRENT + IB2, cuts_at=(100.0, 0.9), via1=393, via2=1452, via3=1452, via4=1452),
    "M2 vss strap": segment((M2_CURRENT + IB2) / 2, "m2:5.7 m3 m4 m5 tm1:10.2", 5.2, at=(80.0, -1.4)),
    "vss join": segment(M2_CURRENT + IB2, "m2 m3 m4 m5", 4.0, at=(100.18, -4.25)),
    "M3 source strip": segment(M3_CURRENT / 10, "m2", 0.2, at=(54.32, 5.0), via1=2, via2=2),
    "M3 drain strip": segment(M3_CURRENT / 10, "m2", 0.2, at=(53.81, 2.8), via1=2, via2=2),
    "M3 drain bar": segment(M3_CURRENT, "m3 m4", 1.2, at=(54.32, 2.8), cuts_at=(59.0, 2.8), via3=44, via4=34),
    "M3 drain sheet": segment(M3_CURRENT, "m5", 8.0, at=(59.0, 7.0)),
    "out bar": segment(M3_CURRENT, "m3 m4", 1.2, at=(70.56, 2.6), cuts_at=(60.0, 5.0), via3=58),
    "Mp drain strip": segment(MP_CURRENT / 36, "m2", 0.2, at=(70.39, 15.5), via1=1, via2=1),
    "Mp drain bar": segment(MP_CURRENT * 5 / 36, "m3", 1.2, at=(71.07, 15.5)),
    "Mp riser": segment(MP_CURRENT / 4, "m4", 0.7, at=(76.85, 8.0), cuts_at=(76.85, 15.5), via3=4),
    "Mp source stack": segment(MP_CURRENT + IBP, cuts_at=(100.0, 13.0), via1=387, via2=2256, via3=232, via4=232),

    # supply switch and its vp and vdd paths
    "switch drain strip": segment(INVERTER / 36, "m1", 0.16, at=(2.85, 25.35)),
    "switch source strip": segment(INVERTER / 36, "m2", 0.2, at=(3.43, 36.5), via1=8, via2=8),
    "switch bus": segment(INVERTER / 2, "m1 m2 m3", 1.56, at=(5.0, 24.4), via1=291, via2=291),
    "vp riser": segment(INVERTER / 2, "m4 m5", 2.0, at=(21.46, 24.0), via3=40, via4=68),
    "vp riser neck": segment(INVERTER / 2, "m5", 1.0, at=(21.46, 17.0)),
    "switch vdd bar": segment(INVERTER, "m3 m4", 4.0, at=(30.0, 36.5), via3=304, via4=304),
    "switch vdd riser": segment(INVERTER, "m4 m5", 6.0, at=(7.6, 22.0), via4=504),

    # vdd strap, from its pin at the right edge; under M1p it steps down to Metal2 and Metal3 below the vp bus
    "vdd strap, left of M1p": segment(INVERTER, "m2 m3", 4.1, at=(15.0, 12.15)),
    "vdd strap under M1p": segment(INVERTER, "m2 m3", 1.9, at=(27.9, 11.05)),
    "vdd strap, M1p to M3": segment(INVERTER, "m2 m3 m5", 4.1, at=(48.0, 12.15)),
    "vdd strap, Mp side": segment(SUPPLY, "m2 m3 m5", 4.1, at=(150.0, 12.15)),

    # reference tracks, ib1, r2, r2d and ibp
    "bias tracks": segment(max(IB1, IB2, IBP), "m3", 0.5, at=(20.0, 7.45)),

    # ports to the edges
    "ib1 line": segment(IB1, "m5", 0.5, at=(2.5, 7.45), cuts_at=(5.3, 7.45), via3=1, via4=1),
    "ib2 line": segment(IB2, "m3", 0.5, at=(40.0, 8.45), cuts_at=(5.3, 8.45), via3=1, via4=1),
    "ibp line": segment(IBP, "m3", 0.5, at=(40.0, 9.45), cuts_at=(5.3, 9.45), via3=1, via4=1),
    "ibp crossing": segment(IBP, "m4", 0.6, at=(60.46, 12.0), cuts_at=(60.46, 9.45), via3=1),
    "out pin": segment(MP_CURRENT - M3_CURRENT, "m3 m4", 1.6, at=(134.28, -4.0), via3=90),
    "rfin pin": segment(0.0, "tm2", 2.0, at=(10.0, 56.0), cuts_at=(25.73, 56.0), topvia2=1),
    "fb pin": segment(0.0, "m2 m3", 1.3, at=(3.0, 55.16)),

    # rfin precharge; it carries a pulse of up to 9 mA for under 2 us after power-up (function testbench
    # at fast_hot_wcs) and no current in operation, and the kit's limits are for DC over eleven years
    "precharge strip": segment(0.0, "m2", 0.2, at=PRECHARGE_STRIP, via1=1, via2=1),
    "precharge bar": segment(0.0, "m3", 0.6, at=PRECHARGE_BAR),
    "q line": segment(0.0, "m5", 0.6, at=Q_LINE),
    "q riser": segment(0.0, "m4", 0.6, at=Q_RISER),
    "rfin drop": segment(0.0, "m4", 0.6, at=RFIN_DROP, cuts_at=RFIN_DROP_CUT, via3=1),
    "vdd strap at the q crossing": segment(SUPPLY, "m2 m3", 4.1, at=Q_CROSSING),
}


def capacity(metal, width):
    narrowest, narrow, narrow_current, per_um = METAL_LIMITS[metal]
    if width < narrowest - 1e-9:
        return 0.0
    if width <= narrow + 1e-9:
        return narrow_current
    return per_um * width


def shortfalls(table):
    found = []
    for name, entry in table.items():
        if entry.metals:
            carried = sum(capacity(metal, width) for metal, width in zip(entry.metals, entry.widths))
            if carried < entry.current - 1e-9:
                found.append(f"{name}: {entry.width:g} um of {'+'.join(entry.metals)} carries {carried:.2f} mA, "
                             f"{entry.current:.2f} mA flows")
        for via, count in entry.cuts.items():
            if count * CUT_LIMITS[via] < entry.current - 1e-9:
                found.append(f"{name}: {count} {via} cuts carry {count * CUT_LIMITS[via]:.2f} mA, "
                             f"{entry.current:.2f} mA flows")
    return found


def check_currents(table):
    found = shortfalls(table)
    for line in found:
        print(f"lna_core: current density: {line}")
    if found:
        raise SystemExit(f"lna_core: {len(found)} segments fall short of the kit's current-density limits")
    print(f"lna_core: {len(table)} segments within the kit's current-density limits at fast_hot")


# Drawing

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
    "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
    "nwell": (31, 0), "nbulay": (32, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "extblock": (111, 0), "topvia1": (125, 0), "tm1": (126, 0), "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]

# cut size, cut space, enclosure below, enclosure above (um)
CUTS = {
    "via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05), "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.1, 0.42), "topvia2": (0.9, 1.06, 0.5, 0.5),
}

# row geometry (um): tie row at the base, then the active, straps and tracks
TIE_HEIGHT = 1.0
ACTIVE_BASE = 2.0
BUS_TOP = 1.7
DEVICE_GAP = 0.8
ARRAY_GAP = 2.6
TRACK_WIDTH = CURRENTS["bias tracks"].width
TRACK_PITCH = 1.0
RING_WIDTH = 1.0
RING_GAP = 1.0

# the tie PCells draw their Metal1 this far inside the tie (um)
TIE_METAL_INSET = 0.03

# space beside a Metal1 line wider than 0.3 um over a run above 1 um (M1.e); a ring's tie and a bus of another
# net beside it are both wide, so they keep at least this space
M1_WIDE_SPACE = 0.22

# top of the Metal3 gate straps above the active
STRAP_TOP = 0.45

# switch row: space between quarters, and between the halves for the rfin riser (um)
SWITCH_GAP = 0.3
SWITCH_SPLIT = 2.5

# abutted PCells overlap by this much, so that their end strips coincide
ABUT = 0.3

# Metal2 drain jumper length, the shortest 0.2 um wide piece that meets M2.d
JUMPER = 0.72

# a Metal1 bus under the active for strips dropped onto it inside a ring: its bottom and top, below the base;
# its bottom keeps M1.e's space above the ring's tie under it
DROP = (round(ACTIVE_BASE - TIE_HEIGHT + TIE_METAL_INSET - M1_WIDE_SPACE, 3), 0.2)

# drain bars: centre above the active base (um), the segment that sizes the bar
BARS = {
    "stg_n": (0.75, "M1n drain bar, left pair"),
    "stg_n2": (0.75, "M1n drain bar, right pair"),
    "out": (0.6, "out bar"),
    "vdd_m3": (0.8, "M3 drain bar"),
    "out_m3": (3.0, "out bar"),
    "stg_p": (2.0, "M1p drain bar"),
    "vdd_sw": (11.0, "switch vdd bar"),
    "out_p": (1.0, "Mp drain bar"),
    "pc": (2.0, "precharge bar"),
}


def load_kit():
    global db
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("lna_core: PDK_ROOT is not set")
    import klayout.db
    db = klayout.db
    klayout_root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    sys.path.append(str(klayout_root / "python"))
    sys.path.append(str(klayout_root / "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def um(value):
    return int(round(value * 1000))


def size(value):
    return f"{value:.4g}u"


def snap(value):
    return round(value / 0.005) * 0.005


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("lna_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cache = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
        return (x0, y0, x1, y1)

    # fill a box with cuts; a named segment's current sets the least count
    def cuts(self, via, x0, y0, x1, y1, name=None):
        cut, space, _, _ = CUTS[via]
        pitch = cut + space
        columns = int((x1 - x0 - cut) / pitch + 1e-6) + 1
        rows = int((y1 - y0 - cut) / pitch + 1e-6) + 1
        if columns < 1 or rows < 1:
            raise SystemExit(f"lna_core: no room for a {via} cut in {x1 - x0:.2f} x {y1 - y0:.2f} um ({name})")
        need = math.ceil(CURRENTS[name].current / CUT_LIMITS[via] - 1e-9) if name and via in CURRENTS[name].cuts else 0
        if columns * rows < need:
            raise SystemExit(f"lna_core: {name} has {columns * rows} {via} cuts, its current needs {need}")
        left = snap((x0 + x1) / 2 - ((columns - 1) * pitch + cut) / 2)
        bottom = snap((y0 + y1) / 2 - ((rows - 1) * pitch + cut) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(via, x, y, x + cut, y + cut)
        return columns * rows

    # a column of exactly the segment's cuts, centred in a strip
    def cut_column(self, via, x, y0, y1, name):
        cut, space, enclosure, _ = CUTS[via]
        count = CURRENTS[name].cuts[via]
        height = count * cut + (count - 1) * space
        if height > y1 - y0 - 2 * enclosure + 1e-6:
            raise SystemExit(f"lna_core: {name} needs {count} {via} cuts, its bar is {y1 - y0:.2f} um tall")
        bottom = snap((y0 + y1) / 2 - height / 2)
        for index in range(count):
            y = bottom + index * (cut + space)
            self.box(via, x - cut / 2, y, x + cut / 2, y + cut)

    def stack(self, bottom, top, x0, y0, x1, y1, name=None):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            via = VIAS[level]
            margin = max(CUTS[via][2], CUTS[via][3])
            self.cuts(via, x0 + margin, y0 + margin, x1 - margin, y1 - margin, name)
        return (x0, y0, x1, y1)

    # a vertical wire whose width comes from the current table
    def wire(self, metal, name, x, y0, y1):
        width = CURRENTS[name].width
        return self.box(metal, x - width / 2, y0, x + width / 2, y1)

    def label(self, metal, net, x0, y0, x1, y1):
        number = LAYERS[metal][0]
        self.box(metal, x0, y0, x1, y1)
        self.top.shapes(self.layout.layer(number, 2)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
        text = db.Text(net, db.Trans(um((x0 + x1) / 2), um((y0 + y1) / 2)))
        self.top.shapes(self.layout.layer(number, 25)).insert(text)

    # place a kit PCell, made once for each parameter set
    def pcell(self, name, params, x, y, rotation=0):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cache:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise SystemExit(f"lna_core: the kit has no PCell {name}")
            self.cache[key] = cell
        cell = self.cache[key]
        trans = db.Trans(rotation, False, um(x), um(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return cell, trans

    # substrate or well tie over a box
    def tie(self, kind, x0, y0, x1, y1):
        name = "ptap1" if kind == "n" else "ntap1"
        self.pcell(name, {"w": size(x1 - x0), "l": size(y1 - y0)}, x0, y0)

    # a tie ring of four sides; its bottom side is the row's tie under the bus
    def ring(self, kind, x0, y0, x1, y1):
        self.tie(kind, x0, y0, x1, y0 + TIE_HEIGHT)
        self.tie(kind, x0, y0 + TIE_HEIGHT, x0 + RING_WIDTH, y1 - RING_WIDTH)
        self.tie(kind, x1 - RING_WIDTH, y0 + TIE_HEIGHT, x1, y1 - RING_WIDTH)
        self.tie(kind, x0, y1 - RING_WIDTH, x1, y1)
        for side in ((x0, y0, x1, y0 + TIE_HEIGHT), (x0, y0, x0 + RING_WIDTH, y1),
                     (x1 - RING_WIDTH, y0, x1, y1), (x0, y1 - RING_WIDTH, x1, y1)):
            self.box("m1", side[0] + 0.08, side[1] + 0.08, side[2] - 0.08, side[3] - 0.08)
        if kind == "p":
            self.box("nwell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)

    def active_width(self, kind, params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self.cache:
            self.cache[key] = self.layout.create_cell(kind, "SG13_dev", params)
        box = self.cache[key].bbox_per_layer(self.index["activ"])
        return box.width() / 1000

    def shapes_of(self, cell, trans, layer):
        found = []
        for shape in db.Region(cell.begin_shapes_rec(self.index[layer])).merged().each():
            box = shape.bbox().transformed(trans)
            found.append((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000))
        return sorted(found)


# MOS rows

def base_name(name):
    return name if name in SIZES else name[:-1]


def is_reference(name):
    return base_name(name).endswith("r")


def mos_params(params):
    return {"w": size(params["w"]), "l": size(params["l"]), "ng": str(params["ng"])}


class Row:
    # bus_foot: the bottom of the row's Metal1 bus above its foot y (um)
    def __init__(self, drawing, kind, y, levels, bus_foot=0.1):
        self.d = drawing
        self.kind = kind
        self.y = y
        self.bus_foot = bus_foot
        self.level = {name: index for index, names in enumerate(levels) for name in names}
        self.devices = []
        self.group = 0
        self.tallest = 0.0
        self.spans = {}
        self.ringed = set()
        self.jumpers = {}

    @property
    def base(self):
        return self.y + ACTIVE_BASE

    # strips: one role a diffusion strip; gates: one role a gate, or one for all
    def place(self, x, name, params, strips, gates):
        cell, trans = self.d.pcell("nmos" if self.kind == "n" else "pmos", mos_params(params), x, self.base)
        polys = self.d.shapes_of(cell, trans, "poly")
        device = dict(name=name, group=self.group, params=params,
                      active=self.d.shapes_of(cell, trans, "activ")[0],
                      strips=[(s[0] + s[2]) / 2 for s in self.d.shapes_of(cell, trans, "m1")],
                      gates=[(g[0] + g[2]) / 2 for g in polys],
                      width=params["w"] / params["ng"])
        device["strip_roles"] = strips
        device["gate_roles"] = gates if len(gates) == len(polys) else gates * len(polys)
        self.devices.append(device)
        self.tallest = max(self.tallest, device["width"])
        return device

    # the PCells of a matched array, island by island: name, parameters, strip roles and gate roles
    def array_parts(self, order, drain, gate, reference, bars, strip):
        tokens = order.replace("|", " ").split()
        main = SIZES[base_name(next(t for t in tokens if t != "D" and not is_reference(t)).split(":")[0])]
        finger = dict(w=main["w"] / main["ng"], l=main["l"], ng=1)
        islands = []
        for island in order.split("|"):
            parts = []
            for token in island.split():
                if token == "D":
                    parts.append((token, finger, [("bus",), ("bus",)], [("foot",)]))
                elif is_reference(token):
                    # source, dummy, source, reference, drain, dummy, source, both dummies on the rail
                    one = SIZES[base_name(token)]
                    three = dict(w=3 * one["w"], l=one["l"], ng=3)
                    drain_role = ("track", reference[0])
                    parts.append((token, three, [("bus",), ("bus",), drain_role, ("bus",)],
                                  [("foot",), ("track", reference[1]), ("foot",)]))
                else:
                    name, count = token.split(":")
                    params = dict(w=finger["w"] * int(count), l=finger["l"], ng=int(count))
                    bar = ("bar", drain, bars[name] if isinstance(bars, dict) else bars, strip)
                    roles = [("bus",) if index % 2 == 0 else bar for index in range(params["ng"] + 1)]
                    parts.append((name, params, roles, [("strap", gate)]))
            islands.append(parts)
        return islands

    # the length of a matched array before it is placed
    def array_length(self, order, *routing):
        kind = "nmos" if self.kind == "n" else "pmos"
        islands = self.array_parts(order, *routing)
        widths = [self.d.active_width(kind, mos_params(part[1])) for parts in islands for part in parts]
        abutments = sum(len(parts) - 1 for parts in islands)
        return sum(widths) - abutments * ABUT + (len(islands) - 1) * DEVICE_GAP

    # one matched array: each island a run of PCells abutted on their end strips
    def array(self, x, order, *routing):
        self.group += 1
        for parts in self.array_parts(order, *routing):
            previous = None
            for name, params, strips, gates in parts:
                device = self.place(x, name, params, strips, gates)
                if previous and abs(previous["strips"][-1] - device["strips"][0]) > 1e-3:
                    raise SystemExit(f"lna_core: {name} does not abut on its neighbour's end strip")
                previous = device
                x = device["active"][2] - ABUT
            x += ABUT + DEVICE_GAP
        return x - DEVICE_GAP

    # stress term of every gate, from its distances to the ends of its island of diffusion
    def stress(self, group):
        islands = []
        for device in sorted((dev for dev in self.devices if dev["group"] == group), key=lambda dev: dev["active"][0]):
            left, right = device["active"][0], device["active"][2]
            if islands and left <= islands[-1][1] + 1e-6:
                islands[-1][1] = max(islands[-1][1], right)
            else:
                islands.append([left, right])
        terms = []
        for device in self.devices:
            if device["group"] != group:
                continue
            length = device["params"]["l"]
            for x, role in zip(device["gates"], device["gate_roles"]):
                left, right = next(island for island in islands if island[0] < x < island[1])
                sa, sb = x - length / 2 - left, right - x - length / 2
                terms.append((device["name"], role, 1 / (sa + length / 2) + 1 / (sb + length / 2)))
        return terms

    def single(self, x, name, even, odd, gate, params=None, join=False):
        if not join:
            self.group += 1
        params = params or SIZES[base_name(name)]
        roles = [even if index % 2 == 0 else odd for index in range(params["ng"] + 1)]
        return self.place(x, name, params, roles, [gate])

    def bar_y(self, bar):
        middle, name = BARS[bar]
        height = CURRENTS[name].width
        return self.base + middle - height / 2, self.base + middle + height / 2

    def track_y(self, name):
        low = self.base + self.tallest + 1.2 + self.level[name] * TRACK_PITCH
        return low, low + TRACK_WIDTH

    def extend(self, key, x0, x1):
        low, high = self.spans.get(key, (x0, x1))
        self.spans[key] = (min(low, x0), max(high, x1))

    def route_strip(self, device, x, role):
        d, base, top = self.d, self.base, self.base + device["width"]
        if role[0] == "bus":
            d.box("m1", x - 0.08, self.y + BUS_TOP - 0.1, x + 0.08, base + 0.1)
            self.extend(("bus", device["group"]), device["active"][0] - 0.3, device["active"][2] + 0.3)
        elif role[0] == "bar":
            # the jumper is only as tall as its cuts, since it faces the gates on both sides
            low, high = self.bar_y(role[2])
            middle = (low + high) / 2
            count = CURRENTS[role[3]].cuts["via1"]
            half = max(JUMPER, count * 0.19 + (count - 1) * 0.29 + 0.1) / 2
            d.box("m1", x - 0.105, middle - half - 0.05, x + 0.105, middle + half + 0.05)
            d.box("m2", x - 0.1, middle - half, x + 0.1, middle + half)
            d.cut_column("via1", x, low, high, role[3])
            d.cut_column("via2", x, low, high, role[3])
            self.extend(("bar", role[1], role[2]), x - 0.15, x + 0.15)
            self.jumpers.setdefault(role[2], []).append(x)
        elif role[0] == "drop":
            # the strip also reaches the bus's Metal2 through a column of cuts at its foot
            count = CURRENTS[role[2]].cuts["via1"]
            height = count * 0.19 + (count - 1) * 0.29
            d.box("m1", x - 0.08, base - DROP[0], x + 0.08, base + 0.1)
            d.box("m1", x - 0.105, base, x + 0.105, base + height + 0.2)
            d.box("m2", x - 0.1, base - DROP[1] - 0.1, x + 0.1, base + height + 0.15)
            d.cut_column("via1", x, base + 0.05, base + height + 0.15, role[2])
            self.extend(("drop", role[1]), x - 0.15, x + 0.15)
        elif role[0] == "track":
            low, high = self.track_y(role[1])
            d.box("m1", x - 0.105, top - 0.5, x + 0.105, top - 0.05)
            d.box("via1", x - 0.095, top - 0.3, x + 0.095, top - 0.11)
            d.box("m2", x - 0.1, top - 0.36, x + 0.1, high)
            if role not in device["gate_roles"]:
                d.box("via2", x - 0.095, low + 0.155, x + 0.095, low + 0.345)
            self.extend(("track", role[1]), x - 0.3, x + 0.3)

    # a run of gates joined over the top by a poly bar, contacts and a strap on Metal1 to Metal3
    def route_strap(self, gates, top, role):
        d = self.d
        left, right = gates[0] - 0.25, gates[-1] + 0.25
        d.box("poly", left + 0.08, top + 0.11, right - 0.08, top + 0.53)
        for x in gates:
            d.box("cont", x - 0.08, top + 0.24, x + 0.08, top + 0.40)
        d.box("m1", left, top + 0.19, right, top + 0.45)
        d.box("m2", left, top + 0.19, right, top + 0.45)
        for x in gates:
            d.box("via1", x - 0.095, top + 0.225, x + 0.095, top + 0.415)
            d.box("via2", x - 0.095, top + 0.225, x + 0.095, top + 0.415)
        self.extend(("strap", role[1], top), left, right)

    # gates up to their track over one poly bar; a diode joins its drain jumpers at the track
    def route_gate_track(self, device, role):
        d, top = self.d, self.base + device["width"]
        gates = [x for x, own in zip(device["gates"], device["gate_roles"]) if own == role]
        x = gates[0]
        low, high = self.track_y(role[1])
        d.box("poly", gates[0] - 0.15, top + 0.11, gates[-1] + 0.15, top + 0.53)
        for gate in gates:
            d.box("cont", gate - 0.08, top + 0.24, gate + 0.08, top + 0.40)
        d.box("m1", gates[0] - 0.13, top + 0.19, gates[-1] + 0.13, top + 0.45)
        d.box("m1", x - 0.13, top + 0.19, x + 0.13, high)
        d.box("m2", x - 0.15, low, x + 0.15, high)
        d.box("via1", x - 0.095, low + 0.155, x + 0.095, low + 0.345)
        d.box("via2", x - 0.095, low + 0.155, x + 0.095, low + 0.345)
        self.extend(("track", role[1]), x - 0.3, x + 0.3)
        for strip, strip_role in zip(device["strips"], device["strip_roles"]):
            if strip_role == role:
                d.box("m2", min(x, strip) - 0.1, low, max(x, strip) + 0.1, high)

    # a dummy gate contacted below the active, into the rail's bus
    def route_foot(self, device, index):
        d, base = self.d, self.base
        x = device["gates"][index]
        half = max(0.17, device["params"]["l"] / 2 + 0.05)
        d.box("poly", x - half, base - 0.53, x + half, base - 0.11)
        d.box("cont", x - 0.08, base - 0.40, x + 0.08, base - 0.24)
        left, right = device["strips"][index], device["strips"][index + 1]
        roles = device["strip_roles"]
        # reach over to a source strip beside the gate, since a notch between the two would break M1.b
        x0 = left - 0.08 if roles[index] == ("bus",) else x - 0.13
        x1 = right + 0.08 if roles[index + 1] == ("bus",) else x + 0.13
        d.box("m1", x0, self.y + BUS_TOP - 0.1, x1, base - 0.19)

    def route(self):
        straps, feet = {}, []
        for device in self.devices:
            for x, role in zip(device["strips"], device["strip_roles"]):
                self.route_strip(device, x, role)
            roles = device["gate_roles"]
            if roles[0][0] == "strap":
                straps.setdefault((roles[0], self.base + device["width"]), []).extend(device["gates"])
            for role in dict.fromkeys(role for role in roles if role[0] == "track"):
                self.route_gate_track(device, role)
            for index, role in enumerate(roles):
                if role[0] == "foot":
                    self.route_foot(device, index)
                    feet.append(device["gates"][index])

        # one strap over each run of abutted pieces, broken where a reference stands between them
        for (role, top), gates in straps.items():
            gates = sorted(gates)
            start = 0
            for index in range(1, len(gates) + 1):
                if index == len(gates) or gates[index] - gates[index - 1] > 1.0:
                    self.route_strap(gates[start:index], top, role)
                    start = index

        # join the poly pads of neighbouring dummy gates, which are closer than Gat.b
        feet.sort()
        for left, right in zip(feet, feet[1:]):
            if right - left < 0.8:
                self.d.box("poly", left, self.base - 0.53, right, self.base - 0.11)

        # draw the buses, drain bars, gate straps and tracks, with a tie under each bus outside a ring
        self.nets = {}
        for key, (x0, x1) in self.spans.items():
            kind = key[0]
            if kind == "bus":
                shape = self.d.box("m1", x0, self.y + self.bus_foot, x1, self.y + BUS_TOP)
                if key[1] not in self.ringed:
                    self.tie(x0, x1)
                self.nets.setdefault(("bus", key[1]), []).append(shape)
                continue
            if kind == "bar":
                low, high = self.bar_y(key[2])
                shape = self.d.box("m3", x0, low, x1, high)
            elif kind == "strap":
                shape = self.d.box("m3", x0, key[2] + 0.19, x1, key[2] + STRAP_TOP)
            elif kind == "drop":
                shape = self.d.box("m1", x0, self.base - DROP[0], x1, self.base - DROP[1])
            else:
                low, high = self.track_y(key[1])
                shape = self.d.box("m3", x0, low, x1, high)
            self.nets.setdefault(("bar", key[2]) if kind == "bar" else (kind, key[1]), []).append(shape)
        return self.nets

    def tie(self, x0, x1):
        self.d.tie(self.kind, x0, self.y, x1, self.y + TIE_HEIGHT)
        if self.kind == "p":
            self.d.box("nwell", x0 - 0.5, self.y - 0.24, x1 + 0.5, self.base + self.tallest + 0.6)

    def shape(self, kind, net):
        return self.nets[(kind, net)][0]


# passives

def resistor(d, kind, name, x, y, across=False):
    params = SIZES[name]
    cell_params = {"w": size(params["w"]), "l": size(params["l"]), "b": "0"}
    if across:
        cell, trans = d.pcell(kind, cell_params, x + params["l"], y, rotation=1)
    else:
        cell, trans = d.pcell(kind, cell_params, x, y)
    heads = d.shapes_of(cell, trans, "m1")
    return sorted(heads, key=lambda box: (box[0], box[1]))


class Capacitor:
    def __init__(self, d, name, x, y):
        self.d = d
        params = SIZES[name]
        d.pcell("cmim", {"w": size(params["w"]), "l": size(params["l"])}, x, y)
        self.mim = (x, y, x + params["w"], y + params["l"])
        self.plate = (x - 0.6, y - 0.6, x + params["w"] + 0.6, y + params["l"] + 0.6)

    # map a box from the side's frame (u along the side, v outward from the MIM edge)
    def frame(self, side, u0, v0, u1, v1):
        x0, y0, x1, y1 = self.mim
        corners = {
            "bottom": lambda u, v: (u, y0 - v),
            "top": lambda u, v: (u, y1 + v),
            "left": lambda u, v: (x0 - v, u),
            "right": lambda u, v: (x1 + v, u),
        }[side]
        (ax, ay), (bx, by) = corners(u0, v0), corners(u1, v1)
        return min(ax, bx), min(ay, by), max(ax, bx), max(ay, by)

    # bring the top plate out through a TopMetal1 tab onto a Metal5 island, down to Metal4
    def top(self, side, at, reach=3.2, half=0.9):
        self.d.box("tm1", *self.frame(side, at - half, -2.0, at + half, reach))
        island = self.frame(side, at - half + 0.1, 1.2, at + half - 0.1, reach - 0.1)
        self.d.box("m5", *island)
        self.d.box("m4", *island)
        self.d.cuts("topvia1", *self.frame(side, at - half + 0.42, 1.3, at + half - 0.42, reach - 0.42))
        self.d.cuts("via4", *self.frame(side, at - half + 0.15, 1.25, at + half - 0.15, reach - 0.15))
        return island

    # bring the bottom plate out through a Metal5 tab, down to Metal4
    def bottom(self, side, at, reach=2.2, half=0.8):
        self.d.box("m5", *self.frame(side, at - half, 0.0, at + half, reach))
        pad = self.frame(side, at - half, 0.6, at + half, reach)
        self.d.box("m4", *pad)
        self.d.cuts("via4", pad[0] + 0.05, pad[1] + 0.05, pad[2] - 0.05, pad[3] - 0.05)
        return pad

    # bring the bottom plate up to TopMetal1, clear of the top plate, for a gate that must not see the plate
    def bottom_up(self, side, at, half=1.2, reach=5.0):
        self.d.box("m5", *self.frame(side, at - half, 0.0, at + half, reach))
        self.d.cuts("topvia1", *self.frame(side, at - half + 0.42, 2.12, at + half - 0.42, reach - 0.42))
        return self.d.box("tm1", *self.frame(side, at - half, 1.7, at + half, reach))


def device(row, name):
    return next(dev for dev in row.devices if dev["name"] == name)


# the middle of a device, over every piece of it
def active_centre(row, name):
    pieces = [dev["active"] for dev in row.devices if dev["name"] == name]
    return (min(box[0] for box in pieces) + max(box[2] for box in pieces)) / 2


# a gate reached from TopMetal1: a Metal3 to TopMetal1 stack standing on the strap
def gate_landing(d, x, strap, half=1.3):
    return d.stack("m3", "tm1", x - half, strap[1], x + half, strap[1] + 2 * half)


# rfin hold

# the diode turned upright, source at the foot into the ring, gate and drain at the head on the rfin strap
def hold_diode(d, x, y, ring_inner, strap):
    cell, trans = d.pcell("pmos", mos_params(SIZES["Mhp"]), x, y, rotation=1)
    source, drain = sorted(d.shapes_of(cell, trans, "m1"), key=lambda box: box[1])
    poly = d.shapes_of(cell, trans, "poly")[0]

    # contact the gate on a pad beside the drain end
    cx, cy = poly[2] + 0.15, poly[3] - 0.15
    d.box("poly", poly[2] - 0.05, poly[3] - 0.3, poly[2] + 0.3, poly[3])
    d.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    d.box("m1", drain[0], cy - 0.13, cx + 0.13, drain[3])

    # join the drain to the strap and the source to the ring
    d.box("m1", drain[0], drain[1], drain[2], strap[3])
    d.box("m1", drain[0], strap[1], strap[0] + 0.3, strap[3])
    d.box("m1", ring_inner - 0.2, source[1] - 0.05, source[2], source[3] + 0.05)


# the sink: four devices stacked at a 1 um pitch and joined end to end, r3 at the lower right and rfin at
# the upper right, next to the rfin strap, with their gates on a poly spine over the field at the left
def hold_sink(d, x, y, r3_y, enb_track, strap):
    ends, gates = [], []
    for index in range(4):
        cell, trans = d.pcell("nmos", mos_params(SIZES["Mhn"]), x, y + index * 1.0)
        ends.append(d.shapes_of(cell, trans, "m1"))
        gates.append(d.shapes_of(cell, trans, "poly")[0])

    # join the inner nodes, alternately at the left and the right
    for index, side in ((0, 0), (1, 1), (2, 0)):
        lower, upper = ends[index][side], ends[index + 1][side]
        d.box("m1", lower[0], lower[1], lower[2], upper[3])

    # gates up to the enb track
    cx, cy = gates[0][0] + 0.25, gates[-1][3] + 0.18
    d.box("poly", gates[0][0], gates[0][1], gates[0][0] + 0.5, cy + 0.15)
    d.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    d.box("m1", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
    d.box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    d.box("m2", cx - 0.145, cy - 0.145, cx + 0.145, enb_track[3])
    d.box("via2", cx - 0.095, enb_track[1] + 0.155, cx + 0.095, enb_track[1] + 0.345)
    d.box("m3", enb_track[0], enb_track[1], cx + 0.3, enb_track[3])

    # upper end straight up to the rfin strap
    cx, cy = centre(ends[3][1])
    top = (strap[1] + strap[3]) / 2
    d.box("m1", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
    d.box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    d.box("m2", cx - 0.145, cy - 0.145, cx + 0.145, top + 0.145)
    d.box("via2", cx - 0.095, top - 0.095, cx + 0.095, top + 0.095)
    d.box("m3", cx - 0.145, top - 0.145, cx + 0.145, top + 0.145)
    d.box("m3", cx - 0.145, strap[1], strap[0] + 0.3, strap[3])

    # lower end out to the right and up to the r3 line
    lower = ends[0][1]
    cx, cy = lower[2] + 0.6, centre(lower)[1]
    d.box("m1", lower[0], cy - 0.145, cx + 0.145, cy + 0.145)
    d.box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    d.box("m2", cx - 0.145, cy - 0.145, cx + 0.145, r3_y + 0.5)
    d.box("via2", cx - 0.095, r3_y + 0.155, cx + 0.095, r3_y + 0.345)


# rfin precharge

# the timer below the vdd strap at the right: Ct long and low, its bottom plate joined to the vss strap, and
# the pull-up's halves in a ring under it; q leaves on Metal4 up through the strap to a TopMetal1 tab from
# Ct's top plate, and runs on Metal5 above the strap
def precharge_timer(d, vss_strap, plate_top, island):
    params = SIZES["Ct"]
    ct = Capacitor(d, "Ct", vss_strap[2] + 1.8, plate_top - 0.6 - params["l"])
    d.box("m5", vss_strap[2] - 0.5, vss_strap[1], ct.plate[0] + 0.5, vss_strap[3])

    # the halves stacked at a 1 um pitch, Mctb below
    x = ct.plate[0] + 1.4 + RING_WIDTH + RING_GAP + 0.3
    y = ct.plate[1] + 1.0 + TIE_HEIGHT + RING_GAP + 0.3
    ends, gates = [], []
    for index in range(2):
        cell, trans = d.pcell("pmos", mos_params(SIZES["Mct"]), x, y + index * 1.0)
        ends.append(d.shapes_of(cell, trans, "m1"))
        gates.append(d.shapes_of(cell, trans, "poly")[0])

    # qm joins the left ends; one pSD covers both, because their gap is under the pSD spacing
    lower, upper = ends[0][0], ends[1][0]
    d.box("m1", lower[0], lower[1], lower[2], upper[3])
    d.box("psd", x - 0.18, y - 0.3, ends[0][1][2] + 0.25, y + 1.6)

    # gates on a poly spine at the left, out on Metal2 to the vss strap
    cx, cy = gates[0][0] + 0.25, gates[-1][3] + 0.18
    d.box("poly", gates[0][0], gates[0][1], gates[0][0] + 0.5, cy + 0.15)
    d.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    d.box("m1", cx - 0.16, cy - 0.16, cx + 0.16, cy + 0.16)
    d.box("via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
    d.box("m2", vss_strap[2] - 0.6, cy - 0.145, cx + 0.145, cy + 0.145)
    d.box("m2", vss_strap[2] - 0.6, cy - 0.145, vss_strap[2] - 0.1, vss_strap[1] + 0.5)

    # ring; the lower right end is vdd and reaches its right side
    top = cy + 0.16 + RING_GAP + RING_WIDTH
    ring = (ct.plate[0] + 1.4, ct.plate[1] + 1.0, ends[0][1][2] + 0.3 + RING_GAP + RING_WIDTH, top)
    d.ring("p", *ring)
    source = ends[0][1]
    d.box("m1", source[0], source[1] - 0.05, ring[2] - RING_WIDTH + 0.2, source[3] + 0.05)

    # the ring up Metal2 to the vdd strap above Ct
    x0, x1 = ring[2] - RING_WIDTH + 0.08, ring[2] - 0.08
    d.box("m2", x0, ring[3] - RING_WIDTH + 0.08, x1, plate_top + 1.2)
    d.cuts("via1", x0 + 0.05, ring[3] - RING_WIDTH + 0.13, x1 - 0.05, ring[3] - 0.13)

    # q from the upper right end up Metal4, through the strap, to the island over it
    drain = ends[1][1]
    qx, qy = centre(drain)
    d.box("m1", qx - 0.16, qy - 0.16, qx + 0.16, qy + 0.16)
    d.box("via1", qx - 0.095, qy - 0.095, qx + 0.095, qy + 0.095)
    d.box("m2", qx - 0.2, qy - 0.2, qx + 0.2, qy + 0.2)
    d.box("via2", qx - 0.095, qy - 0.095, qx + 0.095, qy + 0.095)
    d.box("m3", qx - 0.3, qy - 0.3, qx + 0.3, qy + 0.3)
    d.box("via3", qx - 0.095, qy - 0.095, qx + 0.095, qy + 0.095)
    width = CURRENTS["q riser"].width
    d.box("m4", qx - width / 2, qy - 0.3, qx + width / 2, island[1] + 0.5)
    low, high = island
    d.stack("m4", "m5", qx - 0.9, low, qx + 0.9, high)
    d.box("tm1", qx - 0.9, ct.mim[3] - 2.0, qx + 0.9, high)
    d.cuts("topvia1", qx - 0.9 + 0.42, low + 0.42, qx + 0.9 - 0.42, high - 0.42)
    return qx


# the switch and the diode in a ring right of the switch row's, fed from its vdd bar; q comes in on Metal5
# to a pad on the switch's gate strap, and rfin drops on Metal4 from a tab of C1's top plate onto the diode's
# track
def precharge_switch(d, x, y, vdd_bar, c1, q_line):
    row = Row(d, "p", y, [["rfin"]])
    inner = x + RING_WIDTH + RING_GAP + 0.3
    mcs = row.single(inner, "Mcs", ("bus",), ("bar", "pc", "pc", "precharge strip"), ("strap", "q"))
    mcd = row.single(mcs["active"][2] + DEVICE_GAP, "Mcd", ("bar", "pc", "pc", "precharge strip"),
                     ("track", "rfin"), ("track", "rfin"), join=True)
    row.ringed.add(row.group)
    row.route()
    track = row.shape("track", "rfin")
    ring = (x, y, mcd["active"][2] + 0.3 + RING_GAP + RING_WIDTH, track[3] + 0.5 + RING_WIDTH)
    d.ring("p", *ring)

    # the well and buried layer merge with the switch row's across the gap, which is under their spacing
    for layer in ("nwell", "nbulay"):
        d.box(layer, x - 0.6 - RING_WIDTH / 2, ring[1] - 0.24, x + 0.5, ring[3] + 0.24)

    # vdd from the switch row's bar on Metal3 into the ring's left side
    low, high = max(vdd_bar[1], y + TIE_HEIGHT), min(vdd_bar[3], ring[3])
    d.box("m3", vdd_bar[2] - 0.3, vdd_bar[1], x + RING_WIDTH, vdd_bar[3])
    d.box("m2", x + 0.08, low, x + RING_WIDTH - 0.08, high)
    for via in ("via1", "via2"):
        d.cuts(via, x + 0.13, low + 0.05, x + RING_WIDTH - 0.13, high - 0.05)

    # q on Metal5 down to its line above the vdd strap
    strap = row.shape("strap", "q")
    qx = active_centre(row, "Mcs")
    pad = d.stack("m3", "m5", qx - 0.5, strap[1], qx + 0.5, strap[1] + 0.81)
    width = CURRENTS["q line"].width
    d.box("m5", qx - width / 2, q_line[0], qx + width / 2, pad[3])

    # rfin from C1's top plate down to the track
    rx = min(c1.mim[2] - 0.92, track[0] + 0.6)
    island = c1.top("bottom", rx)
    width = CURRENTS["rfin drop"].width
    d.box("m4", rx - width / 2, track[1], rx + width / 2, island[3])
    d.box("via3", rx - 0.095, (track[1] + track[3]) / 2 - 0.095, rx + 0.095, (track[1] + track[3]) / 2 + 0.095)
    return qx, ring, rx


# print each reference finger's stress term beside the mean over its device's quarters
def report_stress(row, name):
    terms = row.stress(device(row, name)["group"])
    quarters = [term for _, role, term in terms if role[0] == "strap"]
    mean = sum(quarters) / len(quarters)
    for finger, role, term in terms:
        if role[0] == "track":
            print(f"lna_core: stress {finger} {term:.3f} /um, quarters' mean {mean:.3f} /um ({term / mean - 1:+.1%})")


# check a drain bar's current beside its risers against its entry; each jumper feeds the nearest riser, and
# those under a riser's stack load no bar
def check_bar(row, bar, risers, per_jumper, half=0.6):
    sides = {}
    for x in row.jumpers[bar]:
        riser = min(risers, key=lambda feed: abs(feed - x))
        if abs(x - riser) > half:
            sides[(riser, x > riser)] = sides.get((riser, x > riser), 0) + 1
    name = BARS[bar][1]
    drawn, booked = per_jumper * max(sides.values()), CURRENTS[name].current
    print(f"lna_core: {name}: {max(sides.values())} jumpers beside a riser, {drawn:.2f} mA, entry {booked:.2f} mA")
    if drawn > booked + 1e-9:
        raise SystemExit(f"lna_core: {name} carries {drawn:.2f} mA beside a riser, its entry books {booked:.2f} mA")


# whole core

def build():
    d = Drawing()
    edge = 1.0

    # NMOS row: en driver, M1n array in its ring, M3, M3r, M2 array
    nrow = Row(d, "n", 0.0, [["ib1", "r2d", "r3"], ["r2", "enb"], ["vdd", "en"]])
    me1n = nrow.single(edge, "Me1n", ("bus",), ("track", "enb"), ("track", "en"))
    me2n = nrow.single(me1n["active"][2] + DEVICE_GAP, "Me2n", ("bus",), ("track", "r3"), ("track", "enb"),
                       join=True)
    ring_left = me2n["active"][2] + 0.3 + RING_GAP
    margin = RING_WIDTH + RING_GAP + 0.3
    bars = {"M1n": "stg_n", "M1nb": "stg_n", "M1nc": "stg_n2", "M1nd": "stg_n2"}
    routing = ("stg", "g1", ("ib1", "ib1"), bars, "M1n drain strip")
    length = nrow.array_length(M1N_ARRAY, *routing)

    # the ring spans the switch row above, so that the stg spine stays clear of it, with the array centred
    switch_quarter = d.active_width("pmos", mos_params(SIZES["Msw"]))
    switch_right = edge - 0.6 + 2 * margin + 4 * switch_quarter + 2 * SWITCH_GAP + SWITCH_SPLIT
    ring_right = max(ring_left + 2 * margin + length, switch_right)
    m1n_left = snap((ring_left + ring_right - length) / 2)
    m1n_right = nrow.array(m1n_left, M1N_ARRAY, *routing)
    nrow.ringed.add(nrow.group)
    spine = ring_right + 1.3
    m3 = nrow.single(ring_right + ARRAY_GAP, "M3", ("bar", "vdd", "vdd_m3", "M3 drain strip"),
                     ("bar", "out", "out_m3", "M3 source strip"), ("strap", "g3"))
    m3r = nrow.single(m3["active"][2] + DEVICE_GAP, "M3r", ("track", "r2d"), ("track", "r2"), ("track", "vdd"))
    canceller = m3r["active"][2] + ARRAY_GAP
    m2_right = nrow.array(canceller, M2_ARRAY, "out", "g2", ("r2d", "r2"), "out", "M2 drain strip")
    nrow.route()
    ring_top = nrow.track_y("vdd")[1]
    d.ring("n", ring_left, 0.0, ring_right, ring_top)

    # vdd strap between the rows, over the PMOS buses
    vdd_low = nrow.track_y("vdd")[1] + 0.4
    vdd_high = vdd_low + CURRENTS["vdd strap, Mp side"].width

    # PMOS row: en driver, M1p halves over the middle of the M1n array in their ring, Mp array
    prow = Row(d, "p", vdd_high - BUS_TOP, [["ibp", "r3"], ["enb"], ["en"]])
    me1p = prow.single(edge, "Me1p", ("bus",), ("track", "enb"), ("track", "en"))
    prow.single(me1p["active"][2] + DEVICE_GAP, "Me2p", ("bus",), ("track", "r3"), ("track", "enb"), join=True)
    half = dict(w=SIZES["M1p"]["w"] / 2, l=SIZES["M1p"]["l"], ng=SIZES["M1p"]["ng"] // 2)
    half_width = d.active_width("pmos", mos_params(half))
    middle = (ring_left + ring_right) / 2
    risers = [middle - DEVICE_GAP / 2 - half_width / 2, middle + DEVICE_GAP / 2 + half_width / 2]
    stg_bar = ("bar", "stg", "stg_p", "M1p drain strip")
    for index, (name, x) in enumerate(zip(("M1p", "M1pb"), risers)):
        prow.single(x - half_width / 2, name, ("drop", "vp", "M1p source strip"), stg_bar, ("strap", "rfin"), half,
                    join=index == 1)
    prow.array(canceller, MP_ARRAY, "out", "gp", ("ibp", "ibp"), "out_p", "Mp drain strip")
    prow.route()
    for row, name in ((nrow, "M1n"), (nrow, "M2"), (prow, "Mp")):
        report_stress(row, name)
    p_ring = (risers[0] - half_width / 2 - 0.3 - RING_GAP - RING_WIDTH, prow.y,
              risers[1] + half_width / 2 + 0.3 + RING_GAP + RING_WIDTH,
              prow.base + SIZES["M1p"]["w"] / SIZES["M1p"]["ng"] + STRAP_TOP + 0.5 + RING_WIDTH)
    d.ring("p", *p_ring)

    # M1p's sources drop onto a vp bus of their own, strapped on Metal2 and Metal3 over the vdd strap,
    # which is lower under M1p; the ring reaches the strap through cuts of its own
    vp_span = prow.spans[("drop", "vp")]
    notch = (vp_span[0] - 0.6, vp_span[1] + 0.6, prow.y - 0.5)
    for x0, x1 in ((p_ring[0], notch[0]), (notch[1], p_ring[2])):
        d.cuts("via1", x0 + 0.1, prow.y + 0.13, x1 - 0.3, prow.y + TIE_HEIGHT - 0.13)
    vp_low, vp_high = notch[2] + 0.3, prow.base - DROP[1]
    for metal in ("m2", "m3"):
        d.box(metal, vp_span[0], vp_low, vp_span[1], vp_high)
    d.cuts("via1", vp_span[0] + 0.05, prow.base - DROP[0] + 0.05, vp_span[1] - 0.05, vp_high - 0.05, "M1p vp bus")
    d.cuts("via2", vp_span[0] + 0.05, vp_low + 0.05, vp_span[1] - 0.05, vp_high - 0.05, "M1p vp bus")
    crossings = []
    quiet = []

    # join each M1p half's drain bar to its M1n pair's bar through a riser, and M1p to the spine
    # with a narrow bar, which carries no DC current
    p_bar = prow.bar_y("stg_p")
    middle = (p_bar[0] + p_bar[1]) / 2
    d.box("m3", risers[1], middle - 0.15, spine + 0.2, middle + 0.15)
    for x, bar in zip(risers, ("stg_n", "stg_n2")):
        low = nrow.bar_y(bar)
        width = CURRENTS["stg riser"].width
        # the lower stack overhangs its bar less, to stay clear of the g1 strap above the wide bar
        d.stack("m3", "m5", x - 0.6, low[0] - 0.25, x + 0.6, low[1] + 0.25, "stg riser")
        d.stack("m3", "m5", x - 0.6, p_bar[0] - 0.45, x + 0.6, p_bar[1] + 0.45, "stg riser")
        d.wire("m5", "stg riser", x, low[0] - 0.25, p_bar[1] + 0.45)
        crossings.append((x - width / 2, x + width / 2))
        quiet.append(crossings[-1])
    check_bar(nrow, "stg_n", risers[:1], INVERTER / 24)
    check_bar(nrow, "stg_n2", risers[1:], INVERTER / 24)
    check_bar(prow, "stg_p", risers, INVERTER / 14)

    # switch row above the r3 line: M1p's supply switch in its own ring, split for the rfin riser
    # Its ring's lower tie starts 1.05 um below the row's foot, which keeps its nBuLay 1.5 um (NBL.b) above
    # M1p's ring. The vp bus above that tie is another net and both are wide, so the bus's Metal1 starts
    # M1.e's space above the tie's Metal1.
    r3_y = prow.track_y("en")[1] + 0.5
    ring_drop = 1.05
    bus_foot = round(TIE_HEIGHT - TIE_METAL_INSET - ring_drop + M1_WIDE_SPACE, 3)
    switch = Row(d, "p", r3_y + 0.8, [], bus_foot)
    switch_left = edge - 0.6
    x = switch_left + RING_WIDTH + RING_GAP + 0.3
    source_bar = ("bar", "vdd", "vdd_sw", "switch source strip")
    for index, name in enumerate(("Msw", "Mswb", "Mswc", "Mswd")):
        quarter = switch.single(x, name, ("bus",), source_bar, ("strap", "enb"), join=index > 0)
        x = quarter["active"][2] + (SWITCH_SPLIT if index == 1 else SWITCH_GAP)
    switch.ringed.add(switch.group)
    switch.route()
    switch_ring = (switch_left, switch.y - ring_drop, quarter["active"][2] + 0.3 + RING_GAP + RING_WIDTH,
                   switch.base + switch.tallest + STRAP_TOP + 0.5 + RING_WIDTH)
    if switch_ring[2] > spine - 1.3:
        raise SystemExit(f"lna_core: the switch row reaches {switch_ring[2]:.2f} um, next to the stg spine")
    d.ring("p", *switch_ring)

    rfin_x = (device(switch, "Mswb")["active"][2] + device(switch, "Mswc")["active"][0]) / 2

    # strap the vp bus on Metal2 and Metal3
    bus = switch.spans[("bus", switch.group)]
    foot = switch.y + switch.bus_foot
    if BUS_TOP - switch.bus_foot < CURRENTS["switch bus"].width - 1e-6:
        raise SystemExit("lna_core: the switch bus is narrower than its current needs")
    for metal in ("m2", "m3"):
        d.box(metal, bus[0], foot, bus[1], switch.y + BUS_TOP)
    for via in ("via1", "via2"):
        d.cuts(via, bus[0] + 0.1, foot + 0.05, bus[1] - 0.1, switch.y + BUS_TOP - 0.05, "switch bus")

    # vp risers from the bus down to M1p's vp bus, clear of the stg stacks and the rfin landing
    # Over M1p and its gate strap only a narrow Metal5 neck runs, since wider metal there couples into rfin.
    # At the top, Metal3 pads reach up over the switch fingers to hold more Via3 cuts.
    width, narrow = CURRENTS["vp riser"].width, CURRENTS["vp riser neck"].width
    landing = (foot, switch.base + 3.0)
    neck = prow.shape("strap", "rfin")[3] + 1.2
    slots = [(vp_span[0], risers[0] - 0.9), (rfin_x + 1.2, risers[1] - 0.9), (risers[1] + 0.9, vp_span[1])]
    for left, right in slots:
        if right - left < width - 1e-6:
            raise SystemExit(f"lna_core: no room for a vp riser between {left:.2f} and {right:.2f} um")
        x0, x1 = (left + right) / 2 - width / 2, (left + right) / 2 + width / 2
        d.box("m5", x0, vp_low, x1, vp_high)
        d.box("m5", (x0 + x1) / 2 - narrow / 2, vp_high, (x0 + x1) / 2 + narrow / 2, neck)
        d.box("m5", x0, neck, x1, landing[1])
        d.box("m3", x0, landing[0], x1, landing[1])
        for low, high in ((vp_low, vp_high), (neck, landing[1])):
            d.box("m4", x0, low, x1, high)
            d.cuts("via4", x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05, "vp riser")
        d.cuts("via3", max(x0, vp_span[0]) + 0.05, vp_low + 0.05, min(x1, vp_span[1]) - 0.05, vp_high - 0.05,
               "vp riser")
        d.cuts("via3", x0 + 0.05, landing[0] + 0.05, x1 - 0.05, landing[1] - 0.05, "vp riser")

    # rfin hold: the diode in M1p's ring, left of M1p, and the sink left of the ring
    # The diode's pSD is merged with M1p's, because the gap between them is under the pSD spacing.
    strap = prow.shape("strap", "rfin")
    d.box("psd", p_ring[0] + RING_WIDTH + 0.3, prow.base + 0.7, risers[0] - half_width / 2, prow.base + 4.3)
    hold_diode(d, p_ring[0] + RING_WIDTH + 0.76, prow.base + 1.0, p_ring[0] + RING_WIDTH, strap)
    hold_sink(d, edge + 5.2, prow.base + 0.5, r3_y, prow.shape("track", "enb"), strap)

    # place the Rf units with Rf1d over the stg spine, and join their heads
    unit = dict(w=SIZES["Rf2"]["w"], l=max(SIZES["Rf1"]["l"], SIZES["Rf2"]["l"]))
    pitch = unit["w"] + 0.4
    rf_left = spine - (len(RF_UNITS) - 1) * pitch - unit["w"] / 2
    if rf_left < 0.2:
        raise SystemExit(f"lna_core: the Rf row reaches {rf_left:.2f} um, move the rows right")
    rf_y = switch_ring[3] + 3.5
    heads = {}
    for index, (name, lower, upper) in enumerate(RF_UNITS):
        bottom_head, top_head = sorted(resistor(d, "rppd", name[:3], rf_left + index * pitch, rf_y),
                                       key=lambda box: box[1])
        heads.setdefault(("lower", lower), []).append(bottom_head)
        heads.setdefault(("upper", upper), []).append(top_head)
    for group in heads.values():
        for first, second in zip(group, group[1:]):
            d.box("m1", first[0], first[1], second[2], first[3])

    # cover the row with one pSD and one EXTBlock, because the unit gaps are narrower than their spacing rules
    row_right = rf_left + (len(RF_UNITS) - 1) * pitch + unit["w"]
    d.box("psd", rf_left - 0.18, rf_y - 0.61, row_right + 0.18, rf_y + unit["l"] + 0.61)
    d.box("extblock", rf_left - 0.2, rf_y - 0.61, row_right + 0.2, rf_y + unit["l"] + 0.61)
    fb_bar = heads[("upper", "fb")][0]
    tap_head = heads[("lower", "tap")][0]
    stg_head = heads[("lower", "stg")][0]

    # strap each group of heads on Metal2 and Metal3 away from the bodies, since Rf2 is only 15.8 ohm;
    # the tap's own stack to TopMetal1 holds the cuts over its first head
    tap_stack = (tap_head[0] - 2.0, tap_head[1] - 1.9, tap_head[0] + 2.0, tap_head[3])
    straps = {}
    # the straps open under the rfin riser, which crosses the row
    opening = (rfin_x - 1.2, rfin_x + 1.2)
    for (side, net), group in heads.items():
        if len(group) < 2:
            continue
        low = group[0][1] - 1.0 if side == "lower" else group[0][1]
        high = group[0][3] if side == "lower" else group[0][3] + 1.0
        straps[net] = strap = (group[0][0], low, group[-1][2], high)
        start = tap_stack[2] + 0.3 if net == "tap" else strap[0]
        pieces = [(strap[0], strap[2])]
        if strap[0] < opening[0] and opening[1] < strap[2]:
            pieces = [(strap[0], opening[0]), (opening[1], strap[2])]
        for head in group:
            for x0, x1 in pieces:
                x0, x1 = max(head[0] + 0.05, start, x0 + 0.05), min(head[2], x1) - 0.05
                if x1 - x0 > 0.3:
                    d.cuts("via1", x0, head[1], x1, head[3])
        for x0, x1 in pieces:
            d.box("m2", x0, low, x1, high)
            d.box("m3", x0, low, x1, high)
            d.cuts("via2", max(x0, start) + 0.05, low + 0.05, x1 - 0.05, high - 0.05)

    # place the capacitors clear of the tap's TopMetal1 on the left, C2b above C2a so that they join;
    # C1 and C2c stand above the Rf row, while C3 and C2a stay low beside the switch row, which keeps
    # g3, g2 and the stg tab short
    region_b = rf_y + unit["l"] + 3.5
    turn = r3_y + 1.0
    rb3_y = turn + 1.2
    region_low = rb3_y + 6.0
    cap_left = tap_head[0] + 2.0 + 1.64 + 0.8
    c1 = Capacitor(d, "C1", cap_left, region_b)
    c3 = Capacitor(d, "C3", c1.mim[2] + 5.4, region_low)
    c2a = Capacitor(d, "C2", c3.mim[2] + 3.0, region_low)
    c2c = Capacitor(d, "C2", cap_left, c1.mim[3] + 2.4)
    c2b = Capacitor(d, "C2", c2c.mim[2] + 3.0, max(c3.mim[3], c2a.mim[3]) + 2.4)
    cp = Capacitor(d, "Cp", c2b.mim[2] + 3.0, c2b.mim[1])
    if c2b.mim[2] < c2a.mim[0] + 4:
        raise SystemExit("lna_core: C2b no longer overlaps C2a, rearrange the C2 units")
    beside = (max(c2c.mim[1], c2b.mim[1]) + 8, min(c2c.mim[3], c2b.mim[3]) - 8)
    if beside[1] - beside[0] < 10:
        raise SystemExit("lna_core: C2c and C2b no longer stand side by side, rearrange the C2 units")
    column = max(c2a.plate[2], cp.plate[2]) + 1.0

    # run stg up the spine from the M1p bar to Rf1d and the top of C3
    width = CURRENTS["stg spine"].width
    d.stack("m3", "m4", spine - 0.4, middle - 0.4, spine + 0.4, middle + 0.4, "stg spine")
    d.box("m1", spine - 0.6, stg_head[1] - 0.7, spine + 0.6, stg_head[3])
    d.stack("m1", "m4", spine - 0.6, stg_head[1] - 0.7, spine + 0.6, stg_head[1])
    stg_pad = c3.top("bottom", c3.mim[0] + 1.5)
    d.wire("m4", "stg spine", spine, middle - 0.4, max(stg_pad[1] + 0.8, stg_head[3]))
    d.box("m4", spine - width / 2, stg_pad[1], stg_pad[2], stg_pad[1] + 0.4)

    # wire rfin from the top of C1 to the M1p gate strap
    strap = prow.shape("strap", "rfin")
    x = rfin_x
    rfin_pad = c1.frame("bottom", x - 0.82, 1.2, x + 0.82, 3.1)
    d.box("tm1", *c1.frame("bottom", x - 1.5, -2.0, x + 1.5, 3.2))
    d.stack("m3", "m4", x - 1.0, strap[1], x + 1.0, strap[3] + 0.7)

    # climb on TopMetal1 from just over the strap, far above the switch row and the Rf straps
    landing = (x - 0.82, strap[3] + 0.3, x + 0.82, strap[3] + 3.3)
    d.box("m4", landing[0], strap[1], landing[2], landing[3])
    d.box("m5", *landing)
    d.cuts("via4", landing[0] + 0.05, landing[1] + 0.05, landing[2] - 0.05, landing[3] - 0.05)
    d.cuts("topvia1", x - 0.4, landing[1] + 0.42, x + 0.4, landing[3] - 0.42)
    d.box("tm1", x - 0.82, landing[1], x + 0.82, rfin_pad[3])

    # wire g1 from the bottom of C1 on TopMetal1 to both outer quarters' strap, so that the plate meets
    # the gate only once TopMetal1 is etched (Ant.b)
    strap = nrow.shape("strap", "g1")
    x = active_centre(nrow, "M1n")
    g1_tab = c1.bottom_up("bottom", max(x, tap_head[0] + 2.0 + 1.64 + 1.4))
    x = (g1_tab[0] + g1_tab[2]) / 2
    ends = [gate_landing(d, x, strap), gate_landing(d, active_centre(nrow, "M1nd"), strap)]
    d.box("tm1", ends[0][0], ends[0][1], ends[1][2], ends[0][3])
    d.box("tm1", x - 0.82, ends[0][1], x + 0.82, g1_tab[3])
    crossings.append((x - 0.82, x + 0.82))
    g1_route = crossings[-1]
    quiet.append(crossings[-1])

    # RB1 lies over the middle quarters, from the ib1 track down to the g1 strap
    rb1_y = strap[3] + 1.3
    length = SIZES["RB1"]["l"]
    ib1_head, g1_head = resistor(d, "rhigh", "RB1", (risers[0] + risers[1]) / 2 - length / 2, rb1_y, across=True)
    track = nrow.shape("track", "ib1")
    x = centre(ib1_head)[0]
    d.stack("m1", "m3", x - 0.3, ib1_head[1] - 0.05, x + 0.3, ib1_head[3] + 0.05)
    d.box("m3", x - 0.3, ib1_head[1], x + 0.3, track[3])
    x = centre(g1_head)[0]
    d.stack("m1", "m3", x - 0.3, g1_head[1] - 0.05, x + 0.3, g1_head[3] + 0.05)
    d.box("m3", x - 0.3, strap[1], x + 0.3, g1_head[3])

    # wire g3 from the bottom of C3 to the M3 gate strap, with RB3 from r3
    strap = nrow.shape("strap", "g3")
    x = m3["active"][2] - 0.5
    r3_head, g3_head = resistor(d, "rhigh", "RB3", spine + 3.5, rb3_y, across=True)
    riser = g3_head[0] + 0.3
    g3_pad = c3.bottom("bottom", riser, reach=2.4, half=1.0)
    d.stack("m3", "m4", x - 0.5, strap[1], x + 0.5, strap[3] + 0.7)
    d.box("m4", x - 0.5, strap[1], x + 0.5, turn + 1.0)
    d.box("m4", x - 0.5, turn, riser + 0.5, turn + 1.0)
    d.box("m4", riser - 0.5, turn, riser + 0.5, g3_pad[3])
    d.stack("m1", "m4", riser - 0.5, g3_head[1] - 0.1, riser + 0.5, g3_head[3] + 0.1)
    crossings.append((x - 0.5, x + 0.5))
    quiet.append(crossings[-1])

    # r3 from the en driver along the foot of the switch row to RB3, clear of the rfin strap
    r3_x = edge + 2.3
    d.box("m4", r3_x - 0.3, prow.shape("track", "r3")[1], r3_x + 0.3, r3_y + 0.5)
    d.stack("m3", "m4", r3_x - 0.3, r3_y, r3_x + 0.3, r3_y + 0.5)
    x = centre(r3_head)[0]
    d.box("m3", r3_x - 0.3, r3_y, x + 0.3, r3_y + 0.5)
    d.stack("m1", "m3", x - 0.3, r3_head[1] - 0.05, x + 0.3, r3_head[3] + 0.05)
    d.box("m3", x - 0.3, r3_y, x + 0.3, r3_head[3])

    # wire tap from Rf2 and Rf1a to the tops of C2, and join the C2 units
    d.box("m1", *tap_stack)
    d.stack("m1", "tm1", *tap_stack)
    d.box("tm1", tap_stack[0], tap_stack[1], tap_stack[2], c2c.mim[1] + 4.0)
    d.box("tm1", tap_stack[0], c2c.mim[1] + 2.0, c2c.mim[0] + 0.5, c2c.mim[1] + 4.0)
    d.box("tm1", c2c.mim[2] - 0.5, beside[0], c2b.mim[0] + 0.5, beside[1])
    d.box("m5", c2c.plate[2] - 0.2, beside[0], c2b.plate[0] + 0.2, beside[1])
    overlap = (max(c2a.mim[0], c2b.mim[0]) + 1.0, min(c2a.mim[2], c2b.mim[2]) - 1.0)
    d.box("tm1", overlap[0], c2a.mim[3] - 0.5, overlap[1], c2b.mim[1] + 0.5)
    d.box("m5", overlap[0], c2a.plate[3] - 0.2, overlap[1], c2b.plate[1] + 0.2)

    # wire g2 from the bottom of C2a on TopMetal1 to the M2 gate strap for Ant.b as g1, with RB2 from r2
    # land midway between each pair of Mp risers, far from out, and join the landings on TopMetal1
    strap = nrow.shape("strap", "g2")
    quarters = [active_centre(prow, name) for name in ("Mp", "Mpb", "Mpc", "Mpd")]
    ends = [gate_landing(d, (left + right) / 2, strap) for left, right in zip(quarters, quarters[1:])]
    x = (quarters[2] + quarters[3]) / 2
    g2_tab = c2a.bottom_up("bottom", x)
    d.box("tm1", ends[0][0], ends[0][1], ends[-1][2], ends[0][3])
    d.box("tm1", x - 0.9, ends[0][1], x + 0.9, g2_tab[3])
    crossings.append((x - 0.9, x + 0.9))
    quiet.append(crossings[-1])
    rb2_y = strap[3] + 1.3
    length = SIZES["RB2"]["l"]
    g2_head, r2_head = resistor(d, "rhigh", "RB2", active_centre(nrow, "M2b") - length / 2, rb2_y, across=True)
    x = centre(g2_head)[0]
    d.stack("m1", "m3", x - 0.3, g2_head[1] - 0.05, x + 0.3, g2_head[3] + 0.05)
    d.box("m3", x - 0.3, strap[1], x + 0.3, g2_head[3])
    track = nrow.shape("track", "r2")
    x = centre(r2_head)[0]
    d.stack("m1", "m2", x - 0.3, r2_head[1] - 0.05, x + 0.3, r2_head[3] + 0.05)
    d.box("m2", x - 0.3, r2_head[1], x + 0.3, track[3])
    d.box("m3", min(x - 0.3, track[0]), track[1], max(x + 0.3, track[2]), track[3])
    d.cuts("via2", x - 0.25, track[1] + 0.05, x + 0.25, track[3] - 0.05)

    # M3's drains: bar on Metal3 and Metal4, cut arrays up to a Metal5 sheet down from the vdd strap
    low, high = nrow.bar_y("vdd_m3")
    bar = nrow.shape("bar", "vdd_m3")
    d.box("m4", bar[0], low, bar[2], high)
    d.cuts("via3", bar[0] + 0.05, low + 0.05, bar[2] - 0.05, high - 0.05, "M3 drain bar")
    sheet = CURRENTS["M3 drain sheet"].width
    middle = (bar[0] + bar[2]) / 2
    if sheet > bar[2] - bar[0]:
        raise SystemExit("lna_core: M3 drain sheet is wider than M3")
    d.box("m5", middle - sheet / 2, low, middle + sheet / 2, vdd_low)
    d.cuts("via4", middle - sheet / 2 + 0.05, low + 0.05, middle + sheet / 2 - 0.05, high - 0.05, "M3 drain bar")

    # out bar on Metal3 and Metal4 from M3's sources over M3r, down beside the M2 array and across it,
    # with the Mp risers landing on it
    upper, out_bar = nrow.shape("bar", "out_m3"), nrow.shape("bar", "out")
    width = CURRENTS["out bar"].width
    jog = canceller - ARRAY_GAP / 2
    # Metal4 runs lower than Metal3 across the array, away from the g2 strap
    low = out_bar[1] - 0.3
    for metal in ("m3", "m4"):
        d.box(metal, upper[0], upper[1], jog + width / 2, upper[3])
        d.box(metal, jog - width / 2, low if metal == "m4" else out_bar[1], jog + width / 2, upper[3])
    d.box("m4", jog - width / 2, low, out_bar[2], low + width)
    d.box("m3", jog - width / 2, out_bar[1], out_bar[2], out_bar[3])
    d.cuts("via3", upper[0] + 0.05, upper[1] + 0.05, jog + width / 2 - 0.05, upper[3] - 0.05, "out bar")
    d.cuts("via3", jog - width / 2 + 0.05, out_bar[1] + 0.05, out_bar[2] - 0.05, low + width - 0.05, "out bar")
    p_bar = prow.bar_y("out_p")
    width = CURRENTS["Mp riser"].width
    for name in ("Mp", "Mpb", "Mpc", "Mpd"):
        x = active_centre(prow, name)
        d.stack("m3", "m4", x - 0.6, p_bar[0], x + 0.6, p_bar[1], "Mp riser")
        d.wire("m4", "Mp riser", x, low, p_bar[1])
        crossings.append((x - width / 2, x + width / 2))
    check_bar(prow, "out_p", [active_centre(prow, name) for name in ("Mp", "Mpb", "Mpc", "Mpd")], MP_CURRENT / 36)

    # M3r's gate on the vdd track joins the strap
    track = nrow.shape("track", "vdd")
    d.box("m3", track[0], track[1], track[2], vdd_low + 0.5)

    # wire gp from the top of Cp and RBp to the Mp gate strap, and ibp from RBp to its track
    gp_x = column + 0.3
    gp_pad = cp.top("right", cp.mim[1] + 8.0, reach=gp_x + 0.9 - cp.mim[2])
    rbp_x = column + 2.0
    ibp_head, gp_head = resistor(d, "rhigh", "RBp", rbp_x, c2a.mim[1] + 1.0)
    if gp_head[1] < ibp_head[1]:
        ibp_head, gp_head = gp_head, ibp_head
    d.box("m1", gp_x - 0.3, gp_head[1], gp_head[2], gp_head[3])
    d.stack("m1", "m4", gp_x - 0.3, gp_head[1] - 0.1, gp_x + 0.3, gp_head[3] + 0.1)
    strap = prow.shape("strap", "gp")
    turn = strap[1] + 0.9
    # gp and Cp's vdd side run wide, because their resistance sits in series with Cp
    d.box("m4", gp_x - 0.6, turn, gp_x + 1.2, gp_pad[3])
    d.box("m4", strap[2] - 1.0, turn, gp_x + 0.3, turn + 0.6)
    d.box("m3", strap[2] - 1.0, strap[1], strap[2] - 0.2, turn + 0.6)
    d.stack("m3", "m4", strap[2] - 1.0, turn, strap[2] - 0.2, turn + 0.6)
    track = prow.shape("track", "ibp")
    ibp_y = track[3] + 1.0
    d.stack("m1", "m3", ibp_head[0], ibp_head[1] - 0.1, ibp_head[2], ibp_head[3] + 0.1)
    d.box("m3", track[2] - 0.6, ibp_y, ibp_head[2], ibp_y + 0.5)
    d.box("m3", ibp_head[0], ibp_y, ibp_head[2], ibp_head[3])
    d.box("m3", track[2] - 0.6, track[1], track[2], ibp_y + 0.5)

    # bias lines on the free NMOS track levels over M1n to a hop left of its ring, up to Metal5 there;
    # ibp comes down beside M3 on Metal4, across the vdd strap
    hop = edge + 4.3
    lines = {"ib1": nrow.track_y("ib1"), "ib2": nrow.track_y("r2"), "ibp": nrow.track_y("vdd")}
    d.box("m3", hop - 0.3, lines["ib1"][0], nrow.shape("track", "ib1")[0] + 0.3, lines["ib1"][1])
    d.box("m3", hop - 0.3, lines["ib2"][0], nrow.shape("track", "r2")[0] + 0.3, lines["ib2"][1])
    cross = m3["active"][2] - 3.7
    track = prow.shape("track", "ibp")
    d.box("m3", hop - 0.3, lines["ibp"][0], cross + 0.3, lines["ibp"][1])
    d.box("m3", cross - 0.3, track[1], track[0] + 0.3, track[3])
    d.wire("m4", "ibp crossing", cross, lines["ibp"][0], track[3])
    for low, high in (lines["ibp"], track[1:4:2]):
        d.cuts("via3", cross - 0.25, low + 0.05, cross + 0.25, high - 0.05, "ibp crossing")
    crossings.append((cross - 0.3, cross + 0.3))
    for net, (low, high) in lines.items():
        d.stack("m3", "m5", hop - 0.3, low, hop + 0.3, high, f"{net} line")

    # en driver: join the NMOS and PMOS tracks of en, enb and r3 with risers
    for index, net in enumerate(("en", "enb", "r3")):
        low, high = nrow.shape("track", net), prow.shape("track", net)
        x = edge + 0.3 + index * 1.0
        for track in (low, high):
            d.box("m3", min(track[0], x - 0.3), track[1], max(track[2], x + 0.3), track[3])
            d.stack("m3", "m4", x - 0.3, track[1], x + 0.3, track[3])
        d.box("m4", x - 0.3, low[1], x + 0.3, high[3])
        crossings.append((x - 0.3, x + 0.3))

    # carry enb on up the left edge to the switch gates
    strap = switch.shape("strap", "enb")
    x = edge + 1.3
    pad = (x - 0.3, strap[1] - 0.17, x + 0.3, strap[3] + 0.17)
    d.stack("m3", "m4", *pad)
    d.box("m3", pad[0], strap[1], strap[0] + 0.3, strap[3])
    d.box("m4", pad[0], prow.shape("track", "enb")[1], pad[2], pad[3])

    # vss: M2's strap under its array, fed at its centre, and M1n's own return under the rows to that point
    rail_right = column + 5.0
    # Metal3 to Metal5 stop under the bus, away from the drain bars, and Metal2 reaches up over it for Via1
    strap_top = BUS_TOP - 0.5
    strap_low = strap_top - CURRENTS["M2 vss strap"].width
    m2_strap = (canceller - 0.5, strap_low, m2_right + 0.5, strap_top)
    for metal in ("m2", "m3", "m4", "m5"):
        d.box(metal, *m2_strap)
    bus = nrow.spans[("bus", device(nrow, "M2")["group"])]
    d.box("m2", bus[0], strap_top - 0.1, bus[1], BUS_TOP)
    d.cuts("via1", bus[0] + 0.1, 0.15, bus[1] - 0.1, BUS_TOP - 0.05, "M2 source stack")
    for via in ("via2", "via3", "via4"):
        d.cuts(via, m2_strap[0] + 0.05, m2_strap[1] + 0.05, m2_strap[2] - 0.05, m2_strap[3] - 0.05,
               "M2 source stack")
    port = (canceller + m2_right) / 2
    return_high = strap_low - 0.5
    return_low = return_high - CURRENTS["M1n return"].width
    m1n_strap = (edge - 0.5, return_low, ring_right, strap_top)
    run = (edge - 0.5, return_low, port + 2.0, return_high)
    join = (port - 2.0, return_high, port + 2.0, strap_low)
    for metal in ("m2", "m3", "m4", "m5"):
        for shape in (m1n_strap, run, join):
            d.box(metal, *shape)
    d.box("m2", m1n_strap[0], strap_top - 0.1, m1n_strap[2], BUS_TOP)
    for shape in (m1n_strap, run, (m2_strap[0], return_low, m2_strap[2], strap_top)):
        d.box("tm1", *shape)
    for shape in (m2_strap, m1n_strap, (m1n_strap[2] + 0.5, run[1], run[2], run[3])):
        d.cuts("topvia1", shape[0] + 0.42, shape[1] + 0.42, shape[2] - 0.42, shape[3] - 0.42)
    for group, name in ((device(nrow, "M1n")["group"], "M1n source stack"), (me1n["group"], None)):
        bus = nrow.spans[("bus", group)]
        d.cuts("via1", bus[0] + 0.1, 0.15, bus[1] - 0.1, BUS_TOP - 0.05, name)
    for via in ("via2", "via3", "via4"):
        d.cuts(via, m1n_strap[0] + 0.05, m1n_strap[1] + 0.05, m1n_strap[2] - 0.05, m1n_strap[3] - 0.05,
               "M1n source stack")
        d.cuts(via, m1n_strap[2] + 0.5, run[1] + 0.05, run[2] - 0.05, run[3] - 0.05)

    # rfin precharge: the timer below the strap at the right, q over the strap to the switch and diode
    # beside the switch row
    gp_turn = prow.shape("strap", "gp")[1] + 0.9
    island = (vdd_high + 0.8, vdd_high + 2.6)
    if island[1] + 0.3 > gp_turn:
        raise SystemExit("lna_core: the q island runs into the gp line")
    q_line = (island[0], island[0] + CURRENTS["q line"].width)
    timer_x = precharge_timer(d, m2_strap, vdd_low - 1.15, island)
    vdd_bar = switch.shape("bar", "vdd_sw")
    column_y = max(r3_head[3], g3_head[3]) + 1.5
    switch_x, precharge_ring, drop_x = precharge_switch(d, switch_ring[2] + 0.6, column_y, vdd_bar, c1, q_line)
    d.box("m5", switch_x - 0.3, q_line[0], timer_x + 0.9, q_line[1])
    crossings.append((timer_x - 0.9, timer_x + 0.9))
    quiet.append(crossings[-1])
    print(f"lna_core: precharge at q {timer_x:.2f} and {switch_x:.2f} um, line {q_line}, rfin drop {drop_x:.2f} um, "
          f"ring {precharge_ring}")

    # vdd strap: Metal2 and Metal3 whole, Metal4 between the risers that cross it, and Metal5 open
    # over stg, g3 and the gate routes on TopMetal1 to keep their capacitance down
    strap = (edge - 0.5, vdd_low, rail_right, vdd_high)

    def parts(x0, x1):
        found = []
        for left, right, top in ((x0, min(x1, notch[0]), vdd_high), (max(x0, notch[0]), min(x1, notch[1]), notch[2]),
                                 (max(x0, notch[1]), x1, vdd_high)):
            if right - left > 1e-6:
                found.append((left, vdd_low, right, top))
        return found

    # cut arrays stop short of the step, so that those of two parts never meet
    def fill(via, piece):
        d.cuts(via, piece[0] + 0.2, piece[1] + 0.05, piece[2] - 0.2, piece[3] - 0.05)

    for piece in parts(strap[0], strap[2]):
        for metal in ("m2", "m3"):
            d.box(metal, *piece)
        fill("via2", piece)
    start = strap[0]
    for x0, x1 in sorted(quiet) + [(strap[2] + 1.0, strap[2] + 1.0)]:
        for piece in parts(start, min(x0 - 1.0, strap[2])):
            d.box("m5", *piece)

        # TopMetal1 over each Metal5 run, short of the TopMetal1 gate routes, to cut the supply resistance
        for piece in parts(start + 0.7, min(x0 - 1.7, strap[2])):
            if piece[2] - piece[0] > 1.7:
                d.box("tm1", *piece)
                d.cuts("topvia1", piece[0] + 0.42, piece[1] + 0.42, piece[2] - 0.42, piece[3] - 0.42)
        start = x1 + 1.0
    start = strap[0]
    for x0, x1 in sorted(crossings) + [(strap[2] + 0.3, strap[2] + 0.3)]:
        if x0 - 1.0 - start > 1.0:
            for piece in parts(start, x0 - 1.0):
                d.box("m4", *piece)
                fill("via3", piece)
                fill("via4", piece)
        start = max(start, x1 + 1.0)
    for key, (x0, x1) in prow.spans.items():
        if key[0] == "bus":
            name = "Mp source stack" if key[1] == device(prow, "Mp")["group"] else None
            d.cuts("via1", x0 + 0.1, prow.y + 0.15, x1 - 0.1, vdd_high - 0.05, name)
    # vdd enters at the right end of the strap, so that only the switch's left feed crosses the step under M1p
    d.label("m5", "vdd", strap[2] - 2.0, vdd_low, strap[2], vdd_high)

    # switch sources: a vdd bar on Metal3 across the row, tying the ring at its left side, on Metal4 and
    # Metal5 each side of the rfin riser, fed from the strap by a riser near each end; Metal4 and Metal5
    # open under g1
    low, high = switch.bar_y("vdd_sw")
    d.box("m3", switch_ring[0], low, switch.spans[("bar", "vdd", "vdd_sw")][1], high)
    x0 = switch_ring[0]
    d.box("m2", x0 + 0.08, low, x0 + RING_WIDTH - 0.08, high)
    for via in ("via1", "via2"):
        d.cuts(via, x0 + 0.13, low + 0.05, x0 + RING_WIDTH - 0.13, high - 0.05)
    width = CURRENTS["switch vdd riser"].width
    # the right feed keeps 5 um inside the ring's edge, away from the stg spine
    feeds = [(edge + 3.6, edge + 3.6 + width), (switch_ring[2] - 5.5 - width, switch_ring[2] - 5.5)]
    if feeds[0][1] > g1_route[0] - 1.0:
        raise SystemExit("lna_core: the left vdd riser runs into the g1 route")
    gap = SWITCH_SPLIT / 2 + 0.3
    pieces = [(feeds[0][0], rfin_x - gap), (rfin_x + gap, feeds[1][1])]
    for x0, x1 in [(pieces[0][0], g1_route[0] - 2.0), (g1_route[1] + 2.0, pieces[0][1]), pieces[1]]:
        for metal in ("m4", "m5"):
            d.box(metal, x0, low, x1, high)
        d.cuts("via3", x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05, "switch vdd bar")
        d.cuts("via4", x0 + 0.05, low + 0.05, x1 - 0.05, high - 0.05, "switch vdd bar")

    # feed the bar from the strap; the right feed's Metal4 opens over the stg link to M1p, and Metal5
    # bridges it
    stg_y = prow.bar_y("stg_p")
    stg_link = (stg_y[0] - 0.25, stg_y[1] + 0.25)
    for index, (x0, x1) in enumerate(feeds):
        d.box("m5", x0, vdd_low, x1, low)
        spans = [(vdd_high, stg_link[0]), (stg_link[1], low)] if index == 1 else [(vdd_high, low)]
        for y0, y1 in spans:
            d.box("m4", x0, y0, x1, y1)
            d.cuts("via4", x0 + 0.05, y0 + 0.05, x1 - 0.05, y1 - 0.05, "switch vdd riser")

    # take vdd from the bottom of Cp down the right edge
    vdd_x = column + 4.0
    vdd_pad = cp.bottom("right", cp.mim[1] + 20.0, reach=vdd_x + 0.9 - cp.mim[2])
    d.box("m4", vdd_x - 1.2, vdd_low, vdd_x + 0.8, vdd_pad[3])
    d.box("m5", vdd_x - 1.2, vdd_high - 0.5, vdd_x + 0.8, cp.plate[1] + 0.5)

    # take the ports to the cell's edges
    frame = d.top.dbbox()
    left, bottom = frame.left, frame.bottom

    # bias lines on Metal5 from the hop
    for net, (low, high) in lines.items():
        d.box("m5", left, low, hop + 0.3, high)
        d.label("m5", net, left, low, left + 0.6, high)

    # out on Metal3 and Metal4 from the end of the out bar down beside the vss strap
    width = CURRENTS["out pin"].width
    x = m2_strap[2] + 1.5 + width / 2
    for metal in ("m3", "m4"):
        d.box(metal, out_bar[2] - 0.3, out_bar[1], x + width / 2, out_bar[3])
        d.box(metal, x - width / 2, bottom, x + width / 2, out_bar[3])
    d.cuts("via3", x - width / 2 + 0.05, bottom + 0.05, x + width / 2 - 0.05, out_bar[3] - 0.05, "out pin")
    d.label("m4", "out", x - width / 2, bottom, x + width / 2, bottom + 0.6)

    # rfin: a TopVia2 on the tab of C1's top plate below the MIM, TopMetal2 to the left edge
    x, y = rfin_x, c1.mim[1] - 2.15
    d.cuts("topvia2", x - 0.45, y - 0.45, x + 0.45, y + 0.45, "rfin pin")
    half = CURRENTS["rfin pin"].width / 2
    d.box("tm2", left, y - half, x + 1.0, y + half)
    d.label("tm2", "rfin", left, y - half, left + 2.0, y + half)

    # fb: its strap on Metal2 and Metal3 on to the left edge, under rfin's TopMetal2, since the top level
    # returns fb to the pad beside rfin
    strap = straps["fb"]
    for metal in ("m2", "m3"):
        d.box(metal, left, strap[1], strap[0], strap[3])
    d.label("m3", "fb", left, strap[1], left + 0.6, strap[3])

    # vss from the return's middle down to the bottom edge
    d.label("m5", "vss", port - 1.0, bottom, port + 1.0, return_low + 0.6)

    # en enters at the core's left edge
    track = nrow.shape("track", "en")
    left = d.top.dbbox().left
    d.box("m3", left, track[1], track[2], track[3])
    d.label("m3", "en", left, track[1], left + 0.6, track[3])
    return d


# every port labelled once, on its metal, at its edge
def check_ports(d):
    frame = d.top.dbbox()
    edges = {"left": frame.left, "right": frame.right, "bottom": frame.bottom, "top": frame.top}
    found = {}
    for metal in METALS:
        number = LAYERS[metal][0]
        for shape in d.top.shapes(d.layout.layer(number, 2)).each():
            box = shape.dbbox()
            for text in d.top.shapes(d.layout.layer(number, 25)).each():
                if box.contains(text.dtext.trans.disp):
                    found.setdefault(text.dtext.string, []).append((metal, box))
    problems = []
    for net, (edge, metal) in PORTS.items():
        pins = found.get(net, [])
        if len(pins) != 1:
            problems.append(f"{net} has {len(pins)} labels")
            continue
        drawn, box = pins[0]
        side = {"left": box.left, "right": box.right, "bottom": box.bottom, "top": box.top}[edge]
        if drawn != metal or abs(side - edges[edge]) > 1e-6:
            problems.append(f"{net} is labelled on {drawn} at {box}, the port table gives {metal} on the {edge} edge")
    for line in problems:
        print(f"lna_core: port: {line}")
    if problems or set(found) != set(PORTS):
        raise SystemExit(f"lna_core: ports off their edges, or labels {sorted(set(found) - set(PORTS))} not in the table")
    print(f"lna_core: {len(PORTS)} ports labelled on their edges")


def main():
    output = Path(sys.argv[1]) if len(sys.argv) > 1 else OUTPUT
    check_currents(CURRENTS)
    load_kit()
    print("lna_core: placing PCells and wiring")
    drawing = build()
    check_ports(drawing)
    output.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(output))
    box = drawing.top.bbox()
    print(f"lna_core: wrote {output}, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()

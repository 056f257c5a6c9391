# lna_core layout

import os
import sys
from pathlib import Path

import klayout.db as db

# device sizes as in the schematic (w and l in um); one entry sizes every copy, so M2 sizes M2, M2b, M2c and M2d
SIZES = {
    "M1n": dict(w=18, l=0.13, ng=12),
    "M1r": dict(w=1.5, l=0.13, ng=1),
    "M1p": dict(w=112, l=0.13, ng=28),
    "M2": dict(w=56, l=0.13, ng=28),
    "M2r": dict(w=2, l=0.13, ng=1),
    "M3": dict(w=80, l=0.13, ng=20),
    "M3r": dict(w=6, l=0.13, ng=2),
    "Mp": dict(w=36, l=0.3, ng=18),
    "Mpr": dict(w=2, l=0.3, ng=1),
    "Rf": dict(w=4, l=1.43),
    "RB1": dict(w=0.5, l=12),
    "RB2": dict(w=0.5, l=4),
    "RB3": dict(w=0.5, l=26),
    "RBp": dict(w=0.5, l=50),
    "C1": dict(w=52, l=52),
    "C2": dict(w=58, l=58),
    "C3": dict(w=36, l=36),
    "Cp": dict(w=30, l=30),
}

# matched arrays, left to right; D is a dummy finger
M1N_ARRAY = "D M1r M1n M1rb M1nb M1nc M1rc M1nd M1rd D"
M2_ARRAY = "D M2r M2 M2rb M2b M2c M2rc M2d M2rd D"
MP_ARRAY = "D Mpr Mp Mprb Mpb Mpc Mprc Mpd Mprd D"

# Rf units left to right, with the nets of their lower and upper heads
RF_UNITS = [
    ("Rf2g", "tap", "fb"), ("Rf2f", "tap", "fb"), ("Rf2e", "tap", "fb"), ("Rf2d", "tap", "fb"),
    ("Rf2c", "tap", "fb"), ("Rf2b", "tap", "fb"), ("Rf2a", "tap", "fb"), ("Rf1a", "tap", "rf1a"),
    ("Rf1b", "rf1b", "rf1a"), ("Rf1c", "rf1b", "rf1c"), ("Rf1d", "stg", "rf1c"),
]

OUTPUT = Path("build/gds/lna_core.gds")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0),
    "m2": (10, 0), "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "m3": (30, 0),
    "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "extblock": (111, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]

# cut size, cut space, enclosure below, enclosure above (um)
CUTS = {
    "via1": (0.19, 0.29, 0.05, 0.05), "via2": (0.19, 0.29, 0.05, 0.05),
    "via3": (0.19, 0.29, 0.05, 0.05), "via4": (0.19, 0.29, 0.05, 0.05),
    "topvia1": (0.42, 0.42, 0.1, 0.42),
}

# row geometry (um): tie row at the base, then the active, straps and tracks
TIE_HEIGHT = 1.0
ACTIVE_BASE = 2.0
BUS_TOP = 1.7
DEVICE_GAP = 0.8
ARRAY_GAP = 2.6
TRACK_WIDTH = 0.5
TRACK_PITCH = 1.0
DRAIN_BAR = 0.2

# Metal2 drain jumper length, the shortest 0.2 um wide piece that meets M2.d
JUMPER = 0.72


def load_kit():
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("lna_core: PDK_ROOT is not set")
    klayout_root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"
    sys.path.append(str(klayout_root / "python"))
    sys.path.append(str(klayout_root / "python/pycell4klayout-api/source/python"))
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def um(value):
    return int(round(value * 1000))


def size(value):
    return f"{value:.4g}u"


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell("lna_core")
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.cache = {}

    # draw one box, cut arrays and via stacks
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.top.shapes(self.index[layer]).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))
        return (x0, y0, x1, y1)

    def cuts(self, via, x0, y0, x1, y1):
        cut, space, _, _ = CUTS[via]
        pitch = cut + space
        columns = max(1, int((x1 - x0 - cut) / pitch + 1e-6) + 1)
        rows = max(1, int((y1 - y0 - cut) / pitch + 1e-6) + 1)
        left = (x0 + x1) / 2 - ((columns - 1) * pitch + cut) / 2
        bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + cut) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * pitch
                y = bottom + row * pitch
                self.box(via, x, y, x + cut, y + cut)

    def stack(self, bottom, top, x0, y0, x1, y1):
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(low, high):
            via = VIAS[level]
            margin = max(CUTS[via][2], CUTS[via][3])
            self.cuts(via, x0 + margin, y0 + margin, x1 - margin, y1 - margin)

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

    # measure the active width of a MOS PCell without placing it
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


class Row:
    def __init__(self, drawing, kind, y, tie_net, levels):
        self.d = drawing
        self.kind = kind
        self.y = y
        self.tie_net = tie_net
        self.level = {name: index for index, names in enumerate(levels) for name in names}
        self.devices = []
        self.group = 0
        self.tallest = 0.0
        self.spans = {}

    @property
    def base(self):
        return self.y + ACTIVE_BASE

    def place(self, x, name, roles, params, side=None):
        cell, trans = self.d.pcell(
            "nmos" if self.kind == "n" else "pmos",
            {"w": size(params["w"]), "l": size(params["l"]), "ng": str(params["ng"])},
            x, self.base)
        device = dict(name=name, roles=roles, side=side, group=self.group,
                      active=self.d.shapes_of(cell, trans, "activ")[0],
                      strips=[(s[0] + s[2]) / 2 for s in self.d.shapes_of(cell, trans, "m1")],
                      gates=self.d.shapes_of(cell, trans, "poly"),
                      width=params["w"] / params["ng"])
        self.devices.append(device)
        self.tallest = max(self.tallest, device["width"])
        return device

    # place one matched array of dummies, reference fingers and the main device's quarters
    def array(self, x, order, rail, drain, gate, reference):
        self.group += 1
        names = order.split()
        main = SIZES[base_name(next(n for n in names if n != "D" and not is_reference(n)))]
        dummy = dict(w=main["w"] / main["ng"], l=main["l"], ng=1)
        for position, name in enumerate(names):
            if name == "D":
                roles = dict(even=("bus", rail), odd=("bus", rail), gate=("dummy", rail))
                side = "left" if position == 0 else "right"
                device = self.place(x, name, roles, dummy, side)
            elif is_reference(name):
                roles = dict(even=("bus", rail), odd=("track", reference[0]), gate=("track", reference[1]))
                device = self.place(x, name, roles, SIZES[base_name(name)])
            else:
                roles = dict(even=("bus", rail), odd=("over", drain), gate=("strap", gate))
                device = self.place(x, name, roles, SIZES[base_name(name)])
            x = device["active"][2] + DEVICE_GAP
        return x - DEVICE_GAP

    def single(self, x, name, even, odd, gate):
        self.group += 1
        roles = dict(even=even, odd=odd, gate=gate)
        return self.place(x, name, roles, SIZES[base_name(name)])["active"][2]

    # drain bar across the middle of the fingers, kept narrow for low capacitance
    def drain_bar(self, width):
        height = min(DRAIN_BAR, width - 0.5)
        middle = self.base + width / 2
        return middle - height / 2, middle + height / 2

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
            self.extend(("bus", role[1], device["group"]), device["active"][0] - 0.3, device["active"][2] + 0.3)
        elif role[0] == "over":
            low, high = self.drain_bar(device["width"])
            d.box("m1", x - 0.105, low - 0.05, x + 0.105, high + 0.05)
            middle = (low + high) / 2
            d.box("m2", x - 0.1, middle - JUMPER / 2, x + 0.1, middle + JUMPER / 2)
            d.cuts("via1", x - 0.095, low, x + 0.095, high)
            d.cuts("via2", x - 0.095, low, x + 0.095, high)
            self.extend(("over", role[1]), x - 0.15, x + 0.15)
        elif role[0] == "track":
            low, high = self.track_y(role[1])
            d.box("m1", x - 0.105, top - 0.5, x + 0.105, top - 0.05)
            d.box("via1", x - 0.095, top - 0.3, x + 0.095, top - 0.11)
            d.box("m2", x - 0.1, top - 0.36, x + 0.1, high)
            if device["roles"]["gate"] != role:
                d.box("via2", x - 0.095, low + 0.155, x + 0.095, low + 0.345)
            self.extend(("track", role[1]), x - 0.3, x + 0.3)

    def route_gate(self, device):
        d, top, strips = self.d, self.base + device["width"], device["strips"]
        gates = device["gates"]
        centres = [(g[0] + g[2]) / 2 for g in gates]
        left, right = centres[0] - 0.25, centres[-1] + 0.25

        # join the fingers with a poly bar, contacts and a first-metal strap
        d.box("poly", left + 0.08, top + 0.11, right - 0.08, top + 0.53)
        for x in centres:
            d.box("cont", x - 0.08, top + 0.24, x + 0.08, top + 0.40)
        d.box("m1", left, top + 0.19, right, top + 0.45)

        role = device["roles"]["gate"]
        if role[0] == "strap":
            d.box("m2", left, top + 0.19, right, top + 0.45)
            for x in centres:
                d.box("via1", x - 0.095, top + 0.225, x + 0.095, top + 0.415)
                d.box("via2", x - 0.095, top + 0.225, x + 0.095, top + 0.415)
            self.extend(("strap", role[1], top), left, right)
        elif role[0] == "track":
            low, high = self.track_y(role[1])
            x = centres[0]
            d.box("m1", x - 0.13, top + 0.19, x + 0.13, high)
            d.box("m2", x - 0.15, low, x + 0.15, high)
            d.box("via1", x - 0.095, low + 0.155, x + 0.095, low + 0.345)
            d.box("via2", x - 0.095, low + 0.155, x + 0.095, low + 0.345)
            self.extend(("track", role[1]), x - 0.3, x + 0.3)

            # a diode joins its drain jumper at the track
            for index, strip in enumerate(strips):
                if device["roles"]["odd" if index % 2 else "even"] == role:
                    d.box("m2", min(x, strip) - 0.1, low, max(x, strip) + 0.1, high)
        elif role[0] == "dummy":
            outer = strips[0] if device["side"] == "left" else strips[-1]
            d.box("m1", outer - 0.08, top - 0.1, outer + 0.08, top + 0.45)
            d.box("m1", min(outer, left) - 0.08, top + 0.19, max(outer, right) + 0.08, top + 0.45)

    def route(self):
        for device in self.devices:
            for index, x in enumerate(device["strips"]):
                self.route_strip(device, x, device["roles"]["odd" if index % 2 else "even"])
            self.route_gate(device)

        # draw the rails, drain bars, gate straps and tracks, with ties under the rails on tie_net
        self.nets = {}
        for key, (x0, x1) in self.spans.items():
            kind, net = key[0], key[1]
            if kind == "bus":
                shape = self.d.box("m1", x0, self.y + 0.1, x1, self.y + BUS_TOP)
                if net == self.tie_net:
                    self.tie(x0, x1)
            elif kind == "over":
                members = [dev for dev in self.devices if ("over", net) in dev["roles"].values()]
                low, high = self.drain_bar(min(dev["width"] for dev in members))
                shape = self.d.box("m3", x0, low - 0.05, x1, high + 0.05)
                for dev in members:
                    own_low, own_high = self.drain_bar(dev["width"])
                    self.d.box("m3", dev["strips"][1] - 0.15, min(low, own_low) - 0.05,
                               dev["strips"][-2] + 0.15, max(high, own_high) + 0.05)
            elif kind == "strap":
                shape = self.d.box("m3", x0, key[2] + 0.19, x1, key[2] + 0.45)
            else:
                low, high = self.track_y(net)
                shape = self.d.box("m3", x0, low, x1, high)
            self.nets.setdefault((kind, net), []).append(shape)
        return self.nets

    def tie(self, x0, x1):
        name = "ptap1" if self.kind == "n" else "ntap1"
        self.d.pcell(name, {"w": size(x1 - x0), "l": size(TIE_HEIGHT)}, x0, self.y)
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
    def top(self, side, at, reach=3.2):
        self.d.box("tm1", *self.frame(side, at - 0.9, -2.0, at + 0.9, reach))
        island = self.frame(side, at - 0.8, 1.2, at + 0.8, reach - 0.1)
        self.d.box("m5", *island)
        self.d.box("m4", *island)
        inner = self.frame(side, at - 0.48, 1.3, at + 0.48, reach - 0.42)
        self.d.cuts("topvia1", *inner)
        self.d.cuts("via4", *self.frame(side, at - 0.75, 1.25, at + 0.75, reach - 0.15))
        return island

    # bring the bottom plate out through a Metal5 tab, down to Metal4
    def bottom(self, side, at, reach=2.2):
        self.d.box("m5", *self.frame(side, at - 0.8, 0.0, at + 0.8, reach))
        pad = self.frame(side, at - 0.8, 0.6, at + 0.8, reach)
        self.d.box("m4", *pad)
        self.d.cuts("via4", pad[0] + 0.05, pad[1] + 0.05, pad[2] - 0.05, pad[3] - 0.05)
        return pad


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def device(row, name):
    return next(dev for dev in row.devices if dev["name"] == name)


# whole core

def build(left):
    d = Drawing()

    # place the matching stage and canceller transistors
    nrow = Row(d, "n", 0.0, "vss", [["ib1", "r2d"], ["r2"], ["vdd"]])
    x = nrow.array(left, M1N_ARRAY, "vss", "stg", "g1", ("ib1", "ib1"))
    spine = x + ARRAY_GAP / 2
    x = nrow.single(x + ARRAY_GAP, "M3", ("bus", "vdd"), ("over", "out"), ("strap", "g3"))
    x = nrow.single(x + DEVICE_GAP, "M3r", ("track", "r2d"), ("track", "r2"), ("track", "vdd"))
    canceller = x + ARRAY_GAP
    nrow_right = nrow.array(canceller, M2_ARRAY, "vss", "out", "g2", ("r2d", "r2"))
    nrow.route()

    prow = Row(d, "p", nrow.track_y("vdd")[1] + 0.8, "vdd", [["ibp"]])
    # put M1p beside the spine so that its drain bar meets stg without a long run
    params = SIZES["M1p"]
    width = d.active_width("pmos", {"w": size(params["w"]), "l": size(params["l"]), "ng": str(params["ng"])})
    prow.single(spine - ARRAY_GAP / 2 - width, "M1p", ("bus", "vdd"), ("over", "stg"), ("strap", "rfin"))
    prow.array(canceller, MP_ARRAY, "vdd", "out", "gp", ("ibp", "ibp"))
    prow.route()

    # place the Rf units with Rf1d over the stg spine, and join their heads
    unit = SIZES["Rf"]
    pitch = unit["w"] + 0.4
    rf_left = spine - (len(RF_UNITS) - 1) * pitch - unit["w"] / 2
    if rf_left < 0.2:
        return None, 0.2 - rf_left
    rf_y = prow.track_y("ibp")[1] + 2.8
    heads = {}
    for index, (name, lower, upper) in enumerate(RF_UNITS):
        bottom_head, top_head = sorted(resistor(d, "rppd", "Rf", rf_left + index * pitch, rf_y),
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

    # place the capacitors, C2b above C2a so that they join
    region_b = rf_y + unit["l"] + 3.5
    c1 = Capacitor(d, "C1", left + 0.6, region_b)
    c3 = Capacitor(d, "C3", c1.mim[2] + 5.4, region_b)
    c2a = Capacitor(d, "C2", c3.mim[2] + 3.0, region_b)
    region_c = max(c1.mim[3], c3.mim[3], c2a.mim[3]) + 2.4
    c2c = Capacitor(d, "C2", left + 0.6, region_c)
    c2b = Capacitor(d, "C2", c2c.mim[2] + 3.0, region_c)
    cp = Capacitor(d, "Cp", c2b.mim[2] + 3.0, region_c)
    if c2b.mim[2] < c2a.mim[0] + 4:
        raise SystemExit("lna_core: C2b no longer overlaps C2a, rearrange the C2 units")
    column = max(c2a.plate[2], cp.plate[2]) + 1.0

    # draw the supply rails
    rail_right = column + 5.0
    vss_rail = (0.0, -2.0, rail_right, 0.7)
    d.box("m2", *vss_rail)
    d.box("m3", *vss_rail)
    d.cuts("via2", vss_rail[0] + 0.05, vss_rail[1] + 0.05, vss_rail[2] - 0.05, vss_rail[3] - 0.05)
    for x0, y0, x1, y1 in nrow.nets.get(("bus", "vss"), []):
        d.cuts("via1", x0 + 0.1, 0.15, x1 - 0.1, 0.65)
    vdd_rail = (0.0, nrow.track_y("vdd")[1] + 0.25, rail_right, prow.y + 0.9)
    d.box("m2", *vdd_rail)
    d.box("m3", *vdd_rail)
    d.cuts("via2", vdd_rail[0] + 0.05, vdd_rail[1] + 0.05, vdd_rail[2] - 0.05, vdd_rail[3] - 0.05)
    for x0, y0, x1, y1 in prow.nets[("bus", "vdd")]:
        d.cuts("via1", x0 + 0.1, prow.y + 0.15, x1 - 0.1, vdd_rail[3] - 0.05)

    # tie the M3 drain rail and the M3r gate track to vdd; M3 has no tie below, the ties beside it are within LU.b
    m3 = device(nrow, "M3")
    x = m3["active"][0] + 1.2
    d.stack("m1", "m4", x - 0.3, 1.0, x + 0.3, 1.6)
    d.box("m4", x - 0.3, 1.0, x + 0.3, vdd_rail[3])
    d.stack("m3", "m4", x - 0.3, vdd_rail[1], x + 0.3, vdd_rail[3])
    low, high = nrow.track_y("vdd")
    d.box("m3", x - 0.3, low, nrow.shape("track", "vdd")[2], high)
    d.cuts("via3", x - 0.25, low + 0.05, x + 0.25, high - 0.05)

    # run stg up the spine from the inverter drains to Rf1d and the top of C3
    stg_low = nrow.shape("over", "stg")
    d.box("m3", stg_low[2], stg_low[1], spine + 0.4, stg_low[3])
    d.stack("m3", "m4", spine - 0.3, stg_low[1], spine + 0.3, stg_low[3])
    stg_high = prow.shape("over", "stg")
    d.box("m3", stg_high[2], stg_high[1], spine + 0.4, stg_high[1] + 0.9)
    d.stack("m3", "m4", spine - 0.3, stg_high[1], spine + 0.3, stg_high[1] + 0.9)
    d.box("m1", spine - 0.6, stg_head[1] - 0.7, spine + 0.6, stg_head[3])
    d.stack("m1", "m4", spine - 0.6, stg_head[1] - 0.7, spine + 0.6, stg_head[1])
    stg_pad = c3.top("bottom", c3.mim[0] + 1.5)
    d.box("m4", spine - 0.3, stg_low[1], spine + 0.3, stg_pad[1] + 0.8)
    d.box("m4", spine - 0.3, stg_pad[1], stg_pad[2], stg_pad[1] + 0.8)

    # wire rfin from the top of C1 to the M1p gate strap
    strap = prow.shape("strap", "rfin")
    x = strap[0] + 4.0
    rfin_pad = c1.top("bottom", x)
    d.box("m3", x - 0.6, strap[1], x + 0.6, strap[1] + 0.9)
    d.stack("m3", "m4", x - 0.6, strap[1], x + 0.6, strap[1] + 0.9)
    d.box("m4", x - 0.3, strap[1], x + 0.3, rfin_pad[3])

    # wire g1 from the bottom of C1 to the M1n gate strap, with RB1 from ib1
    x = centre(device(nrow, "M1nd")["active"])[0]
    g1_pad = c1.bottom("bottom", x)
    strap = nrow.shape("strap", "g1")
    d.stack("m3", "m4", x - 0.4, strap[1], x + 0.4, strap[1] + 0.66)
    d.box("m4", x - 0.3, strap[1], x + 0.3, g1_pad[3])
    rb1_y = prow.track_y("ibp")[0] + 0.6
    ib1_head, g1_head = resistor(d, "rhigh", "RB1", x - 0.3 - SIZES["RB1"]["l"], rb1_y, across=True)
    d.box("m1", g1_head[0], g1_head[1], x + 0.3, g1_head[3])
    d.stack("m1", "m4", x - 0.3, g1_head[1] - 0.1, x + 0.3, g1_head[3] + 0.1)
    track = nrow.shape("track", "ib1")
    x = (ib1_head[0] + ib1_head[2]) / 2
    d.stack("m1", "m4", x - 0.3, ib1_head[1] - 0.1, x + 0.3, ib1_head[3] + 0.1)
    d.box("m4", x - 0.3, track[1], x + 0.3, ib1_head[3] + 0.1)
    d.stack("m3", "m4", x - 0.3, track[1], x + 0.3, track[3])

    # wire g3 from the bottom of C3 to the M3 gate strap, with RB3 from vdd
    # lay RB3 right of the spine above the ibp track, with its g3 end under the C3 pad
    x = m3["active"][2] - 3.0
    turn = prow.track_y("ibp")[1] + 1.0
    rb3_y = prow.track_y("ibp")[1] + 0.4
    vdd_head, g3_head = resistor(d, "rhigh", "RB3", spine + 2.8, rb3_y, across=True)
    riser = g3_head[0] + 0.3
    g3_pad = c3.bottom("bottom", riser)
    strap = nrow.shape("strap", "g3")
    d.stack("m3", "m4", x - 0.3, strap[1], x + 0.3, strap[1] + 0.66)
    d.box("m4", x - 0.3, strap[1], x + 0.3, turn + 0.6)
    d.box("m4", x - 0.3, turn, riser + 0.3, turn + 0.6)
    d.box("m4", riser - 0.3, g3_head[1] - 0.1, riser + 0.3, g3_pad[3])
    d.stack("m1", "m4", riser - 0.3, g3_head[1] - 0.1, riser + 0.3, g3_head[3] + 0.1)
    x = (vdd_head[0] + vdd_head[2]) / 2
    d.box("m1", x - 0.15, vdd_rail[1], x + 0.15, vdd_head[3])
    d.cuts("via1", x - 0.1, vdd_rail[1] + 0.05, x + 0.1, vdd_rail[3] - 0.05)

    # wire tap from Rf2 and Rf1a to the tops of C2, and join the C2 units
    tap_stack = (tap_head[0], tap_head[1] - 1.9, tap_head[0] + 2.0, tap_head[3])
    d.box("m1", *tap_stack)
    d.stack("m1", "tm1", *tap_stack)
    d.box("tm1", tap_stack[0], tap_stack[1], tap_stack[2], c2c.mim[1] + 4.0)
    d.box("tm1", tap_stack[0], c2c.mim[1] + 2.0, c2c.mim[0] + 0.5, c2c.mim[1] + 4.0)
    d.box("tm1", c2c.mim[2] - 0.5, c2c.mim[1] + 8, c2b.mim[0] + 0.5, c2c.mim[3] - 8)
    d.box("m5", c2c.plate[2] - 0.2, c2c.mim[1] + 8, c2b.plate[0] + 0.2, c2c.mim[3] - 8)
    overlap = (max(c2a.mim[0], c2b.mim[0]) + 1.0, min(c2a.mim[2], c2b.mim[2]) - 1.0)
    d.box("tm1", overlap[0], c2a.mim[3] - 0.5, overlap[1], c2b.mim[1] + 0.5)
    d.box("m5", overlap[0], c2a.plate[3] - 0.2, overlap[1], c2b.plate[1] + 0.2)

    # wire g2 from the bottom of C2a to the M2 gate strap, with RB2 from ib2
    x = c2a.mim[0] + 2.0
    g2_pad = c2a.bottom("bottom", x)
    strap = nrow.shape("strap", "g2")
    d.stack("m3", "m4", x - 0.4, strap[1], x + 0.4, strap[1] + 0.66)
    d.box("m4", x - 0.3, strap[1], x + 0.3, g2_pad[3])
    rb2_y = prow.track_y("ibp")[1] + 2.6
    g2_head, r2_head = resistor(d, "rhigh", "RB2", x + 0.8, rb2_y, across=True)
    d.box("m1", x - 0.3, g2_head[1], g2_head[2], g2_head[3])
    d.stack("m1", "m4", x - 0.3, g2_head[1] - 0.1, x + 0.3, g2_head[3] + 0.1)
    track = nrow.shape("track", "r2")
    x = (r2_head[0] + r2_head[2]) / 2 + 0.4
    d.box("m1", r2_head[0], r2_head[1], x + 0.3, r2_head[3])
    d.stack("m1", "m4", x - 0.3, r2_head[1] - 0.1, x + 0.3, r2_head[3] + 0.1)
    d.box("m4", x - 0.3, track[1], x + 0.3, r2_head[3] + 0.1)
    d.stack("m3", "m4", x - 0.3, track[1], x + 0.3, track[3])

    # join the canceller drains on out over each Mp quarter
    low, high = nrow.shape("over", "out"), prow.shape("over", "out")
    for name in ("Mp", "Mpb", "Mpc", "Mpd"):
        x = centre(device(prow, name)["active"])[0]
        d.box("m4", x - 0.5, low[1], x + 0.5, high[3])
        d.cuts("via3", x - 0.45, low[1] + 0.05, x + 0.45, low[3] - 0.05)
        d.cuts("via3", x - 0.45, high[1] + 0.05, x + 0.45, high[3] - 0.05)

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
    d.box("m4", gp_x - 0.3, turn, gp_x + 0.3, gp_pad[3])
    d.box("m4", strap[2] - 1.0, turn, gp_x + 0.3, turn + 0.6)
    d.box("m3", strap[2] - 1.0, strap[1], strap[2] - 0.2, turn + 0.6)
    d.stack("m3", "m4", strap[2] - 1.0, turn, strap[2] - 0.2, turn + 0.6)
    track = prow.shape("track", "ibp")
    ibp_y = rb2_y - 1.4
    d.stack("m1", "m3", ibp_head[0], ibp_head[1] - 0.1, ibp_head[2], ibp_head[3] + 0.1)
    d.box("m3", track[2] - 0.6, ibp_y, ibp_head[2], ibp_y + 0.5)
    d.box("m3", ibp_head[0], ibp_y, ibp_head[2], ibp_head[3])
    d.box("m3", track[2] - 0.6, track[1], track[2], ibp_y + 0.5)

    # take vdd from the bottom of Cp down the right edge
    vdd_x = column + 4.0
    vdd_pad = cp.bottom("right", cp.mim[1] + 20.0, reach=vdd_x + 0.9 - cp.mim[2])
    d.box("m4", vdd_x - 0.3, vdd_rail[1], vdd_x + 0.3, vdd_pad[3])
    d.stack("m3", "m4", vdd_x - 0.3, vdd_rail[1], vdd_x + 0.3, vdd_rail[3])

    # label the ports
    d.label("m1", "fb", fb_bar[0], fb_bar[1], fb_bar[0] + 1.0, fb_bar[3])
    d.label("m4", "rfin", *rfin_pad)
    out_bar = nrow.shape("over", "out")
    d.label("m3", "out", out_bar[2] - 1.0, out_bar[1], out_bar[2], out_bar[3])
    for net, row, name in (("ib1", nrow, "ib1"), ("ib2", nrow, "r2"), ("ibp", prow, "ibp")):
        track = row.shape("track", name)
        d.label("m3", net, track[0], track[1], track[0] + 1.0, track[3])
    d.label("m2", "vss", vss_rail[0], vss_rail[1], vss_rail[0] + 1.0, vss_rail[3])
    d.label("m2", "vdd", vdd_rail[0], vdd_rail[1], vdd_rail[0] + 1.0, vdd_rail[3])
    return d, 0.0


def main():
    load_kit()
    print("lna_core: placing PCells and wiring")
    left = 8.0
    drawing, shift = build(left)

    # widen the left margin where the Rf row no longer fits beside the spine
    if drawing is None:
        print(f"lna_core: moving the rows {shift:.2f} um right to fit the Rf row")
        drawing, shift = build(left + shift)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(OUTPUT))
    box = drawing.top.bbox()
    print(f"lna_core: wrote {OUTPUT}, {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um")


if __name__ == "__main__":
    main()

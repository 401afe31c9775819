#!/usr/bin/env python3
import os
import sys
import tempfile

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api/source/python")]

import klayout.db as db

# the kit's PCell library writes its preprocessed modules into the temporary folder under fixed names and removes
# them after import, so two builds at once (the fault builds) can remove each other's files; each import gets a
# folder of its own
with tempfile.TemporaryDirectory(prefix="lr_core_pycells_") as pycells:
    tempfile.tempdir = pycells
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    tempfile.tempdir = None

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = ["v1", "v2", "v3", "v4", "tv1"]
TEXT = {"m1": (8, 25), "m2": (10, 25), "m5": (67, 25), "tm1": (126, 25)}

TRACK_SPACE = 0.3
UNIT_GAP = 0.6
STRAP = 0.3
COLUMN_SPACE = 0.5

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
text_layer = {name: layout.layer(*spec) for name, spec in TEXT.items()}
pcells = {}


def um(value):
    return int(round(value * 200)) * 5


def snap(value):
    return round(value * 200) / 200


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params).cell_index()
    return pcells[key]


# one metal3 column a net, in a channel shared by every leaf, so lr_core joins the leaves with straight lines
CHANNEL_X = 76.0
# signal columns alternate with bias and source columns, which keeps the two sides of a pair apart
COLUMN_NETS = [
    ("vss", 1.2), ("vdd", 1.2), ("out", 0.8), ("gp", 0.4), ("vbp", 0.4), ("gn", 0.4), ("vbn", 0.4),
    ("dnr", 0.4), ("vbcp", 0.4), ("dpr", 0.4), ("vbcn", 0.4), ("dnl", 0.4), ("vbtp", 0.4), ("dpl", 0.4),
    ("vbtn", 0.4), ("ncopy", 0.4), ("vswp", 0.4), ("fl_top", 0.4), ("vswn", 0.4), ("fl_bot", 0.4),
    ("inp", 0.4), ("sn", 0.4), ("inn", 0.4), ("snb", 0.4), ("sp", 0.4), ("spb", 0.4), ("swn", 0.4),
    ("swp", 0.4), ("vabp", 0.4), ("vabn", 0.4), ("vs1", 0.4), ("vs2", 0.4),
    ("cpl", 0.4), ("cnl", 0.4), ("cpr", 0.4), ("cnr", 0.4), ("anl", 0.4), ("apl", 0.4), ("anr", 0.4), ("apr", 0.4),
]
# cascode sources and the fold nodes that lr_core joins them to
FOLDS = {"cpl": "dnl", "cpr": "dnr", "cnl": "dpl", "cnr": "dpr"}
COLUMNS = {}
_x = CHANNEL_X
for _net, _width in COLUMN_NETS:
    COLUMNS[_net] = (_x + _width / 2, _width)
    _x += _width + COLUMN_SPACE
CHANNEL_END = _x


class Sheet:
    def __init__(self, name, rename=None):
        self.name = name
        self.cell = layout.create_cell(name)
        self.rename = rename or {}
        self.tracks = []
        self.reach = {}
        self.spots = {}
        self.height = 0.0
        self.origin = 0.0

    def net(self, name):
        return self.rename.get(name, name)

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(layer[name]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))

    def place(self, index, x, y):
        self.cell.insert(db.CellInstArray(index, db.Trans(um(x), um(y))))

    def via(self, x, y, lower, upper, size=0.29):
        x, y = snap(x), snap(y)
        for level in range(METALS.index(lower), METALS.index(upper)):
            cut = VIAS[level]
            if cut == "tv1":
                self.box("tv1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
                self.box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
                self.box("tm1", x - 0.82, y - 0.82, x + 0.82, y + 0.82)
            else:
                self.box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                for metal in METALS[level:level + 2]:
                    self.box(metal, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def track(self, net, y, x1, x2, width):
        self.tracks.append([self.net(net), y, x1, x2, width])

    def land(self, net, y):
        low, high = self.reach.get(net, (y, y))
        self.reach[net] = (min(low, y), max(high, y))

    def label(self, net, x, y, metal="m2"):
        self.cell.shapes(text_layer[metal]).insert(db.Text(net, db.Trans(um(x), um(y))))

    def finish(self, ports):
        counts = {}
        for net, *_ in self.tracks:
            counts[net] = counts.get(net, 0) + 1
        for net, y, x1, x2, width in self.tracks:
            if x2 > CHANNEL_X - 1.0:
                raise ValueError(f"{self.name}: a row reaches into the channel")
            if net in COLUMNS and (counts[net] > 1 or net in ports or net in self.reach):
                x2 = max(x2, COLUMNS[net][0] + 0.2)
                self.via(COLUMNS[net][0], y, "m2", "m3")
                self.land(net, y)
            self.box("m2", x1, y - width / 2, x2, y + width / 2)
        for net, (low, high) in self.reach.items():
            x, width = COLUMNS[net]
            self.box("m3", x - width / 2, low - 0.2, x + width / 2, high + 0.2)
        for port in ports:
            net = self.net(port)
            spot = next(t for t in self.tracks if t[0] == net)
            self.spots[port] = (spot[2] + 0.3, spot[1])
            self.label(port, *self.spots[port])


class Unit:
    def __init__(self, x, y, ng, l, wf, d, g, s):
        self.x, self.y, self.ng, self.l, self.wf = x, y, ng, l, wf
        self.d, self.g, self.s = d, g, s
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.3
        self.top = y + wf
        self.dummy = d == g == s

    def strips(self):
        return [(self.x + 0.15 + n * self.pitch, self.s if n % 2 == 0 else self.d) for n in range(self.ng + 1)]

    def gates(self):
        return [self.x + 0.34 + n * self.pitch for n in range(self.ng)]


def gate_strap(sheet, unit):
    gates = unit.gates()
    low = unit.top + STRAP
    for gx in gates:
        sheet.box("poly", gx, unit.top, gx + unit.l, low)
        cx = snap(gx + unit.l / 2)
        sheet.box("cont", cx - 0.08, low + 0.12, cx + 0.08, low + 0.28)
    sheet.box("poly", gates[0], low, gates[-1] + unit.l, low + 0.4)
    sheet.box("m1", gates[0], low + 0.07, gates[-1] + unit.l, low + 0.33)
    # a dummy's gate is tied to its own strips
    if unit.dummy:
        strips = unit.strips()
        sheet.box("m1", strips[0][0] - 0.08, low + 0.07, strips[-1][0] + 0.08, low + 0.33)
        for sx, _ in strips:
            sheet.box("m1", sx - 0.08, unit.top - 0.1, sx + 0.08, low + 0.2)


def connect(sheet, unit, sd_tracks, gate_tracks, tie):
    # a strip reaches down to its track where none crosses the active, and joins the tie strip without a via
    for sx, net in unit.strips():
        mine = [y for n, y, _ in sd_tracks if n == net]
        if net == tie[0]:
            mine.append(tie[1])
        if not mine:
            raise ValueError(f"{sheet.name}: no track for {net}")
        inside = [y for y in mine if unit.y + 0.2 <= y <= unit.top - 0.2]
        if not inside:
            inside = [min(mine, key=lambda y: abs(y - unit.y))]
            sheet.box("m1", sx - 0.08, inside[0], sx + 0.08, unit.y + 0.1)
            if inside[0] == tie[1]:
                continue
        for y in inside:
            sheet.via(sx, y, "m1", "m2")
    if unit.dummy:
        return
    strap = unit.top + STRAP + 0.2
    target = [y for n, y, _ in gate_tracks if n == unit.g]
    if not target:
        raise ValueError(f"{sheet.name}: no gate track for {unit.g}")
    cx = snap(unit.x + unit.width / 2)
    if abs(target[0] - strap) > 0.01:
        sheet.box("m1", cx - 0.13, strap, cx + 0.13, target[0])
    sheet.via(cx, target[0], "m1", "m2")


def block(sheet, kind, x, y, units, rail, nets, gates, over=False, width=0.4):
    # units are (ng, l, finger width, drain, gate, source), a dummy has all three on the rail;
    # nets get metal2 tracks between the tie strip and the devices (or over the devices), gates get
    # tracks above the gate straps, and None leaves a track's place empty
    band = 1.0 + 0.6 + width / 2
    y0 = y + 2.5 if over else y + band + len(nets) * (width + TRACK_SPACE) + 0.4
    device = {"n": "nmosHV", "p": "pmosHV"}[kind]
    row = []
    cursor = x
    for ng, l, wf, d, g, s in units:
        unit = Unit(cursor, y0, ng, l, wf, sheet.net(d), sheet.net(g), sheet.net(s))
        sheet.place(pcell(device, w=f"{wf * ng:.5g}u", l=f"{l:.4g}u", ng=ng), cursor, y0)
        row.append(unit)
        cursor += unit.width + UNIT_GAP
    end = cursor - UNIT_GAP
    tie = tap(sheet, "p" if kind == "n" else "n", x, end, y, rail)
    if over:
        sd = spread(y0, min(u.wf for u in row), nets, 1.0)
    else:
        sd = [(sheet.net(n), y + band + i * (width + TRACK_SPACE), width) for i, n in enumerate(nets) if n]
    top = max(u.top for u in row)
    base = top + STRAP + 0.2
    gt = [(sheet.net(n), base + i * 0.65, 0.3) for i, n in enumerate(gates) if n]
    for net, ty, tw in sd + [tie] + gt:
        sheet.track(net, ty, x, end, tw)
    for unit in row:
        gate_strap(sheet, unit)
        connect(sheet, unit, sd, gt, tie)
    if kind == "p":
        sheet.box("nwell", x - 0.7, y - 0.7, end + 0.7, top + 0.7)
        sheet.box("psd", x - 0.2, y0 - 0.4, end + 0.2, top + 0.4)
    sheet.height = base + (len(gates) - 1) * 0.65 + 0.15
    return sheet.height


def crossed(sheet, kind, x, y, sequence, dummy, rail, nets, gates, gap=2.0):
    # the second row is the first reversed, so every device has its centroid at the centre of the two
    ends = [dummy + (rail, rail, rail)]
    top = block(sheet, kind, x, y, ends + sequence + ends, rail, nets, gates)
    return block(sheet, kind, x, top + gap, ends + sequence[::-1] + ends, rail, nets, gates)


def spread(y0, height, nets, width):
    pitch = height / len(nets)
    width = min(width, pitch - TRACK_SPACE)
    return [(net, y0 + pitch * (i + 0.5), width) for i, net in enumerate(nets)]


def tap(sheet, kind, x1, x2, y, net, height=1.0):
    width = round(x2 - x1, 2)
    sheet.place(pcell("ptap1" if kind == "p" else "ntap1", w=f"{width:.5g}u", l=f"{height:.4g}u"), x1, y)
    yc = y + height / 2
    count = max(2, int(width / 3))
    for i in range(count):
        sheet.via(x1 + 0.4 + i * (width - 0.8) / (count - 1), yc, "m1", "m2")
    return (sheet.net(net), yc, 0.5)


def cover(sheet, name, shapes, margin):
    box = db.Box()
    for spec in shapes:
        box += sheet.cell.bbox_per_layer(layer[spec])
    sheet.cell.shapes(layer[name]).insert(box.enlarged(um(margin), um(margin)))


def palindrome(half):
    return half + half[::-1]


# lr_output

def draw_output():
    sheet = Sheet("lr_output", rename={"cp": "dnr", "cn": "dpr"})

    # output pair: 90 pmos fingers of 10 um in two rows, 50 nmos fingers of 9 um
    pmos = [(9, 0.5, 10.0, "out", "gp", "vdd")] * 5
    top = block(sheet, "p", 0.0, 0.0, pmos, "vdd", ["vdd", "out", "vdd", "out"], ["gp"], over=True)
    top = block(sheet, "p", 0.0, top + 2.0, pmos, "vdd", ["vdd", "out", "vdd", "out"], ["gp"], over=True)
    block(sheet, "n", 0.0, top + 2.5, [(10, 0.6, 9.0, "out", "gn", "vss")] * 5, "vss",
          ["vss", "out", "vss", "out"], ["gn"], over=True)
    cover(sheet, "tgo", ["activ"], 0.7)

    # miller capacitors beyond the channel, one above the other, top plates joined on topmetal1
    side = 63.77
    x = CHANNEL_END + 3.0
    low, high = 0.6, 0.6 + side + 5.2
    cap = pcell("cmim", w=f"{side}u", l=f"{side}u")
    for y in (low, high):
        sheet.place(cap, x, y)
    sheet.box("tm1", x + 0.145, low + side - 1.0, x + side - 0.145, high + 1.0)
    middle = (low + side + high) / 2
    sheet.box("m5", x - 3.0, middle - 0.8, x + side, middle + 0.8)
    for dx in (10.0, side / 2, side - 10.0):
        sheet.via(x + dx, middle, "m5", "tm1")

    # plates out to metal4 runs into the channel, near their top edges to keep the dnr and dpr columns short
    for port, y in (("cn", low + side - 6.0), ("out", middle), ("cp", high + side - 6.0)):
        net = sheet.net(port)
        if port != "out":
            sheet.box("m5", x - 3.0, y - 0.8, x, y + 0.8)
            sheet.label(port, x - 1.0, y, "m5")
        sheet.via(x - 2.2, y, "m4", "m5")
        column = COLUMNS[net][0]
        sheet.box("m4", column - 0.4, y - 0.2, x - 2.0, y + 0.2)
        sheet.via(column, y, "m3", "m4")
        sheet.land(net, y)

    sheet.finish(["vdd", "vss", "gp", "gn", "out"])
    return sheet


# lr_classab

def draw_classab():
    sheet = Sheet("lr_classab")

    # control, floating copy and the replica diodes share one centre in each row
    ends = [(1, 1.0, 4.0, "vss", "vss", "vss")]
    nmos = palindrome([(1, 1.0, 4.0, "gp", "vabn", "gn"), (1, 1.0, 4.0, "fl_top", "vabn", "fl_bot"),
                       (1, 1.0, 2.67, "vabn", "vabn", "vs2"), (1, 0.6, 6.75, "vs2", "vs2", "vss")])
    source = [(1, 2.0, 2.5, "vabp", "vbn", "vss")] * 2
    clamp = [(2, 1.0, 5.0, "vdd", "vdd", "fl_top"), (2, 1.0, 5.0, "vdd", "vabn", "gp")]
    top = block(sheet, "n", 0.0, 0.0, ends + nmos + ends + source + clamp, "vss",
                ["gp", "gn", "fl_top", "fl_bot", "vs2", "vabn", "vabp", "vdd"], ["vabn", "vs2", "vbn", "vdd"])

    ends = [(1, 1.0, 10.0, "vdd", "vdd", "vdd")]
    pmos = palindrome([(1, 1.0, 10.0, "gn", "vabp", "gp"), (1, 1.0, 10.0, "fl_bot", "vabp", "fl_top"),
                       (1, 1.0, 6.67, "vabp", "vabp", "vs1"), (1, 0.5, 13.5, "vs1", "vs1", "vdd")])
    source = [(2, 2.0, 7.5, "vabn", "vbp", "vdd")] * 2
    block(sheet, "p", 0.0, top + 2.0, ends + pmos + ends + source, "vdd",
          ["gp", "gn", "fl_top", "fl_bot", "vs1", "vabp", "vabn"], ["vabp", "vs1", "vbp"])
    cover(sheet, "tgo", ["activ"], 0.7)

    sheet.finish(["vdd", "vss", "fl_top", "fl_bot", "gp", "gn", "vbp", "vbn"])
    return sheet


# lr_summing

def draw_summing():
    sheet = Sheet("lr_summing")

    # bottom mirror
    mirror = [(1, 2.75, 12.375, "dpl", "fl_bot", "vss"), (1, 2.75, 12.375, "dpr", "fl_bot", "vss")] * 5
    top = crossed(sheet, "n", 0.0, 0.0, mirror, (1, 2.75, 12.375), "vss", ["dpl", None, "dpr"], ["fl_bot"])

    # cascodes
    left, right = (8, 0.6, 10.0, "fl_bot", "vbcn", "cnl"), (8, 0.6, 10.0, "gn", "vbcn", "cnr")
    top = block(sheet, "n", 0.0, top + 2.0, palindrome([left, right, right, left]), "vss",
                ["cnl", "fl_bot", "gn", "cnr"], ["vbcn"])
    left, right = (6, 0.5, 10.0, "fl_top", "vbcp", "cpl"), (6, 0.5, 10.0, "gp", "vbcp", "cpr")
    top = block(sheet, "p", 0.0, top + 2.5, palindrome([left, right, right, left]), "vdd",
                ["cpl", "fl_top", "gp", "cpr"], ["vbcp"])

    # fixed top sources, then the copies of half the nmos pair current
    # fingers of 15 um at most, so the far end of each stays within 20 um of the well tie below it
    sources = [(1, 3.5, 15.0, "dnl", "vbp", "vdd"), (1, 3.5, 15.0, "dnr", "vbp", "vdd")] * 6
    top = crossed(sheet, "p", 0.0, top + 2.0, sources, (1, 3.5, 15.0), "vdd", ["dnl", None, "dnr"], ["vbp"])
    copies = [(1, 2.0, 15.0, "ncopy", "ncopy", "vdd"), (1, 2.0, 15.0, "dnl", "ncopy", "vdd"),
              (1, 2.0, 15.0, "dnr", "ncopy", "vdd")] * 5
    crossed(sheet, "p", 0.0, top + 2.0, copies, (1, 2.0, 15.0), "vdd", ["dnl", "ncopy", "dnr"], ["ncopy"])
    cover(sheet, "tgo", ["activ"], 0.7)

    sheet.finish(["vdd", "vss", "dnl", "dnr", "dpl", "dpr", "ncopy", "fl_top", "fl_bot", "gp", "gn",
                  "vbp", "vbcp", "vbcn", "cpl", "cpr", "cnl", "cnr"])
    return sheet


# lr_input

def row_width(units):
    return sum(ng * (l + 0.38) + 0.3 for ng, l, *_ in units) + UNIT_GAP * (len(units) - 1)


def draw_input():
    sheet = Sheet("lr_input")

    # nmos main and boost pairs with their switch, twelve fingers each
    pairs = [(1, 1.0, 10.0, "anl", "inn", "sn"), (1, 1.0, 10.0, "anr", "inp", "sn"),
             (1, 1.0, 10.0, "anl", "inn", "snb"), (1, 1.0, 10.0, "anr", "inp", "snb"),
             (1, 1.0, 10.0, "swn", "vswn", "sn")] * 6
    top = crossed(sheet, "n", 0.0, 0.0, pairs, (1, 1.0, 10.0), "vss",
                  ["anl", "sn", "swn", "snb", "anr"], ["inn", "vswn", "inp"])

    # nmos tail, switch mirror, the ncopy sources and the cascode bleeds
    mpd, mpb = (1, 2.0, 6.25, "swp", "swp", "vss"), (1, 2.0, 6.25, "snb", "swp", "vss")
    kb, kt = (1, 2.0, 6.25, "ncopy", "swp", "vss"), (1, 2.0, 6.25, "ncopy", "vbtn", "vss")
    tail = (1, 2.0, 6.25, "sn", "vbtn", "vss")
    bleeds = (1, 4.0, 1.0, "anl", "vbtn", "vss"), (1, 4.0, 1.0, "anr", "vbtn", "vss")
    top = crossed(sheet, "n", 0.0, top + 2.0, [bleeds[0], mpd, mpb, tail, kb, mpd, mpb, tail, kt, bleeds[1]],
                  (1, 2.0, 6.25), "vss", ["swp", "snb", "ncopy", "sn", "anl", "anr"], ["swp", "vbtn"])

    # drain cascodes: nmos with gates on vdd, then each pmos in a well of its own source
    left, right = (6, 0.6, 10.0, "dnl", "vdd", "anl"), (6, 0.6, 10.0, "dnr", "vdd", "anr")
    top = block(sheet, "n", 0.0, top + 2.0, palindrome([left, right, right, left]), "vss",
                ["anl", "dnl", "dnr", "anr"], ["vdd"])
    for drain, source in (("dpl", "apl"), ("dpr", "apr")):
        ends = [(1, 0.5, 10.0, source, source, source)]
        top = block(sheet, "p", 0.0, top + 3.0, ends + [(8, 0.5, 10.0, drain, "vss", source)] * 4 + ends, source,
                    [source, drain], ["vss"])

    # pmos pairs: main pair and switch in two sp wells between the boost pair's two spb wells
    main = [(2, 0.5, 10.0, "apl", "inn", "sp"), (2, 0.5, 10.0, "apr", "inp", "sp"),
            (2, 0.5, 10.0, "swp", "vswp", "sp")] * 4
    boost = [(2, 0.5, 10.0, "apl", "inn", "spb"), (2, 0.5, 10.0, "apr", "inp", "spb")] * 4
    dummy = (1, 0.5, 10.0)
    shift = (row_width(main) - row_width(boost)) / 2
    rows = [(boost, "spb", shift, 3.0), (main, "sp", 0.0, 2.5), (main[::-1], "sp", 0.0, 2.0),
            (boost[::-1], "spb", shift, 2.5)]
    for units, well, x, gap in rows:
        ends = [dummy + (well, well, well)]
        nets = ["apl", "swp", "apr"] if well == "sp" else ["apl", None, "apr"]
        gates = ["inn", "vswp", "inp"] if well == "sp" else ["inn", None, "inp"]
        top = block(sheet, "p", x, top + gap, ends + units + ends, well, nets, gates)

    # pmos tail, switch mirror, the ncopy source and the cascode bleeds
    msd, msb = (1, 2.0, 8.5, "swn", "swn", "vdd"), (1, 2.0, 8.5, "spb", "swn", "vdd")
    ks, tp = (1, 2.0, 8.5, "ncopy", "swn", "vdd"), (1, 2.0, 8.5, "sp", "vbtp", "vdd")
    bleeds = (1, 2.0, 8.16, "apl", "vbtp", "vdd"), (1, 2.0, 8.16, "apr", "vbtp", "vdd")
    crossed(sheet, "p", 0.0, top + 2.5, [bleeds[0]] + [msd, msb, tp, ks, tp, msb, msd] * 2 + [bleeds[1]],
            (1, 2.0, 8.5), "vdd", ["swn", "spb", "ncopy", "sp", "apl", "apr"], ["swn", "vbtp"])
    cover(sheet, "tgo", ["activ"], 0.7)

    sheet.finish(["vdd", "vss", "inp", "inn", "dnl", "dnr", "dpl", "dpr", "ncopy", "vbtp", "vbtn", "vswp", "vswn"])
    return sheet


# lr_core

def draw_core(leaves):
    sheet = Sheet("lr_core")
    spans = {}
    users = {}
    y = 0.0
    for leaf in leaves:
        sheet.place(leaf.cell.cell_index(), 0.0, y)
        for net, (low, high) in leaf.reach.items():
            old = spans.get(net, (y + low, y + high))
            spans[net] = (min(old[0], y + low), max(old[1], y + high))
            users[net] = users.get(net, 0) + 1
        leaf.origin = y
        y += leaf.height + 3.0

    # columns joined across the leaves
    for net, (low, high) in spans.items():
        if users[net] > 1:
            x, size = COLUMNS[net]
            sheet.box("m3", x - size / 2, low, x + size / 2, high)

    # each cascode source joined to its fold node by a metal4 run at the cascode row
    for source, fold in FOLDS.items():
        y = spans[source][0]
        low, high = spans[fold]
        x_fold, size = COLUMNS[fold]
        sheet.box("m3", x_fold - size / 2, min(low, y - 0.2), x_fold + size / 2, max(high, y + 0.2))
        x_source = COLUMNS[source][0]
        sheet.box("m4", x_fold, y - 0.2, x_source, y + 0.2)
        for x in (x_fold, x_source):
            sheet.via(x, y, "m3", "m4")

    # port labels over the leaves' own tracks
    for port in ["vdd", "vss", "inp", "inn", "out", "vbp", "vbcp", "vbcn", "vbn", "vbtp", "vbtn", "vswp", "vswn"]:
        leaf = next(leaf for leaf in leaves if port in leaf.spots)
        x, y = leaf.spots[port]
        y += leaf.origin
        sheet.box("m2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        sheet.label(port, x, y)
    return sheet


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(folder, exist_ok=True)
    leaves = [draw_output(), draw_classab(), draw_summing(), draw_input()]
    for sheet in leaves + [draw_core(leaves)]:
        options = db.SaveLayoutOptions()
        options.select_cell(sheet.cell.cell_index())
        layout.write(os.path.join(folder, sheet.name + ".gds"), options)


if __name__ == "__main__":
    main()

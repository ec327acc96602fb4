# Generator core layout

import os

import klayout.db as db

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
          "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
          "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44), "rpm": (86, 20), "polyres": (66, 13),
          "capm": (89, 44), "m3label": (70, 5), "m3pin": (70, 16)}

SD = 0.8          # contact region beside each gate
PITCH = 0.64      # channel track pitch
TRUNK = 0.8       # trunk pitch in the left margin
PORTS = "AVDD AVSS VCP VCREF GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 DA DB VBT VBN VBNC VBP VBPC".split()

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("expcore")
index = {name: layout.layer(*numbers) for name, numbers in LAYERS.items()}


def nm(value):
    return int(round(value * 200)) * 5


def rect(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


# collect one row of devices and the pins that its channel serves
class Row:
    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.x = 0.0
        self.pins = []
        self.well = None
        self.tapped = None

    def advance(self, kind, well):
        if self.x > 0:
            self.x += 0.8 if (kind, well) == self.well else 2.2
        if (kind, well) != self.well:
            self.tapped = None
        self.well = (kind, well)


# draw one contact column, pin on metal 1
def column(row, x, height):
    count = max(1, int((height - 0.29) / 0.36) + 1)
    first = height / 2 - (count - 1) * 0.18
    for k in range(count):
        square(row.cell, "licon", x, first + k * 0.36, 0.17)
        square(row.cell, "mcon", x, first + k * 0.36, 0.17)
    last = first + (count - 1) * 0.36
    rect(row.cell, "li", x - 0.125, first - 0.165, x + 0.125, last + 0.165)
    return last + 0.145


# draw a well tie: n-tap in an n-well, p-tap in the substrate
def tap(row, kind, net, height):
    cell, x = row.cell, row.x
    rect(cell, "tap", x, 0, x + 0.42, height)
    rect(cell, "nsdm" if kind == "p" else "psdm", x - 0.13, -0.13, x + 0.55, height + 0.13)
    row.pins.append((x + 0.21, column(row, x + 0.21, height), net, "m1"))
    row.x += 0.42
    row.tapped = row.x


# draw gates in series along one diffusion
# A tap goes in wherever diffusion would sit more than 13.5 um from one, to meet the
# 15 um latch-up rules (LU.2, LU.3), and a longer device gets one on each side.
def mos(row, kind, diffs, gates, lengths, width, bulk, lvt=False):
    row.advance(kind, bulk if kind == "p" else "sub")
    span = sum(lengths) + SD * len(diffs)
    well_start = row.x
    if span > 13.5 and (row.tapped is None or row.x - row.tapped > 1.0):
        tap(row, kind, bulk, max(width, 0.42))
        row.x += 0.7
    cell, x0 = row.cell, row.x
    x = x0
    for k, net in enumerate(diffs):
        row.pins.append((x + SD / 2, column(row, x + SD / 2, width), net, "m1"))
        x += SD
        if k < len(gates):
            length, centre = lengths[k], x + lengths[k] / 2
            pad = max(length, 0.37)
            rect(cell, "poly", x, -0.4, x + length, width + 0.2)
            rect(cell, "poly", centre - pad / 2, -0.77, centre + pad / 2, -0.4)
            square(cell, "licon", centre, -0.585, 0.17)
            square(cell, "npc", centre, -0.585, 0.37)
            square(cell, "li", centre, -0.585, 0.33)
            square(cell, "mcon", centre, -0.585, 0.17)
            row.pins.append((centre, -0.44, gates[k], "m1"))
            x += length
    rect(cell, "diff", x0, 0, x, width)
    rect(cell, "psdm" if kind == "p" else "nsdm", x0 - 0.13, -0.13, x + 0.13, width + 0.13)
    if lvt:
        rect(cell, "lvtn", x0 - 0.18, -0.18, x + 0.18, width + 0.18)
    row.x = x
    if row.tapped is None or x - row.tapped > 13.5:
        row.x += 0.7
        tap(row, kind, bulk, max(width, 0.42))
    if kind == "p":
        rect(cell, "nwell", well_start - 0.4, -0.4, row.x + 0.4, max(width, 0.42) + 0.4)


def single(row, kind, drain, gate, source, length, width, bulk, **options):
    mos(row, kind, [source, drain], [gate], [length], width, bulk, **options)


# draw standing res_high_po bars
def resistors(row, bars, width=0.35):
    row.advance("r", None)
    cell, start, tallest, half = row.cell, row.x, 0, width / 2
    for k, (first, second, length) in enumerate(bars):
        x = start + half + (1.65 + width) * k
        height = length + 4.32
        tallest = max(tallest, height)
        rect(cell, "poly", x - half, 0, x + half, height)
        rect(cell, "polyres", x - half, 2.16, x + half, 2.16 + length)
        for y in (0, height - 2.16):
            rect(cell, "licon", x - 0.095, y + 0.08, x + 0.095, y + 2.08)
            rect(cell, "li", x - 0.175, y, x + 0.175, y + 2.16)
            for k in range(5):
                square(cell, "mcon", x, y + 0.28 + k * 0.4, 0.17)
            rect(cell, "m1", x - 0.145, y + 0.14, x + 0.145, y + 2.02)
        rect(cell, "m1", x - 0.145, height - 0.43, x + 0.945, height - 0.14)
        row.pins += [(x, 2.02, first, "m1"), (x + 0.8, height - 0.14, second, "m1")]
    for layer, margin in (("rpm", 0.5), ("psdm", 0.45), ("npc", 0.4)):
        rect(cell, layer, start - margin, -margin, x + half + margin, tallest + margin)
    row.x = x + 0.945


# draw a MIM capacitor, both plates led to the channel on metal 3
def mim(row, plate, bottom, side):
    row.advance("c", None)
    cell, x = row.cell, row.x
    y = 3.0
    rect(cell, "capm", x, y, x + side, y + side)
    rect(cell, "m3", x - 0.3, y - 0.3, x + side + 0.3, y + side + 0.3)
    rect(cell, "m4", x, y, x + side, y + side)
    steps = int((side - 2.0) / 2.0)
    for i in range(steps + 1):
        for j in range(steps + 1):
            square(cell, "via3", x + 1.0 + i * 2.0, y + 1.0 + j * 2.0, 0.2)
    rect(cell, "m4", x + side - 2.0, 0.6, x + side - 1.0, y + 0.5)
    square(cell, "via3", x + side - 1.5, 1.0, 0.2)
    rect(cell, "m3", x + side - 1.8, 0.7, x + side - 1.2, 1.3)
    row.pins += [(x + side - 1.5, 1.3, plate, "m3"), (x + 1.0, y - 0.3, bottom, "m3")]
    row.x = x + side + 1.0


# place devices by letter in the given order
def place(row, kind, devices, order, length, width, lvt=False):
    for letter in order:
        drain, gate, source, bulk = devices[letter]
        single(row, kind, drain, gate, source, length, width, bulk, lvt=lvt)


# run each net of a row on its own metal 2 track below it
def channel(row):
    nets = []
    for x, y, net, layer in sorted(row.pins):
        if net not in nets:
            nets.append(net)
    row.tracks = {net: -1.3 - k * PITCH for k, net in enumerate(nets)}
    for x, y, net, layer in row.pins:
        track = row.tracks[net]
        if layer == "m1":
            rect(row.cell, "m1", x - 0.145, y, x + 0.145, track - 0.175)
            square(row.cell, "via1", x, track, 0.15)
        else:
            rect(row.cell, "m3", x - 0.2, y, x + 0.2, track - 0.2)
            square(row.cell, "via2", x, track, 0.2)


rows = []


# start a row
def new_row(name):
    rows.append(Row(name))
    return rows[-1]


# place R_K, the nulling resistors, Miller and follower capacitors
row = new_row("passives")
resistors(row, [("RP", "rk1", 90), ("rk1", "rk2", 90), ("rk2", "rk3", 90), ("rk3", "rk4", 90),
                ("rk4", "rk5", 90), ("rk5", "VQ", 90), ("gaz", "gaz1", 100), ("gaz1", "gaz2", 100),
                ("gaz2", "GA", 100), ("gbz", "gbz1", 100), ("gbz1", "gbz2", 100), ("gbz2", "GB", 100)])
row.x += 1.0
resistors(row, [("gan1", "AVSS", 90), ("gan2", "AVSS", 90), ("gbn1", "AVSS", 90), ("gbn2", "AVSS", 90)], 1.0)
mim(row, "gam", "gaz", 50)
mim(row, "gbm", "gbz", 50)
mim(row, "YA", "AVDD", 44)
mim(row, "YB", "AVDD", 44)

# place the shifter pairs in the well of their common source, each half of a series pair
# on its own diffusion so that a tap sits within 15 um of every point
def pairs(name, devices, order):
    row = new_row(name)
    for letter in order:
        drain, gate, middle, source = devices[letter]
        mos(row, "p", [source, middle], [gate], [20], 8, source, lvt=True)
        mos(row, "p", [middle, drain], [gate], [20], 8, source, lvt=True)
    return row


pairs("shifter_a_inputs", {"p": ("gam", "VCP", "gap1m", "gas1"), "r": ("gal", "VCREF", "gar1m", "gas1")}, "prrp")
single(rows[-1], "p", "RP", "RP", "AVDD", 8.5, 4.8, "AVDD", lvt=True)
pairs("shifter_b_inputs", {"p": ("gbm", "VCREF", "gbp1m", "gbs1"), "r": ("gbl", "VCREF", "gbr1m", "gbs1")}, "prrp")
single(rows[-1], "p", "RP", "RP", "AVDD", 8.5, 4.8, "AVDD", lvt=True)
pairs("shifter_a_feedback", {"f": ("gal", "GA", "gaf2m", "gas2"), "q": ("gam", "VQ", "gaq2m", "gas2")}, "fqqf")
pairs("shifter_b_feedback", {"f": ("gbl", "GB", "gbf2m", "gbs2"), "q": ("gbm", "VQ", "gbq2m", "gbs2")}, "fqqf")

# place the cross-quad of M1, M2, M3a and M3b
quad = {"1": ("DA", "GA", "XB", "XB"), "b": ("YB", "GB", "XB", "XB"),
        "2": ("DB", "GB", "XA", "XA"), "a": ("YA", "GA", "XA", "XA")}
place(new_row("quad_upper"), "p", quad, "1b2aa2b1", 8.5, 6.5, lvt=True)
place(new_row("quad_lower"), "p", quad, "2a1bb1a2", 8.5, 6.5, lvt=True)

# place the shunts, each finger in the well of its source
place(new_row("shunts"), "p", {"a": ("XA", "YA", "s4a", "s4a"), "b": ("XB", "YB", "s4b", "s4b")}, "abba", 1, 10)

# place shifter tails, output sources and the cascode diode
row = new_row("tails")
place(row, "p", {"a": ("gas1", "VBP", "AVDD", "AVDD"), "b": ("gbs1", "VBP", "AVDD", "AVDD"),
                 "c": ("gas2", "VBP", "AVDD", "AVDD"), "d": ("gbs2", "VBP", "AVDD", "AVDD"),
                 "e": ("gals", "VBP", "AVDD", "AVDD"), "f": ("gbls", "VBP", "AVDD", "AVDD")}, "abcddcbaeffe", 4, 4)
place(row, "p", {"a": ("GA", "VBPC", "gals", "AVDD"), "b": ("GB", "VBPC", "gbls", "AVDD")}, "abba", 2, 4)
single(row, "p", "VBTC", "VBTC", "AVDD", 20, 0.5, "AVDD")
single(row, "p", "qp", "VBP", "AVDD", 4, 4, "AVDD")
single(row, "p", "VBQ", "VBPC", "qp", 2, 4, "AVDD")

# place the limiters about their diode
place(new_row("limiters"), "p", {"a": ("s4a", "l4g", "AVDD", "AVDD"), "b": ("s4b", "l4g", "AVDD", "AVDD"),
                                 "d": ("l4g", "l4g", "AVDD", "AVDD")}, "ab" * 12 + "d" + "ba" * 12, 1, 1)

# place trim steering, dump switches and inverters
row = new_row("steering")
for bit in "43210":
    single(row, "p", "DA", f"g{bit}b", f"t{bit}", 0.5, 0.42, "AVDD")
    single(row, "p", "AVSS", f"GTRIM{bit}", f"t{bit}", 0.5, 0.42, "AVDD")
    single(row, "p", f"g{bit}b", f"GTRIM{bit}", "AVDD", 0.15, 0.84, "AVDD")

# place the shifter mirrors and outputs in halves, then the bias sinks
row = new_row("nmos_bias")
place(row, "n", {"a": ("gal", "gal", "gan1", "AVSS"), "b": ("gam", "gal", "gan2", "AVSS"), "c": ("GA", "gam", "AVSS", "AVSS"),
                 "d": ("gbl", "gbl", "gbn1", "AVSS"), "e": ("gbm", "gbl", "gbn2", "AVSS"), "f": ("GB", "gbm", "AVSS", "AVSS")},
      "abbaccdeedff", 16, 4)
place(row, "n", {"q": ("VQ", "VBN", "AVSS", "AVSS"), "l": ("l4n", "VBN", "AVSS", "AVSS"),
                 "t": ("tbn", "VBN", "AVSS", "AVSS"), "c": ("tcn", "VBN", "AVSS", "AVSS")}, "qlqtc", 4, 1)
place(row, "n", {"l": ("l4g", "VBNC", "l4n", "AVSS"), "t": ("VBT", "VBNC", "tbn", "AVSS"),
                 "c": ("VBTC", "VBNC", "tcn", "AVSS")}, "ltc", 2, 1)

# place the IQ sinks interdigitated, then the inverters
row = new_row("nmos_sinks")
place(row, "n", {"a": ("sa", "VBQ", "AVSS", "AVSS"), "b": ("sb", "VBQ", "AVSS", "AVSS"),
                 "q": ("VBQ", "VBQ", "AVSS", "AVSS")}, "abbaaqbabba", 16, 4)
place(row, "n", {"a": ("YA", "VBNC", "sa", "AVSS"), "b": ("YB", "VBNC", "sb", "AVSS")}, "abbaababba", 2, 1)
for bit in "43210":
    single(row, "n", f"g{bit}b", f"GTRIM{bit}", "AVSS", 0.15, 0.42, "AVSS")

# deal the 96 kIQ, trim and trim bias units in pairs mirrored through the centre
GROUPS = {"kb": ("kb", "DB", 27), "ka": ("ka", "DA", 11), "t4": ("t4s", "t4", 16), "t3": ("t3s", "t3", 8),
          "t2": ("t2s", "t2", 4), "t1": ("t1s", "t1", 2), "t0": ("t0s", "t0", 1), "tb": ("tbp", "VBT", 27)}
COLUMNS, LINES = 12, 8
grid = {(5, 3): "kb", (6, 4): "tb", (6, 3): "ka", (5, 4): "t0"}
halves = [(c if r % 2 == 0 else COLUMNS - 1 - c, r) for r in range(LINES // 2) for c in range(COLUMNS)]
halves = [spot for spot in halves if spot not in grid]
dealt = dict.fromkeys(GROUPS, 0)
for k, spot in enumerate(halves):
    name = max(GROUPS, key=lambda g: (GROUPS[g][2] // 2) * (k + 1) / len(halves) - dealt[g])
    dealt[name] += 1
    grid[spot] = grid[(COLUMNS - 1 - spot[0], LINES - 1 - spot[1])] = name

# place the array inside a ring of dummies
for r in range(-1, LINES + 1):
    row = new_row(f"array_{r + 1}")
    for c in range(-1, COLUMNS + 1):
        if (c, r) in grid:
            middle, drain, _ = GROUPS[grid[c, r]]
            mos(row, "p", ["AVDD", middle, drain], ["VBT", "VBTC"], [8, 1], 0.42, "AVDD")
        else:
            mos(row, "p", ["AVDD"] * 3, ["AVDD"] * 2, [8, 1], 0.42, "AVDD")

# route the rows, give a trunk to every port and every net that leaves its row
for row in rows:
    channel(row)
seen = {}
for row in rows:
    for net in row.tracks:
        seen[net] = seen.get(net, 0) + 1
trunks = [net for net in PORTS] + sorted(net for net, count in seen.items() if count > 1 and net not in PORTS)
trunk_x = {net: -3.0 - k * TRUNK for k, net in enumerate(trunks)}

# stack the rows downward and tie their tracks to the trunks
offset, reach = 0.0, {}
for row in rows:
    for net, track in row.tracks.items():
        xs = [x for x, y, name, layer in row.pins if name == net] + ([trunk_x[net]] if net in trunk_x else [])
        rect(row.cell, "m2", min(xs) - 0.3, track - 0.16, max(xs) + 0.3, track + 0.16)
        if net in trunk_x:
            square(row.cell, "via2", trunk_x[net], track, 0.2)
    box = row.cell.bbox()
    offset -= box.top * layout.dbu
    top.insert(db.CellInstArray(row.cell.cell_index(), db.Trans(0, nm(offset))))
    for net, track in row.tracks.items():
        if net in trunk_x:
            reach.setdefault(net, []).append(offset + track)
    offset += box.bottom * layout.dbu - 1.5

# draw the trunks and label the ports
for net, x in trunk_x.items():
    low, high = min(reach[net]), max(reach[net]) + (1.0 if net in PORTS else 0)
    rect(top, "m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    if net in PORTS:
        rect(top, "m3pin", x - 0.2, high - 0.6, x + 0.2, high + 0.2)
        top.shapes(index["m3label"]).insert(db.Text(net, db.Trans(nm(x), nm(high - 0.2))))
top.flatten(-1, True)

# write the GDS
os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/expcore.gds")
print(f"expcore: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")

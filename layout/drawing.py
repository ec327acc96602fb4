# Drawing helpers for the generator leaves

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

layout = db.Layout()
layout.dbu = 0.001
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


# route the rows, stack them and write the cell with its ports on metal 3 trunks
def finish(cell_name, ports):
    top = layout.create_cell(cell_name)
    # give a trunk to every port and every net that leaves its row
    for row in rows:
        channel(row)
    seen = {}
    for row in rows:
        for net in row.tracks:
            seen[net] = seen.get(net, 0) + 1
    trunks = list(ports) + sorted(net for net, count in seen.items() if count > 1 and net not in ports)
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
        low, high = min(reach[net]), max(reach[net]) + (1.0 if net in ports else 0)
        rect(top, "m3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
        if net in ports:
            rect(top, "m3pin", x - 0.2, high - 0.6, x + 0.2, high + 0.2)
            top.shapes(index["m3label"]).insert(db.Text(net, db.Trans(nm(x), nm(high - 0.2))))
    top.flatten(-1, True)

    # write the GDS
    os.makedirs("build/gds", exist_ok=True)
    layout.write(f"build/gds/{cell_name}.gds")
    print(f"{cell_name}: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")

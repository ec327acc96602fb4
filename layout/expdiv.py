# Generator divider layout

from drawing import finish, mim, mos, new_row, rect, resistors, single

PORTS = "AVDD AVSS DA DB CAL VGEN ISNA ISNB VBT VBP VBPC".split()

# return stack, xff in fingers of xrb's size
RB_WIDTH, RB_LENGTH = 0.42, 4
FF_FINGERS = 28
RSRC_WIDTH, RSRC_LENGTH = 0.42, 8
RA_WIDTH, RA_LENGTH = 1, 20

# R in bars of its own width, the divider in equal units
R_WIDTH, R_BAR, R_BARS = 0.5, 43.33, 3
UNIT_WIDTH, UNIT = 0.35, 43.2
UPPER, LOWER = 16, 9

# fold mirror fingers, two to a drain, in common centroid
NFOLD_WIDTH, NFOLD_LENGTH = 2, 2
PFOLD_WIDTH, PFOLD_LENGTH = 16, 4
ORDER = "aAbBBbAa"


# deal the lower units symmetrically through the upper ones
def divider_bars():
    count = UPPER + LOWER
    centre = count // 2
    step = count / LOWER
    lower = {centre}
    for k in range(1, LOWER // 2 + 1):
        offset = int(round(k * step))
        lower |= {centre - offset, centre + offset}
    upper_nets = ["VGEN"] + [f"du{k}" for k in range(1, UPPER)] + ["VHALF"]
    lower_nets = ["VHALF"] + [f"dl{k}" for k in range(1, LOWER)] + ["AVSS"]
    bars, u, l = [], 0, 0
    for spot in range(count):
        if spot in lower:
            bars.append((lower_nets[l], lower_nets[l + 1], UNIT))
            l += 1
        else:
            bars.append((upper_nets[u], upper_nets[u + 1], UNIT))
            u += 1
    return bars


# draw xff in pairs of fingers of xrb's size
def follower_half(row, fingers):
    while fingers > 0:
        count = min(fingers, 2)
        mos(row, "n", ["RET", "RD", "RET"][:count + 1], ["RIN"] * count, [RB_LENGTH] * count, RB_WIDTH, "AVSS", lvt=True)
        fingers -= count


# draw a fold mirror's fingers in the common-centroid order, two to a drain
def mirror(row, kind, devices, length, width, rail):
    for letter in ORDER:
        drain, gate = devices[letter]
        mos(row, kind, [rail, drain, rail], [gate, gate], [length] * 2, width, rail)


# place R and the divider in one array between dummies on AVSS, then the capacitors
row = new_row("passives")
r_nets = ["VG5"] + [f"r{k}" for k in range(1, R_BARS)] + ["RET"]
resistors(row, [("AVSS", "AVSS", R_BAR)] + [(r_nets[k], r_nets[k + 1], R_BAR) for k in range(R_BARS)], R_WIDTH)

# keep the bar spacing across the change of width and close the implant gap
edge = row.x - 0.945 + R_WIDTH / 2
rect(row.cell, "rpm", edge, -0.5, edge + 1.65, R_BAR + 4.82)
row.x = edge + 1.65 - 0.8
resistors(row, divider_bars() + [("AVSS", "AVSS", UNIT)], UNIT_WIDTH)
mim(row, "RD", "AVSS", 45)
mim(row, "VGEN", "AVSS", 50)
mim(row, "VGEN", "AVSS", 50)

# place the PMOS fold mirrors, then the follower bias, the stack source and the inverter
row = new_row("pmos")
mirror(row, "p", {"a": ("PA", "PA"), "A": ("VG5", "PA"), "b": ("PB", "PB"), "B": ("VGEN", "PB")},
       PFOLD_LENGTH, PFOLD_WIDTH, "AVDD")
mos(row, "p", ["AVDD", "ffb", "RD"], ["VBP", "VBPC"], [4, 2], 4, "AVDD")
single(row, "p", "RIN", "VBT", "AVDD", RSRC_LENGTH, RSRC_WIDTH, "AVDD")
single(row, "p", "calb", "CAL", "AVDD", 0.15, 0.84, "AVDD")

# place the NMOS fold mirrors, the steering switches, the inverter and the shunt
row = new_row("nmos")
mirror(row, "n", {"a": ("FA", "FA"), "A": ("PA", "FA"), "b": ("FB", "FB"), "B": ("PB", "FB")},
       NFOLD_LENGTH, NFOLD_WIDTH, "AVSS")
mos(row, "n", ["FA", "DA", "ISNA"], ["calb", "CAL"], [0.15, 0.15], 2, "AVSS")
mos(row, "n", ["FB", "DB", "ISNB"], ["calb", "CAL"], [0.15, 0.15], 2, "AVSS")
single(row, "n", "calb", "CAL", "AVSS", 0.15, 0.42, "AVSS")
single(row, "n", "RET", "RD", "AVSS", 1, 1, "AVSS")

# place M5 beside its threshold replica
single(row, "n", "VGEN", "VG5", "AVSS", 2, 5, "AVSS", lvt=True)
single(row, "n", "RMID", "RMID", "VHALF", RA_LENGTH, RA_WIDTH, "AVSS", lvt=True)

# place xff on either side of xrb
row = new_row("follower")
follower_half(row, FF_FINGERS // 2)
single(row, "n", "RIN", "RIN", "RMID", RB_LENGTH, RB_WIDTH, "AVSS", lvt=True)
follower_half(row, FF_FINGERS - FF_FINGERS // 2)

# route, stack and write
finish("expdiv", PORTS)

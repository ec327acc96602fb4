# Generator control layout

from drawing import finish, mos, new_row, resistors, single

PORTS = "AVDD AVSS VCTL VCREF CAL VCP VBN VBP VBPC".split()


# split a resistor into bars in series
def chain(name, first, last, count, length):
    nodes = [first] + [f"{name}_{k}" for k in range(1, count)] + [last]
    return [(nodes[k], nodes[k + 1], length) for k in range(count)]


# place the string and the control resistor as one array between dummies
# xrs2 and xrs1 set the clamp levels about VCREF, so their equal bars are dealt
# ABBA through the middle of the array.
upper = chain("rs2", "VHI", "VCREF", 6, 70)
lower = chain("rs1", "VCREF", "VLO", 6, 70)
bottom = chain("rs0", "VLO", "AVSS", 4, 77.5)
control = chain("rc", "VCTL", "ctl_in", 4, 75)
middle = []
for k in range(3):
    middle += [upper[2 * k], lower[2 * k], lower[2 * k + 1], upper[2 * k + 1]]
dummy = ("AVSS", "AVSS", 70)
row = new_row("string")
resistors(row, [dummy] + control + bottom[:2] + middle + bottom[2:] + [dummy], 0.5)

# place each clamp beside its replica, each PMOS in a well of its own
row = new_row("clamps")
single(row, "p", "GHI", "GHI", "VHI", 2, 2, "VHI", lvt=True)
single(row, "p", "AVSS", "GHI", "VCP", 2, 0.5, "VCP", lvt=True)
single(row, "n", "GLO", "GLO", "VLO", 2, 1, "AVSS", lvt=True)
single(row, "n", "AVDD", "GLO", "VCP", 3.4, 0.42, "AVSS", lvt=True)
single(row, "n", "GHI", "VBN", "AVSS", 20, 0.5, "AVSS")

# place the string's bias units, the switches and the inverter
row = new_row("switches")
mos(row, "p", ["AVDD", "s1", "VHI", "s1", "AVDD"], ["VBP", "VBPC", "VBPC", "VBP"], [4, 2, 2, 4], 4, "AVDD")
mos(row, "p", ["ctl_in", "VCP", "VCREF"], ["CAL", "calb"], [0.15, 0.15], 2, "AVDD")
single(row, "p", "calb", "CAL", "AVDD", 0.15, 0.84, "AVDD")
single(row, "p", "GLO", "VBP", "AVDD", 20, 0.5, "AVDD")
mos(row, "n", ["ctl_in", "VCP", "VCREF"], ["calb", "CAL"], [0.15, 0.15], 1, "AVSS")
single(row, "n", "calb", "CAL", "AVSS", 0.15, 0.42, "AVSS")

# route, stack and write
finish("expctl", PORTS)

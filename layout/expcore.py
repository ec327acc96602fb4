# Generator core layout

from drawing import finish, mim, mos, new_row, place, resistors, single

PORTS = "AVDD AVSS VCP VCREF GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 DA DB VBT VBN VBNC VBP VBPC".split()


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


row = pairs("shifter_a_inputs", {"p": ("gam", "VCP", "gap1m", "gas1"), "r": ("gal", "VCREF", "gar1m", "gas1")}, "prrp")
single(row, "p", "RP", "RP", "AVDD", 8.5, 4.8, "AVDD", lvt=True)
row = pairs("shifter_b_inputs", {"p": ("gbm", "VCREF", "gbp1m", "gbs1"), "r": ("gbl", "VCREF", "gbr1m", "gbs1")}, "prrp")
single(row, "p", "RP", "RP", "AVDD", 8.5, 4.8, "AVDD", lvt=True)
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

# route, stack and write
finish("expcore", PORTS)

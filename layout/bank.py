"""Capacitor bank and mode switch, from the kit's PCells (run with $PYTHON_EXE)."""
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
BITS = range(5)

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bank")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2, cell=top):
    cell.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))


def cut(layer, x, y, cell=top, size=0.19):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, cell)


def vline(layer, x, y1, y2, width=0.3):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, y, x1, x2, width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, x, y))


def insert(cell, x, y, rotation=pya.DTrans.R0, into=top):
    into.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, x, y)))


def place(name, params, x, y, rotation=pya.DTrans.R0, cell=top):
    device = layout.create_cell(name, "SG13_dev", {key: value * 1e-6 if key in ("w", "l") else value
                                                    for key, value in params.items()})
    insert(device, x, y, rotation, cell)
    return device


def bare(name, params):
    """An nmos PCell without its contacts and Metal1, which the caller draws."""
    pcell = layout.create_cell("nmos", "SG13_dev", params)
    cell = layout.create_cell(name)
    for layer in layout.layer_indexes():
        info = layout.get_info(layer)
        if (info.layer, info.datatype) not in ((6, 0), (8, 0), (8, 2)):
            cell.shapes(layer).insert(pcell.shapes(layer))
    layout.delete_cell(pcell.cell_index())
    return cell


def stack(lower, upper, x, y, cuts=1, cell=top):
    """Vias from lower to upper metal, extra cuts 0.41 um above, pads on the metals above lower."""
    first, last = METALS.index(lower), METALS.index(upper)
    rows = [y + 0.41 * n for n in range(cuts)]
    for level in range(first, last):
        for row in rows:
            cut(VIAS[level], x, row, cell)
    half, margin = (0.19, 0.19) if cuts == 1 else (0.15, 0.145)
    for level in range(max(first, 1), last + 1):
        box(METALS[level], x - half, rows[0] - margin, x + half, rows[-1] + margin, cell)


# channel of DC lines
# Device terminals rise to their tracks on Metal2 and lines from above come down on Metal4, so
# the two never meet.
NETS = ["vss", "vdd", "vm", "mode", "moden", "modeb", "top", "vsec"] \
    + [f"{kind}{bit}" for kind in ("b", "bn", "bb", "r") for bit in BITS]
TRACK = {net: 5.8 + 0.6 * n for n, net in enumerate(NETS)}
ARRAY = TRACK[NETS[-1]] + 1.2
reach = {}


def rise(net, x, y):
    cut("Via1", x, y)
    vline("Metal2", x, y - 0.145, TRACK[net] + 0.15, 0.29)
    cut("Via2", x, TRACK[net])
    reach.setdefault(net, []).append(x)


def descend(net, x, y):
    vline("Metal4", x, TRACK[net] - 0.15, y)
    cut("Via3", x, TRACK[net])
    reach.setdefault(net, []).append(x)


# unit switch with staggered contacts
# The middle diffusion (p node) is contacted on its upper half and the outer ones (n node) on
# their lower half, so the metal of the two nodes never runs side by side.
switch = bare("unit_switch", {"w": 4e-6, "l": 0.13e-6, "ng": 2})
for strip, rows, bottom, upper in ((0.66, (3, 4, 5), 1.04, 2.06), (0.15, (0, 1, 2), 0.015, 0.96),
                                   (1.17, (0, 1, 2), 0.015, 0.96)):
    for row in rows:
        cut("Cont", strip, 0.15 + 0.34 * row, switch, 0.16)
    box("Metal1", strip - 0.105, bottom, strip + 0.105, upper, switch)
box("GatPoly", 0.34, -0.50, 1.46, -0.15, switch)
cut("Cont", 0.66, -0.33, switch, 0.16)
box("Metal1", 0.53, -0.46, 0.79, -0.20, switch)

# node hold under the gate strap
# A tongue of the right n diffusion crosses the strap to a source below the unit, so the hold
# adds a 0.15 um tongue to the n node and no contact or metal. The p node has none, because Magic
# gives each of the middle diffusion's three devices half its area and so counts it one and a half
# times. The closed switch holds the p node through the n node.
box("Activ", 1.11, -0.73, 1.26, 0, switch)
box("Activ", 1.035, -1.03, 1.335, -0.73, switch)
cut("Cont", 1.185, -0.88, switch, 0.16)

# unit of switch and node stacks
UNIT = 2.85
INNER = 3.6           # switch centre to MIM, keeps the two top-plate buses apart
unit = layout.create_cell("unit")
insert(switch, -0.66, 0.5, into=unit)
stack("Metal1", "Metal5", 0, 2.0, 2, unit)
box("Metal5", -INNER + 0.6, 1.855, 0.2, 2.555, unit)
for x in (-0.51, 0.51):
    stack("Metal1", "Metal5", x, 0.66, 2, unit)
box("Metal5", -0.66, 0.515, INNER - 0.6, 1.215, unit)

# hold source to its vss column
HOLD_COLUMN = 2.6     # switch centre to the column, away from the n node's stacks
box("Metal1", 0.395, -0.51, HOLD_COLUMN + 0.145, -0.25, unit)

# array of groups about bit 0
# Units of a group share their bottom plates, and each group's nodes end at its own heads.
# Gate lines run under the p plates, past every unit alike.
GROUPS = [(4, 8), (3, 4), (2, 2), (1, 1), (0, 1), (1, 1), (2, 2), (3, 4), (4, 8)]
GAP = 2.2             # MIM to MIM between groups
PLATE = INNER + UNIT + 0.6
GATE_X = {bit: -INNER - 0.8 - 0.6 * bit for bit in BITS}
TIE_X = PLATE + 0.69
HEAD_X = PLATE + 2.1
REST_X = {bit: HEAD_X + 17.3 + 0.6 * bit for bit in BITS}
OUTER = REST_X[4] + 1.2
y = ARRAY + 0.6
seen = set()
for bit, size in GROUPS:
    group = "" if bit == 0 else ("b" if bit in seen else "a")
    seen.add(bit)
    rows = [y + 3.6 * n for n in range(size)]
    for row in rows:
        insert(unit, 0, row)
        for x in (-INNER - UNIT, INNER):
            place("cmim", {"w": UNIT, "l": UNIT}, x, row)
        box("Metal1", GATE_X[bit] - 0.2, row + 0.04, 0, row + 0.30)
        cut("Via1", GATE_X[bit], row + 0.17)

    # rest heads beside the plates
    head_y = (rows[0] + rows[-1] + UNIT) / 2 - (0.68 * size - 0.18) / 2
    node_y = head_y + 0.25
    for side, rotation in ((-1, pya.DTrans.R90), (1, pya.DTrans.M45)):
        place("rhigh", {"w": 0.5, "l": 16, "b": size - 1}, side * HEAD_X, head_y, rotation)
        inner = side * (HEAD_X - 0.28)
        rest_x, rest_y = (inner, node_y + 0.68 * (size - 1)) if size > 1 \
            else (side * (HEAD_X + 16.28), node_y)
        for end_x, end_y in ((inner, node_y), (rest_x, rest_y)):
            box("Metal1", end_x - 0.145, end_y - 0.145, end_x + 0.145, end_y + 0.145)
        stack("Metal1", "Metal5", inner, node_y)
        hline("Metal5", node_y, side * PLATE, side * (HEAD_X - 0.08), 0.4)
        label("Metal5", f"x{'p' if side < 0 else 'n'}{bit}{group}", side * (PLATE + HEAD_X) / 2, node_y)
        stack("Metal1", "Metal2", rest_x, rest_y)
        hline("Metal2", rest_y, rest_x, side * REST_X[bit])
        stack("Metal2", "Metal4", side * REST_X[bit], rest_y)
    y = rows[-1] + UNIT + GAP
array_top = y - GAP + 0.6

# primary buses over the top plates
for side, port in ((-1, "p_p"), (1, "p_n")):
    box("TopMetal1", side * (INNER + 0.1), ARRAY + 0.7, side * (INNER + UNIT - 0.1), array_top - 0.7)
    label("TopMetal1", port, side * (INNER + UNIT / 2), (ARRAY + array_top) / 2)

# column lines to the channel
for bit in BITS:
    foot = ARRAY + 0.2 - 0.5 * (bit % 2)
    vline("Metal2", GATE_X[bit], foot, array_top)
    stack("Metal2", "Metal4", GATE_X[bit], foot)
    descend(f"bb{bit}", GATE_X[bit], foot)
    for side in (-1, 1):
        vline("Metal4", side * REST_X[bit], ARRAY, array_top)
        descend(f"r{bit}", side * REST_X[bit], ARRAY)
for side in (-1, 1):
    place("ptap1", {"w": 0.78, "l": array_top - ARRAY}, side * TIE_X - 0.39, ARRAY)
    stack("Metal1", "Metal4", side * TIE_X, ARRAY + 0.4)
    descend("vss", side * TIE_X, ARRAY + 0.4)

# vss column of the holds
vline("Metal1", HOLD_COLUMN, ARRAY - 0.2, array_top)
stack("Metal1", "Metal4", HOLD_COLUMN, ARRAY)
descend("vss", HOLD_COLUMN, ARRAY)


def bar(x, length, upper, lower):
    """An rppd bar standing on the array's base line, its lower end taken to the channel."""
    place("rppd", {"w": 0.5, "l": length, "b": 0}, x - 0.25, ARRAY)
    if upper:
        box("Metal1", x - 0.55, ARRAY + length + 0.13, x + 0.23, ARRAY + length + 0.43)
        stack("Metal1", "Metal4", x - 0.35, ARRAY + length + 0.28)
        descend(upper, x - 0.35, ARRAY + length + 0.28)
    box("Metal1", x - 0.23, ARRAY - 0.43, x + 0.55, ARRAY - 0.13)
    stack("Metal1", "Metal4", x + 0.35, ARRAY - 0.28)
    descend(lower, x + 0.35, ARRAY - 0.28)


def big_cap(x, y, upper, lower):
    """A 20 um MIM whose top plate comes out on TopMetal1 below it."""
    cell = place("cmim", {"w": 20, "l": 20}, x, y)
    x += pya.Region(cell.begin_shapes_rec(index["TopMetal1"])).bbox().left / 1000
    box("TopMetal1", x, y - 3.2, x + 1.8, y + 1.0)
    box("Metal5", x, y - 3.2, x + 1.8, y - 1.6)
    cut("TopVia1", x + 0.9, y - 2.4, size=0.42)
    for net, via_x, via_y in ((upper, x + 0.9, y - 2.95), (lower, x + 18.5, y - 0.3)):
        stack("Metal4", "Metal5", via_x, via_y)
        descend(net, via_x, via_y)


# divider and secondary bias bars
for n, (upper, lower, length) in enumerate([("vdd", "vm", 100), ("vm", "vss", 100), ("top", "vsec", 36),
                                            ("vsec", "vss", 64)]):
    bar(-OUTER - 0.5 - 1.5 * n, length, upper, lower)

# mode switch at the secondary's pins
# Odd diffusions are s_p, contacted on their upper half, even ones s_n on their lower half.
# Each node has Metal2 to Metal5 sheets over its half and a TopMetal1 bus outside, with via
# arrays at every level.
SWITCH_X, SWITCH_Y = OUTER + 4.0, ARRAY + 45.0
FINGERS = 150
LENGTH = 0.3 + 0.51 * FINGERS
SHEET_COLUMNS = int((LENGTH - 0.25) / 0.96) + 1
BUS_COLUMNS = int((LENGTH - 1.26) / 0.84) + 1
mode_switch = bare("mode_switch", {"w": 3e-6 * FINGERS, "l": 0.13e-6, "ng": FINGERS})
for strip in range(FINGERS + 1):
    x, odd = 0.15 + 0.51 * strip, strip % 2
    for n in range(4):
        cut("Cont", x, 2.85 - 0.34 * n if odd else 0.15 + 0.34 * n, mode_switch, 0.16)
        if n < 3:
            cut("Via1", x, (1.93 if odd else 0.25) + 0.41 * n, mode_switch)
    box("Metal1", x - 0.13, 1.70 if odd else 0.02, x + 0.13, 2.98 if odd else 1.30, mode_switch)
insert(mode_switch, SWITCH_X, SWITCH_Y)
spare = SWITCH_X + LENGTH + 0.8          # pull-downs
for net, low, high, inner, bus, reach_x in (("s_n", -2.8, 1.215, 0.4, -2.8, 1.5),
                                           ("s_p", 1.785, 5.8, 2.6, 3.3, 0.45)):
    lower, upper = (low, inner) if net == "s_n" else (inner, high)
    box("Metal2", SWITCH_X - 0.2, SWITCH_Y + low, spare + reach_x, SWITCH_Y + high)
    for layer in ("Metal3", "Metal4", "Metal5"):
        box(layer, SWITCH_X - 0.2, SWITCH_Y + lower, SWITCH_X + LENGTH + 0.2, SWITCH_Y + upper)
    for level in ("Via2", "Via3", "Via4"):
        for column in range(SHEET_COLUMNS):
            for row in range(int((upper - lower - 0.2) / 0.48)):
                cut(level, SWITCH_X + 0.3 + 0.96 * column, SWITCH_Y + lower + 0.3 + 0.48 * row)
    box("TopMetal1", SWITCH_X, SWITCH_Y + bus, SWITCH_X + LENGTH, SWITCH_Y + bus + 2.5)
    for column in range(BUS_COLUMNS):
        for row in (0.63, 1.47):
            cut("TopVia1", SWITCH_X + 0.63 + 0.84 * column, SWITCH_Y + bus + row, size=0.42)
    label("TopMetal1", net, SWITCH_X + LENGTH / 2, SWITCH_Y + bus + 1.25)

# gate strap to the gate resistor
box("GatPoly", SWITCH_X + 0.2, SWITCH_Y - 0.55, SWITCH_X + LENGTH - 0.2, SWITCH_Y - 0.15)
for finger in range(FINGERS):
    cut("Cont", SWITCH_X + 0.405 + 0.51 * finger, SWITCH_Y - 0.4, size=0.16)
box("Metal1", SWITCH_X - 1.0, SWITCH_Y - 0.555, SWITCH_X + LENGTH - 0.2, SWITCH_Y - 0.245)
stack("Metal1", "Metal4", SWITCH_X - 0.8, SWITCH_Y - 0.4)
vline("Metal4", SWITCH_X - 0.8, ARRAY + 20.28, SWITCH_Y - 0.4)
bar(SWITCH_X - 0.8, 20, None, "modeb")
stack("Metal1", "Metal4", SWITCH_X - 0.8, ARRAY + 20.28)

# secondary rest resistors
for x, net in ((SWITCH_X - 3.0, "s_p"), (SWITCH_X + 1.0, "s_n")):
    bar(x, 40, None, "vsec")
    stack("Metal1", "Metal2", x, ARRAY + 40.28)
    end = SWITCH_Y + (2.5 if net == "s_p" else -2.6)
    vline("Metal2", x, ARRAY + 40.28, end)
    if net == "s_p":
        hline("Metal2", end, x, SWITCH_X)

# pull-downs, one two-finger device
# Its gate strap overlaps the fingers, since a notch there made Magic's extraction hang.
place("nmos", {"w": 2, "l": 0.13, "ng": 2}, spare, SWITCH_Y + 1.0)
for x, via_y in ((spare + 0.15, 1.93), (spare + 1.17, 1.07)):
    box("Metal1", x - 0.105, SWITCH_Y + via_y - 0.145, x + 0.105, SWITCH_Y + via_y + 0.145)
    cut("Via1", x, SWITCH_Y + via_y)
box("Metal1", spare + 0.58, SWITCH_Y + 0.34, spare + 0.74, SWITCH_Y + 1.0)
box("Metal1", spare + 0.58, SWITCH_Y + 0.34, spare + 2.4, SWITCH_Y + 0.6)
box("GatPoly", spare + 0.34, SWITCH_Y + 2.15, spare + 0.98, SWITCH_Y + 2.6)
cut("Cont", spare + 0.66, SWITCH_Y + 2.42, size=0.16)
box("Metal1", spare + 0.53, SWITCH_Y + 2.29, spare + 3.0, SWITCH_Y + 2.55)
for net, x, via_y in (("vss", spare + 2.2, 0.47), ("modeb", spare + 2.8, 2.42)):
    stack("Metal1", "Metal4", x, SWITCH_Y + via_y)
    descend(net, x, SWITCH_Y + via_y)

# substrate tie under the switch
place("ptap1", {"w": spare + 2.6 - SWITCH_X, "l": 0.78}, SWITCH_X, SWITCH_Y - 3.99)
stack("Metal1", "Metal4", spare + 2.2, SWITCH_Y - 3.6)

# bias capacitors under the switch
big_cap(SWITCH_X + 3.0, ARRAY + 4.0, "vm", "vss")
big_cap(SWITCH_X + 25.0, ARRAY + 4.0, "vsec", "vss")


# device row under the channel
# The gate comes out above the active and across to a riser left of the device, so sources,
# drains and gates all reach the one channel above.
def mos(kind, w, x, drain, gate, source):
    place(kind, {"w": w, "l": 0.13, "ng": 1}, x, 0)
    for strip, net in ((0.15, source), (0.66, drain)):
        box("Metal1", x + strip - 0.13, w - 0.395, x + strip + 0.13, w - 0.005)
        rise(net, x + strip, w - 0.2)
    box("GatPoly", x + 0.34, w, x + 0.47, w + 0.3)
    box("GatPoly", x + 0.255, w + 0.25, x + 0.555, w + 0.55)
    cut("Cont", x + 0.405, w + 0.4, size=0.16)
    box("Metal1", x - 0.55, w + 0.27, x + 0.535, w + 0.53)
    rise(gate, x - 0.4, w + 0.4)


def tie(kind, x):
    size = 0.78 if kind == "ptap1" else 1.0
    place(kind, {"w": size, "l": size}, x, 0)
    rise("vss" if kind == "ptap1" else "vdd", x + size / 2, size / 2)


row = ["ptap1"]
for bit in BITS:
    row += [("nmos", 0.5, f"bn{bit}", f"b{bit}", "vss"), ("nmos", 0.5, f"bb{bit}", f"bn{bit}", "vss"),
            ("nmos", 0.5, f"r{bit}", f"bb{bit}", "vss")] + ["ptap1"] * (bit % 2)
row += [("nmos", 0.5, "moden", "mode", "vss"), ("nmos", 1.0, "modeb", "moden", "vss"), "ptap1"]
row += ["well", "ntap1"]
for bit in BITS:
    row += [("pmos", 1.0, f"bn{bit}", f"b{bit}", "vdd"), ("pmos", 1.0, f"bb{bit}", f"bn{bit}", "vdd"),
            ("pmos", 1.0, f"r{bit}", f"bb{bit}", "vm")] + ["ntap1"] * (bit == 2)
row += [("pmos", 1.0, "moden", "mode", "vdd"), ("pmos", 2.0, "modeb", "moden", "vdd"),
        ("pmos", 4.0, "top", "mode", "vdd"), "ntap1"]
x = -39.6
for part in row:
    x += 2.0 if part == "ntap1" or part == "well" else 1.6
    if part == "well":
        well = x
    elif isinstance(part, str):
        tie(part, x)
        x += 0.4 * (part == "ntap1")
    else:
        mos(part[0], part[1], x, *part[2:])
box("NWell", well, -0.6, x + 1.6, 4.45)

# channel tracks and their ports
for net, xs in reach.items():
    hline("Metal3", TRACK[net], min(xs) - 0.3, max(xs) + 0.3)
for net in ["vdd", "vss", "mode"] + [f"b{bit}" for bit in BITS]:
    label("Metal3", net, min(reach[net]) - 0.1, TRACK[net])

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print(f"bank: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

"""Tank capacitor bank and mode switch, placed from the kit's PCells.

Run: $PYTHON_EXE layout/bank.py build/bank/bank.gds
"""
import os
import sys

KLAYOUT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout")
sys.path.append(os.path.join(KLAYOUT, "python"))
sys.path.append(os.path.join(KLAYOUT, "python/pycell4klayout-api/source/python"))

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
TEXT = 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

BITS = range(5)
ROWS = 31
PITCH = 4.15          # row pitch between groups, set by the 3.91 um bottom plates
TRACK = 0.65          # channel track pitch
VIA = 0.19
PAD = 0.39            # landing pad of a stacked via, over the least metal area

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bank")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
wires = {name: [] for name in METALS}


def um(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2, net=None):
    shape = pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))
    top.shapes(index[layer]).insert(shape)
    if net is not None and layer in wires:
        wires[layer].append((shape, net))


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], TEXT)).insert(pya.Text(text, um(x), um(y)))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))
    return cell


def via(lower, upper, x, y, net, wide=(PAD, PAD)):
    """A via stack from metal lower to metal upper at (x, y), with pads on every metal between."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        box(VIAS[level], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    for level in range(first, last + 1):
        width, height = wide if level in (first, last) else (PAD, PAD)
        box(METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)


def vline(layer, x, y1, y2, net, width=0.29):
    box(layer, x - width / 2, y1, x + width / 2, y2, net)


def hline(layer, y, x1, x2, net, width=0.3):
    box(layer, x1, y - width / 2, x2, y + width / 2, net)


# array rows: each bit in two equal groups about bit 0 in the centre row
ORDER = [4] * 8 + [3] * 4 + [2] * 2 + [1] + [0] + [1] + [2] * 2 + [3] * 4 + [4] * 8
assert [ORDER.count(bit) for bit in BITS] == [1, 2, 4, 8, 16] and ORDER == ORDER[::-1]

UPPER = 5.2           # lowest track of the channel above the device row
LOWER = -1.3          # highest track of the channel below it
upper_nets = (["vss", "vdd", "vm", "s_p", "s_n", "vsec", "top", "modeb", "moden", "gsw"]
              + [f"{kind}{bit}" for kind in ("bn", "bb", "un", "up", "xn", "xp") for bit in BITS])
lower_nets = [f"b{bit}" for bit in BITS] + [f"bn{bit}" for bit in BITS] + [f"bb{bit}" for bit in BITS] \
    + ["mode", "moden", "modeb", "gsw"]
upper_y = {net: UPPER + TRACK * n for n, net in enumerate(upper_nets)}
lower_y = {net: LOWER - TRACK * n for n, net in enumerate(lower_nets)}
ARRAY = UPPER + TRACK * len(upper_nets) + 1.2
reach = {}            # x extent of each channel track


def to_track(net, x, channel):
    """Remember that the net's track in a channel must reach x."""
    span = reach.setdefault((channel, net), [x, x])
    span[0], span[1] = min(span[0], x), max(span[1], x)


def descend(net, x, y):
    """Metal4 from a point above the channel down to the net's upper track."""
    vline("Metal4", x, upper_y[net], y, net)
    via("Metal3", "Metal4", x, upper_y[net], net)
    to_track(net, x, "upper")


# switched capacitor array
# Each row holds one unit: a capacitor a side and a 4 um switch between them. The units of a
# group share one bottom plate a side, and Metal4 tracks outside the plates join the two groups
# of a bit to the channel. Gate tracks run the whole array between the switches and the plates.
GATE_X = {bit: -1.3 + 0.65 * bit for bit in BITS}
NODE_X = {bit: 7.4 + 0.65 * (4 - bit) for bit in BITS}
CAP_X = 3.5           # inner edge of the capacitors' MIM
TIE_X = 1.75
UNIT = 2.71
INSIDE = UNIT + 0.6   # row pitch within a group, the MIM space
unit_params = {"w": UNIT * 1e-6, "l": UNIT * 1e-6}
switch_params = {"w": 4e-6, "l": 0.13e-6, "ng": 2}
rows_y = [ARRAY]
for row in range(1, ROWS):
    rows_y.append(rows_y[-1] + (INSIDE if ORDER[row] == ORDER[row - 1] else PITCH))
groups = []
for row, bit in enumerate(ORDER):
    if row and ORDER[row - 1] == bit:
        groups[-1][2] = row
    else:
        groups.append([bit, row, row])
seen = {bit: 0 for bit in BITS}

for row, bit in enumerate(ORDER):
    y0 = rows_y[row]
    # p and n capacitors, placed mirror-wise about the switch
    place("cmim", unit_params, -CAP_X - UNIT, y0 + 0.6)
    place("cmim", unit_params, CAP_X, y0 + 0.6)

    # Alternate rows of a bit put the middle diffusion on the p or the n side, so each side
    # of every bit but bit 0 sees the same junctions.
    flip = seen[bit] % 2 == 1
    seen[bit] += 1
    place("nmos", switch_params, -0.66, y0 + 0.95)
    middle, outer = ("xn", "xp") if flip else ("xp", "xn")
    side = 1 if flip else -1
    plate_x = CAP_X - 0.35
    box("Metal1", -0.13, y0 + 2.405, 0.13, y0 + 2.795)
    via("Metal1", "Metal2", 0, y0 + 2.6, middle + str(bit), wide=(0.26, 0.39))
    hline("Metal2", y0 + 2.6, 0, side * plate_x, middle + str(bit), width=0.29)
    via("Metal2", "Metal5", side * plate_x, y0 + 2.6, middle + str(bit))
    for x in (-0.51, 0.51):
        box("Metal1", x - 0.13, y0 + 1.105, x + 0.13, y0 + 1.495)
        via("Metal1", "Metal2", x, y0 + 1.3, outer + str(bit), wide=(0.26, 0.39))
    reach_x = -side * plate_x
    hline("Metal2", y0 + 1.3, min(-0.51, reach_x), max(0.51, reach_x), outer + str(bit), width=0.29)
    via("Metal2", "Metal5", reach_x, y0 + 1.3, outer + str(bit))

    # gate strap above the active, contacted between the fingers
    box("GatPoly", -0.32, y0 + 3.13, 0.32, y0 + 3.45)
    box("Cont", -0.08, y0 + 3.22, 0.08, y0 + 3.38)
    box("Metal1", -0.155, y0 + 3.145, 0.155, y0 + 3.455)
    via("Metal1", "Metal2", 0, y0 + 3.30, f"bb{bit}", wide=(0.31, 0.31))
    hline("Metal2", y0 + 3.30, 0, GATE_X[bit], f"bb{bit}", width=0.29)
    via("Metal2", "Metal4", GATE_X[bit], y0 + 3.30, f"bb{bit}")

# shared bottom plates, and a strap from each to its bit's track
for bit, first, last in groups:
    middle_y = (rows_y[first] + rows_y[last]) / 2 + 1.955
    for side in (-1, 1):
        node = ("xp" if side < 0 else "xn") + str(bit)
        outer_edge = side * (CAP_X + UNIT + 0.6)
        box("Metal5", side * (CAP_X - 0.6), rows_y[first], outer_edge, rows_y[last] + 3.91, node)
        hline("Metal5", middle_y, side * (CAP_X + UNIT + 0.3), side * NODE_X[bit], node, width=0.4)
        via("Metal4", "Metal5", side * NODE_X[bit], middle_y, node)

# top plates, one TopMetal1 sheet a side
array_top = rows_y[-1] + 0.6 + UNIT - 0.095
for side, port in ((-1, "p_p"), (1, "p_n")):
    box("TopMetal1", side * (CAP_X + 0.095), ARRAY + 0.695, side * (CAP_X + UNIT - 0.095), array_top)
    label("TopMetal1", port, side * (CAP_X + UNIT / 2), ARRAY + 2.0)

# node and gate tracks down to the channel
for bit in BITS:
    last = max(row for row in range(ROWS) if ORDER[row] == bit)
    top_group = max((g for g in groups if g[0] == bit), key=lambda g: g[1])
    node_end = (rows_y[top_group[1]] + rows_y[top_group[2]]) / 2 + 1.955
    for side, kind in ((-1, "xp"), (1, "xn")):
        descend(kind + str(bit), side * NODE_X[bit], node_end)
    descend(f"bb{bit}", GATE_X[bit], rows_y[last] + 3.5)

# substrate ties beside the switches
for side in (-1, 1):
    length = rows_y[-1] + PITCH - ARRAY
    x = side * (TIE_X + 0.39)
    place("ptap1", {"w": 0.78e-6, "l": length * 1e-6}, x - 0.39, ARRAY)
    box("Metal1", x - 0.25, ARRAY - 0.6, x + 0.25, ARRAY + 0.5)
    via("Metal1", "Metal4", x, ARRAY - 0.4, "vss", wide=(0.39, 0.39))
    descend("vss", x, ARRAY - 0.4)

# rppd bars beside the array
# Each bar's top end reaches the channel on Metal4 over the bar's left half, its bottom end
# on Metal4 over its right half.
BAR_PITCH = 1.5
BAR_X = 11.0
bars = {
    -1: [(f"up{bit}", f"xp{bit}", 100) for bit in BITS] + [("vm", "vdd", 100), ("vsec", "s_p", 40),
                                                          ("vsec", "top", 36), ("gsw", "modeb", 20)],
    1: [(f"un{bit}", f"xn{bit}", 100) for bit in BITS] + [("vm", "vss", 100), ("vsec", "s_n", 40),
                                                         ("vss", "vsec", 64)],
}
for side, entries in bars.items():
    for n, (upper, lower, length) in enumerate(entries):
        x = side * (BAR_X + BAR_PITCH * n + 0.25)
        place("rppd", {"w": 0.5e-6, "l": length * 1e-6, "b": 0}, x - 0.25, ARRAY)
        box("Metal1", x - 0.55, ARRAY + length + 0.13, x + 0.23, ARRAY + length + 0.43)
        via("Metal1", "Metal4", x - 0.35, ARRAY + length + 0.28, upper, wide=(0.29, 0.29))
        descend(upper, x - 0.35, ARRAY + length + 0.28)
        box("Metal1", x - 0.23, ARRAY - 0.43, x + 0.55, ARRAY - 0.13)
        via("Metal1", "Metal4", x + 0.35, ARRAY - 0.28, lower, wide=(0.29, 0.29))
        descend(lower, x + 0.35, ARRAY - 0.28)
bars_end = BAR_X + BAR_PITCH * max(len(entries) for entries in bars.values()) + 1.0


# large capacitors beyond the bars
def big_cap(size, x, y, upper, lower):
    """A MIM whose top plate comes out on TopMetal1 below it and both plates reach the channel."""
    cell = place("cmim", {"w": size * 1e-6, "l": size * 1e-6}, x, y)
    plate = pya.Region(cell.begin_shapes_rec(index["TopMetal1"])).bbox()
    inset = plate.left / 1000
    box("TopMetal1", x + inset, y - 3.2, x + inset + 1.8, y + 1.0)
    box("Metal5", x + inset, y - 3.2, x + inset + 1.8, y - 1.6, upper)
    box("TopVia1", x + inset + 0.69, y - 2.61, x + inset + 1.11, y - 2.19)
    via("Metal4", "Metal5", x + inset + 0.9, y - 2.95, upper)
    descend(upper, x + inset + 0.9, y - 2.95)
    via("Metal4", "Metal5", x + size - 0.9, y - 0.3, lower)
    descend(lower, x + size - 0.9, y - 0.3)


big_cap(20, -bars_end - 20, ARRAY + 4.0, "vm", "vss")
big_cap(20, bars_end, ARRAY + 4.0, "vsec", "vss")
big_cap(5.7, bars_end + 23, ARRAY + 4.0, "s_p", "s_n")


# device row
# Devices stand on y = 0 with the active bottom there. Source and drain leave upward on Metal2
# to the upper channel, gates downward to the lower channel.
class Row:
    def __init__(self, x, step):
        self.x, self.step = x, step

    def advance(self, width, gap=1.0):
        """The left edge of the next part, going right (step 1) or left (step -1)."""
        if self.step > 0:
            x, self.x = self.x, self.x + width + gap
        else:
            x = self.x - width
            self.x = x - gap
        return x

    def mos(self, kind, w, l, d, g, s):
        pitch = 0.51 if l < 0.2 else 0.88
        x = self.advance(0.3 + pitch)
        place(kind, {"w": w * 1e-6, "l": l * 1e-6, "ng": 1}, x, 0)
        for dx, net in ((0.15, s), (0.15 + pitch, d)):
            y = max(w - 0.2, 0.2)
            box("Metal1", x + dx - 0.13, y - 0.195, x + dx + 0.13, y + 0.195)
            via("Metal1", "Metal2", x + dx, y, net, wide=(0.26, 0.39))
            rise(net, x + dx, y)
        gate = x + 0.15 + pitch / 2
        box("GatPoly", gate - l / 2, -0.27, gate + l / 2, -0.1)
        box("GatPoly", gate - 0.15, -0.57, gate + 0.15, -0.27)
        box("Cont", gate - 0.08, -0.50, gate + 0.08, -0.34)
        box("Metal1", gate - 0.155, -0.575, gate + 0.155, -0.265)
        via("Metal1", "Metal2", gate, -0.42, g, wide=(0.29, 0.39))
        fall(g, gate, -0.42)

    def tie(self, kind="ptap1", net="vss"):
        size = 0.78 if kind == "ptap1" else 1.0
        x = self.advance(size)
        place(kind, {"w": size * 1e-6, "l": size * 1e-6}, x, 0)
        via("Metal1", "Metal2", x + size / 2, size / 2, net, wide=(0.29, 0.39))
        rise(net, x + size / 2, size / 2)
        return x


def rise(net, x, y):
    vline("Metal2", x, y, upper_y[net], net)
    via("Metal2", "Metal3", x, upper_y[net], net, wide=(0.29, 0.39))
    to_track(net, x, "upper")


def fall(net, x, y):
    vline("Metal2", x, lower_y[net], y, net)
    via("Metal2", "Metal3", x, lower_y[net], net, wide=(0.29, 0.39))
    to_track(net, x, "lower")


# pull-downs and rest-level devices of the switch nodes, mirrored about the centre
left, right = Row(-0.4, -1), Row(0.4, 1)
for bit in BITS:
    right.mos("nmos", 0.3, 0.5, f"xn{bit}", f"bb{bit}", "vss")
    left.mos("nmos", 0.3, 0.5, "vss", f"bb{bit}", f"xp{bit}")
for row in (left, right):
    row.tie()
for bit in BITS:
    right.mos("nmos", 0.5, 0.13, f"un{bit}", f"bn{bit}", "vm")
    left.mos("nmos", 0.5, 0.13, "vm", f"bn{bit}", f"up{bit}")
for row in (left, right):
    row.tie()

# control inverters on the left, nmos, then pmos in one well
for bit in BITS:
    left.mos("nmos", 0.5, 0.13, f"bn{bit}", f"b{bit}", "vss")
    left.mos("nmos", 0.5, 0.13, f"bb{bit}", f"bn{bit}", "vss")
    if bit % 2 == 1:
        left.tie()
left.mos("nmos", 0.5, 0.13, "moden", "mode", "vss")
left.mos("nmos", 1.0, 0.13, "modeb", "moden", "vss")
left.tie()
left.x -= 0.5
well_right = left.x + 0.6
left.tie("ntap1", "vdd")
for bit in BITS:
    left.mos("pmos", 1.0, 0.13, f"bn{bit}", f"b{bit}", "vdd")
    left.mos("pmos", 1.0, 0.13, f"bb{bit}", f"bn{bit}", "vdd")
    if bit == 2:
        left.tie("ntap1", "vdd")
left.mos("pmos", 1.0, 0.13, "moden", "mode", "vdd")
left.mos("pmos", 2.0, 0.13, "modeb", "moden", "vdd")
left.mos("pmos", 4.0, 0.13, "top", "mode", "vdd")
well_left = left.tie("ntap1", "vdd") - 0.6
box("NWell", well_left, -0.45, well_right, 4.45)

# secondary pull-downs, then the mode switch
# The switch comes in two halves with substrate ties between them, so none of its active lies
# more than 20 um from a tie (LU.b).
right.mos("nmos", 1.0, 0.13, "s_n", "modeb", "vss")
right.mos("nmos", 1.0, 0.13, "vss", "modeb", "s_p")
right.tie()
FINGERS = 50
HALF = 0.3 + 0.51 * FINGERS
risers = []
for half in range(2):
    start = right.advance(HALF)
    place("nmos", {"w": 150e-6, "l": 0.13e-6, "ng": FINGERS}, start, 0)
    end = start + HALF
    # Even diffusions are s_n, odd ones s_p. Each gets a 1.2 um Metal2 bus with a Metal3
    # strap over it, and Metal4 risers into the channel.
    for layer in ("Metal2", "Metal3"):
        box(layer, start, 0.0, end, 1.2, "s_n")
        box(layer, start, 1.8, end, 3.0, "s_p")
    for strip in range(FINGERS + 1):
        x = start + 0.15 + 0.51 * strip
        y = 2.4 if strip % 2 else 0.6
        box("Metal1", x - 0.13, y - 0.36, x + 0.13, y + 0.36)
        for dy in (-0.21, 0.21):
            box("Via1", x - VIA / 2, y + dy - VIA / 2, x + VIA / 2, y + dy + VIA / 2)
    for n in range(FINGERS // 2):
        x = start + 0.66 + 1.02 * n
        for y in (0.3, 0.9, 2.1, 2.7):
            box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    risers += [start + 2.0 + 2.5 * n for n in range(10)]
    # gate strap under the fingers
    box("GatPoly", start + 0.2, -0.55, end - 0.2, -0.25)
    for finger in range(FINGERS):
        x = start + 0.405 + 0.51 * finger
        box("GatPoly", x - 0.065, -0.3, x + 0.065, -0.1)
        box("Cont", x - 0.08, -0.48, x + 0.08, -0.32)
    box("Metal1", start + 0.2, -0.555, end - 0.2, -0.245)
    for n in range(3):
        x = start + 0.405 + 0.51 * (5 + 20 * n)
        via("Metal1", "Metal2", x, -0.45, "gsw", wide=(0.29, 0.39))
        fall("gsw", x, -0.45)
    right.tie()

# Risers alternate s_n and s_p, and skip the columns where capacitors above come down.
taken = [shape for shape, _ in wires["Metal4"]]
kept = [x for x in risers if not any(abs((shape.left + shape.right) / 2000 - x) < 1.6 for shape in taken
                                     if shape.bottom < um(ARRAY))]
for n, x in enumerate(kept):
    net, y1 = ("s_n", 0.6) if n % 2 == 0 else ("s_p", 2.4)
    y2 = upper_y[net]
    box("Metal4", x - 0.6, y1 - 0.5, x + 0.6, y2 + 0.2, net)
    for dx in (-0.3, 0.3):
        for y in (y1 - 0.3, y1 + 0.3, y2):
            box("Via3", x + dx - VIA / 2, y - VIA / 2, x + dx + VIA / 2, y + VIA / 2)
    box("Metal3", x - 0.6, y2 - 0.2, x + 0.6, y2 + 0.2, net)
    to_track(net, x, "upper")

# bridges on Metal4 for nets in both channels, in the free columns under the capacitors
both = [net for net in lower_nets if net in upper_y]
columns = [side * (2.8 + 0.65 * n) for n in range(7) for side in (-1, 1)]
for net, x in zip(both, columns):
    vline("Metal4", x, lower_y[net], upper_y[net], net)
    via("Metal3", "Metal4", x, lower_y[net], net)
    via("Metal3", "Metal4", x, upper_y[net], net)
    to_track(net, x, "lower")
    to_track(net, x, "upper")
assert len(both) <= len(columns)

# channel tracks
for (channel, net), (x1, x2) in reach.items():
    y = upper_y[net] if channel == "upper" else lower_y[net]
    hline("Metal3", y, x1 - 0.195, x2 + 0.195, net, width=0.39)

# port labels on the channel tracks
for net in ("vdd", "vss", "s_p", "s_n"):
    x1, _ = reach[("upper", net)]
    label("Metal3", net, x1 - 0.1, upper_y[net])
for net in [f"b{bit}" for bit in BITS] + ["mode"]:
    x1, _ = reach[("lower", net)]
    label("Metal3", net, x1 - 0.1, lower_y[net])


# own wires: no two nets closer than the metal space, and each net in one piece of metal
def check():
    problems = []
    for layer, shapes in wires.items():
        region = {}
        for shape, net in shapes:
            region.setdefault(net, pya.Region()).insert(shape)
        nets = sorted(region)
        for n, first in enumerate(nets):
            near = region[first].sized(um(0.18 if layer == "Metal1" else 0.21))
            for second in nets[n + 1:]:
                overlap = near & region[second]
                if not overlap.is_empty():
                    problems.append(f"{layer}: {first} and {second} at {overlap.bbox()}")

    stack = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
             "TopVia1", "TopMetal1"]
    netlist = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))
    layers = {name: netlist.make_layer(index[name], name) for name in stack}
    for lower, upper in zip(stack, stack[1:]):
        netlist.connect(layers[lower])
        netlist.connect(layers[lower], layers[upper])
    netlist.connect(layers[stack[-1]])
    netlist.extract_netlist()
    pieces = {}
    for layer, shapes in wires.items():
        for shape, net in shapes:
            centre = pya.DPoint(shape.center().x / 1000, shape.center().y / 1000)
            found = netlist.probe_net(layers[layer], centre)
            pieces.setdefault(net, set()).add(found.cluster_id if found else None)
    owners = {}
    for net, ids in sorted(pieces.items()):
        if len(ids) > 1:
            problems.append(f"{net} is in {len(ids)} pieces")
        for piece in ids:
            owners.setdefault(piece, []).append(net)
    problems += [f"{' and '.join(nets)} are shorted" for nets in owners.values() if len(nets) > 1]
    return problems


problems = check()
if problems:
    sys.exit("\n".join(problems[:20]))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print(f"bank: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

import json
import math
import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
from emitter_stack import count_cuts, spread_resistance, stack_levels, stack_resistance  # noqa: E402
PDK = os.environ["PDK_ROOT"] + "/ihp-sg13g2"

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5"]


def rect(layer, x1, y1, x2, y2):
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def grid(x1, y1, x2, y2, size, space):
    columns = math.floor((x2 - x1 + space) / (size + space) + 1e-6)
    rows = math.floor((y2 - y1 + space) / (size + space) + 1e-6)
    return columns, rows


def squares(layer, x1, y1, x2, y2, size, space):
    columns, rows = grid(x1, y1, x2, y2, size, space)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for {layer} in ({x1}, {y1}; {x2}, {y2})")
    pitch = size + space
    left = round(((x1 + x2) - (columns - 1) * pitch - size) / 2 / 0.005) * 0.005
    bottom = round(((y1 + y2) - (rows - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(columns):
        for j in range(rows):
            rect(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)


def contacts(x1, y1, x2, y2):
    squares("cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07, 0.16, 0.2)


def stack(x1, y1, x2, y2, low, high):
    first, last = METALS.index(low), METALS.index(high)
    for level in range(first, last + 1):
        rect(METALS[level], x1, y1, x2, y2)
        if level < last:
            squares(f"via{level + 1}", x1 + 0.06, y1 + 0.06, x2 - 0.06, y2 - 0.06, 0.19, 0.29)


def label(layer, text, x1, y1, x2, y2, port=True):
    number, _ = LAYERS[layer]
    rect(layer, x1, y1, x2, y2)
    if port:
        top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
        top.shapes(layout.layer(number, 2)).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))
    else:
        top.shapes(layout.layer(number, 0)).insert(pya.DText(text, (x1 + x2) / 2, (y1 + y2) / 2))


def place(cell, x, y):
    # a vector, because pya.DTrans(3, 0) is read as a rotation code and not as a shift
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


# the kit's PCells load only with KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout (make layout)
pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", parameters)
    return pcells[key]


# kit cells
kit = pya.Layout()
kit.read(f"{PDK}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


# channel of vertical Metal4 trunks between the capacitor column and the devices
TRUNK_WIDTH = {"cascode_base": 0.6, "ref_base": 0.6, "X": 1.0, "IBIAS": 0.6, "PB": 0.6, "sink_gate": 0.6,
               "feed": 0.6, "step_gate": 0.6, "leg": 1.0, "VDD": 2.0, "VSS": 2.0}
trunk_x = {}
x = 80.0
for net, width in TRUNK_WIDTH.items():
    trunk_x[net] = (x, x + width)
    x += width + 0.8
CHANNEL_END = x
trunk_y = {net: [] for net in TRUNK_WIDTH}


def m3_to_trunk(net, y, x_from, width=0.4):
    left, right = trunk_x[net]
    rect("m3", left, y - width / 2, x_from, y + width / 2)
    stack(left, y - width / 2, right, y + width / 2, "m3", "m4")
    trunk_y[net].append(y)


def m1_to_trunk(net, y1, y2, x_from):
    left, right = trunk_x[net]
    rect("m1", left, y1, x_from, y2)
    stack(left, y1, right, y2, "m1", "m4")
    trunk_y[net] += [y1, y2]


def m5_to_trunk(net, y1, y2, x_from):
    left, right = trunk_x[net]
    rect("m5", x_from, y1, right, y2)
    squares("via4", left + 0.06, y1 + 0.06, right - 0.06, y2 - 0.06, 0.19, 0.29)
    rect("m4", left, y1, right, y2)
    trunk_y[net] += [y1, y2]


XA = CHANNEL_END + 4.0


# npn rows
UNIT = 6.7


def tie(x1, y1, x2, y2):
    rect("activ", x1, y1, x2, y2)
    rect("psd", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    contacts(x1, y1, x2, y2)
    rect("m1", x1, y1, x2, y2)


def emitter_pad(xc, y0):
    return xc - 0.925, y0 - 0.785, xc + 0.925, y0 + 0.77


def npn_row(x0, y0, order, nets, buses):
    # The kit cell's p+ ring has no contacts. The ties drawn over it between units and along the
    # row make it a contacted guard, and every unit lies within a few um of a tie.
    count = len(order)
    left, right = x0 - UNIT / 2, x0 + (count - 1) * UNIT + UNIT / 2
    tie(left - 0.7, y0 - 4.4, right + 0.7, y0 - 3.0)
    tie(left - 0.7, y0 + 3.45, right + 0.7, y0 + 4.85)
    for k in range(count + 1):
        xt = left + k * UNIT
        rect("activ", xt - 0.7, y0 - 3.13, xt + 0.7, y0 + 3.58)
        rect("psd", xt - 0.9, y0 - 3.33, xt + 0.9, y0 + 3.78)
        contacts(xt - 0.3, y0 - 2.75, xt + 0.3, y0 + 3.2)
        rect("m1", xt - 0.3, y0 - 4.4, xt + 0.3, y0 + 4.85)
    for k, kind in enumerate(order):
        xc = x0 + k * UNIT
        place(npn, xc, y0)
        if kind == "dummy":
            # collector, base and emitter strapped to the tie on the left
            rect("m1", xc - 0.35, y0 - 1.26, xc + 0.35, y0 + 1.25)
            rect("m1", xc - UNIT / 2 + 0.3, y0 - 1.26, xc - 0.975, y0 - 1.02)
            continue
        collector, base = nets[kind]
        y_bus, width = buses[collector]
        squares("via1", xc - 0.7, y0 + 1.035, xc + 0.7, y0 + 1.225, 0.19, 0.29)
        rect("m2", xc - 0.7, y0 + 1.03, xc + 0.7, y0 + 1.23)
        rect("m2", xc - 0.4, y0 + 1.03, xc + 0.4, y_bus + width / 2)
        squares("via2", xc - 0.4, y_bus - width / 2, xc + 0.4, y_bus + width / 2, 0.19, 0.29)
        y_bus, width = buses[base]
        squares("via1", xc - 0.7, y0 - 1.235, xc + 0.7, y0 - 1.045, 0.19, 0.29)
        rect("m2", xc - 0.7, y0 - 1.24, xc + 0.7, y0 - 1.04)
        rect("m2", xc - 0.2, y_bus - width / 2, xc + 0.2, y0 - 1.04)
        squares("via2", xc - 0.2, y_bus - width / 2, xc + 0.2, y_bus + width / 2, 0.19, 0.29)
        stack(*emitter_pad(xc, y0), "m2", "m4")
    return left - 0.7, right + 0.7


def bus(y, x1, x2, width=0.4):
    rect("m3", x1, y - width / 2, x2, y + width / 2)


# q1 with qref in common centroid, then q2; collector buses wide for the 10 mA state
X0 = XA + 8.0
YR = 4.0
Y1 = YR + 17.0
Y2 = Y1 + 15.0
q1_order = ["dummy"] + ["q1", "q1", "qref"] * 4 + ["q1", "q1", "dummy"]
q1_buses = {"B": (Y1 - 5.4, 0.4), "ref_base": (Y1 - 6.2, 0.4), "cascode": (Y1 + 5.9, 2.0), "X": (Y1 + 8.0, 1.0)}
q1_left, q1_right = npn_row(X0, Y1, q1_order, {"q1": ("cascode", "B"), "qref": ("X", "ref_base")}, q1_buses)
q2_x0 = X0 + 2 * UNIT
q2_order = ["dummy"] + ["q2"] * 10 + ["dummy"]
q2_buses = {"cascode_base": (Y2 - 5.4, 0.4), "C": (Y2 + 6.0, 2.0)}
q2_left, q2_right = npn_row(q2_x0, Y2, q2_order, {"q2": ("C", "cascode_base")}, q2_buses)

# emitter buses, each fed at the row's centre
# Q1's bus is Metal4 under a wider Metal5, with the Metal4 cut round each Qref unit. Qref's units drop on
# Metal4 to their own Metal4 and Metal5 bus below it, whose width sets its resistance to about 2.3 times Q1's.
# In the high state the two groups' drops balance at 2.30 to 2.44 times over the corners and not at 10/4, so
# the bus is widened past the 10/4 width to keep the high current's change from the buses near zero.
# VSS meets that bus at the centre, beside E, and the rest of the core's VSS reaches it on TopMetal1.
x_centre = X0 + (len(q1_order) - 1) / 2 * UNIT
x_q1 = [X0 + k * UNIT for k, kind in enumerate(q1_order) if kind == "q1"]
x_ref = [X0 + k * UNIT for k, kind in enumerate(q1_order) if kind == "qref"]
E_BUS = (Y1 - 0.8, Y1 + 3.2)
E_GAP = 1.325
REF_BUS = (Y1 - 3.1, Y1 - 1.6)
VSS_STRAP = (Y1 - 3.4, Y1 - 1.2)

# q1's bus
e_m4 = []
x = q1_left
for xc in x_ref + [None]:
    end = q1_right if xc is None else xc - E_GAP
    e_m4.append((x, end))
    rect("m4", x, Y1 - 0.8, end, Y1 + 0.8)
    squares("via4", x + 0.06, Y1 - 0.74, end - 0.06, Y1 + 0.74, 0.19, 0.29)
    if xc is not None:
        x = xc + E_GAP
rect("m5", q1_left, E_BUS[0], q1_right, E_BUS[1])
label("m5", "E", x_centre - 1.0, Y1 - 0.8, x_centre + 1.0, Y1 + 0.8)

# qref's drops and bus
pad_bottom = emitter_pad(0.0, Y1)[1]
ref_left, ref_right = x_ref[0] - 0.925, x_ref[-1] + 0.925
for xc in x_ref:
    rect("m4", xc - 0.925, REF_BUS[1], xc + 0.925, pad_bottom)
stack(ref_left, REF_BUS[0], ref_right, REF_BUS[1], "m4", "m5")
label("m5", "VSS", x_centre - 1.0, REF_BUS[0], x_centre + 1.0, REF_BUS[1])

# vss from the trunk to the meeting point
rect("tm1", trunk_x["VSS"][0] - 0.5, VSS_STRAP[0], x_centre + 1.5, VSS_STRAP[1])
squares("topvia1", x_centre - 1.0, REF_BUS[0] + 0.1, x_centre + 1.0, REF_BUS[1] - 0.1, 0.42, 0.42)
stack(trunk_x["VSS"][0], VSS_STRAP[0], trunk_x["VSS"][1], VSS_STRAP[1], "m4", "m5")
squares("topvia1", trunk_x["VSS"][0] + 0.1, VSS_STRAP[0] + 0.1, trunk_x["VSS"][1] - 0.1, VSS_STRAP[1] - 0.1, 0.42, 0.42)
trunk_y["VSS"] += list(VSS_STRAP)


# emitter-side resistances, written beside the GDS
# Sheet and via resistances are the typical and high-end sets of the kit's Magic extraction rules
# (libs.tech/magic/ihp-sg13g2-extract.tech, the resist and contact lines of variants () and (hrhc)).
# Metal2 to Metal5 share one sheet, and Via1 to Via4 one resistance.
KIT_RESISTANCE = {"typical": {"metal1": 0.110, "sheet": 0.088, "via": 9.0},
                  "high": {"metal1": 0.135, "sheet": 0.103, "via": 20.0}}


def line_resistance(x_from, x_to, pieces, sheet):
    low, high = sorted((x_from, x_to))
    edges = sorted({low, high} | {x for piece in pieces for x in piece[:2] if low < x < high})
    total = 0.0
    for a, b in zip(edges, edges[1:]):
        middle = (a + b) / 2
        total += (b - a) * sheet / sum(width for x1, x2, width in pieces if x1 <= middle <= x2)
    return total


def effective_resistance(feed, taps, pieces, sheet, unit_ohm):
    # Each unit carries an equal share of the group's current, so a unit's emitter sits above the feed by the
    # drops of the segments between them, each carrying the units beyond it. The lumped value is the mean of
    # those drops over the group's current, which moves the group's current as the spread drops do to first
    # order. The unit's own via stack and drop add their value over the unit count.
    drops = []
    for side in (-1, 1):
        outward = sorted((x for x in taps if (x - feed) * side > 0), key=lambda x: abs(x - feed))
        drop, here = 0.0, feed
        for index, x in enumerate(outward):
            drop += (len(outward) - index) / len(taps) * line_resistance(here, x, pieces, sheet)
            drops.append(drop)
            here = x
    if len(drops) != len(taps):
        raise ValueError("a unit sits on the feed")
    return sum(drops) / len(taps) + unit_ohm / len(taps)


# unit stacks
# The kit cell lands the emitter on Metal1 and brings it to Metal2 through its own Via1 cuts, so the cuts
# are counted in the drawn hierarchy, from that Metal1 up to the pad's Metal4, at every unit.
def unit_cuts(xs):
    layers = {name: layout.layer(*LAYERS[name]) for name in stack_levels("m4")}
    counts = [count_cuts(top, pya.DBox(*emitter_pad(xc, Y1)), layers) for xc in xs]
    if any(count != counts[0] for count in counts):
        raise ValueError(f"units of one group have unequal via stacks: {counts}")
    return counts[0]


def kit_boxes(layer):
    shapes = npn.begin_shapes_rec(layout.layer(*layer))
    boxes = set()
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(shapes.dtrans())
        boxes.add((box.left, box.bottom, box.right, box.top))
        shapes.next()
    return sorted(boxes)


EMWIND = (33, 0)
windows = kit_boxes(EMWIND)
if len(windows) != 1:
    raise ValueError(f"the kit's npn13G2 has {len(windows)} emitter windows, expected one")
kit_via1 = kit_boxes(LAYERS["via1"])
q1_cuts, ref_cuts = unit_cuts(x_q1), unit_cuts(x_ref)
pad = emitter_pad(0.0, Y1)
e_pieces = [(x1, x2, 1.6) for x1, x2 in e_m4] + [(q1_left, q1_right, E_BUS[1] - E_BUS[0])]
ref_pieces = [(ref_left, ref_right, REF_BUS[1] - REF_BUS[0])] * 2
ref_drop_squares = (pad_bottom - (REF_BUS[0] + REF_BUS[1]) / 2) / (pad[2] - pad[0])
emitter = {"feed": "each bus fed at the row's centre, E for Q1 and the VSS meeting point for Qref",
           "q1_stack_cuts": q1_cuts, "qref_stack_cuts": ref_cuts}
for corner, kit_values in KIT_RESISTANCE.items():
    spread_ohm = spread_resistance(windows[0], kit_via1, kit_values["metal1"])
    q1_stack = spread_ohm + stack_resistance(q1_cuts, "m4", kit_values["via"])
    ref_stack = spread_ohm + stack_resistance(ref_cuts, "m4", kit_values["via"])
    q1_ohm = effective_resistance(x_centre, x_q1, e_pieces, kit_values["sheet"], q1_stack)
    ref_ohm = effective_resistance(x_centre, x_ref, ref_pieces, kit_values["sheet"],
                                   ref_stack + ref_drop_squares * kit_values["sheet"])
    emitter[corner] = {"q1_ohm": round(q1_ohm, 5), "qref_ohm": round(ref_ohm, 5),
                       "qref_over_q1": round(ref_ohm / q1_ohm, 4)}
y_cascode = q1_buses["cascode"][0]
bus(y_cascode, q1_left, q1_right, 2.0)
m3_to_trunk("X", q1_buses["X"][0], q1_right, 1.0)
m3_to_trunk("ref_base", q1_buses["ref_base"][0], q1_right)
m3_to_trunk("cascode_base", q2_buses["cascode_base"][0], q2_right)
y_c = q2_buses["C"][0]
bus(y_c, q2_left, q2_right, 2.0)
label("m3", "C", q2_left, y_c - 1.0, q2_left + 2.0, y_c + 1.0)
rect("m4", q2_left - 3.0, Y2 - 0.8, q2_right + 3.0, Y2 + 0.8)
for xs in (q2_left - 3.0, q2_right + 1.0):
    rect("m4", xs, y_cascode - 1.0, xs + 2.0, Y2)
    stack(xs, y_cascode - 1.0, xs + 2.0, y_cascode + 1.0, "m3", "m4")
label("m4", "cascode", q2_left - 3.0, Y2 - 0.8, q2_left - 1.0, Y2 + 0.8, port=False)
m1_to_trunk("VSS", Y1 - 4.4, Y1 - 3.3, q1_left)
m1_to_trunk("VSS", Y2 - 4.4, Y2 - 3.3, q2_left)

# cbe beside q1, bottom plates joined on the emitter bus
CBE = 27.08
xcb = q1_right + 4.0
cbe = pcell("cmim", w="27.08u", l="27.08u")
place(cbe, xcb, Y1 + 1.0)
place(cbe, xcb, Y1 - 1.0 - CBE)
rect("m5", xcb - 0.6, Y1 - 0.4, xcb + CBE + 0.6, Y1 + 0.4)
rect("m4", q1_right, Y1 - 0.8, xcb + CBE - 1.0, Y1 + 0.8)
squares("via4", xcb, Y1 - 0.34, xcb + CBE - 1.0, Y1 + 0.34, 0.19, 0.29)
y_b = q1_buses["B"][0]
bus(y_b, q1_left, xcb + CBE + 3.5)
label("m3", "B", q1_left, y_b - 0.2, q1_left + 2.0, y_b + 0.2)
for yc in (Y1 + 12.5, Y1 - 16.5):
    rect("tm1", xcb + CBE - 3.0, yc, xcb + CBE + 4.5, yc + 4.0)
    rect("m5", xcb + CBE + 1.5, yc, xcb + CBE + 4.5, yc + 4.0)
    squares("topvia1", xcb + CBE + 1.6, yc + 0.5, xcb + CBE + 2.9, yc + 3.5, 0.42, 0.42)
    squares("via4", xcb + CBE + 3.0, yc + 0.06, xcb + CBE + 4.44, yc + 3.94, 0.19, 0.29)
rect("m4", xcb + CBE + 3.0, Y1 - 16.5, xcb + CBE + 4.5, Y1 + 16.5)
stack(xcb + CBE + 3.0, y_b - 0.2, xcb + CBE + 4.5, y_b + 0.2, "m3", "m4")


# rref and rb, each one bent rppd, dummy units at the ends
# A node between two rppd units left every operating point singular there, so Rref is drawn as one
# resistor of five legs and Rb as one of two, each at the resistance of that many 1 kohm units.
R_GAP = 1.0
R_LEG = 2.0
unit = pcell("rppd", w="2u", l="7.47u", b="0")
rref = pcell("rppd", w="2u", l="5.805u", b="4")
rb = pcell("rppd", w="2u", l="6.43u", b="1")


def poly_width(cell):
    return cell.dbbox().width() - 0.4


x_rref = X0 + R_LEG + R_GAP
x_rb = x_rref + poly_width(rref) + R_GAP
columns = [X0, x_rb + poly_width(rb) + R_GAP]
for cell, xc in ((unit, columns[0]), (rref, x_rref), (rb, x_rb), (unit, columns[1])):
    place(cell, xc, YR)
bottom, top_y = YR - 0.28, YR + 7.75
rref_top = YR + rref.dbbox().top - 0.33


def terminal_via(xc, y, low, high):
    stack(xc - 0.2, y - 0.2, xc + 0.2, y + 0.2, low, high)


# x to the bottom ends of rref and rb, on metal3 out to the trunk
terminal_via(x_rref + 1.0, bottom, "m1", "m3")
terminal_via(x_rb + 1.0, bottom, "m1", "m3")
m3_to_trunk("X", bottom, x_rb + 1.2)

# rref's far end up to the qref base bus, rb's up to the q1 base bus
y_ref = q1_buses["ref_base"][0]
for x_end, y_from, y_bus in ((x_rref + poly_width(rref) - 1.0, rref_top, y_ref),
                             (x_rb + poly_width(rb) - 1.0, bottom, y_b)):
    terminal_via(x_end, y_from, "m1", "m2")
    rect("m2", x_end - 0.2, y_from, x_end + 0.2, y_bus + 0.2)
    squares("via2", x_end - 0.2, y_bus - 0.2, x_end + 0.2, y_bus + 0.2, 0.19, 0.29)

# dummies shorted to ties, ties strapped up to the q1 guard
for xc, side in ((columns[0], -1), (columns[-1], 1)):
    edge = xc - 0.2 if side < 0 else xc + 2.2
    xt = edge + side * 1.0
    tie(min(xt, xt + side * 1.0), YR - 0.4, max(xt, xt + side * 1.0), YR + 7.9)
    rect("m1", min(xc + 1.0, xt), bottom - 0.15, max(xc + 1.0, xt), bottom + 0.15)
    rect("m1", min(xc + 1.0, xt), top_y - 0.15, max(xc + 1.0, xt), top_y + 0.15)
    rect("m1", min(xt, xt + side * 1.0), YR + 7.9, max(xt, xt + side * 1.0), Y1 - 4.4)

# cascode base and gate resistors
r_cascode = pcell("rppd", w="1u", l="4.37u", b="0")
r_gate = pcell("rppd", w="1u", l="3.6u", b="0")
x_cascode = columns[-1] + 6.0
x_gate = x_cascode + 3.0
place(r_cascode, x_cascode, YR)
place(r_gate, x_gate, YR)
for xc, length, low_net, low_y, high_net, high_y in ((x_cascode, 4.37, "VDD", YR - 2.0, "cascode_base", YR + 3.0),
                                                     (x_gate, 3.6, "IBIAS", YR - 2.8, "PB", YR + 2.0)):
    terminal_via(xc + 0.5, bottom, "m1", "m2")
    rect("m2", xc + 0.3, low_y - 0.2, xc + 0.7, bottom)
    terminal_via(xc + 0.5, low_y, "m2", "m3")
    m3_to_trunk(low_net, low_y, xc + 0.7)
    top_terminal = YR + length + 0.28
    terminal_via(xc + 0.5, top_terminal, "m1", "m2")
    rect("m2", xc + 0.3, high_y - 0.2, xc + 0.7, top_terminal)
    terminal_via(xc + 0.5, high_y, "m2", "m3")
    m3_to_trunk(high_net, high_y, xc + 0.7)
label("m4", "IBIAS", trunk_x["IBIAS"][0], YR - 2.8, trunk_x["IBIAS"][1], YR - 1.8)
label("m4", "PB", trunk_x["PB"][0], YR + 2.0, trunk_x["PB"][1], YR + 3.0)


# mos rows: sources down to a rail, drains up to a bar, stubs up to metal3 buses
def mos_unit(cell, x, y, ng, length, height, dummy):
    pitch = length + 0.38
    place(cell, x, y)
    # the kit's hv PCells leave each gate finger bare, so the poly strap and its contact are drawn here
    rect("gatpoly", x - 0.65, y + height + 0.18, x + ng * pitch - 0.04, y + height + 0.58)
    rect("cont", x - 0.45, y + height + 0.3, x - 0.29, y + height + 0.46)
    rect("m1", x - 0.6, y + height + 0.22, x - 0.14, y + height + 0.54)
    for i in range(ng + 1):
        xs = x + 0.07 + i * pitch
        if i % 2 == 0 or dummy:
            rect("m1", xs, y - 0.6, xs + 0.16, y)
        else:
            rect("m1", xs, y + height, xs + 0.16, y + height + 0.9)
    if dummy:
        rect("m1", x - 0.6, y + height + 0.22, x + 0.23, y + height + 0.54)
        rect("m1", x + 0.07, y + height, x + 0.23, y + height + 0.54)
    else:
        rect("m1", x + pitch - 0.1, y + height + 0.9, x + (ng - 1) * pitch + 0.4, y + height + 1.2)
    return ng * pitch + 0.3


def stub(x, y_from, y_bus):
    squares("via1", x - 0.2, y_from - 0.15, x + 0.2, y_from + 0.15, 0.19, 0.29)
    rect("m2", x - 0.2, y_from - 0.15, x + 0.2, y_bus + 0.2)
    squares("via2", x - 0.2, y_bus - 0.2, x + 0.2, y_bus + 0.2, 0.19, 0.29)


def mos_row(x0, y0, units, length, height, bus_nets, tap):
    # units are (cell, ng, drain net, gate net), nets None for a dummy
    buses = {net: y0 + height + 2.0 + 0.8 * k for k, net in enumerate(bus_nets)}
    x = x0
    for cell, ng, drain, gate in units:
        width = mos_unit(cell, x, y0, ng, length, height, drain is None)
        if drain is not None:
            stub(x - 0.37, y0 + height + 0.38, buses[gate])
            stub(x + width / 2, y0 + height + 1.05, buses[drain])
        x += width + 1.0
    right = x - 1.0
    if tap:
        rect("activ", x0 - 0.3, y0 - 1.25, right + 0.3, y0 - 0.65)
        if tap == "p":
            rect("psd", x0 - 2.0, y0 - 1.45, right + 2.0, y0 - 0.45)
        contacts(x0 - 0.3, y0 - 1.25, right + 0.3, y0 - 0.65)
    rect("m1", x0 - 0.6, y0 - 1.3, right + 0.6, y0 - 0.6)
    for net, y in buses.items():
        bus(y, x0 - 1.0, right + 0.6)
    return right, buses, y0 + height + 2.0 + 0.8 * (len(bus_nets) - 1) + 0.2


# nmos sink pair and the step line mirror, abba
YN = Y1 + 28.1 + 5.0
sink = pcell("nmosHV", w="8u", l="1u", ng="2")
line = pcell("nmosHV", w="40u", l="1u", ng="10")
nmos_units = [(sink, 2, "sink_gate", "sink_gate"), (sink, 2, "cascode_base", "sink_gate"),
              (line, 10, "feed", "feed"), (line, 10, "step_gate", "feed"),
              (line, 10, "step_gate", "feed"), (line, 10, "feed", "feed")]
nmos_right, nmos_buses, nmos_top = mos_row(XA + 2.0, YN, nmos_units, 1.0, 4.0,
                                           ["sink_gate", "cascode_base", "feed", "step_gate"], "p")
for net, y in nmos_buses.items():
    m3_to_trunk(net, y, XA + 1.0)
m1_to_trunk("VSS", YN - 1.3, YN - 0.6, XA + 1.4)
tie(XA + 0.5, YN - 1.25, XA + 1.1, nmos_top)
tie(nmos_right + 1.0, YN - 1.25, nmos_right + 1.6, nmos_top)
rect("tgo", XA, YN - 2.0, nmos_right + 2.2, nmos_top + 0.5)

# pmos reference: base, feed, pin diode and sink feed in common centroid, dummies at the row ends
unit8 = pcell("pmosHV", w="32u", l="1u", ng="8")
kinds = {"b": ("X", "PB"), "f": ("feed", "PB"), "d": ("IBIAS", "IBIAS"), "s": ("sink_gate", "PB")}
rows_a = ["bbfbbdbbfbb", "bbfbbsbbfbb", "bbfbbsbbfbb", "bbfbbdbbfbb"]
y = nmos_top + 4.0
rails = []
wells = []
for pattern in rows_a:
    units = [(unit8, 8, None, None)] + [(unit8, 8, *kinds[k]) for k in pattern] + [(unit8, 8, None, None)]
    extra = "IBIAS" if "d" in pattern else "sink_gate"
    right, buses, row_top = mos_row(XA + 2.0, y, units, 1.0, 4.0, ["X", "feed", "PB", extra], "n")
    for net, yb in buses.items():
        m3_to_trunk(net, yb, XA + 1.0)
    rails.append((y, right))
    wells.append((y - 2.0, row_top + 0.3, right))
    y = row_top + 2.3

# switch on its own row: sources on the leg bar, a well tie below it
switch = pcell("pmosHV", w="100u", l="0.45u", ng="20")
y += 1.0
right, buses, row_top = mos_row(XA + 2.0, y, [(switch, 20, "X", "HIB")] * 4, 0.45, 5.0, ["X", "HIB"], None)
m1_to_trunk("leg", y - 1.3, y - 0.6, XA + 1.4)
rect("activ", XA + 1.7, y - 2.4, right + 0.3, y - 1.8)
contacts(XA + 1.7, y - 2.4, right + 0.3, y - 1.8)
rect("m1", XA + 1.4, y - 2.45, right + 0.6, y - 1.75)
rails.append((y - 1.15, right))
wells.append((y - 3.0, row_top + 0.3, right))
m3_to_trunk("X", buses["X"], XA + 1.0)
label("m3", "HIB", XA + 1.0, buses["HIB"] - 0.2, XA + 3.0, buses["HIB"] + 0.2)
y = row_top + 2.3

# step copy and line diode, line units spread for a common centroid
# the line diode is fifteen units, so one middle row holds a dummy in the line's place
unit4 = pcell("pmosHV", w="16u", l="1u", ng="4")
line_column = [8, 4, 12, 6, 10, 2, 14, 8, 8, 14, 2, 10, 6, 12, 4, 8]
spare_row = 7
for row, column in enumerate(line_column):
    units = [(unit4, 4, None, None)]
    for k in range(17):
        if k != column:
            units.append((unit4, 4, "leg", "step_gate"))
        elif row == spare_row:
            units.append((unit4, 4, None, None))
        else:
            units.append((unit4, 4, "step_gate", "step_gate"))
    units += [(unit4, 4, None, None)]
    right, buses, row_top = mos_row(XA + 2.0, y, units, 1.0, 4.0, ["step_gate", "leg"], "n")
    for net, yb in buses.items():
        m3_to_trunk(net, yb, XA + 1.0)
    rails.append((y, right))
    wells.append((y - 2.0, row_top + 0.3, right))
    y = row_top + 2.3

for y_rail, right in rails:
    m1_to_trunk("VDD", y_rail - 1.3, y_rail - 0.6, XA + 1.4)
for y_low, y_high, right in wells:
    rect("nwell", XA + 0.8, y_low, right + 1.5, y_high)
    rect("tgo", XA + 0.8, y_low, right + 1.5, y_high)


# capacitor column: bottom plate on metal5, top plate out on topmetal1 to a metal5 island
def capacitor(size, x, y, top_net, bottom_net):
    place(pcell("cmim", w=f"{size}u", l=f"{size}u"), x, y)
    middle = y + size / 2
    rect("tm1", x + size - 3.0, middle + 1.0, x + size + 4.5, middle + 5.0)
    squares("topvia1", x + size + 1.6, middle + 1.5, x + size + 2.9, middle + 4.5, 0.42, 0.42)
    m5_to_trunk(top_net, middle + 1.0, middle + 5.0, x + size + 1.5)
    m5_to_trunk(bottom_net, middle - 5.0, middle - 1.0, x + size + 0.6)


y = 1.0
for size, top_net, bottom_net in ((51.6, "X", "ref_base"), (73.0, "X", "VSS"),
                                  (57.7, "cascode_base", "VSS"), (57.7, "cascode_base", "VSS")):
    capacitor(size, 74.6 - size - 0.6, y + 0.6, top_net, bottom_net)
    y += size + 1.2 + 2.0


# trunks
for net, ys in trunk_y.items():
    if ys:
        left, right = trunk_x[net]
        rect("m4", left, min(ys) - 0.5, right, max(ys) + 0.5)
left, right = trunk_x["VDD"]
label("m4", "VDD", left, min(trunk_y["VDD"]), right, min(trunk_y["VDD"]) + 2.0)
left, right = trunk_x["VSS"]
label("m4", "VSS", left, min(trunk_y["VSS"]), right, min(trunk_y["VSS"]) + 2.0, port=False)
label("m4", "X", trunk_x["X"][0], min(trunk_y["X"]), trunk_x["X"][1], min(trunk_y["X"]) + 1.0, port=False)
label("m4", "leg", trunk_x["leg"][0], min(trunk_y["leg"]), trunk_x["leg"][1], min(trunk_y["leg"]) + 1.0, port=False)

os.makedirs(f"{ROOT}/build/gds", exist_ok=True)
layout.write(f"{ROOT}/build/gds/lna_core.gds")
with open(f"{ROOT}/build/gds/lna_core.emitter.json", "w") as output:
    json.dump(emitter, output, indent=2)
    output.write("\n")

# picture for the documents: klayout -zz -rd png=1 -r layout/lna_core.py
if globals().get("png"):
    view = pya.LayoutView()
    view.load_layout(f"{ROOT}/build/gds/lna_core.gds", "sg13g2", False)
    view.load_layer_props(f"{PDK}/libs.tech/klayout/tech/sg13g2.lyp")
    view.max_hier()
    view.zoom_fit()
    view.save_image(f"{ROOT}/layout/lna_core.png", 900, 900)

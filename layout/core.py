import math
import os

import pya

# device sizes (um) and unit counts
MA_L = 0.2
MB_L = 0.30
MC_L = 0.5
MN_L = 2.0
P_FINGER_W = 10
P_UNIT_FINGERS = 10
N_FINGER_W = 6
N_UNIT_FINGERS = 13
RF_SQUARES = 56
RF_W = 1
RFR_SEGMENTS = 2
CF_SIDE = 4
CFR_SIDE = 7
CPR_SIDE = 25.9

# rows, left to right: A main unit, R replica unit, D dummy
P_ROW = "DARAARAARAD"
N_ROW = "DARAARAD"

# spacing (um)
TAP_GAP = 0.4
TAP_W = 1.0
WELL_MARGIN = 0.3
WELL_GAP = 3.3
N_GAP = 1.0
TRACK_W = 0.8
RISER_PITCH = 1.6
P_ROW_PITCH = P_FINGER_W + 12.9
GATE_PAD_BOTTOM = -2.9
RES_PITCH = 2.5
TIE_W = 1.0
CONT_PITCH = 0.36
WIRE_W = 0.3
CLOSING_GAP = 2.0

# track heights in a row, from the device's lower edge: sources and drains over the device,
# gates below it, well taps below the gates, MB's drains above its well; vdd tracks part in from
# in_r and out from ref
P_SLOTS = [0.9, 2.25, 3.6, 4.95, 6.3, 7.65, 9.0]
N_SLOTS = [0.55, 1.6, 2.65, 3.7, 4.75, 5.8]
GATE_SLOTS = [-1.0, -2.2]
TAP_SLOTS = [-3.6, -4.95, -6.3]
DRAIN_SLOTS = [P_FINGER_W + 1.6, P_FINGER_W + 2.95, P_FINGER_W + 4.3]

Y_MN = 5.0
Y_MC = Y_MN + N_FINGER_W + 1.6 + 0.5 - GATE_PAD_BOTTOM
Y_MB = Y_MC + N_FINGER_W + 1.6 + 0.5 - TAP_SLOTS[-1] + 0.4
Y_MA = Y_MB + P_ROW_PITCH

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
VIA_BELOW = {"Via1": "Metal1", "Via2": "Metal2", "Via3": "Metal3", "Via4": "Metal4"}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    top.shapes(layer[name]).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))


def square(name, xc, yc, side):
    rect(name, xc - side / 2, yc - side / 2, xc + side / 2, yc + side / 2)


def vias(name, xc, yc, columns=2, rows=2):
    for i in range(columns):
        for j in range(rows):
            square(name, xc + (i - (columns - 1) / 2) * 0.41, yc + (j - (rows - 1) / 2) * 0.41, 0.19)


def stack(xc, yc, first, last, side=0.8):
    names = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
    for metal in names[names.index(first):names.index(last) + 1]:
        square(metal, xc, yc, side)
    for via in ["Via1", "Via2", "Via3", "Via4"]:
        if names.index(first) <= names.index(VIA_BELOW[via]) < names.index(last):
            vias(via, xc, yc)


def label(metal, net, x0, y0, x1, y1):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cells[key] = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cells[key] is None:
            raise RuntimeError("no PCell %s %s" % (name, params))
    return cells[key]


def place(cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, rotation, False, snap(x), snap(y))))


def boxes(cell, name):
    found = {}
    for shape in cell.shapes(layer[name]).each():
        box = shape.dbox
        found[(round(box.left, 3), round(box.bottom, 3))] = box
    return [found[k] for k in sorted(found)]


def mos(kind, length, fingers, finger_w):
    cell = pcell(kind, w="%gu" % (fingers * finger_w), l="%gu" % length, ng=fingers)
    strips = boxes(cell, "Metal1")
    poly = boxes(cell, "GatPoly")
    width = max(b.right for b in boxes(cell, "Activ"))
    return cell, strips, poly[0].left, poly[-1].right, width


tracks = []


def track(net, y, x0, x1):
    tracks.append((net, y, x0, x1))


# a dummy has gate None: its gate pad is tied to its strips
def unit(kind, length, fingers, finger_w, x, y, nets, slots, gates):
    cell, strips, poly0, poly1, width = mos(kind, length, fingers, finger_w)
    place(cell, x, y)
    rect("GatPoly", x + poly0, y - 0.54, x + poly1, y - 0.18)
    count = int((poly1 - poly0 - 0.14 + 0.18) // 0.34)
    start = x + (poly0 + poly1) / 2 - (count - 1) * 0.34 / 2
    for i in range(count):
        rect("Cont", start + i * 0.34 - 0.08, y - 0.44, start + i * 0.34 + 0.08, y - 0.28)
    rect("Metal1", x + poly0, y + GATE_PAD_BOTTOM, x + poly1, y - 0.23)
    source, drain, gate = nets
    for index, strip in enumerate(strips):
        xc = x + strip.center().x
        for slot in slots[drain if index % 2 else source]:
            if slot > finger_w:
                rect("Metal1", xc - 0.08, y + finger_w - 0.2, xc + 0.08, y + slot)
            rect("Metal1", xc - 0.105, y + slot - 0.35, xc + 0.105, y + slot + 0.35)
            vias("Via1", xc, y + slot, 1, 2)
    if gate is None:
        rect("Metal1", x + strips[0].left, y - 0.25, x + strips[-1].right, y + 0.25)
        return
    steps = int((poly1 - poly0 - 0.6) // 0.8) + 1
    for i in range(steps):
        vias("Via1", x + poly0 + 0.3 + i * 0.8, y + gates[gate], 1, 2)


def well_taps(x0, x1, y, net, slots):
    for xt in (x0 - TAP_GAP - TAP_W, x1 + TAP_GAP):
        place(pcell("ntap1", w="%gu" % TAP_W, l="%gu" % P_FINGER_W), xt, y)
        for slot in slots[net]:
            if slot < 0:
                rect("Metal1", xt + 0.08, y + slot - 0.35, xt + TAP_W - 0.08, y + 0.5)
            vias("Via1", xt + TAP_W / 2, y + slot, 1, 2)
    rect("NWell", x0 - TAP_GAP - TAP_W - WELL_MARGIN, y - 0.31, x1 + TAP_GAP + TAP_W + WELL_MARGIN, y + P_FINGER_W + 0.31)


def row_tracks(y, nets, x_start, x_end):
    for net, ys in nets.items():
        for slot in ys:
            x0 = left_x[net] - 0.4 if net in left_x else x_start
            x1 = right_x[net] + 0.4 if net in right_x else x_end
            track(net, y + slot, x0, x1)


# left risers, outermost first
LEFT = ["vss", "vbn", "vbn_r", "vbnc", "vbnc_r", "ref", "yr", "ya", "out", "vdd", "vbp", "vbp_r"]
left_x = {net: 1.0 + i * RISER_PITCH for i, net in enumerate(LEFT)}
X_A0 = 1.0 + len(LEFT) * RISER_PITCH + 0.6

# pMOS rows: MA over MB, the replica's units in the same columns
widest = max(mos("pmos", l, P_UNIT_FINGERS, P_FINGER_W)[4] for l in (MA_L, MB_L))
pitch = snap(widest + 2 * (TAP_GAP + TAP_W + WELL_MARGIN) + WELL_GAP)
X_A1 = X_A0 + len(P_ROW) * pitch
right_x = {net: X_A1 + 1.0 + i * RISER_PITCH for i, net in enumerate(["in", "vdd", "in_r", "fb_r"])}

# in and in_r leave their wells downwards, with a vdd track between them and vbp, not vbp_r, beside
# in; out leaves MB upwards
p_gates = {"vbp_r": GATE_SLOTS[0], "vbp": GATE_SLOTS[1]}
p_rows = [
    (Y_MA, MA_L, {"vdd": [P_SLOTS[0], P_SLOTS[4]], "xa": [P_SLOTS[2]], "xar": [P_SLOTS[3]]},
     {"A": ("vdd", "xa", "vbp", "in"), "R": ("vdd", "xar", "vbp_r", "in_r")}),
    (Y_MB, MB_L, {"out": [DRAIN_SLOTS[0]], "ref": [DRAIN_SLOTS[2]], "xa": [P_SLOTS[2]], "xar": [P_SLOTS[3]],
                  "vdd": [P_SLOTS[4]]},
     {"A": ("xa", "out", "vbp", "in"), "R": ("xar", "ref", "vbp_r", "in_r")}),
]
for y, length, strip_slots, roles in p_rows:
    tap_slots = {"in": [TAP_SLOTS[0]], "in_r": [TAP_SLOTS[2]], "vdd": strip_slots["vdd"]}
    width = mos("pmos", length, P_UNIT_FINGERS, P_FINGER_W)[4]
    for column, letter in enumerate(P_ROW):
        x = snap(X_A0 + (column + 0.5) * pitch - width / 2)
        role = roles.get(letter, ("vdd", "vdd", None, "vdd"))
        unit("pmos", length, P_UNIT_FINGERS, P_FINGER_W, x, y, role[:3], strip_slots, p_gates)
        well_taps(x, x + width, y, role[3], tap_slots)
    row_tracks(y, dict(strip_slots, **{n: [v] for n, v in p_gates.items()}), X_A0, X_A1)
    row_tracks(y, {"in": [TAP_SLOTS[0]], "in_r": [TAP_SLOTS[2]], "vdd": [TAP_SLOTS[1]]}, X_A0, X_A1)
    if "out" in strip_slots:
        row_tracks(y, {"vdd": [DRAIN_SLOTS[1]]}, X_A0, X_A1)

# xa and xar joined column by column
for column, letter in enumerate(P_ROW):
    if letter == "D":
        continue
    net, slot = ("xa", P_SLOTS[2]) if letter == "A" else ("xar", P_SLOTS[3])
    xc = X_A0 + (column + 0.5) * pitch
    rect("Metal3", xc - 0.4, Y_MB + slot - 0.4, xc + 0.4, Y_MA + slot + 0.4)
    vias("Via2", xc, Y_MB + slot)
    vias("Via2", xc, Y_MA + slot)

# nMOS rows: cascode MC over MN
n_rows = [
    (Y_MC, MC_L, {"out": [N_SLOTS[0]], "ya": [N_SLOTS[1]], "vss": N_SLOTS[2:4], "yr": [N_SLOTS[4]], "ref": [N_SLOTS[5]]},
     {"vbnc": GATE_SLOTS[0], "vbnc_r": GATE_SLOTS[1]}, {"A": ("ya", "out", "vbnc"), "R": ("yr", "ref", "vbnc_r")}),
    (Y_MN, MN_L, {"ya": [N_SLOTS[0]], "yr": [N_SLOTS[1]], "vss": N_SLOTS[3:]},
     {"vbn": GATE_SLOTS[0], "vbn_r": GATE_SLOTS[1]}, {"A": ("vss", "ya", "vbn"), "R": ("vss", "yr", "vbn_r")}),
]
n_end = {}
for y, length, strip_slots, gates, roles in n_rows:
    x = X_A0
    width = mos("nmos", length, N_UNIT_FINGERS, N_FINGER_W)[4]
    for letter in N_ROW:
        unit("nmos", length, N_UNIT_FINGERS, N_FINGER_W, x, y, roles.get(letter, ("vss", "vss", None)), strip_slots, gates)
        x += width + N_GAP
    n_end[y] = x - N_GAP
    row_tracks(y, dict(strip_slots, **{n: [v] for n, v in gates.items()}), X_A0, n_end[y])

# substrate ties, drawn rather than placed so that their contacts share one grid where they cross
contacts = set()


def tie(x0, y0, x1, y1):
    rect("Activ", x0, y0, x1, y1)
    rect("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    rect("Metal1", x0, y0, x1, y1)
    inset = 0.15
    for i in range(math.ceil((x0 + inset) / CONT_PITCH), math.floor((x1 - inset) / CONT_PITCH) + 1):
        for j in range(math.ceil((y0 + inset) / CONT_PITCH), math.floor((y1 - inset) / CONT_PITCH) + 1):
            contacts.add((i, j))


# below, between and above the nMOS rows; the one above MC runs on under the pMOS rows
ties = [(Y_MN + GATE_PAD_BOTTOM - 1.6, n_end[Y_MN]), (Y_MN + N_FINGER_W + 0.6, n_end[Y_MN]),
        (Y_MC + N_FINGER_W + 0.6, X_A1)]
for y, x1 in ties:
    tie(left_x["vss"] - 0.6, y, x1 + 0.5, y + TIE_W)
    stack(left_x["vss"], y + 0.5, "Metal1", "Metal3")

# a ring around the pMOS rows, closed by the tie above MC, with a tie in every gap between wells; the
# top keeps 0.5 um from the nBuLay of MA's well taps
ring_bottom = ties[-1][0] + TIE_W
ring_top = Y_MA + P_FINGER_W + 0.24 + 0.5 + TIE_W
for column in range(len(P_ROW) + 1):
    xc = X_A0 + column * pitch
    tie(xc - TIE_W / 2, ring_bottom, xc + TIE_W / 2, ring_top)
tie(X_A0 - TIE_W / 2, ring_top - TIE_W, X_A1 + TIE_W / 2, ring_top)
for i, j in sorted(contacts):
    square("Cont", i * CONT_PITCH, j * CONT_PITCH, 0.16)

for net, y, x0, x1 in tracks:
    rect("Metal2", x0, y - TRACK_W / 2, x1, y + TRACK_W / 2)

# feedback resistors: Rf in the middle of Rf_r's segments, all of one unit
assert RFR_SEGMENTS % 2 == 0
rppd = pcell("rppd", w="%gu" % RF_W, l="%gu" % (RF_SQUARES * RF_W), b="0")
X_RES = X_A1 + 8.0
lines = ["seg%d" % i for i in range(RFR_SEGMENTS)]
lines.insert(RFR_SEGMENTS // 2, "rf")
body = boxes(rppd, "GatPoly")
heads = {}
for i, name in enumerate(lines):
    turn = pya.DCplxTrans(1, 90, False, snap(X_RES + max(b.top for b in body)), snap(Y_MC + N_FINGER_W + 0.5 - i * RES_PITCH))
    top.insert(pya.DCellInstArray(rppd.cell_index(), turn))
    tips = sorted((turn * b.center() for b in boxes(rppd, "Metal1")), key=lambda p: p.x)
    heads[name] = {"L": (tips[0].x, tips[0].y), "R": (tips[-1].x, tips[-1].y)}


def head_stub(end, x):
    xh, yh = end
    rect("Metal1", min(x, xh) - 0.4, yh - 0.3, max(x, xh) + 0.15, yh + 0.3)


for i in range(RFR_SEGMENTS - 1):
    side = "R" if i % 2 == 0 else "L"
    (x0, y0), (x1, y1) = heads["seg%d" % i][side], heads["seg%d" % (i + 1)][side]
    if lines.index("seg%d" % (i + 1)) - lines.index("seg%d" % i) == 1:
        rect("Metal1", x0 - 0.15, y1 - 0.48, x0 + 0.15, y0 + 0.48)
    else:
        vias("Via1", x0, y0, 1, 2)
        vias("Via1", x1, y1, 1, 2)
        rect("Metal2", x0 - 0.2, y1 - 0.4, x0 + 0.2, y0 + 0.4)

ends = {"fb_r": heads["seg0"]["L"], "in": heads["rf"]["L"], "in_r": heads["seg%d" % (RFR_SEGMENTS - 1)]["L"]}
for net, end in ends.items():
    head_stub(end, right_x[net])
    stack(right_x[net], end[1], "Metal1", "Metal3")
fb = heads["rf"]["R"]
head_stub(fb, fb[0] + 1.5)
stack(fb[0] + 1.5, fb[1], "Metal1", "Metal3", 1.2)

# MIM capacitors: Cf_r beside the risers, Cpr beyond it, Cf past fb
cap_ends = []


def mim(side, x0, y0, top_net, bottom_net):
    place(pcell("cmim", w="%gu" % side, l="%gu" % side), x0, y0)
    yb, yt = y0 + 1.0, y0 + side - 1.5
    rect("Metal5", x0 - 2.2, yb - 0.5, x0 - 0.6, yb + 0.5)
    vias("Via4", x0 - 1.4, yb)
    rect("Metal5", x0 - 3.4, yt - 0.75, x0 - 1.0, yt + 0.75)
    square("TopVia1", x0 - 1.6, yt, 0.42)
    rect("TopMetal1", x0 - 2.26, yt - 0.9, x0 + 1.0, yt + 0.9)
    vias("Via4", x0 - 2.8, yt)
    cap_ends.extend([(bottom_net, x0 - 1.0, yb), (top_net, x0 - 2.4, yt)])


cpr_y = Y_MB - 1.5
cfr_y = snap(cpr_y + (CPR_SIDE - CFR_SIDE) / 2)
mim(CFR_SIDE, X_A1 + 10.0, cfr_y, "fb_r", "in_r")
mim(CPR_SIDE, X_A1 + 10.0 + CFR_SIDE + 1.8, cpr_y, "in_r", "vdd")
# Cf sits past fb with its top plate level with it; Rf lies between fb and in, so the wire to in
# runs back under the resistors
mim(CF_SIDE, fb[0] + 6.0, fb[1] + 1.5 - CF_SIDE, "fb", "in")
landing = dict(right_x, fb=fb[0] + 1.5)
for net, x1, y in cap_ends:
    rect("Metal4", landing[net] - 0.4, y - 0.4, x1, y + 0.4)
    vias("Via3", landing[net], y)

# risers: vertical Metal3 through every track of their net
for side in (left_x, right_x):
    for net, x in side.items():
        ys = [y for n, y, x0, x1 in tracks if n == net and x0 <= x <= x1]
        ys += [y for n, _, y in cap_ends if n == net and side is right_x]
        ys += [end[1] for n, end in ends.items() if n == net and side is right_x]
        ys += [y + 0.5 for y, _ in ties] if net == "vss" else []
        rect("Metal3", x - 0.4, min(ys) - 0.4, x + 0.4, max(ys) + 0.4)
        for y in ys:
            if any(n == net and abs(ty - y) < 1e-6 for n, ty, _, _ in tracks):
                vias("Via2", x, y)
        if net not in ("ya", "yr", "fb_r") and (side is left_x or net != "vdd"):
            label("Metal3", net, x - 0.4, max(ys) - 0.4, x + 0.4, max(ys) + 0.4)


# feedback wires: fb over out's track in MC's row, fb_r over ref's track above MB, each ending
# CLOSING_GAP short of a landing on its riser. The level above closes the gap, so that fb and fb_r
# stay ports and the loop benches keep their break.
def wire(metal, points):
    half = WIRE_W / 2
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        rect(metal, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


def closing(metal, net, riser, y, points):
    stack(left_x[riser], y, "Metal3", metal)
    end = left_x[riser] + 0.4 + CLOSING_GAP + WIRE_W / 2
    wire(metal, points + [(end, y)])
    label(metal, net, end - WIRE_W / 2, y - WIRE_W / 2, end + 1.0, y + WIRE_W / 2)


# fb rises to Metal5 to pass over the Metal4 wire from Cf to in, and runs below the resistors
fb_x = fb[0] + 1.5
square("Metal5", fb_x, fb[1], 0.8)
vias("Via4", fb_x, fb[1])
out_y = Y_MC + N_SLOTS[0]
turn_x = n_end[Y_MC] + 1.0
closing("Metal5", "fb", "out", out_y, [(fb_x, fb[1]), (fb_x, Y_MC - 2.0), (turn_x, Y_MC - 2.0), (turn_x, out_y)])

ref_y = Y_MB + DRAIN_SLOTS[2]
closing("Metal4", "fb_r", "ref", ref_y, [(right_x["fb_r"], cfr_y + CFR_SIDE - 1.5), (right_x["fb_r"], ref_y)])

os.makedirs("build/layout", exist_ok=True)
layout.write("build/layout/core.gds")
print("core: %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))

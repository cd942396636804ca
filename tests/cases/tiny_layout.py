# the tiny test cell of layout/extracted.py; run under the PCell lock with
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -t -r tests/cases/tiny_layout.py -rd out=GDS
import klayout.db as db

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("tiny")

layers = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.text": (8, 25),
    "NWell": (31, 0), "Metal5.text": (67, 25), "TopMetal1.text": (126, 25),
}
index = {name: layout.layer(*pair) for name, pair in layers.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(index[layer]).insert(db.DText(text, x, y))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"tiny_layout: no PCell {name} in SG13_dev")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# pmos, four fingers of 1 um, in one well with its tap
place("pmos", {"w": "4u", "l": "0.3u", "ng": "4"}, 0, 0)
box("GatPoly", 0.34, 1.18, 3.60, 1.48)
box("Cont", 3.30, 1.25, 3.46, 1.41)
box("Metal1", 3.20, 1.18, 3.60, 1.48)
label("Metal1.text", "pgate", 3.40, 1.33)
for x in (0.07, 1.43, 2.79):
    box("Metal1", x, 1.0, x + 0.16, 1.85)
box("Metal1", 0.07, 1.65, 2.95, 1.85)
label("Metal1.text", "psource", 1.50, 1.75)
for x in (0.75, 2.11):
    box("Metal1", x, -0.80, x + 0.16, 0.0)
box("Metal1", 0.75, -0.80, 2.27, -0.60)
label("Metal1.text", "pdrain", 1.50, -0.70)
place("ntap1", {"w": "1u", "l": "3u"}, 4.2, -1.0)
label("Metal1.text", "w", 4.70, 0.50)
box("NWell", -0.60, -1.30, 5.50, 2.30)

# nmos, two fingers of 1 um, source on both outer columns
place("nmos", {"w": "2u", "l": "0.5u", "ng": "2"}, 0, -6.0)
box("GatPoly", 0.34, -4.82, 2.70, -4.52)
box("Cont", 2.40, -4.75, 2.56, -4.59)
box("Metal1", 2.30, -4.82, 2.70, -4.52)
label("Metal1.text", "ngate", 2.50, -4.67)
for x in (0.07, 1.83):
    box("Metal1", x, -6.80, x + 0.16, -6.0)
box("Metal1", 0.07, -6.80, 1.99, -6.60)
label("Metal1.text", "nsource", 1.00, -6.70)
box("Metal1", 0.95, -5.0, 1.11, -3.50)
box("Metal1", 0.75, -3.80, 1.31, -3.50)
label("Metal1.text", "ndrain", 1.03, -3.65)
place("ptap1", {"w": "1u", "l": "1u"}, 4.0, -6.5)
label("Metal1.text", "vss", 4.50, -6.0)

# rppd and cap_cmim
place("rppd", {"w": "1u", "l": "5u"}, 7.0, -6.0)
label("Metal1.text", "ra", 7.50, -6.28)
label("Metal1.text", "rb", 7.50, -0.72)
place("cmim", {"w": "5u", "l": "5u"}, 10.0, -6.0)
label("TopMetal1.text", "ctop", 12.50, -3.50)
label("Metal5.text", "cbot", 9.60, -6.40)

layout.write(out)

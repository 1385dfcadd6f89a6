# gc_array layout
import argparse
import os

import klayout.db as db

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
MET1_LABEL = (68, 5)
MET2_LABEL = (69, 5)

ROWS = 16
COLUMNS = 17
CELL_W = 3.2
CELL_H = 4.0
TIMING_W = 3.2
STRAP_W = 2.0
TAP_INSET = 0.135

# met1 track centres in a row
Y_VSS = 0.285
Y_RSEL = 1.625
Y_RWLB = 2.27
Y_VDD = 3.285
Y_WWLB = 3.815

# met2 track centres in a cell
X_WBL = 1.67
X_RBL = 2.45
X_TBL = 1.735
X_VDD_STRAP = 0.60
X_VSS_STRAP = 1.40

layout = db.Layout()
layout.dbu = 0.001


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(cell, x, y):
    square(cell, VIA, x, y, 0.15)


def bitline_tap(cell, x, y):
    """li to met2 at one point: mcon, met1 pad and via stacked."""
    square(cell, MCON, x, y, 0.17)
    box(cell, MET1, x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    via(cell, x, y)


def rails(cell, width):
    """p-tap under the vss rail, and the vdd rail.

    The tap stops TAP_INSET short of each side of the cell, so that psdm encloses it
    by 0.125 um at the ends of every row (psd.5a), and two abutted taps keep the
    0.27 um tap spacing (difftap.3); the li rail joins the pieces.
    """
    box(cell, TAP, TAP_INSET, 0.14, width - TAP_INSET, 0.43)
    box(cell, PSDM, 0, 0.015, width, 0.555)
    box(cell, LI, 0, 0.16, width, 0.41)
    box(cell, MET1, 0, 0.10, width, 0.46)
    box(cell, MET1, 0, 3.10, width, 3.47)
    x = 0.4
    while x < width - 0.2:
        square(cell, LICON, x, Y_VSS, 0.17)
        square(cell, MCON, x, Y_VSS, 0.17)
        x += 0.8


# bit cell: MC and MR share the storage gate, MW sits in the n-well band above
bit = layout.create_cell("gc_array_bit")
rails(bit, CELL_W)

# storage capacitor MC, both sides to the p-tap strip
box(bit, DIFF, 0.21, 0.70, 1.79, 1.70)
for x in (0.36, 1.64):
    for y in (0.935, 1.385):
        square(bit, LICON, x, y, 0.17)
    box(bit, LI, x - 0.085, 0.16, x + 0.085, 1.55)

# storage gate over MC and MR, contacted on a neck above MR
box(bit, POLY, 0.5, 0.57, 1.5, 2.61)
box(bit, POLY, 0.5, 2.61, 0.82, 2.92)
square(bit, LICON, 0.635, 2.755, 0.17)
box(bit, NPC, 0.45, 2.57, 0.82, 2.94)

# read device MR
box(bit, DIFF, 0.215, 2.06, 1.785, 2.48)
box(bit, NSDM, 0.085, 0.575, 1.915, 2.605)
square(bit, LICON, 0.36, Y_RWLB, 0.17)
square(bit, MCON, 0.36, Y_RWLB, 0.17)
box(bit, LI, 0.19, 2.185, 0.53, 2.355)
square(bit, LICON, 1.64, Y_RWLB, 0.17)

# MR drain to the read bitline
box(bit, LI, 1.475, 2.185, 2.535, 2.355)
box(bit, LI, 2.365, 1.715, 2.535, 2.355)
bitline_tap(bit, X_RBL, 1.80)

# write device MW in the n-well band
box(bit, NWELL, 0, 2.82, CELL_W, 3.80)
box(bit, DIFF, 0.745, 3.075, 1.815, 3.495)
box(bit, PSDM, 0.62, 2.95, 1.94, 3.62)
box(bit, POLY, 1.03, 2.945, 1.53, 3.98)
square(bit, LICON, 0.89, Y_VDD, 0.17)
square(bit, LICON, 1.67, Y_VDD, 0.17)

# storage node: MW drain down to the gate contact
box(bit, LI, 0.55, 2.59, 0.975, 3.505)

# MW source to the write bitline
box(bit, LI, 1.585, 2.625, 1.755, 3.45)
bitline_tap(bit, X_WBL, 2.71)

# MW gate contact under the write wordline
square(bit, LICON, 1.28, Y_WWLB, 0.17)
square(bit, MCON, 1.28, Y_WWLB, 0.17)
box(bit, LI, 1.195, 3.645, 1.365, 3.985)
box(bit, NPC, 1.095, 3.63, 1.465, 4.0)

# n-tap under the vdd rail
box(bit, TAP, 2.10, 3.115, 2.85, 3.455)
box(bit, NSDM, 1.975, 2.99, 2.975, 3.58)
square(bit, LICON, 2.475, Y_VDD, 0.17)
square(bit, MCON, 2.475, Y_VDD, 0.17)
box(bit, LI, 2.31, 3.115, 2.64, 3.455)

# bitlines
box(bit, MET2, X_WBL - 0.13, 0, X_WBL + 0.13, CELL_H)
box(bit, MET2, X_RBL - 0.13, 0, X_RBL + 0.13, CELL_H)

# timing cell: MR of a stored 1 in two fingers of 1.47 um, gate on the row select
timing = layout.create_cell("gc_array_timing")
rails(timing, TIMING_W)
box(timing, DIFF, 1.0, 0.70, 2.47, 2.55)
box(timing, NSDM, 0.875, 0.575, 2.595, 2.675)
box(timing, POLY, 0.49, 0.985, 2.60, 1.485)
box(timing, POLY, 0.49, 1.765, 2.60, 2.265)
box(timing, POLY, 0.49, 0.985, 0.925, 2.265)

# row select contact
square(timing, LICON, 0.655, Y_RSEL, 0.17)
square(timing, MCON, 0.655, Y_RSEL, 0.17)
box(timing, LI, 0.57, 1.455, 0.74, 1.795)
box(timing, NPC, 0.47, 1.44, 0.84, 1.81)
box(timing, MET1, 0, 1.49, 0.80, 1.76)

# sources to the read wordline, drain to the timing bitline
for x in (1.165, 1.505, 1.845, 2.185):
    for y in (0.845, Y_RSEL, 2.405):
        square(timing, LICON, x, y, 0.17)
for x in (1.165, 1.845):
    square(timing, MCON, x, Y_RWLB, 0.17)
box(timing, LI, 1.08, 0.68, 2.74, 1.01)
box(timing, LI, 2.57, 0.68, 2.74, 2.57)
box(timing, LI, 1.08, 2.185, 2.74, 2.57)
box(timing, LI, 1.08, 1.46, 2.40, 1.79)
bitline_tap(timing, X_TBL, Y_RSEL)
box(timing, MET2, X_TBL - 0.13, 0, X_TBL + 0.13, CELL_H)

# one row: straps, timing cell, 17 columns and the edge dummy
row = layout.create_cell("gc_array_row")
rails(row, STRAP_W)
row.insert(db.DCellInstArray(timing.cell_index(), db.DTrans(STRAP_W, 0)))
x0 = STRAP_W + TIMING_W
row.insert(db.DCellInstArray(bit.cell_index(), db.DTrans(x0, 0),
                             db.DVector(CELL_W, 0), db.DVector(0, 0), COLUMNS + 1, 1))
x_dummy = x0 + COLUMNS * CELL_W
width = x0 + (COLUMNS + 1) * CELL_W
height = (ROWS + 2) * CELL_H

# edge dummy: wordlines and RBL to vdd, WBL to vss
for y in (Y_RWLB, Y_WWLB):
    box(row, MET1, x_dummy + 0.07, y - 0.14, width, y + 0.14)
    via(row, x_dummy + X_RBL, y)
via(row, x_dummy + X_RBL, Y_VDD)
via(row, x_dummy + X_WBL, Y_VSS)

# rails to the straps
via(row, X_VDD_STRAP, Y_VDD)
via(row, X_VSS_STRAP, Y_VSS)

top = layout.create_cell("gc_array")
top.insert(db.DCellInstArray(row.cell_index(), db.DTrans(0, 0),
                             db.DVector(0, 0), db.DVector(0, CELL_H), 1, ROWS + 2))
box(top, MET2, X_VDD_STRAP - 0.2, 0, X_VDD_STRAP + 0.2, height)
box(top, MET2, X_VSS_STRAP - 0.2, 0, X_VSS_STRAP + 0.2, height)

# dummy rows: wordlines to vdd, row select to vss
for y0 in (0, height - CELL_H):
    for y in (Y_RWLB, Y_WWLB):
        box(top, MET1, X_VDD_STRAP - 0.2, y0 + y - 0.14, x_dummy - 0.07, y0 + y + 0.14)
        via(top, X_VDD_STRAP, y0 + y)
    box(top, MET1, X_VSS_STRAP - 0.2, y0 + 1.49, STRAP_W, y0 + 1.76)
    via(top, X_VSS_STRAP, y0 + Y_RSEL)


def label(layer, name, x, y):
    top.shapes(layout.layer(*layer)).insert(db.DText(name, db.DTrans(x, y)))


# active rows with their labels
for r in range(ROWS):
    y0 = (r + 1) * CELL_H
    for name, y in (("rwlb", Y_RWLB), ("wwlb", Y_WWLB)):
        box(top, MET1, 0, y0 + y - 0.14, x_dummy - 0.07, y0 + y + 0.14)
        label(MET1_LABEL, f"{name}{r}", 0.1, y0 + y)
    box(top, MET1, 0, y0 + 1.49, STRAP_W, y0 + 1.76)
    label(MET1_LABEL, f"rsel{r}", 0.1, y0 + Y_RSEL)

# bitline and supply labels at the bottom edge
for j in range(COLUMNS):
    label(MET2_LABEL, f"wbl{j}", x0 + j * CELL_W + X_WBL, 0.05)
    label(MET2_LABEL, f"rbl{j}", x0 + j * CELL_W + X_RBL, 0.05)
label(MET2_LABEL, "tbl", STRAP_W + X_TBL, 0.05)
label(MET2_LABEL, "vdd", X_VDD_STRAP, 0.05)
label(MET2_LABEL, "vss", X_VSS_STRAP, 0.05)

# write the GDS, and a picture if asked
parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/layout/gc_array.gds")
parser.add_argument("--png", help="also render the drawn array to this PNG")
args = parser.parse_args()
os.makedirs(os.path.dirname(args.gds) or ".", exist_ok=True)
layout.write(args.gds)
print(f"gc_array: {width:.2f} x {height:.2f} um, cell {CELL_W} x {CELL_H} um, written to {args.gds}")

if args.png:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # colour the drawing layers and hide implants and markers
    colours = {NWELL: 0xd8d8a0, DIFF: 0x30a030, TAP: 0x30a030, POLY: 0xd03030,
               LI: 0x9060d0, MET1: 0x3070e0, MET2: 0xe070c0}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        key = (properties.source_layer, properties.source_datatype)
        if key in colours:
            properties.fill_color = colours[key]
            properties.frame_color = colours[key]
            properties.dither_pattern = 1 if key == NWELL else 5
        else:
            properties.visible = key in (LICON, MCON, VIA)
            properties.fill_color = 0x202020
            properties.frame_color = 0x202020
        layer.next()

    view.zoom_fit()
    view.save_image(args.png, 700, 800)
    print(f"gc_array: picture written to {args.png}")

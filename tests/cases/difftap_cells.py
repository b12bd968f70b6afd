# ----------------------------------------------------------------------------
# difftap_cells.py    Tap and n-well test cells for check-difftap
# ----------------------------------------------------------------------------
#
# klayout -zz -r difftap_cells.py -rd out=FOLDER -rd cells=NAME:KIND:GAP,...

import os

import pya

TAP = (65, 44)
NWELL = (64, 20)
PSDM = (94, 20)
NSDM = (93, 44)
UHVI = (74, 22)

# tap 0.5 um square at the origin, implant 0.125 um over it
SIDE = 0.5
IMPLANT = 0.125
WELL = 1.0


def box(cell, layout, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(pya.DBox(left, bottom, right, top))


def write(folder, name, kind, gap):
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)

    box(cell, layout, TAP, 0, 0, SIDE, SIDE)
    implant = NSDM if kind == "ntap" else PSDM
    box(cell, layout, implant, -IMPLANT, -IMPLANT, SIDE + IMPLANT, SIDE + IMPLANT)
    if kind == "uhvi":
        box(cell, layout, UHVI, -1.0, -1.0, SIDE + 1.0, SIDE + 1.0)

    box(cell, layout, NWELL, SIDE + gap, -SIDE, SIDE + gap + WELL, 2 * SIDE)
    if kind == "pair":
        box(cell, layout, NWELL, -gap - WELL, -SIDE, -gap, 2 * SIDE)

    layout.write(os.path.join(folder, name + ".gds"))


for spec in cells.split(","):
    name, kind, gap = spec.split(":")
    if kind not in ("ptap", "ntap", "uhvi", "pair"):
        raise ValueError("unknown kind " + kind)
    write(out, name, kind, float(gap))

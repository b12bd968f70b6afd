# ----------------------------------------------------------------------------
# difftap_long_strip.py    N-well with its tap beside a long p-tap strip
# ----------------------------------------------------------------------------
#
# klayout -zz -r difftap_long_strip.py -rd cellname=NAME -rd gap=UM -rd out=PATH

import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(cellname)
space = float(gap)


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(round(x1 * 1000), round(y1 * 1000),
                                     round(x2 * 1000), round(y2 * 1000)))


nwell = layout.layer(64, 20)
tap = layout.layer(65, 44)
nsdm = layout.layer(93, 44)
psdm = layout.layer(94, 20)
licon = layout.layer(66, 44)
li = layout.layer(67, 20)
mcon = layout.layer(67, 44)
metal1 = layout.layer(68, 20)
rows = [1.2, 1.7, 2.2, 2.7, 3.2, 3.7, 4.2]


def strip(x1, implant):
    box(tap, x1, 1, x1 + 0.5, 5)
    box(implant, x1 - 0.125, 0.875, x1 + 0.625, 5.125)
    for y in rows:
        box(licon, x1 + 0.165, y, x1 + 0.335, y + 0.17)
        box(mcon, x1 + 0.165, y, x1 + 0.335, y + 0.17)
    box(li, x1 + 0.1, 1.1, x1 + 0.4, 4.9)
    box(metal1, x1 + 0.1, 1.1, x1 + 0.4, 4.9)


# n-well of 6 um with its own tap, and a p-tap strip 4 um long beside it
box(nwell, 0, 0, 6, 6)
strip(2.5, nsdm)
strip(-space - 0.5, psdm)
layout.write(out)

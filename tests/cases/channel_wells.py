# ----------------------------------------------------------------------------
# channel_wells.py    Small layout of known wells for the well measurement
# ----------------------------------------------------------------------------
#
# Run as: klayout -zz -r channel_wells.py -rd out=PATH [-rd swap=1]
#
# A 20 um deep n-well with an n-well ring 2 um wide inside its edge leaves a
# 16 um isolated p-well (256 um2, 64 um), and two n-wells lie clear of it.

import klayout.db as db

layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")


def box(pair, left, bottom, right, top):
    index = layout.layer(*pair)
    cell.shapes(index).insert(db.DBox(left, bottom, right, top))


swapped = globals().get("swap", "0") == "1"

box((64, 18), 0, 0, 20, 20)
ring = db.Region(db.Box(-500, -500, 20500, 20500)) - db.Region(db.Box(2000, 2000, 18000, 18000))
cell.shapes(layout.layer(64, 20)).insert(ring)

# n-well of 80 um2 and 36 um, and one of 36 um2 and 24 um; the p+ diffusion
# is 24 um2 in the first and 8 um2 in the second, or 8 um2 and 25 um2
box((64, 20), 30, 0, 40, 8)
box((64, 20), 50, 0, 56, 6)
if swapped:
    diffusions = [(32, 2, 36, 4), (50.5, 0.5, 55.5, 5.5)]
else:
    diffusions = [(32, 2, 38, 6), (51, 1, 55, 3)]
for area in diffusions:
    box((65, 20), *area)
    box((94, 20), *area)

layout.write(globals()["out"])

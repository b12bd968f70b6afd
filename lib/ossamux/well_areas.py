# ----------------------------------------------------------------------------
# well_areas.py    Well areas and perimeters of a channel layout
# ----------------------------------------------------------------------------
#
# Run as: klayout -zz -r well_areas.py -rd gds=PATH -rd cell=NAME -rd out=PATH

import sys

import klayout.db as db

DNWELL = (64, 18)
NWELL = (64, 20)
DIFF = (65, 20)
PSDM = (94, 20)


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def lines(layout, cell):
    unit = layout.dbu
    dnwell = region(layout, cell, DNWELL)
    nwell = region(layout, cell, NWELL)
    pdiff = region(layout, cell, DIFF) & region(layout, cell, PSDM)

    rows = []

    # deep n-well and the isolated p-well that it holds
    isolated = dnwell - nwell
    rows.append(("dnwell", dnwell.area() * unit * unit, dnwell.perimeter() * unit, 0.0))
    rows.append(("pwell", isolated.area() * unit * unit, isolated.perimeter() * unit, 0.0))

    # n-wells clear of deep n-well, each with the p+ diffusion inside it
    for polygon in nwell.each():
        well = db.Region(polygon)
        if not (well & dnwell).is_empty():
            continue
        inside = (pdiff & well).area() * unit * unit
        rows.append(("nwell", well.area() * unit * unit, well.perimeter() * unit, inside))
    return rows


def main():
    path = globals().get("gds")
    name = globals().get("cell")
    out = globals().get("out")
    if not path or not name or not out:
        sys.stderr.write("well_areas: gds, cell and out must be given\n")
        sys.exit(2)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        sys.stderr.write("well_areas: %s cannot be read: %s\n" % (path, error))
        sys.exit(1)
    if not layout.has_cell(name):
        sys.stderr.write("well_areas: %s holds no cell %s\n" % (path, name))
        sys.exit(1)
    cell = layout.cell(name)
    with open(out, "w") as handle:
        handle.write("# kind area_um2 perimeter_um pdiff_um2\n")
        for kind, area, perimeter, pdiff in lines(layout, cell):
            handle.write("%s %.6f %.6f %.6f\n" % (kind, area, perimeter, pdiff))
    print("well_areas: wrote %s" % out)


main()

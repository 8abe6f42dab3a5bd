# Each apsis cell between two cells of the same filler, one row per pair, and
# the M1.b markers of the kit's DRC deck per row.
#   abutment.py build KIT_GDS APSIS_GDS_FOLDER OUT_GDS
#   abutment.py count REPORT_LYRDB
import sys

import klayout.db as db
import klayout.rdb as rdb

CELLS = ["apsis_fa28_1", "apsis_famir_1", "apsis_fatg_1", "apsis_faeven_1", "apsis_faodd_1"]
FILLERS = ["sg13g2_fill_1", "sg13g2_fill_2", "sg13g2_decap_4", "sg13g2_decap_8"]
PITCH = 10.0
BOUNDARY = (189, 4)

# rows in order, the last ones a filler beside itself
ROWS = [(cell, filler) for filler in FILLERS for cell in CELLS] + [(filler, filler) for filler in FILLERS]


def width(layout, cell):
    return cell.dbbox_per_layer(layout.layer(*BOUNDARY)).width()


def build(kit_gds, apsis_folder, out_gds):
    layout = db.Layout()
    layout.read(kit_gds)
    for name in CELLS:
        layout.read(f"{apsis_folder}/{name}.gds")
    top = layout.create_cell("abutment")
    for row, (middle, filler) in enumerate(ROWS):
        outer = layout.cell(filler)
        inner = layout.cell(middle)
        x = 0.0
        for cell in (outer, inner, outer):
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, row * PITCH)))
            x += width(layout, cell)
    layout.write(out_gds)


def count(report):
    database = rdb.ReportDatabase("")
    database.load(report)
    if "M1.b" not in [category.name() for category in database.each_category()]:
        sys.exit(f"abutment: {report} holds no rule M1.b")
    markers = [0] * len(ROWS)
    for item in database.each_item():
        if database.category_by_id(item.category_id()).name() != "M1.b":
            continue
        for value in item.each_value():
            if value.is_edge_pair():
                box = value.edge_pair().bbox()
            elif value.is_polygon():
                box = value.polygon().bbox()
            else:
                continue
            row = int(box.center().y // PITCH)
            if not 0 <= row < len(ROWS):
                sys.exit(f"abutment: an M1.b marker at y = {box.center().y} lies outside the rows")
            markers[row] += 1
            break
        else:
            sys.exit("abutment: an M1.b marker holds no shape")
    for (middle, filler), found in zip(ROWS, markers):
        print(f"{filler} | {middle} | {filler}: M1.b {found}")


if len(sys.argv) == 5 and sys.argv[1] == "build":
    build(*sys.argv[2:5])
elif len(sys.argv) == 3 and sys.argv[1] == "count":
    count(sys.argv[2])
else:
    sys.exit("usage: abutment.py build KIT_GDS APSIS_GDS_FOLDER OUT_GDS | count REPORT_LYRDB")

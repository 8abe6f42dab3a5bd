# writes a small DRC report database for tests/usage.test
#   report.py OUT_LYRDB KIND
# KIND: markers (M1.b in row 1 and row 4, M1.a in row 0), no_markers (M1.a
# in row 0, rule M1.b without a marker), outside (M1.b above the last row)
# or no_m1b (rule M1.a only)
import sys

import klayout.db as db
import klayout.rdb as rdb

path, kind = sys.argv[1:3]
database = rdb.ReportDatabase("case")
top = database.create_cell("abutment")
metal1_a = database.create_category("M1.a")
rules = {"M1.a": metal1_a}
if kind != "no_m1b":
    rules["M1.b"] = database.create_category("M1.b")


def marker(rule, y):
    item = database.create_item(top.rdb_id(), rules[rule].rdb_id())
    item.add_value(db.DEdgePair(db.DEdge(0.0, y, 1.0, y), db.DEdge(1.0, y + 0.1, 0.0, y + 0.1)))


marker("M1.a", 5.0)
if kind == "markers":
    marker("M1.b", 15.0)
    marker("M1.b", 45.0)
elif kind == "outside":
    marker("M1.b", 1005.0)
database.save(path)

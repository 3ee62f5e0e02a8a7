# Usage: $PYTHON_EXE tests/cases/relaxed_ct4_at.py OUT.gds
# One mcon under met1, its li1 0.020 um past the cut's left edge and
# 0.10 um past the other three: ct.4 exactly at its relaxed value
# (kit 0 + 0.02). Top cell relaxed_ct4.

import sys

import klayout.db as db

ENCLOSURE = 0.020


def write(path, enclosure):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("relaxed_ct4")
    li = layout.layer(67, 20)
    mcon = layout.layer(67, 44)
    met1 = layout.layer(68, 20)
    top.shapes(mcon).insert(db.DBox(0.50, 0.50, 0.67, 0.67))
    top.shapes(li).insert(db.DBox(0.50 - enclosure, 0.40, 0.77, 0.77))

    # met1 past the cut by the relaxed m1.5 in x and m1.4 in y
    top.shapes(met1).insert(db.DBox(0.41, 0.44, 0.76, 0.73))
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1], ENCLOSURE)

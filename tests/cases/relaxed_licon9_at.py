# Usage: $PYTHON_EXE tests/cases/relaxed_licon9_at.py OUT.gds
# A poly contact beside a p+ diffusion in an nwell, the licon 0.255 um from
# the diffusion: licon.9 exactly at its relaxed value (kit 0.235 + 0.02).
# Top cell relaxed_licon9.

import sys

import klayout.db as db

SPACING = 0.255


def write(path, spacing):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("relaxed_licon9")
    diff = layout.layer(65, 20)
    tap = layout.layer(65, 44)
    poly = layout.layer(66, 20)
    licon = layout.layer(66, 44)
    li = layout.layer(67, 20)
    nwell = layout.layer(64, 20)
    nsdm = layout.layer(93, 44)
    psdm = layout.layer(94, 20)
    npc = layout.layer(95, 20)

    # Poly contact, with npc 0.10 um around the cut as Magic writes it
    top.shapes(licon).insert(db.DBox(1.00, 1.00, 1.17, 1.17))
    top.shapes(poly).insert(db.DBox(0.90, 0.93, 1.27, 1.24))
    top.shapes(npc).insert(db.DBox(0.90, 0.90, 1.27, 1.27))
    top.shapes(li).insert(db.DBox(0.90, 0.90, 1.27, 1.27))

    # p+ diffusion level with the cut, to its right
    left = 1.17 + spacing
    top.shapes(diff).insert(db.DBox(left, 0.875, left + 0.42, 1.295))
    top.shapes(psdm).insert(db.DBox(left - 0.15, 0.725, left + 0.57, 1.445))

    # An n+ tap in the same nwell, so that Magic's latch-up rules see the well tied
    tap_left = left + 1.12
    top.shapes(tap).insert(db.DBox(tap_left, 0.92, tap_left + 0.45, 1.25))
    top.shapes(licon).insert(db.DBox(tap_left + 0.14, 1.00, tap_left + 0.31, 1.17))
    top.shapes(li).insert(db.DBox(tap_left + 0.04, 0.98, tap_left + 0.41, 1.19))
    top.shapes(nsdm).insert(db.DBox(tap_left - 0.15, 0.77, tap_left + 0.60, 1.40))
    top.shapes(nwell).insert(db.DBox(0.60, 0.40, tap_left + 0.96, 1.80))
    layout.write(path)


if __name__ == "__main__":
    write(sys.argv[1], SPACING)

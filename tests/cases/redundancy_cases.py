# Usage: $PYTHON_EXE tests/cases/redundancy_cases.py CASE OUT.gds
# Small cells for checks/redundancy.py, top cell redundancy_CASE:
#   wide_single     an nFET source 0.80 um long with one cut under wide li1
#   nand2_pfet      the pFET row of rr12t nand2_1: both outer VPWR sources on
#                   one pdiff polygon and one li1 polygon, one cut each
#   doubled_left    an nFET whose left terminal has two cuts, its right one
#                   on a narrow strip
#   doubled_right   the same, mirrored
#   square_licon    a licon shape of 0.17 x 0.34 um, not one cut
#   no_mcon         nothing on mcon
#   filler          a one-site rail with one mcon cut, no device layer
#   poly_no_licon   the rail and a poly strip, nothing on licon or diffusion

import sys

import klayout.db as db

case, out = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("redundancy_" + case)
layers = {
    "diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li1": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20),
}


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layers[layer])).insert(db.DBox(x1, y1, x2, y2))


def cut(layer, x, y):
    rect(layer, x, y, x + 0.17, y + 0.17)


# A ground rail with three mcon cuts, so that every case has mcon and met1
def rail(width):
    rect("li1", 0, -0.085, width, 0.085)
    rect("met1", 0, -0.24, width, 0.24)
    for x in (0.145, 0.605, 1.065):
        cut("mcon", x, -0.085)


def nfet_row(left_length, right_length, left_cuts, right_cuts):
    gate = left_length
    end = gate + 0.5 + right_length
    rect("diff", 0, 0.71, end, 1.23)
    rect("nsdm", -0.13, 0.58, end + 0.13, 1.36)
    rect("poly", gate, 0.425, gate + 0.5, 1.51)
    for x in left_cuts:
        cut("licon", x, 0.885)
    rect("li1", 0, 0.785, gate - 0.075, 1.155)
    for x in right_cuts:
        cut("licon", gate + 0.5 + x, 0.885)
    rect("li1", gate + 0.5 + 0.035, 0.785, end, 1.155)


if case == "wide_single":
    rail(1.6)
    nfet_row(0.80, 0.305, [0.06], [0.075])
elif case == "doubled_left":
    rail(1.6)
    nfet_row(0.80, 0.305, [0.06, 0.42], [0.075])
elif case == "doubled_right":
    rail(1.6)
    nfet_row(0.305, 0.80, [0.06], [0.095, 0.455])
elif case == "nand2_pfet":
    # rr12t nand2_1 from cells/rr12t/nand2_1.tcl, pFET row and VPWR only
    rect("diff", 0.145, 2.58, 3.075, 3.0)
    rect("psdm", 0, 2.035, 3.22, 4.27)
    rect("poly", 0.45, 1.51, 1.45, 3.22)
    rect("poly", 1.77, 1.51, 2.77, 3.22)
    for x in (0.205, 1.525, 2.845):
        cut("licon", x, 2.705)
    rect("li1", 0.185, 2.575, 0.375, 3.995)
    rect("li1", 2.825, 2.575, 3.015, 3.995)
    rect("li1", 1.505, 2.455, 1.695, 3.055)
    rect("li1", 0, 3.995, 3.22, 4.165)
    rect("met1", 0, 3.84, 3.22, 4.32)
    for x in (0.145, 0.605, 1.065, 1.525, 1.985, 2.445, 2.905):
        cut("mcon", x, 3.995)
elif case == "square_licon":
    rail(1.6)
    nfet_row(0.80, 0.305, [0.06], [0.075])
    rect("licon", 0.42, 0.80, 0.59, 1.14)
elif case == "no_mcon":
    nfet_row(0.80, 0.305, [0.06], [0.075])
elif case == "filler":
    rect("li1", 0, -0.095, 0.46, 0.095)
    rect("met1", 0, -0.24, 0.46, 0.24)
    cut("mcon", 0.145, -0.085)
elif case == "poly_no_licon":
    rail(1.6)
    rect("poly", 0.5, 0.425, 1.0, 1.51)
else:
    print("redundancy_cases: unknown case %s" % case)
    sys.exit(2)
layout.write(out)

# Contact redundancy of one cell as Magic writes its GDS (design review R18).
#
# Usage: $PYTHON_EXE checks/redundancy.py GDS TOPCELL
#        $PYTHON_EXE checks/redundancy.py --report OUT.md GDS...
#   The second form runs the check on each GDS, its top cell named after the
#   file, and writes the report of every single cut by cell and reason.
# Diffusion is split at the gates into its terminals; licon cuts are counted
# per terminal, tap piece and poly piece, mcon cuts per li1 piece that reaches
# met1. A single cut is confirmed when the strips of both layers it joins,
# with the relaxed enclosures and spacings of tech/rules.tcl, leave no room
# for two cuts; one line per single, then the counts. Exit 0 when every
# single is confirmed, 1 on an unconfirmed single, 2 when the check cannot run.

import os
import subprocess
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CUT = 0.17

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "li1pin": (67, 16),
}
# Every cell with devices draws these, and diff or tap as well
NEEDED = ("licon", "li1", "mcon", "met1")

RULES = ("licon.2", "licon.4", "licon.5a", "licon.5c", "licon.7", "licon.8",
         "licon.8a", "licon.11", "licon.14", "li.5", "ct.2", "m1.4", "m1.5")


class CannotRun(Exception):
    pass


# RULE TABLE
def relaxed_values():
    script = ("source [file join {%s} tech rules.tcl]\n"
              "foreach id {%s} { puts \"$id [dict get [rules::row $id] relaxed]\" }\n"
              % (ROOT, " ".join(RULES)))
    try:
        result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=False)
    except OSError as error:
        raise CannotRun("tclsh cannot run: %s" % error)
    if result.returncode != 0:
        raise CannotRun("tech/rules.tcl cannot be read: %s" % result.stderr.strip())
    values = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) != 2:
            raise CannotRun("unparsed rule line from tech/rules.tcl: %r" % line)
        values[words[0]] = float(words[1])
    missing = [rule for rule in RULES if rule not in values]
    if missing:
        raise CannotRun("tech/rules.tcl gives no relaxed value for %s" % " ".join(missing))
    return values


# GEOMETRY
class Cell:
    def __init__(self, path, top_name):
        if not os.path.isfile(path):
            raise CannotRun("no GDS %s" % path)
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except Exception as error:
            raise CannotRun("cannot read %s: %s" % (path, str(error).splitlines()[0]))
        top = self.layout.cell(top_name)
        if top is None:
            raise CannotRun("%s has no cell %s" % (path, top_name))
        self.name = top_name
        self.dbu = self.layout.dbu
        self.region = {}
        present = set()
        for name, (layer, datatype) in LAYERS.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                self.region[name] = db.Region()
                continue
            self.region[name] = db.Region(top.begin_shapes_rec(index))
            if not self.region[name].is_empty():
                present.add(name)
        # A filler has no device layer at all, and only its rail contacts count
        if not present & {"licon", "diff", "tap", "poly"}:
            missing = [name for name in NEEDED if name not in present and name != "licon"]
        else:
            missing = [name for name in NEEDED if name not in present]
            if "diff" not in present and "tap" not in present:
                missing.append("diff or tap")
        if missing:
            raise CannotRun("%s: no shapes on %s" % (self.name, ", ".join(missing)))
        self.cuts = {"licon": self.read_cuts("licon"), "mcon": self.read_cuts("mcon")}

    def steps(self, value):
        return int(round(value / self.dbu))

    def um(self, steps):
        return steps * self.dbu

    # A cut that is not one 0.17 um square is a layer this check cannot read
    def read_cuts(self, layer):
        size = self.steps(CUT)
        cuts = []
        for polygon in self.region[layer].merged().each():
            box = polygon.bbox()
            if not polygon.is_box() or box.width() != size or box.height() != size:
                raise CannotRun("%s: the %s shape at %s is not one %.2f um cut"
                                % (self.name, layer, self.box_text(box), CUT))
            cuts.append(box)
        return cuts

    def box_text(self, box):
        return "%.3f %.3f %.3f %.3f" % (self.um(box.left), self.um(box.bottom),
                                         self.um(box.right), self.um(box.top))


# Regions of room are closed: eroded one step less and grown one step less,
# so a cut exactly at a rule value keeps a room two steps wide
def erode(region, all_sides, direction, cell):
    # Room for cut centres: every side all_sides in, one axis direction in
    half = CUT / 2
    across = cell.steps(all_sides + half) - 1
    along = cell.steps(max(direction, all_sides) + half) - 1
    merged = region.merged()
    return (merged.sized(-along, -across, 2) + merged.sized(-across, -along, 2)).merged()


def grow(region, spacing, cell):
    if region.is_empty():
        return db.Region()
    distance = cell.steps(spacing + CUT / 2) - 1
    return region.merged().sized(distance, distance, 2)


def span(region):
    if region.is_empty():
        return (-1, -1)
    box = region.bbox()
    return (box.width() - 2, box.height() - 2)


def holds_two(region, pitch):
    width, height = span(region)
    return width >= pitch or height >= pitch


def piece_of(pieces, box):
    probe = db.Region(box)
    for piece in pieces:
        if not (db.Region(piece) & probe).is_empty():
            return piece
    return None


# TERMINALS AND PIECES
def lower_pieces(cell):
    gates = cell.region["poly"] & cell.region["diff"]
    terminals = (cell.region["diff"] - cell.region["poly"]).merged()
    pieces = []
    for polygon in terminals.each():
        pieces.append(("diff", polygon))
    for polygon in cell.region["tap"].merged().each():
        pieces.append(("tap", polygon))
    for polygon in cell.region["poly"].merged().each():
        pieces.append(("poly", polygon))
    return gates, pieces


def implant_name(cell, kind, polygon):
    probe = db.Region(polygon)
    if kind == "poly":
        return "poly"
    if not (probe & cell.region["psdm"]).is_empty():
        return "p" + kind
    if not (probe & cell.region["nsdm"]).is_empty():
        return "n" + kind
    return kind


# ROOM FOR A SECOND CUT
# The steps narrow the room for cut centres one constraint at a time; the
# first step that leaves room for one centre only is the reason.
def licon_steps(cell, rule, kind, polygon, gates, cut):
    piece = db.Region(polygon)
    li1_pieces = list(cell.region["li1"].merged().each())
    li1 = piece_of(li1_pieces, cut)
    others = db.Region()
    for other in cell.cuts["licon"]:
        if other != cut:
            others.insert(other)
    steps = []
    if kind == "diff":
        diffusion = piece_of(list(cell.region["diff"].merged().each()), cut)
        room = erode(db.Region(diffusion), rule["licon.5a"], rule["licon.5c"], cell) & piece.sized(1, 1, 2)
        steps.append(("strip", room, "diff strip with licon.5a %.3f and licon.5c %.3f"
                      % (rule["licon.5a"], rule["licon.5c"])))
        steps.append(("gate", room - grow(gates, rule["licon.11"], cell),
                      "space to the gate at licon.11 %.3f" % rule["licon.11"]))
        steps.append(("npc", steps[-1][1] - grow(cell.region["npc"], rule["licon.4"], cell),
                      "space to npc at licon.4 %.3f" % rule["licon.4"]))
    elif kind == "tap":
        room = erode(piece, 0.0, rule["licon.7"], cell)
        steps.append(("strip", room, "tap strip with licon.7 %.3f" % rule["licon.7"]))
    else:
        room = erode(piece, rule["licon.8"], rule["licon.8a"], cell)
        steps.append(("strip", room, "poly strip with licon.8 %.3f and licon.8a %.3f"
                      % (rule["licon.8"], rule["licon.8a"])))
        steps.append(("diffusion", room - grow(cell.region["diff"], rule["licon.14"], cell),
                      "space to diffusion at licon.14 %.3f" % rule["licon.14"]))
    last = steps[-1][1]
    upper = erode(db.Region(li1), 0.0, rule["li.5"], cell) if li1 is not None else db.Region()
    steps.append(("li1", last & upper, "li1 strip with li.5 %.3f" % rule["li.5"]))
    steps.append(("cut", steps[-1][1] - grow(others, rule["licon.2"], cell),
                  "space to the next licon at licon.2 %.3f" % rule["licon.2"]))
    return steps, cell.steps(CUT + rule["licon.2"]), li1


def mcon_steps(cell, rule, li1, cut):
    met1 = piece_of(list(cell.region["met1"].merged().each()), cut)
    others = db.Region()
    for other in cell.cuts["mcon"]:
        if other != cut:
            others.insert(other)
    room = erode(db.Region(li1), 0.0, 0.0, cell)
    steps = [("strip", room, "li1 strip")]
    steps.append(("met1", room & erode(db.Region(met1), rule["m1.4"], rule["m1.5"], cell),
                  "met1 strip with m1.4 %.3f and m1.5 %.3f" % (rule["m1.4"], rule["m1.5"])))
    steps.append(("cut", steps[-1][1] - grow(others, rule["ct.2"], cell),
                  "space to the next mcon at ct.2 %.3f" % rule["ct.2"]))
    return steps, cell.steps(CUT + rule["ct.2"]), li1


def reason_of(cell, steps, pitch, li1):
    for key, room, text in steps:
        if holds_two(room, pitch):
            continue
        width, height = span(room)
        if key == "li1" and li1 is not None and not (db.Region(li1) & cell.region["li1pin"]).is_empty():
            key = "pin"
            text = "a pin landing: " + text
        room_text = "no room" if width < 0 else "room for centres %.3f x %.3f um" % (cell.um(width), cell.um(height))
        return key, "%s: %s, two cuts need %.3f um" % (text, room_text, cell.um(pitch))
    width, height = span(steps[-1][1])
    return None, "the strips hold two: room for centres %.3f x %.3f um, two cuts need %.3f um" % (
        cell.um(width), cell.um(height), cell.um(pitch))


REASONS = {
    "strip": "strip too narrow",
    "gate": "no room beside a gate",
    "npc": "no room beside npc",
    "diffusion": "no room beside diffusion",
    "li1": "li1 strip too narrow",
    "pin": "pin landing",
    "met1": "met1 strip too narrow",
    "cut": "no room beside another cut",
}


# CHECK
def check(path, top_name, rule):
    cell = Cell(path, top_name)
    gates, pieces = lower_pieces(cell)
    singles = []
    counted = set()
    for kind, polygon in pieces:
        region = db.Region(polygon)
        cuts = [cut for cut in cell.cuts["licon"] if db.Region(cut).inside(region).count() == 1]
        if kind == "poly":
            cuts = [cut for cut in cuts if (db.Region(cut) & cell.region["diff"]).is_empty()]
        counted.update((cut.left, cut.bottom) for cut in cuts)
        if len(cuts) != 1:
            continue
        steps, pitch, li1 = licon_steps(cell, rule, kind, polygon, gates, cuts[0])
        key, text = reason_of(cell, steps, pitch, li1)
        singles.append((implant_name(cell, kind, polygon), polygon.bbox(), cuts[0], key, text))
    loose = [cut for cut in cell.cuts["licon"] if (cut.left, cut.bottom) not in counted]
    if loose:
        raise CannotRun("%s: the licon cut at %s sits on no single diffusion terminal, tap or poly piece"
                        % (cell.name, cell.box_text(loose[0])))
    met1 = cell.region["met1"]
    for polygon in cell.region["li1"].merged().each():
        region = db.Region(polygon)
        cuts = [cut for cut in cell.cuts["mcon"]
                if db.Region(cut).inside(region).count() == 1 and db.Region(cut).inside(met1).count() == 1]
        if len(cuts) != 1:
            continue
        steps, pitch, li1 = mcon_steps(cell, rule, polygon, cuts[0])
        key, text = reason_of(cell, steps, pitch, li1)
        singles.append(("li1", polygon.bbox(), cuts[0], key, text))
    return cell, singles


def lines_of(cell, singles):
    lines = []
    for layer, box, cut, key, text in singles:
        verdict = "unconfirmed" if key is None else "single"
        lines.append("%s %s %s (%s) cut at %.3f %.3f: %s" % (
            verdict, cell.name, layer, cell.box_text(box), cell.um(cut.left), cell.um(cut.bottom), text))
    return lines


def report(out, paths, rule):
    text = ["<!-- Generated by checks/redundancy.py --report; do not edit. -->",
            "# Contact redundancy of the rr12t cells", "",
            "checks/redundancy.py reads each target GDS as Magic writes it, splits diffusion at the gates "
            "into its terminals and counts the licon cuts of each terminal, tap piece and poly piece and "
            "the mcon cuts of each li1 piece that reaches met1. Each cut left single is listed below with "
            "the reason the geometry gives, at the relaxed values of tech/rules.tcl (kit value plus margin). "
            "A single whose strips hold two is unconfirmed and fails the check.", ""]
    total = 0
    unconfirmed = 0
    for path in paths:
        top = os.path.splitext(os.path.basename(path))[0]
        cell, singles = check(path, top, rule)
        total += len(singles)
        unconfirmed += sum(1 for single in singles if single[3] is None)
        text.append("## %s" % top)
        text.append("")
        text.append("%s: %d singles, %d unconfirmed." % (path, len(singles),
                                                          sum(1 for single in singles if single[3] is None)))
        text.append("")
        if singles:
            text.append("| reason | layer | piece (um) | cut (um) | geometry |")
            text.append("|---|---|---|---|---|")
            order = list(REASONS) + [None]
            for layer, box, cut, key, detail in sorted(singles, key=lambda s: (order.index(s[3]), s[2].left, s[2].bottom)):
                text.append("| %s | %s | %s | %.3f %.3f | %s |" % (
                    REASONS.get(key, "unconfirmed: holds two"), layer, cell.box_text(box),
                    cell.um(cut.left), cell.um(cut.bottom), detail))
            text.append("")
    text.append("Total: %d singles, %d unconfirmed." % (total, unconfirmed))
    with open(out, "w") as channel:
        channel.write("\n".join(text) + "\n")
    return total, unconfirmed


def main(arguments):
    try:
        rule = relaxed_values()
        if len(arguments) >= 3 and arguments[0] == "--report":
            total, unconfirmed = report(arguments[1], arguments[2:], rule)
        elif len(arguments) == 2:
            cell, singles = check(arguments[0], arguments[1], rule)
            for line in lines_of(cell, singles):
                print(line)
            total = len(singles)
            unconfirmed = sum(1 for single in singles if single[3] is None)
        else:
            raise CannotRun("usage: checks/redundancy.py GDS TOPCELL, or --report OUT.md GDS...")
    except CannotRun as error:
        print("redundancy: %s" % error)
        print("redundancy: not run")
        return 2
    except Exception as error:
        print("redundancy: crashed: %s: %s" % (type(error).__name__, error))
        print("redundancy: not run")
        return 2
    print("redundancy: %d singles, %d unconfirmed" % (total, unconfirmed))
    return 1 if unconfirmed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

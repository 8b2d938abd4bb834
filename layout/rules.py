#!/usr/bin/env python3
# ------------------------------------------------------------------
# rules.py   latch-up and wide-metal spacing on a GDS
# ------------------------------------------------------------------

import math
import os
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

# ------------------------------------------------------------------
# Kit layer names and rule values (um)
# ------------------------------------------------------------------

FEOL = {
    "Activ":       "Activ.drawing",
    "Cont":        "Cont.drawing",
    "nSD.block":   "nSD.block",
    "pSD":         "pSD.drawing",
    "NWell":       "NWell.drawing",
    "PWell.block": "PWell.block",
    "IND":         "IND.drawing",
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# M1.e M1.f Mn.e Mn.f TM2.bR: rule, layer, wider than, run above, space
SPACING = [
    ("M1.e",   "Metal1",     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2",  5.00, 50.0, 5.00),
]

LU_B_REACH    = 20.0
CIRCLE_POINTS = 180

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    pass


# ------------------------------------------------------------------
# Layer map and GDS
# ------------------------------------------------------------------

def kit_layers():
    """GDS numbers by layer name, read from the kit's own layer properties."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuleError("PDK_ROOT is not set, so the kit's layer map cannot be read")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise RuleError(f"cannot read the kit's layer map {path}: {error}")
    numbers = {}
    for entry in tree.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if name and source and "/" in source:
            layer, datatype = source.split("@")[0].split("/")
            numbers[name] = (int(layer), int(datatype))
    wanted = list(FEOL.values()) + [f"{metal}.drawing" for metal in METALS]
    missing = [name for name in wanted if name not in numbers]
    if missing:
        raise RuleError(f"the kit's layer map names no {', '.join(missing)}")
    return numbers


def read_gds(path, top_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise RuleError(f"cannot open {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS stream (no HEADER record)")

    # stream
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read GDS {path}: {error}")

    # top cell
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise RuleError(f"{path} holds no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        names = " ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one")
    return layout, tops[0]


def holds_shapes(layout, index):
    """True where any cell of the file, under the top or not, draws on the layer."""
    kinds = db.Shapes.SBoxes | db.Shapes.SPolygons | db.Shapes.SPaths
    for cell in layout.each_cell():
        for _ in cell.shapes(index).each(kinds):
            return True
    return False


# ------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------

def um(value):
    return f"{value:.3f}"


def place(box, dbu):
    return (f"({um(box.left * dbu)}, {um(box.bottom * dbu)}) to "
            f"({um(box.right * dbu)}, {um(box.top * dbu)}) um")


def circle(radius):
    # Vertices lie on the circle, so the reach falls short of it by at most
    # radius x (1 - cos 1 deg), 3 nm at 20 um, and never passes a far N+ part.
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)),
                                round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def run_length(pair):
    """Length of the second edge's projection that falls on the first."""
    first, second = pair.first, pair.second
    length = first.length()
    if length == 0:
        return 0.0
    along = [((point.x - first.p1.x) * first.dx() + (point.y - first.p1.y) * first.dy()) / length
             for point in (second.p1, second.p2)]
    return max(0.0, min(max(along), length) - max(min(along), 0.0))


def latch_up(layers, dbu):
    """LU.b: every part of N+ Activ in the p-substrate within 20 um of a p+ tie."""
    substrate_masks = layers["NWell"] + layers["PWell.block"]

    # N+ Activ and contacted ptap, from the kit's nactiv and ptap
    nplus = (layers["Activ"] - layers["pSD"] - layers["nSD.block"]) - substrate_masks
    ties = ((layers["Activ"] & layers["pSD"]) - substrate_masks).interacting(layers["Cont"])

    # parts beyond the reach
    reach = ties.minkowski_sum(circle(round(LU_B_REACH / dbu))) + ties
    far = nplus - reach
    return nplus.count(), ties.count(), list(far.each())


def wide_spacing(metal, rule, dbu, inductor):
    name, _, wider, run, space = rule
    half = round(wider / 2 / dbu)
    space_dbu = round(space / dbu)
    longer_than_run = round(run / dbu) + 1

    # wide part as the kit derives it: open by half the width
    wide = metal.sized(-half).sized(half)
    if name == "TM2.bR":
        wide -= inductor

    # Shielding is off because the wide part's own line shields it from a
    # wide neighbour, which hides the gap between two wide lines.
    def facing(distance):
        return metal.separation_check(wide, distance, False, db.Metrics.Euclidian,
                                      None, longer_than_run, None, False)

    # a gap between two wide lines is found from each side, so keep one
    def distinct(pairs):
        return list({pair.bbox(): pair for pair in pairs.each()}.values())

    # neighbours within twice the space, then those under it
    pairs = distinct(facing(2 * space_dbu))
    violations = distinct(facing(space_dbu))
    return wide.count(), len(pairs), violations


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def check(path, top_name=None):
    numbers = kit_layers()
    layout, top = read_gds(path, top_name)
    dbu = layout.dbu
    print(f"rules.py  {path}  top {top.name}  dbu {dbu} um")

    def load(kit_name):
        index = layout.find_layer(*numbers[kit_name])
        if index is None:
            return db.Region(), False
        return db.Region(top.begin_shapes_rec(index)), holds_shapes(layout, index)

    # flat layers from the top cell
    layers = {}
    in_file = {}
    for short, kit_name in FEOL.items():
        layers[short], in_file[short] = load(kit_name)
    for metal in METALS:
        layers[metal], in_file[metal] = load(f"{metal}.drawing")

    failures = []
    unmeasured = []

    def source(short):
        kit_name = FEOL.get(short, f"{short}.drawing")
        return "%d/%d" % numbers[kit_name]

    # LU.b
    activ_shapes = layers["Activ"].count()
    if not in_file["Activ"]:
        print(f"{'Activ':<10} {source('Activ'):>6}  empty")
    else:
        areas, ties, far = latch_up(layers, dbu)
        print(f"{'Activ':<10} {source('Activ'):>6}  shapes {activ_shapes:6d}  LU.b    "
              f"N+ areas {areas:5d}  ties {ties:5d}  violations {len(far)}")
        # Activ with neither N+ in the substrate nor a tie means a misread layer
        # or a missing tie, because every core carries NMOS, npn and ties.
        if areas + ties == 0:
            unmeasured.append("Activ")
        for part in far:
            failures.append(f"LU.b  N+ Activ over {um(LU_B_REACH)} um from every p+ tie at "
                            + place(part.bbox(), dbu))

    # M1.e M1.f Mn.e Mn.f TM2.bR
    for metal in METALS:
        shapes = layers[metal].count()
        if not in_file[metal]:
            print(f"{metal:<10} {source(metal):>6}  empty")
            continue
        # Zero-area shapes and shapes outside the top cell leave nothing to
        # measure, which must not read as a clean layer.
        merged = layers[metal].merged().with_area(1, None, False)
        if merged.is_empty():
            print(f"{metal:<10} {source(metal):>6}  shapes {shapes:6d}  none measured")
            unmeasured.append(metal)
            continue
        for rule in SPACING:
            if rule[1] != metal:
                continue
            wide, pairs, bad = wide_spacing(merged, rule, dbu, layers["IND"])
            print(f"{metal:<10} {source(metal):>6}  shapes {shapes:6d}  {rule[0]:<7} "
                  f"wide {wide:5d}  pairs {pairs:5d}  violations {len(bad)}")
            for pair in bad:
                failures.append(f"{rule[0]}  space {um(pair.distance() * dbu)} um under "
                                f"{um(rule[4])} um over a {um(run_length(pair) * dbu)} um run at "
                                + place(pair.bbox(), dbu))

    # verdict
    for line in failures:
        print(line)
    for layer in unmeasured:
        print(f"{layer} holds shapes in the GDS but nothing was measured on it")

    if failures or unmeasured:
        print(f"RULES FAIL  {len(failures)} violations  {len(unmeasured)} layers unmeasured")
        return 1
    print("RULES PASS")
    return 0


def main(argv):
    if len(argv) not in (2, 3):
        print("usage: rules.py GDS [TOPCELL]", file=sys.stderr)
        return 2
    try:
        return check(argv[1], argv[2] if len(argv) == 3 else None)
    except RuleError as error:
        print(f"rules.py: {error}", file=sys.stderr)
        print("RULES FAIL  not measured")
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

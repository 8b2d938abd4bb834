#!/usr/bin/env python3
# ------------------------------------------------------------------
# rules_cases.py   known-answer layouts for layout/rules.py
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db

LAYERS = {
    "Activ":     (1, 0),
    "Cont":      (6, 0),
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "pSD":       (14, 0),
    "IND":       (27, 0),
    "Metal3":    (30, 0),
    "NWell":     (31, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}


class Drawing:
    def __init__(self, top="core"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def write(self, path):
        self.layout.write(str(path))


# ------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------

def tie(drawing):
    drawing.box("Activ", 0, 0, 1, 1)
    drawing.box("pSD", -0.2, -0.2, 1.2, 1.2)
    drawing.box("Cont", 0.42, 0.42, 0.58, 0.58)


def latch_up(start, end):
    """N+ strip from start to end um away from its only tie."""
    drawing = Drawing()
    tie(drawing)
    drawing.box("Activ", 1 + start, 0, 1 + end, 1)
    return drawing


def activ_in_nwell():
    drawing = Drawing()
    drawing.box("NWell", -1, -1, 12, 3)
    drawing.box("Activ", 0, 0, 10, 2)
    drawing.box("pSD", 0, 0, 5, 2)
    drawing.box("Cont", 1, 1, 1.16, 1.16)
    return drawing


# ------------------------------------------------------------------
# M1.e M1.f Mn.e Mn.f TM2.bR
# ------------------------------------------------------------------

def beside(layer, width, gap, run=3.0, narrow=0.2):
    """A 5 um line of the given width with a narrow neighbour above it."""
    drawing = Drawing()
    drawing.box(layer, 0, 0, 5, width)
    drawing.box(layer, 1, width + gap, 1 + run, width + gap + narrow)
    return drawing


def side_by_side(layer, width, run, gap, other_width=None):
    """Two lines of equal run, the second as wide as the first unless given."""
    drawing = Drawing()
    drawing.box(layer, 0, 0, run, width)
    drawing.box(layer, 0, width + gap, run, width + gap + (other_width or width))
    return drawing


def inductor_over_top_metal():
    drawing = side_by_side("TopMetal2", 5.5, 51, 4.9)
    drawing.box("IND", -10, -10, 61, 26)
    return drawing


# ------------------------------------------------------------------
# Shapes with nothing to measure
# ------------------------------------------------------------------

def degenerate_metal2():
    # zero-width paths survive the GDS but carry no area
    drawing = beside("Metal1", 0.5, 0.3)
    index = drawing.layout.layer(*LAYERS["Metal2"])
    drawing.top.shapes(index).insert(db.DPath([db.DPoint(0, 2), db.DPoint(5, 2)], 0))
    return drawing


def metal2_outside_top():
    drawing = beside("Metal1", 0.5, 0.3)
    stray = drawing.layout.create_cell("stray")
    drawing.box("Metal2", 0, 0, 5, 0.5, cell=stray)
    drawing.box("Metal2", 1, 0.73, 4, 0.93, cell=stray)
    return drawing


# ------------------------------------------------------------------
# Kit cells
# ------------------------------------------------------------------

def kit_nmos_and_tie(distance):
    """The kit's nmos and ptap1 cells, the tie distance um right of the nmos."""
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
    library = db.Layout()
    library.read(str(path))
    drawing = Drawing()
    for name, x in (("nmos", 0.0), ("ptap1", 0.87 + distance)):
        cell = drawing.layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        drawing.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
    return drawing


# ------------------------------------------------------------------
# Case list
# ------------------------------------------------------------------

CASES = {
    "lu_b_15_to_25":      lambda: latch_up(15, 25),
    "lu_b_5_to_19p5":     lambda: latch_up(5, 19.5),
    "m1_gap_0p21":        lambda: beside("Metal1", 0.5, 0.21),
    "m1_gap_0p23":        lambda: beside("Metal1", 0.5, 0.23),
    "m1_width_0p30":      lambda: beside("Metal1", 0.30, 0.21),
    "m1_width_0p31":      lambda: beside("Metal1", 0.31, 0.21),
    "m1_run_0p9":         lambda: beside("Metal1", 0.5, 0.21, run=0.9),
    "m1_run_1p1":         lambda: beside("Metal1", 0.5, 0.21, run=1.1),
    "m2_gap_0p23":        lambda: beside("Metal2", 0.5, 0.23),
    "m2_gap_0p25":        lambda: beside("Metal2", 0.5, 0.25),
    "m2_width_0p39":      lambda: beside("Metal2", 0.39, 0.23),
    "m2_width_0p40":      lambda: beside("Metal2", 0.40, 0.23),
    "m2_run_0p9":         lambda: beside("Metal2", 0.5, 0.23, run=0.9),
    "m2_run_1p1":         lambda: beside("Metal2", 0.5, 0.23, run=1.1),
    "m3_gap_0p23":        lambda: beside("Metal3", 0.5, 0.23),
    "m3_gap_0p25":        lambda: beside("Metal3", 0.5, 0.25),
    "m4_gap_0p23":        lambda: beside("Metal4", 0.5, 0.23),
    "m4_gap_0p25":        lambda: beside("Metal4", 0.5, 0.25),
    "m5_gap_0p23":        lambda: beside("Metal5", 0.5, 0.23),
    "m5_gap_0p25":        lambda: beside("Metal5", 0.5, 0.25),
    "m1_wide_gap_0p55":   lambda: side_by_side("Metal1", 10.5, 10.5, 0.55),
    "m1_wide_gap_0p65":   lambda: side_by_side("Metal1", 10.5, 10.5, 0.65),
    "m1_width_9p9":       lambda: side_by_side("Metal1", 9.9, 10.5, 0.55),
    "m1_run_9p9":         lambda: side_by_side("Metal1", 10.5, 9.9, 0.55),
    "m2_wide_gap_0p55":   lambda: side_by_side("Metal2", 10.5, 10.5, 0.55),
    "m2_wide_gap_0p65":   lambda: side_by_side("Metal2", 10.5, 10.5, 0.65),
    "tm2_gap_4p9":        lambda: side_by_side("TopMetal2", 5.5, 51, 4.9),
    "tm2_gap_5p1":        lambda: side_by_side("TopMetal2", 5.5, 51, 5.1),
    "tm2_run_49":         lambda: side_by_side("TopMetal2", 5.5, 49, 4.9),
    "tm2_inductor":       inductor_over_top_metal,
    "activ_in_nwell":     activ_in_nwell,
    "metal2_degenerate":  degenerate_metal2,
    "metal2_outside_top": metal2_outside_top,
    "kit_tie_at_5":       lambda: kit_nmos_and_tie(5),
    "kit_tie_at_30":      lambda: kit_nmos_and_tie(30),
}


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(folder / f"{name}.gds")

    # garbled files: no stream header, and a stream cut short
    (folder / "garbled_text.gds").write_bytes(b"not a layout\n" * 64)
    whole = (folder / "m1_gap_0p23.gds").read_bytes()
    (folder / "garbled_cut.gds").write_bytes(whole[: len(whole) // 2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))

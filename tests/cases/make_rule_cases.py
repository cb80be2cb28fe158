#!/usr/bin/env python3
"""Draw layouts of known answer for the latch-up and wide-metal rules."""

import sys
from pathlib import Path

import klayout.db as db

TOP = "row"

# SG13G2 layers
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self, dbu=0.001):
        self.layout = db.Layout()
        self.layout.dbu = dbu
        self.top = self.layout.create_cell(TOP)

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*layer)
        (cell or self.top).shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y):
        """A contacted 1 um p+ tie with its lower left corner at (x, y), placed as a subcell."""
        cell = self.layout.cell("tie") or self.layout.create_cell("tie")
        if cell.is_empty():
            self.box(ACTIV, 0, 0, 1, 1, cell)
            self.box(PSD, -0.2, -0.2, 1.2, 1.2, cell)
            self.box(CONT, 0.42, 0.42, 0.58, 0.58, cell)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))

    def nplus(self, left, bottom, right, top):
        self.box(ACTIV, left, bottom, right, top)

    def write(self, path):
        self.layout.write(str(path))


# latch-up: a tie at the origin, N+ areas at a given gap from its edge

def lu_gap(gap):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(1 + gap, 0, 2 + gap, 1)
    return drawing


def lu_diagonal(offset):
    # the far corner lies (offset + 1) * sqrt(2) from the tie's corner
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(1 + offset, 1 + offset, 2 + offset, 2 + offset)
    return drawing


def lu_strip():
    # from 15 um to 25 um of the tie, so only its far end is out of reach
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(16, 0, 26, 1)
    return drawing


def lu_in_well():
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.box(NWELL, 45, -5, 60, 10)
    drawing.nplus(50, 0, 51, 1)
    return drawing


def lu_uncontacted_tie():
    drawing = Drawing()
    drawing.box(ACTIV, 0, 0, 1, 1)
    drawing.box(PSD, -0.2, -0.2, 1.2, 1.2)
    drawing.nplus(16, 0, 17, 1)
    return drawing


# wide metal: a wide line and a neighbour beside its right edge

def line_beside(layer, width, space, run, length=5.0, neighbour=0.2):
    drawing = Drawing()
    drawing.box(layer, 0, 0, width, length)
    drawing.box(layer, width + space, 0, width + space + neighbour, run)
    return drawing


def plate(width, space, run, height=12.0, level=2):
    drawing = Drawing()
    drawing.box(METAL[level], 0, 0, width, height)
    drawing.box(METAL[level], width + space, 0, width + space + 0.5, run)
    return drawing


def both_wide():
    drawing = Drawing()
    drawing.box(METAL[2], 0, 0, 0.5, 3)
    drawing.box(METAL[2], 0.7, 0, 1.2, 3)
    return drawing


def top_metal(layer, width, space, run):
    # with a tie, so that a layout with TopMetal1 alone still has a layer that the rules use
    drawing = Drawing()
    drawing.tie(0, -10)
    drawing.box(layer, 0, 0, width, 60)
    drawing.box(layer, width + space, 0, width + space + 2, run)
    return drawing


def clean():
    # ties placed as subcells, N+ in reach and in a well, metal at exactly the least space
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(40, 0)
    drawing.nplus(10, 0, 30, 1)
    drawing.box(NWELL, 60, -5, 100, 10)
    drawing.box(ACTIV, 65, 0, 66, 1)
    drawing.box(PSD, 64.8, -0.2, 66.2, 1.2)
    drawing.nplus(90, 0, 91, 1)
    drawing.box(METAL[1], 0, 20, 0.5, 30)
    drawing.box(METAL[1], 0.72, 20, 0.88, 30)
    for level in (2, 3, 4, 5):
        drawing.box(METAL[level], 0, 20, 0.5, 30)
        drawing.box(METAL[level], 0.74, 20, 0.94, 30)
    drawing.box(METAL[2], 10, 20, 22, 32)
    drawing.box(METAL[2], 22.6, 20, 23.1, 32)
    drawing.box(TOPMETAL2, 0, 40, 6, 100)
    drawing.box(TOPMETAL2, 11, 40, 13, 100)
    return drawing


def counts(far_areas, gaps):
    """Far N+ areas and Metal1 gaps in any number, on one layout."""
    drawing = Drawing()
    drawing.tie(0, 0)
    for index in range(far_areas):
        drawing.nplus(30 + 10 * index, 0, 31 + 10 * index, 1)
    for index in range(gaps):
        drawing.box(METAL[1], 10 * index, 20, 10 * index + 0.5, 25)
        drawing.box(METAL[1], 10 * index + 0.7, 20, 10 * index + 0.86, 22)
    return drawing


def layers(metal1, metal3):
    """Metal1 and Metal3 gaps in any number, on one layout."""
    drawing = Drawing()
    for level, gaps in ((1, metal1), (3, metal3)):
        for index in range(gaps):
            drawing.box(METAL[level], 10 * index, 10 * level, 10 * index + 0.5, 10 * level + 5)
            drawing.box(METAL[level], 10 * index + 0.7, 10 * level, 10 * index + 0.9, 10 * level + 2)
    return drawing


def foreign():
    drawing = Drawing()
    drawing.box((200, 0), 0, 0, 5, 5)
    return drawing


def coarse():
    drawing = Drawing(dbu=0.01)
    drawing.box(METAL[1], 0, 0, 0.5, 5)
    return drawing


CASES = {
    "clean": clean,
    "lu_far": lambda: lu_gap(25),
    "lu_near": lambda: lu_gap(15),
    "lu_strip": lu_strip,
    "lu_diagonal_near": lambda: lu_diagonal(12.7),
    "lu_diagonal_far": lambda: lu_diagonal(13.5),
    "lu_in_well": lu_in_well,
    "lu_uncontacted_tie": lu_uncontacted_tie,
    "m1_run_2": lambda: line_beside(METAL[1], 0.5, 0.2, 2),
    "m1_run_0p5": lambda: line_beside(METAL[1], 0.5, 0.2, 0.5),
    "m1_run_1": lambda: line_beside(METAL[1], 0.5, 0.2, 1),
    "m1_narrow": lambda: line_beside(METAL[1], 0.25, 0.2, 2),
    "m1_space_0p23": lambda: line_beside(METAL[1], 0.5, 0.23, 2),
    "m1_width_0p35": lambda: line_beside(METAL[1], 0.35, 0.21, 2),
    "m2_width_0p35": lambda: line_beside(METAL[2], 0.35, 0.23, 2),
    "m2_space_0p23": lambda: line_beside(METAL[2], 0.5, 0.23, 2),
    "m2_run_1": lambda: line_beside(METAL[2], 0.5, 0.23, 1),
    "m3_space_0p23": lambda: line_beside(METAL[3], 0.5, 0.23, 2),
    "m4_space_0p23": lambda: line_beside(METAL[4], 0.5, 0.23, 2),
    "m5_space_0p23": lambda: line_beside(METAL[5], 0.5, 0.23, 2),
    "m2_both_wide": both_wide,
    "plate_0p5": lambda: plate(12, 0.5, 12),
    "plate_0p7": lambda: plate(12, 0.7, 12),
    "plate_0p2": lambda: plate(12, 0.2, 12),
    "plate_run_8": lambda: plate(12, 0.5, 8),
    "plate_width_8": lambda: plate(8, 0.5, 12, height=20),
    "m1_plate_0p5": lambda: plate(12, 0.5, 12, level=1),
    "m1_plate_0p7": lambda: plate(12, 0.7, 12, level=1),
    "m1_plate_run_8": lambda: plate(12, 0.5, 8, level=1),
    "m1_plate_width_8": lambda: plate(8, 0.5, 12, height=20, level=1),
    "tm2_space_4": lambda: top_metal(TOPMETAL2, 6, 4, 60),
    "tm2_space_5": lambda: top_metal(TOPMETAL2, 6, 5, 60),
    "tm2_run_40": lambda: top_metal(TOPMETAL2, 6, 4, 40),
    "tm2_width_4p5": lambda: top_metal(TOPMETAL2, 4.5, 4, 60),
    "tm1_space_4": lambda: top_metal(TOPMETAL1, 6, 4, 60),
    "lu_2_wide_1": lambda: counts(2, 1),
    "lu_1_wide_2": lambda: counts(1, 2),
    "metal1_2_metal3_1": lambda: layers(2, 1),
    "metal1_1_metal3_2": lambda: layers(1, 2),
    "foreign_layers": foreign,
    "coarse_grid": coarse,
}


def main(argv):
    folder = Path(argv[1])
    folder.mkdir(parents=True, exist_ok=True)
    for name, draw in CASES.items():
        draw().write(folder / f"{name}.gds")
        print(f"wrote {name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

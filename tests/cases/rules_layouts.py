#!/usr/bin/env python3
"""Writes the small layouts that tests/test_rules.py measures: rules_layouts.py OUTPUT_FOLDER"""

import math
import os
import sys

import klayout.db as db

# SG13G2 layer numbers, typed in from the kit's layer table
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


def tie(cell, layout, x, y):
    """A 1 x 1 um substrate tie with its lower left corner at (x, y)."""
    for layer in (ACTIV, PSD):
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x, y, x + 1, y + 1))


def nplus(cell, layout, x, y, width=2.0, height=2.0):
    cell.shapes(layout.layer(*ACTIV)).insert(db.DBox(x, y, x + width, y + height))


def lines(cell, layer, wide, narrow, space, run, wide_first=True):
    """A wide line and a narrow one beside it, parallel over `run` um."""
    length = max(run, 2.0)
    wide_box = db.DBox(0, 0, wide, length)
    narrow_box = db.DBox(wide + space, 0, wide + space + narrow, run)
    if not wide_first:
        wide_box, narrow_box = (db.DBox(narrow + space, 0, narrow + space + wide, length),
                                db.DBox(0, 0, narrow, run))
    for shape in (wide_box, narrow_box):
        cell.shapes(layer).insert(shape)


def latchup(near, angle=False, well=False):
    """A 0.3 um N+ square whose nearest corner or side lies `near` um from a tie."""
    def draw(layout, cell):
        tie(cell, layout, 0, 0)
        if angle:
            nplus(cell, layout, 1 + near / math.sqrt(2), 1 + near / math.sqrt(2), 0.3, 0.3)
        else:
            nplus(cell, layout, 1 + near, 0.35, 0.3, 0.3)
        if well:
            cell.shapes(layout.layer(*NWELL)).insert(db.DBox(near - 1, -3, near + 5, 3))
    return draw


def partial(layout, cell):
    tie(cell, layout, 0, 0)
    nplus(cell, layout, 11, 0, width=15, height=1)


def lonely(layout, cell):
    nplus(cell, layout, 0, 0)


def metal(number, wide, space, run=5.0, narrow=0.3, wide_first=True):
    def draw(layout, cell):
        layer = layout.layer(*(TOPMETAL2 if number == "TM2" else METAL[number]))
        lines(cell, layer, wide, narrow, space, run, wide_first)
    return draw


CASES = {
    # lu_19: every part within 19 um, lu_21: every part beyond 21 um
    "lu_19": latchup(18.7),
    "lu_21": latchup(21),
    "lu_diagonal_19": latchup(19 - 0.3 * math.sqrt(2), angle=True),
    "lu_diagonal_21": latchup(21, angle=True),
    "lu_partly_beyond": partial,
    "lu_no_tie": lonely,
    "lu_in_well": latchup(30, well=True),
    "m2_space_023": metal(2, 1.0, 0.23),
    "m2_space_025": metal(2, 1.0, 0.25),
    "m2_space_023_mirrored": metal(2, 1.0, 0.23, wide_first=False),
    "m2_not_wide_023": metal(2, 0.39, 0.23),
    "m2_just_wide_023": metal(2, 0.4, 0.23),
    "m2_run_09": metal(2, 1.0, 0.23, run=0.9),
    "m2_run_11": metal(2, 1.0, 0.23, run=1.1),
    "m1_space_021": metal(1, 0.5, 0.21),
    "m1_space_023": metal(1, 0.5, 0.23),
    "m5_space_023": metal(5, 1.0, 0.23),
    "m3_very_wide_055": metal(3, 11.0, 0.55, run=11.0),
    "m3_very_wide_065": metal(3, 11.0, 0.65, run=11.0),
    "tm2_space_45": metal("TM2", 6.0, 4.5, run=60.0, narrow=2.0),
    "tm2_space_55": metal("TM2", 6.0, 5.5, run=60.0, narrow=2.0),
    "tm2_run_40": metal("TM2", 6.0, 4.5, run=40.0, narrow=2.0),
}


def write(folder):
    os.makedirs(folder, exist_ok=True)
    for name, draw in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, layout.create_cell(name))
        layout.write(os.path.join(folder, f"{name}.gds"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_layouts.py OUTPUT_FOLDER")
    write(sys.argv[1])

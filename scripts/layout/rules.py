#!/usr/bin/env python3
"""LU.b and the space beside wide metal lines, measured on a GDS: rules.py LAYOUT.gds"""

import json
import math
import os
import re
import sys

import klayout.db as db

TECH = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "klayout", "tech")


def stop(message):
    print(f"rules: {message}", file=sys.stderr)
    sys.exit(2)


def kit_tables():
    if not os.environ.get("PDK_ROOT"):
        stop("PDK_ROOT is not set, so the kit's layer table cannot be read")
    try:
        with open(os.path.join(TECH, "sg13g2.lyp")) as handle:
            layers = {name: (int(number), int(datatype)) for name, number, datatype in
                      re.findall(r"<name>([^<]*)</name>\s*<source>(\d+)/(\d+)</source>", handle.read())}
        with open(os.path.join(TECH, "drc", "rule_decks", "sg13g2_tech_default.json")) as handle:
            values = json.load(handle)["drc_rules"]
    except (OSError, KeyError, ValueError) as error:
        stop(f"cannot read the kit's layer table or rule values under {TECH}: {error}")
    return layers, values


def read(path):
    if not os.path.isfile(path):
        stop(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        stop(f"cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        stop(f"{path} has {len(tops)} top cells, expected one")
    return layout, tops[0]


def main(path):
    layers, values = kit_tables()
    layout, top = read(path)
    um = lambda value: int(round(value / layout.dbu))

    def region(name):
        if name not in layers:
            stop(f"the kit's layer table has no {name}")
        index = layout.find_layer(*layers[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    failed = 0

    # LU.b
    activ, psd, well = region("Activ.drawing"), region("pSD.drawing"), region("NWell.drawing")
    nplus = ((activ - psd - region("nSD.block")) - well).merged()
    ties = ((activ & psd) - well).merged()
    reach = values["LU_b"]
    # The circle is inscribed, so nothing beyond the limit passes; a point may fail up to 6 nm short of it.
    circle = db.Polygon([db.Point(um(reach * math.cos(2 * math.pi * k / 128)),
                                  um(reach * math.sin(2 * math.pi * k / 128))) for k in range(128)])
    covered = db.Region()
    for piece in ties.decompose_convex_to_region().each():
        covered += db.Region(piece).minkowski_sum(circle)
    outside = nplus - covered.merged()
    bad = nplus.interacting(outside)
    print(f"LU.b  measured {nplus.count()}  violations {bad.count()}  "
          f"N+ areas outside a well, {ties.count()} substrate tie shapes, reach {reach:g} um")
    if nplus.is_empty():
        print("LU.b  no N+ area outside a well, so nothing to measure")
    for polygon in list(outside.each())[:5]:
        print(f"  LU.b beyond {reach:g} um at {polygon.bbox().to_dtype(layout.dbu)}")
    failed += bad.count()

    # space beside wide lines
    rules = [("M1.e", "Metal1", "M1_e"), ("M1.f", "Metal1", "M1_f")]
    for number in range(2, 6):
        rules += [(f"M{number}.e", f"Metal{number}", "Mn_e"), (f"M{number}.f", f"Metal{number}", "Mn_f")]
    rules.append(("TM2.bR", "TopMetal2", "TM2_bR"))
    for rule, name, key in rules:
        width, run, space = values[f"{key}_w"], values[f"{key}_cr"], values[key]
        metal = region(f"{name}.drawing")
        wide = metal.sized(-um(width / 2)).sized(um(width / 2)).merged()
        pairs = metal.separation_check(wide, um(space), False, db.Metrics.Euclidian, None, um(run) + 1, None)
        print(f"{rule}  measured {wide.count()}  violations {pairs.count()}  "
              f"{name} wider than {width:g} um, run above {run:g} um, space {space:g} um")
        for pair in list(pairs.each())[:5]:
            print(f"  {rule} {pair.distance() * layout.dbu:.3f} um at {pair.bbox().to_dtype(layout.dbu)}")
        failed += pairs.count()

    print(f"lu_b_areas = {nplus.count()}")
    print(f"violations = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        stop("usage: rules.py LAYOUT.gds")
    sys.exit(main(sys.argv[1]))

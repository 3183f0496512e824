#!/usr/bin/env python3
"""Latch-up tie distance and wide-line spacing of SG13G2, measured flat on the top cell of each GDS."""
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

TIE_REACH = 20.0
CIRCLE_POINTS = 256
SHOWN = 3

# rule, layer, wide above (um), parallel run above (um), min space (um)
SPACING = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
SPACING += [(rule, f"Metal{n}", width, run, space) for n in range(2, 6)
            for rule, width, run, space in (("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6))]
SPACING += [("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0)]

REQUIRED = {"Activ": ACTIV, "pSD": PSD, "NWell": NWELL, "Metal1": METALS["Metal1"]}


class Unreadable(Exception):
    pass


def load(path):
    if not Path(path).is_file():
        raise Unreadable("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
        top = layout.top_cell()
    except RuntimeError as error:
        raise Unreadable(str(error).splitlines()[0])
    if top is None:
        raise Unreadable("no top cell")
    return layout, top


def shapes(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def far_from_ties(layout, top):
    """N+Activ in PWell farther than TIE_REACH from every substrate tie (LU.b)."""
    get = lambda spec: shapes(layout, top, spec)
    activ, psd = get(ACTIV), get(PSD)

    # derived layers as the layout rules define them; nSD:drawing is left out as in the kit's deck,
    # since it only marks rhigh resistors
    pwell = (db.Region(top.bbox()) - get(NWELL) - get(PWELL_BLOCK)) + get(PWELL)
    n_active = activ - psd - get(NSD_BLOCK)
    ties = (activ & psd) & pwell

    # the circle is inscribed, so a tie reaches at most 2 nm short of 20 um between its vertices
    reach = ties.minkowski_sum(circle(TIE_REACH / layout.dbu)) if not ties.is_empty() else db.Region()
    return ((n_active & pwell) - reach).merged()


def too_close(layout, metal, width, run, space, keep_out):
    # shrinking and regrowing by half the width keeps only the parts wider than it
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half) - keep_out

    # one database unit over the bound, so an exactly equal run passes, as in the kit's deck
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Region.Euclidian, None,
                                   round(run / layout.dbu) + 1, None)
    return pairs.polygons().merged()


def report(name, rule, subject, errors, dbu):
    line = f"{name}: {rule} {subject}: {errors.count()} violations"
    places = [box.center() for box in sorted(p.bbox() for p in errors.each())][:SHOWN]
    if places:
        line += " at " + " ".join(f"({p.x * dbu:.3f}, {p.y * dbu:.3f})" for p in places)
    print(line)
    return errors.count()


def check(path):
    """Prints one line a rule and returns the number of violations and of errors."""
    name = str(path)
    try:
        layout, top = load(path)
    except Unreadable as error:
        print(f"{name}: unreadable: {error}")
        return 0, 1

    missing = [layer for layer, spec in REQUIRED.items() if shapes(layout, top, spec).is_empty()]
    if missing:
        print(f"{name}: missing layer {', '.join(missing)}")
        return 0, 1

    dbu = layout.dbu
    violations = report(name, "LU.b", "N+Activ", far_from_ties(layout, top), dbu)
    # TM2.bR is not checked within inductor areas
    keep_out = {"TopMetal2": shapes(layout, top, IND)}
    for rule, layer, width, run, space in SPACING:
        metal = shapes(layout, top, METALS[layer])
        if metal.is_empty():
            print(f"{name}: {rule} {layer}: no shapes")
            continue
        errors = too_close(layout, metal, width, run, space, keep_out.get(layer, db.Region()))
        violations += report(name, rule, layer, errors, dbu)
    return violations, 0


def main(paths):
    if not paths:
        print("usage: rules.py GDS [GDS ...]")
        return 2
    violations = errors = 0
    for path in paths:
        found, failed = check(path)
        violations += found
        errors += failed
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and the space beside wide metal, measured on a GDS."""

import sys

import klayout.db as db

# layer numbers from the kit's table, ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
NEEDED = {"Activ": ACTIV, "Cont": CONT, "pSD": PSD, "Metal1": METAL["Metal1"]}

TIE_REACH = 20.0

# (layer, wider than, parallel run above, least space), all in um
WIDE_RULES = [("Metal1", 0.3, 1.0, 0.22)]
WIDE_RULES += [(name, 0.39, 1.0, 0.24) for name in ("Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [(name, 10.0, 10.0, 0.6) for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]


class CheckError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise CheckError("%s: not a readable layout (%s)" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError("%s: %d top cells, one expected" % (path, len(tops)))
    missing = [name for name, spec in NEEDED.items() if layout.find_layer(*spec) is None]
    if missing:
        raise CheckError("%s: no %s layer" % (path, ", ".join(missing)))
    return layout, tops[0]


def region(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_distance(layout, top):
    """N+ area outside a well that lies farther than 20 um from every substrate tie."""
    active = region(layout, top, ACTIV)
    implant = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    contact = region(layout, top, CONT)
    ties = ((active & implant) - well).interacting(contact)
    n_plus = active - implant - well
    reach = ties.sized(int(round(TIE_REACH / layout.dbu)))
    return n_plus - reach


def wide_space(layout, top, name, width, run, space):
    """Edge pairs closer than space with one side on a line wider than width, over a run above run."""
    metal = region(layout, top, METAL[name])
    if metal.is_empty():
        return db.EdgePairs()
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return db.EdgePairs()
    wide_edges = wide.edges()
    near = metal.space_check(int(round(space / layout.dbu)), False, db.Metrics.Projection,
                             None, int(round(run / layout.dbu)) + 1)
    beside = db.EdgePairs()
    for pair in near.each():
        for edge in (pair.first, pair.second):
            if not (db.Edges(edge) & wide_edges).is_empty():
                beside.insert(pair)
                break
    return beside


def check(path):
    layout, top = load(path)
    failures = 0

    uncovered = tie_distance(layout, top)
    area = uncovered.area() * layout.dbu ** 2
    print("%s.lu_b_uncovered_um2 = %.4f" % (top.name, area))
    if not uncovered.is_empty():
        box = uncovered.bbox().to_dtype(layout.dbu)
        print("%s: LU.b: N+ more than %g um from a substrate tie within %s" % (top.name, TIE_REACH, box))
        failures += 1

    for name, width, run, space in WIDE_RULES:
        pairs = wide_space(layout, top, name, width, run, space)
        label = "%s_w%g_space%g" % (name.lower(), width, space)
        print("%s.%s_errors = %d" % (top.name, label.replace(".", "p"), pairs.count()))
        for pair in list(pairs.each())[:5]:
            print("%s: %s wider than %g um, space under %g um at %s" % (
                top.name, name, width, space, pair.to_dtype(layout.dbu)))
        if pairs.count():
            failures += 1
    return failures


def main(paths):
    if not paths:
        print("usage: rulecheck.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    failures = 0
    for path in paths:
        try:
            failures += check(path)
        except CheckError as error:
            print("error: %s" % error, file=sys.stderr)
            failures += 1
    print("rulecheck: %s" % ("pass" if failures == 0 else "%d failures" % failures))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

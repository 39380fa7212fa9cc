#!/usr/bin/env python3
"""Substrate tie distance and wide-metal spacing on an SG13G2 layout."""

import math
import sys

import klayout.db as db

# layers as named in the kit's layer table
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LU_B_LIMIT = 20.0

# (rule, layer, limit, wider than, run above), all in um
SPACING_RULES = [
    ("M1.e", "Metal1", 0.22, 0.30, 1.0),
    ("M1.f", "Metal1", 0.60, 10.0, 10.0),
    *[rule for n in range(2, 6) for rule in (
        (f"M{n}.e", f"Metal{n}", 0.24, 0.39, 1.0),
        (f"M{n}.f", f"Metal{n}", 0.60, 10.0, 10.0),
    )],
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

USAGE = "usage: rules.py LAYOUT.gds [TOPCELL]"

PLACES_SHOWN = 5
CIRCLE_POINTS = 128
BISECTION_STEP = 0.005


class Unmeasurable(Exception):
    pass


class Result:
    def __init__(self, rule, limit, violations, figure, places, note=""):
        self.rule = rule
        self.limit = limit
        self.violations = violations
        self.figure = figure
        self.places = places
        self.note = note

    @property
    def holds(self):
        return self.violations == 0


def load(path, top_name):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unmeasurable(f"cannot read {path}: {error}")

    if top_name is None:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise Unmeasurable(f"{path} has {len(tops)} top cells, name one")
        top = layout.cell(tops[0])
    else:
        top = layout.cell(top_name)
        if top is None:
            raise Unmeasurable(f"{path} has no cell {top_name}")
    return layout, top


def flat(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def to_dbu(layout, microns):
    return int(round(microns / layout.dbu))


def place(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def reach(layout, ties, radius):
    # the polygon's corners lie on the circle, so the reach is never overstated
    r = radius / layout.dbu
    circle = db.Polygon([
        db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    return ties.minkowski_sum(circle).merged()


def latchup(layout, top):
    # LU.b: N+ Activ is Activ not pSD and not nSD:block, a substrate tie is
    # pSD Activ, and both count only in PWell, which is everywhere outside
    # NWell, PWell:block and the rim of DigiSub
    activ = flat(layout, top, ACTIV)
    psd = flat(layout, top, PSD)
    digisub = flat(layout, top, DIGISUB)
    wells = (flat(layout, top, NWELL) + flat(layout, top, PWELL_BLOCK)
             + (digisub - digisub.sized(-to_dbu(layout, 0.001)))).merged()

    n_plus = (activ - psd - flat(layout, top, NSD_BLOCK)) - wells
    ties = (activ & psd) - wells
    if n_plus.is_empty():
        raise Unmeasurable("LU.b: no N+ Activ outside NWell")

    # The kit's own deck flags an N+ area only when none of it is within
    # reach of a tie. The rule text covers every part of it, so the
    # uncovered remainder is measured instead.
    if ties.is_empty():
        # a region tested for interaction with itself comes back empty, so a copy is taken
        far = n_plus.dup()
        worst = math.inf
    else:
        far = n_plus - reach(layout, ties, LU_B_LIMIT)
        worst = farthest(layout, n_plus, ties)

    offenders = n_plus.interacting(far)
    places = [place(layout, polygon.bbox()) for polygon in far.each()]
    note = "no substrate tie" if ties.is_empty() else ""
    return Result("LU.b", LU_B_LIMIT, offenders.count(), worst, places, note)


def farthest(layout, n_plus, ties):
    # bisect on the reach that just covers every N+ point
    low = 0.0
    high = LU_B_LIMIT
    while not (n_plus - reach(layout, ties, high)).is_empty():
        low = high
        high *= 2
    while high - low > BISECTION_STEP:
        middle = (low + high) / 2
        if (n_plus - reach(layout, ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def wide_spacing(layout, top, rule, layer_name, limit, width, run):
    # M1.e, M1.f, Mn.e, Mn.f, TM2.bR: a line is wide where an opening by half
    # the width keeps it (TM2.bR leaves out TopMetal2 under IND), and the run
    # is the length over which the two facing edges project onto each other
    metal = flat(layout, top, METALS[layer_name])
    if metal.is_empty():
        return Result(rule, limit, 0, None, [], f"{layer_name} not drawn")

    lines = metal - flat(layout, top, IND) if rule == "TM2.bR" else metal
    half = to_dbu(layout, width / 2)
    wide_edges = lines.sized(-half).sized(half).edges()

    search = 2 * limit
    pairs = metal.space_check(to_dbu(layout, search), False, db.Metrics.Euclidian,
                              None, to_dbu(layout, run) + 1, None)
    beside_wide = [pair for pair in pairs.each()
                   if not (db.Edges(pair.first) & wide_edges).is_empty()
                   or not (db.Edges(pair.second) & wide_edges).is_empty()]

    spaces = [pair.distance() * layout.dbu for pair in beside_wide]
    too_close = [pair for pair in beside_wide
                 if pair.distance() < to_dbu(layout, limit)]
    smallest = min(spaces) if spaces else None
    places = [place(layout, pair.bbox()) for pair in too_close]
    note = "" if spaces else f"no space under {search:.3f} um beside a wide line"
    return Result(rule, limit, len(too_close), smallest, places, note)


def report(result):
    status = "pass" if result.holds else "FAIL"
    count = f"{result.violations} violation" + ("" if result.violations == 1 else "s")
    if result.rule == "LU.b":
        figure = ("worst inf" if result.figure == math.inf
                  else f"worst {result.figure:.3f} um")
    elif result.figure is None:
        figure = "smallest none"
    else:
        figure = f"smallest {result.figure:.3f} um"
    line = f"{result.rule:<7} {status}  {count:<13} {figure:<20} limit {result.limit:.3f} um"
    if result.note:
        line += f"  {result.note}"
    if result.places:
        shown = " ".join(result.places[:PLACES_SHOWN])
        more = len(result.places) - PLACES_SHOWN
        line += f"  at {shown}" + (f" and {more} more" if more > 0 else "")
    print(line)


def main(argv):
    if len(argv) not in (2, 3):
        print(USAGE, file=sys.stderr)
        return 2
    path = argv[1]
    top_name = argv[2] if len(argv) == 3 else None

    try:
        layout, top = load(path, top_name)
        if flat(layout, top, METALS["Metal1"]).is_empty():
            raise Unmeasurable("no Metal1 drawn")
        results = [latchup(layout, top)]
    except Unmeasurable as error:
        print(f"rules: cannot measure: {error}")
        return 2

    for rule in SPACING_RULES:
        results.append(wide_spacing(layout, top, *rule))

    for result in results:
        report(result)

    failed = [result.rule for result in results if not result.holds]
    if failed:
        print(f"rules: FAIL ({', '.join(failed)})")
        return 1
    print(f"rules: PASS ({len(results)} rules)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

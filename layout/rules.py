#!/usr/bin/env python3
import argparse
import math
import os
import sys
import traceback
from collections import namedtuple

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
INDUCTOR = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LATCH-UP
TIE_REACH = 20.0        # LU.b, um
DISK_VERTICES = 128
DISTANCE_STEP = 0.01    # um

# WIDE-METAL SPACING
# rule, layer, line wider than, parallel run above, space at least (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

Violation = namedtuple("Violation", "rule layer value limit box")


class RulesError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable layout ({error})")

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RulesError(f"{path}: no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops[:3])
        raise RulesError(f"{path}: {len(tops)} top cells ({names}, ...), choose one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disk(radius):
    # Vertices sit on the radius, so the disk errs toward a violation by at most 0.03 %.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / DISK_VERTICES)),
                 round(radius * math.sin(2 * math.pi * k / DISK_VERTICES)))
        for k in range(DISK_VERTICES)])


def farthest_from_ties(piece, ties, dbu):
    if ties.is_empty():
        return None
    low = TIE_REACH / dbu
    span = piece.bbox() + ties.bbox()
    high = math.hypot(span.width(), span.height()) / math.cos(math.pi / DISK_VERTICES) + 1
    target = db.Region(piece)
    while high - low > DISTANCE_STEP / dbu:
        middle = (low + high) / 2
        if (target - ties.minkowski_sum(disk(middle))).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    if activ.is_empty():
        raise RulesError(f"cell {cell.name} has no Activ {ACTIV[0]}/{ACTIV[1]}, LU.b cannot run")

    # N+ and ties outside the wells
    wells = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    p_plus = activ & region(layout, cell, PSD)
    n_plus = activ - region(layout, cell, PSD) - region(layout, cell, NSD_BLOCK) - wells
    ties = p_plus - wells

    # every part of N+ within reach
    beyond = n_plus - ties.minkowski_sum(disk(TIE_REACH / dbu))
    violations = []
    for piece in beyond.each():
        distance = farthest_from_ties(piece, ties, dbu)
        violations.append(Violation("LU.b", "Activ", distance, TIE_REACH, piece.bbox().to_dtype(dbu)))
    return violations


def wide_metal(layout, cell):
    dbu = layout.dbu
    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    if all(metal.is_empty() for metal in metals.values()):
        raise RulesError(f"cell {cell.name} has no Metal1 to TopMetal2, wide-metal spacing cannot run")

    violations = []
    for rule, name, width, run, space in WIDE_RULES:
        metal = metals[name]
        lines = metal - region(layout, cell, INDUCTOR) if name == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = lines.sized(-half).sized(half)

        # Shielding is turned off because it hides the gap between two wide lines, which the
        # kit's own deck misses that way. A feature behind a violating neighbour is then reported too.
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                       None, round(run / dbu) + 1, None, False)

        # A gap between two wide lines comes back once from each side.
        seen = set()
        for pair in pairs.each():
            key = frozenset((pair.first, pair.second))
            if key in seen:
                continue
            seen.add(key)
            violations.append(Violation(rule, name, pair.distance() * dbu, space, pair.bbox().to_dtype(dbu)))
    return violations


def miss(violation):
    if violation.value is None:
        return math.inf
    return abs(violation.value - violation.limit)


def describe(violation):
    box = violation.box
    place = f"box {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} um"
    if violation.rule == "LU.b":
        if violation.value is None:
            figure = "no substrate tie in the cell"
        else:
            figure = f"{violation.value:.2f} um from a substrate tie, at most {violation.limit:g}"
    else:
        figure = f"space {violation.value:.3f} um, at least {violation.limit:g}"
    return f"{violation.rule} {violation.layer} {figure}, {place}"


def report(name, violations):
    ordered = sorted(violations, key=miss, reverse=True)
    if ordered:
        print(f"{name} violations = {len(ordered)}, worst {describe(ordered[0])}")
    else:
        print(f"{name} violations = 0")
    for violation in ordered:
        print(f"  {describe(violation)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of IHP SG13G2 on a flattened cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check, by default the only top cell")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        results = {"LU.b": latchup(layout, cell), "wide_metal": wide_metal(layout, cell)}
    except RulesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    except Exception:
        # Exit 2, not Python's 1, so that a crash never reads as a list of violations.
        traceback.print_exc()
        print("error: the check crashed", file=sys.stderr)
        return 2

    for name, violations in results.items():
        report(name, violations)
    return 1 if any(results.values()) else 0


if __name__ == "__main__":
    sys.exit(main())

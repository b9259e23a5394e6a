#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# check_layout_rules.py  latch-up tie distance and wide-line spacing
# ----------------------------------------------------------------------------
"""Measure LU.b and the wide-line spacing rules of SG13G2 on one cell of a GDS.

Exit status: 0 when every rule is met, 1 on a violation, 2 when the input
cannot be read.
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ============================================================================
# Layers (layer, datatype) of the PDK's DRC deck
# ============================================================================

ACTIV     = (1, 0)
CONT      = (6, 0)
NSD_BLOCK = (7, 21)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
METAL3    = (30, 0)
NWELL     = (31, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

LAYERS = [ACTIV, CONT, NSD_BLOCK, METAL1, METAL2, PSD, IND, METAL3, NWELL,
          METAL4, METAL5, TOPMETAL2]

# ============================================================================
# Rule values (um)
# ============================================================================

TIE_DISTANCE = 20.0

# rule, layer name, layer, line wider than, parallel run above, space
WIDE_RULES = [
    ("M1.e",   "Metal1",    METAL1,    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    METAL1,   10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",    METAL2,    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    METAL2,   10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",    METAL3,    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    METAL3,   10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",    METAL4,    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    METAL4,   10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",    METAL5,    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    METAL5,   10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", TOPMETAL2, 5.00, 50.0, 5.00),
]

# The disk used to grow the ties is an inscribed polygon, so it reaches
# slightly less than its radius and errs toward a violation.
DISK_POINTS = 256

# Spaces up to this multiple of the rule are reported as the closest space.
SEARCH_FACTOR = 2.0


class InputError(Exception):
    pass


@dataclass
class Result:
    rule: str
    layer: str
    violations: int
    worst: float | None
    limit: float
    kind: str

    def line(self):
        worst = "none" if self.worst is None else f"{self.worst:.3f}"
        if self.worst == math.inf:
            worst = "no tie"
        return (f"{self.rule:<7} {self.layer:<10} {self.kind:<9} {self.violations:>10d} "
                f"{worst:>10} {self.limit:>8.3f}")


# ============================================================================
# Input
# ============================================================================

def load(gds, cell_name):
    """Return the flattened regions of the rule layers of one cell."""
    path = Path(gds)
    if not path.is_file():
        raise InputError(f"no such GDS file: {gds}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {gds}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise InputError(f"no cell {cell_name} in {gds}")
    return regions_of(layout, cell)


def regions_of(layout, cell):
    regions = {}
    for layer in LAYERS:
        index = layout.find_layer(*layer)
        region = db.Region()
        if index is not None:
            region = db.Region(cell.begin_shapes_rec(index))
        regions[layer] = region.merged()
    if all(region.is_empty() for region in regions.values()):
        raise InputError(f"cell {cell.name} holds no shape on any rule layer")
    return regions, layout.dbu


# ============================================================================
# LU.b
# ============================================================================

def disk(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / DISK_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / DISK_POINTS)))
              for k in range(DISK_POINTS)]
    return db.Polygon(points)


def nplus_and_ties(regions):
    activ = regions[ACTIV]
    nwell = regions[NWELL]
    nplus = (activ - (regions[PSD] + regions[NSD_BLOCK])) - nwell
    ptap = (activ & regions[PSD]) - nwell
    contacted = regions[CONT] & ptap & regions[METAL1]
    ties = ptap.interacting(contacted)
    return nplus.merged(), ties.merged()


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(disk(radius))


def farthest_from_ties(nplus, ties, resolution):
    """Smallest radius (dbu) at which the grown ties cover every N+ area."""
    if ties.is_empty():
        return math.inf
    box = nplus.bbox() + ties.bbox()
    low, high = 0, int(math.hypot(box.width(), box.height())) + 1
    if uncovered(nplus, ties, low).is_empty():
        return 0
    while high - low > resolution:
        middle = (low + high) // 2
        if uncovered(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_tie_distance(regions, dbu):
    nplus, ties = nplus_and_ties(regions)
    if nplus.is_empty():
        return Result("LU.b", "N+", 0, None, TIE_DISTANCE, "farthest")
    limit = round(TIE_DISTANCE / dbu)
    if ties.is_empty():
        violations = nplus.count()
        farthest = math.inf
    else:
        violations = nplus.interacting(uncovered(nplus, ties, limit)).count()
        farthest = farthest_from_ties(nplus, ties, resolution=max(1, round(0.005 / dbu))) * dbu
    return Result("LU.b", "N+", violations, farthest, TIE_DISTANCE, "farthest")


# ============================================================================
# Wide-line spacing
# ============================================================================

def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def check_wide_space(regions, dbu, rule, layer_name, layer, width, run, space):
    metal = regions[layer]
    if layer == TOPMETAL2:
        metal = metal - regions[IND]
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    search = round(SEARCH_FACTOR * space / dbu)
    pairs = metal.separation_check(wide, search, min_projection=round(run / dbu) + 1,
                                   shielded=False)

    # Shielding is off because an edge of the wide region lies on the metal
    # edge it came from, which would hide the space between two wide lines.
    # That space is then found from each side, so pairs are counted once.
    spaces = {}
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        spaces[key] = pair.distance() * dbu
    violations = sum(1 for value in spaces.values() if value < space - 1e-9)
    closest = min(spaces.values()) if spaces else None
    return Result(rule, layer_name, violations, closest, space, "closest")


# ============================================================================
# Report
# ============================================================================

def check(regions, dbu):
    results = [check_tie_distance(regions, dbu)]
    for rule in WIDE_RULES:
        results.append(check_wide_space(regions, dbu, *rule))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        regions, dbu = load(args.gds, args.cell)
    except InputError as error:
        print(f"check_layout_rules: {error}", file=sys.stderr)
        return 2

    results = check(regions, dbu)
    print(f"{'rule':<7} {'layer':<10} {'figure':<9} {'violations':>10} {'worst um':>10} {'limit um':>8}")
    for result in results:
        print(result.line())
    failed = sum(result.violations for result in results)
    print(f"{args.cell}: {failed} violation(s)" if failed else f"{args.cell}: no violation")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# rules.py   latch-up and wide-line spacing on drawn cells
# ----------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# ----------------------------------------------------------------------
# kit figures
# ----------------------------------------------------------------------
# GDS layer and datatype (SG13G2 Layout Rules, Section 2)
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD:block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell":       (46, 0),
    "PWell:block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# LU.b (SG13G2 Layout Rules, Section 7.2.2)
LATCHUP_DISTANCE = 20.0


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    width: float        # um, the line must be wider than this
    run: float          # um, over a parallel run longer than this
    space: float        # um, minimum


# SG13G2 Layout Rules, Sections 5.16 (Metal1), 5.17 (Metal2 to Metal5) and
# 5.25 (TopMetal2).  Metal1 carries the 1 um run condition of M1.e and also
# has the 0.6 um rule M1.f, as Metal2 to Metal5 do.
SPACING_RULES = [
    SpacingRule("M1.e",   "Metal1",     0.3,  1.0, 0.22),
    SpacingRule("M1.f",   "Metal1",    10.0, 10.0, 0.6),
    *[rule for number in range(2, 6) for rule in (
        SpacingRule(f"M{number}.e", f"Metal{number}",  0.39,  1.0, 0.24),
        SpacingRule(f"M{number}.f", f"Metal{number}", 10.0,  10.0, 0.6),
    )],
    SpacingRule("TM2.bR", "TopMetal2",  5.0, 50.0, 5.0),
]

# Tie growth: the disc is a regular polygon with its vertices on the
# radius, so a covered point is at most that far away and the figure errs
# high by under 0.03 percent.
DISC_VERTICES = 128
SEARCH_STEPS = 40


class RulesError(Exception):
    pass


@dataclass
class Result:
    cell: str
    rule: str
    layer: str
    figure: float | None       # um, None when the rule finds nothing to measure
    note: str                  # shown in place of a missing figure
    limit: float
    largest: bool              # the limit is a maximum (LU.b) rather than a minimum
    passed: bool


# ----------------------------------------------------------------------
# reading
# ----------------------------------------------------------------------
@dataclass
class Cell:
    name: str
    dbu: float
    extent: db.Box
    regions: dict


def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise RulesError(f"{path}: cannot read: {failure}") from failure

    tops = layout.top_cells()
    if not tops:
        raise RulesError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise RulesError(f"{path}: {len(tops)} top cells ({names}), expected one")
    top = tops[0]

    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
        region.merge()
        regions[name] = region
    return Cell(top.name, layout.dbu, top.bbox(), regions)


# ----------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------
def derived_layers(cell):
    """N+ Activ in PWell and contacted substrate ties.

    Both follow the SG13G2 Layout Rules, Section 4.2, where PWell lies
    outside PWell:block as well as outside NWell.
    """
    layers = cell.regions
    extent = db.Region(cell.extent.enlarged(1, 1))
    pwell = (extent - (layers["NWell"] + layers["PWell:block"])) + layers["PWell"]
    nsd = (extent - (layers["pSD"] + layers["nSD:block"])) + layers["nSD"]
    nplus = layers["Activ"] & nsd & pwell

    # The rules define a tie without its contact.  An uncontacted tie holds
    # nothing, so a tie must overlap Cont to count here.
    ties = (layers["Activ"] & layers["pSD"] & pwell).overlapping(layers["Cont"])
    return nplus, ties


def disc(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISC_VERTICES)),
                                round(radius * math.sin(2 * math.pi * k / DISC_VERTICES)))
                       for k in range(DISC_VERTICES)])


def covered(nplus, ties, radius):
    return (nplus - ties.minkowski_sum(disc(radius))).is_empty()


def farthest_distance(nplus, ties):
    """Largest distance in dbu from any point of nplus to the nearest tie."""
    span = nplus.bbox() + ties.bbox()
    low = 0
    diagonal = math.hypot(span.width(), span.height())
    high = math.ceil(diagonal / math.cos(math.pi / DISC_VERTICES)) + 1
    if not covered(nplus, ties, high):
        raise RulesError("tie growth does not reach the far corner of the cell")

    for _ in range(SEARCH_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        if covered(nplus, ties, middle):
            high = middle
        else:
            low = middle
    if high - low > 1:
        raise RulesError(f"tie distance not resolved in {SEARCH_STEPS} steps")
    return high


def latchup(cell):
    """LU.b measured over every point of the N+ Activ, as the rule reads.

    The kit's deck flags only an N+ area that no part of a grown tie
    reaches, so a long area that ends beyond 20 um fails here and passes
    there.
    """
    if cell.regions["Activ"].is_empty():
        raise RulesError(f"{cell.name}: no Activ {LAYERS['Activ']}, so LU.b cannot run")
    nplus, ties = derived_layers(cell)

    result = Result(cell.name, "LU.b", "N+Activ", None, "", LATCHUP_DISTANCE, True, True)
    if nplus.is_empty():
        result.note = "no N+ in PWell"
    elif ties.is_empty():
        result.note = "no substrate tie"
        result.passed = False
    else:
        result.figure = farthest_distance(nplus, ties) * cell.dbu
        result.passed = bool(result.figure <= LATCHUP_DISTANCE)
    return result


# ----------------------------------------------------------------------
# wide-line spacing
# ----------------------------------------------------------------------
def edge_array(edges):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges.each()],
                    dtype=float).reshape(-1, 4)


def smallest_space(wide_edges, metal_edges, run):
    """Smallest gap in dbu between a wide edge and a facing edge beside it for over run dbu.

    KLayout orients every edge with the inside of its polygon on the right,
    so a facing edge is antiparallel and lies on the outer side.  Shapes in
    between are not taken as a shield, so a pair can be counted that the
    kit's deck leaves out.
    """
    x1, y1, x2, y2 = metal_edges.T
    dx = x2 - x1
    dy = y2 - y1
    best = None
    for ax, ay, bx, by in wide_edges:
        ex = bx - ax
        ey = by - ay
        length = math.hypot(ex, ey)
        ux, uy = ex / length, ey / length

        facing = (ex * dy - ey * dx == 0) & (ex * dx + ey * dy < 0)
        gap = (x1 - ax) * -uy + (y1 - ay) * ux
        start = (x1 - ax) * ux + (y1 - ay) * uy
        stop = (x2 - ax) * ux + (y2 - ay) * uy
        overlap = (np.minimum(length, np.maximum(start, stop))
                   - np.maximum(0.0, np.minimum(start, stop)))

        chosen = facing & (gap > 0) & (overlap > run)
        if chosen.any():
            nearest = float(gap[chosen].min())
            best = nearest if best is None else min(best, nearest)
    return best


def line_spacing(cell, rule):
    metal = cell.regions[rule.layer]
    result = Result(cell.name, rule.name, rule.layer, None, "", rule.space, False, True)
    if metal.is_empty():
        result.note = f"no {rule.layer}"
        return result

    # TM2.bR is not checked within IND
    lines = metal - cell.regions["IND"] if rule.name == "TM2.bR" else metal

    # Opening by half the width keeps exactly the parts wider than it
    half = round(rule.width / 2 / cell.dbu)
    wide = lines.sized(-half).sized(half) & lines
    if wide.is_empty():
        result.note = "no wide line"
        return result

    wide_edges = edge_array(wide.edges() & metal.edges())
    space = smallest_space(wide_edges, edge_array(metal.edges()), round(rule.run / cell.dbu))
    if space is None:
        result.note = "no neighbour"
        return result
    result.figure = space * cell.dbu
    result.passed = bool(space >= round(rule.space / cell.dbu))
    return result


# ----------------------------------------------------------------------
# cells and report
# ----------------------------------------------------------------------
def check(path):
    cell = read_cell(path)
    return [latchup(cell)] + [line_spacing(cell, rule) for rule in SPACING_RULES]


def table(results):
    rows = [("cell", "rule", "layer", "worst", "limit", "result")]
    for result in results:
        worst = f"{result.figure:.3f}" if result.figure is not None else result.note
        limit = f"{'<=' if result.largest else '>='} {result.limit:g}"
        rows.append((result.cell, result.rule, result.layer, worst, limit,
                     "pass" if result.passed else "FAIL"))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return "\n".join("  ".join(text.ljust(width) if column < 3 else text.rjust(width)
                               for column, (text, width) in enumerate(zip(row, widths))).rstrip()
                     for row in rows)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing, in um.")
    parser.add_argument("gds", nargs="+")
    options = parser.parse_args(arguments)

    results = []
    errors = []
    for path in options.gds:
        try:
            results += check(path)
        except RulesError as failure:
            errors.append(str(failure))

    if results:
        print(table(results))
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    failed = [result for result in results if not result.passed]
    for result in failed:
        print(f"violation: {result.cell} {result.rule} "
              f"{result.note or f'{result.figure:.3f} um'}", file=sys.stderr)
    if errors:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

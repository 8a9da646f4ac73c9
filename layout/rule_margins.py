import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LATCH_UP_DISTANCE = 20.0   # LU.b
SEARCH_STEP = 0.005        # the manufacturing grid


@dataclass
class WideRule:
    width: float      # lines wider than this
    run: float        # over a parallel run longer than this
    space: float


# WIDE-LINE SPACING
WIDE_RULES = {
    "Metal1": [WideRule(0.3, 1.0, 0.22), WideRule(10.0, 10.0, 0.6)],
    **{f"Metal{n}": [WideRule(0.39, 1.0, 0.24), WideRule(10.0, 10.0, 0.6)] for n in range(2, 6)},
    "TopMetal2": [WideRule(5.0, 50.0, 5.0)],
}


class LayoutError(Exception):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:  # gdstk raises plain errors on a broken stream
        raise LayoutError(f"{path}: not a readable GDS ({error})") from error
    tops = library.top_level()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    return tops[0]


def shapes(cell, layer):
    polygons = cell.get_polygons(layer=layer[0], datatype=layer[1])
    return gdstk.boolean(polygons, [], "or") if polygons else []


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


# LATCH-UP DISTANCE
def latch_up_distance(cell, layers):
    """Largest distance from any point of N+ Activ outside NWell to the nearest substrate tie
    (P+ Activ outside NWell), or None where there is no N+ area."""
    activ = shapes(cell, layers["Activ.drawing"])
    psd = shapes(cell, layers["pSD.drawing"])
    nwell = shapes(cell, layers["NWell.drawing"])
    outside = gdstk.boolean(activ, nwell, "not")
    n_plus = gdstk.boolean(outside, psd, "not")
    ties = gdstk.boolean(outside, psd, "and")
    if area(n_plus) == 0:
        return None
    if not ties:
        return float("inf")

    def covered(distance):
        grown = gdstk.offset(ties, distance, join="round", tolerance=256, use_union=True)
        return area(gdstk.boolean(n_plus, grown, "not")) < 1e-6

    (x0, y0), (x1, y1) = cell.bounding_box()
    low, high = 0.0, float(np.hypot(x1 - x0, y1 - y0)) + 1.0
    if not covered(high):
        return float("inf")
    while high - low > SEARCH_STEP:
        middle = (low + high) / 2
        low, high = (low, middle) if covered(middle) else (middle, high)
    return high


# EDGES
def boundary_edges(polygons, metal):
    """Axis-parallel edges of polygons that have metal on one side only, as rows of
    (horizontal, position, start, end, outward sign)."""
    rows, probes = [], []
    for polygon in polygons:
        points = polygon.points
        for start, end in zip(points, np.roll(points, -1, axis=0)):
            dx, dy = end - start
            if abs(dx) < 1e-9 and abs(dy) < 1e-9:
                continue
            if abs(dx) > 1e-9 and abs(dy) > 1e-9:
                raise LayoutError(f"edge from {tuple(start)} to {tuple(end)} is not axis-parallel")
            horizontal = abs(dy) < 1e-9
            middle = (start + end) / 2
            normal = np.array([0.0, 1.0]) if horizontal else np.array([1.0, 0.0])
            probes += [middle + 1e-3 * normal, middle - 1e-3 * normal]
            if horizontal:
                rows.append((True, start[1], min(start[0], end[0]), max(start[0], end[0])))
            else:
                rows.append((False, start[0], min(start[1], end[1]), max(start[1], end[1])))
    if not rows:
        return np.zeros((0, 5))
    inside = np.array(gdstk.inside(probes, metal)).reshape(-1, 2)
    keep = inside[:, 0] != inside[:, 1]
    sign = np.where(inside[:, 0], -1.0, 1.0)
    table = np.array([(float(h), p, a, b) for h, p, a, b in rows])
    return np.column_stack([table, sign])[keep]


def opening(polygons, width):
    """The parts of the shapes wider than width."""
    eroded = gdstk.offset(polygons, -(width / 2 + 1e-3), join="miter", use_union=True)
    return gdstk.offset(eroded, width / 2 + 1e-3, join="miter", use_union=True) if eroded else []


@dataclass
class Margin:
    margin: float
    gap: float
    run: float
    rule: WideRule
    place: tuple


def wide_line_margin(metal, rule):
    """The smallest space less rule.space beside lines wider than rule.width, over facing runs longer
    than rule.run, or None where no such line faces metal."""
    wide = opening(metal, rule.width)
    if not wide:
        return None
    wide_edges = boundary_edges(wide, wide)
    if len(wide_edges):
        # Where a wide part runs on into narrow metal, its edge is a cut through metal, not a side.
        cut = np.array(gdstk.inside([edge_probe(edge) for edge in wide_edges], metal), dtype=bool)
        wide_edges = wide_edges[~cut]
    edges = boundary_edges(metal, metal)
    best = None
    for horizontal, position, start, end, sign in wide_edges:
        same = edges[(edges[:, 0] == horizontal) & (edges[:, 4] == -sign)]
        gap = (same[:, 1] - position) * sign
        run = np.minimum(end, same[:, 3]) - np.maximum(start, same[:, 2])
        facing = (gap > 1e-6) & (run > rule.run)
        if not facing.any():
            continue
        index = np.argmin(np.where(facing, gap, np.inf))
        found = Margin(gap[index] - rule.space, gap[index], run[index], rule,
                       (start, position) if horizontal else (position, start))
        if best is None or found.margin < best.margin:
            best = found
    return best


def edge_probe(edge):
    horizontal, position, start, end, sign = edge
    middle = (start + end) / 2
    return (middle, position + sign * 1e-3) if horizontal else (position + sign * 1e-3, middle)


# REPORT
def report(path):
    """Lines to print, and whether every margin is met."""
    cell = load(path)
    layers = kit.layers()
    lines, passed = [], True

    distance = latch_up_distance(cell, layers)
    if distance is None:
        lines.append("LU.b: no N+ area outside NWell")
    elif distance == float("inf"):
        lines.append("LU.b: N+ area outside NWell with no substrate tie, margin negative")
        passed = False
    else:
        margin = LATCH_UP_DISTANCE - distance
        passed &= margin >= 0
        lines.append(f"LU.b: largest distance from N+ outside NWell to a substrate tie {distance:.3f} um, "
                     f"limit {LATCH_UP_DISTANCE:g} um, margin {margin:.3f} um")

    for name, rules in WIDE_RULES.items():
        metal = shapes(cell, layers[f"{name}.drawing"])
        margins = [found for found in (wide_line_margin(metal, rule) for rule in rules) if found]
        if not margins:
            lines.append(f"{name}: no line wider than {rules[0].width:g} um faces metal over a run above "
                         f"{rules[0].run:g} um")
            continue
        worst = min(margins, key=lambda found: found.margin)
        passed &= worst.margin >= 0
        lines.append(f"{name}: smallest margin {worst.margin:.3f} um, a space of {worst.gap:.3f} um over "
                     f"{worst.run:.2f} um beside a line wider than {worst.rule.width:g} um (rule "
                     f"{worst.rule.space:g} um) at ({worst.place[0]:.2f}, {worst.place[1]:.2f})")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Margins of LU.b and the wide-line spacing rules.")
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        lines, passed = report(args.gds)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    if not passed:
        print("error: a margin is negative", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())

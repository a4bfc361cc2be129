import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

# Layer numbers are those of the layer table in "SG13G2 Layout Rules" (section 2, Layer Table), which the
# kit's KLayout layer properties repeat. Only the drawing purposes take part, so pins, fillers and the
# Activ mask purpose (which is added at mask generation) are left out.
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# "SG13G2 Layout Rules", section 7.2.2, rule LU.b
LATCHUP_REACH = 20.0

CIRCLE_POINTS = 256
BISECTION_STEPS = 40


@dataclass
class WideRule:
    name: str
    layers: list
    width: float
    run: float
    space: float


# "SG13G2 Layout Rules", sections 5.16 (M1.e, M1.f), 5.17 (Mn.e, Mn.f) and 5.25 (TM2.bR)
WIDE_RULES = [
    WideRule("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    WideRule("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    WideRule("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    WideRule("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    WideRule("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


@dataclass
class Result:
    name: str
    description: str
    violations: int = 0
    worst: float = None
    where: tuple = None
    layer: str = ""
    ran: bool = True
    drawn: bool = True
    note: str = ""

    def line(self):
        text = f"{self.name:7s} {self.description}: "
        if not self.ran:
            return text + f"cannot run, {self.note}"
        if not self.drawn:
            return text + "not drawn"
        text += f"{plural(self.violations, 'violation')}, "
        if self.worst is None:
            return text + self.note
        layer = f" on {self.layer}" if self.layer else ""
        return text + f"worst {self.worst:.3f} um at ({self.where[0]:.3f}, {self.where[1]:.3f}){layer}"


def load(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops[:4]) + (", ..." if len(tops) > 4 else "") or "none"
        raise LayoutError(f"{path} has {len(tops)} top cells ({names}): give --cell")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    # Vertices lie on the circle, so the reach is never overstated, and one lies on each axis, so a
    # distance along an axis is exact.
    return db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])


def beyond(areas, ties, radius):
    if radius <= 0:
        return areas - ties
    return areas - ties.minkowski_sum(circle(radius)).merged()


def farthest(areas, ties, low, high, dbu):
    """Bisect the largest distance from areas to ties, known to lie above low and at most high (dbu)."""
    remainder = beyond(areas, ties, low)
    for _ in range(BISECTION_STEPS):
        if high - low <= 1:
            break
        middle = (low + high) // 2
        left = beyond(areas, ties, middle)
        if left.is_empty():
            high = middle
        else:
            low, remainder = middle, left
    where = next(remainder.each()).bbox().center().to_dtype(dbu)
    return high * dbu, (where.x, where.y)


def latchup(layout, cell):
    result = Result("LU.b", f"N+Activ in PWell within {LATCHUP_REACH:g} um of a substrate tie")
    dbu = layout.dbu
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        result.ran, result.note = False, "no Activ drawn"
        return result

    # derived layers of "SG13G2 Layout Rules", section 4.2 (Special Layer Configuration)
    extent = db.Region(cell.bbox())
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    pwell = (extent - wells) + shapes(layout, cell, PWELL)
    blocked = shapes(layout, cell, PSD) + shapes(layout, cell, NSD_BLOCK)
    nsd = (extent - blocked) + shapes(layout, cell, NSD)

    # Every portion of N+Activ in PWell is judged, as LU.b words it, while a substrate tie counts only
    # where its P+Activ lies wholly inside PWell.
    nplus = (activ & nsd & pwell).merged()
    ties = (activ & shapes(layout, cell, PSD)).merged().inside(pwell)

    if nplus.is_empty():
        result.ran, result.note = False, "no N+Activ in PWell"
        return result
    if ties.is_empty():
        result.violations = nplus.count()
        result.note = "no substrate tie in the layout"
        return result

    reach = round(LATCHUP_REACH / dbu)
    far = beyond(nplus, ties, reach)
    if far.is_empty():
        result.worst, result.where = farthest(nplus, ties, 0, reach, dbu)
    else:
        result.violations = nplus.interacting(far).count()
        span = (far + ties).bbox()
        result.worst, result.where = farthest(far, ties, reach, span.width() + span.height() + 1, dbu)
    return result


def along(edge):
    """The line that an edge lies on, and where the edge starts and ends along it."""
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    line = (dx, dy, dx * edge.p1.y - dy * edge.p1.x)
    ends = sorted((dx * edge.p1.x + dy * edge.p1.y, dx * edge.p2.x + dy * edge.p2.y))
    return line, ends[0], ends[1], math.hypot(dx, dy)


def index_lines(edges):
    index = {}
    for edge in edges.each():
        line, start, end, _ = along(edge)
        index.setdefault(line, []).append((start, end))
    return index


def longest(edge, index):
    line, start, end, scale = along(edge)
    return max((min(end, last) - max(start, first) for first, last in index.get(line, [])), default=0) / scale


def wide_spacing(layout, cell, rule):
    layers = rule.layers[0] if len(rule.layers) == 1 else f"{rule.layers[0]} to {rule.layers[-1]}"
    result = Result(rule.name, f"{layers} beside a line wider than {rule.width:g} um over a run above "
                               f"{rule.run:g} um, at least {rule.space:g} um")
    dbu = layout.dbu
    search = 2 * rule.space
    limit = round(rule.space / dbu)
    least_run = round(rule.run / dbu)
    result.drawn = False
    for name in rule.layers:
        metal = shapes(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        result.drawn = True

        # opening by half the width keeps the parts strictly wider than it
        half = round(rule.width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        wide_edges = index_lines((wide.edges() & metal.edges()).merged())

        pairs = metal.space_check(round(search / dbu), False, db.Metrics.Projection, None, None, None, True)
        for pair in pairs.each():
            run = max(longest(pair.first, wide_edges), longest(pair.second, wide_edges))
            if run <= least_run:
                continue
            space = pair.distance() * dbu
            where = pair.bbox().center().to_dtype(dbu)
            if pair.distance() < limit:
                result.violations += 1
            if result.worst is None or space < result.worst:
                result.worst, result.where, result.layer = space, (where.x, where.y), name
    if result.worst is None:
        result.note = f"none within {search:g} um"
    return result


def measure(layout, cell):
    results = [latchup(layout, cell)]
    for rule in WIDE_RULES:
        results.append(wide_spacing(layout, cell, rule))
    if not any(result.drawn for result in results[1:]):
        for result in results[1:]:
            result.ran, result.note = False, "no metal drawn"
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except LayoutError as error:
        print(f"layout rules: error, {error}", file=sys.stderr)
        return 2

    results = measure(layout, cell)
    for result in results:
        print(result.line())

    violations = sum(result.violations for result in results)
    stalled = sum(not result.ran for result in results)
    verdict = "pass" if violations == 0 and stalled == 0 else "fail"
    print(f"layout rules: {verdict} on {cell.name}, {plural(violations, 'violation')}, "
          f"{plural(stalled, 'check')} that could not run")
    return 0 if verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())

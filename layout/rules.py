# Latch-up and wide-line rule measurement

import argparse
import math
import sys

import klayout.db as db
import numpy

# LU.b
TIE_DISTANCE = 20.0
SAMPLE_STEP = 0.1

# wide-line classes: rule, layers, width above, run above, least space
WIDE_RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M2.e", ["Metal2"], 0.39, 1.0, 0.24),
    ("M3.e", ["Metal3"], 0.39, 1.0, 0.24),
    ("M4.e", ["Metal4"], 0.39, 1.0, 0.24),
    ("M5.e", ["Metal5"], 0.39, 1.0, 0.24),
    ("Mx.f", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
# how far beyond the rule the least spacing is still looked for
SEARCH_MARGIN = 2.0


class RuleError(Exception):
    pass


def read(path, name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    tops = [cell for cell in layout.top_cells()]
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise RuleError(f"{path} has no cell {name}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise RuleError(f"{path} has {len(tops)} top cells; name one")
    return layout, cell


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def sample_points(area, dbu, step):
    """Grid points over every part of a region, its corners and edges included"""
    points = []
    for trapezoid in area.decompose_trapezoids_to_region().each():
        box = trapezoid.bbox()
        left, bottom, right, top = (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu)
        xs = numpy.unique(numpy.append(numpy.arange(left, right, step), right))
        ys = numpy.unique(numpy.append(numpy.arange(bottom, top, step), top))
        grid = numpy.array(numpy.meshgrid(xs, ys)).reshape(2, -1).T
        if not trapezoid.is_box():
            inside = [trapezoid.inside(db.Point(round(x / dbu), round(y / dbu))) for x, y in grid]
            grid = grid[numpy.array(inside, dtype=bool)] if len(grid) else grid
        points.append(grid)
    return numpy.concatenate(points) if points else numpy.zeros((0, 2))


def distance_to(points, target, dbu):
    """Distance from each point to the nearest edge of a region

    N+ active and substrate ties never overlap, so no point lies inside the target.
    """
    segments = numpy.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in target.edges().each()],
                           dtype=float) * dbu
    if len(segments) == 0:
        return numpy.full(len(points), math.inf)
    result = numpy.empty(len(points))
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = numpy.maximum((direction ** 2).sum(axis=1), 1e-18)
    for first in range(0, len(points), 2000):
        chunk = points[first:first + 2000]
        offset = chunk[:, None, :] - start[None, :, :]
        along = numpy.clip((offset * direction[None, :, :]).sum(axis=2) / length[None, :], 0, 1)
        nearest = start[None, :, :] + along[:, :, None] * direction[None, :, :]
        result[first:first + 2000] = numpy.sqrt(((chunk[:, None, :] - nearest) ** 2).sum(axis=2)).min(axis=1)
    return result


def tie_distance(layout, cell):
    """Largest distance from N+ active outside a well to a contacted substrate tie"""
    dbu = layout.dbu
    active, select, well, contact = (region(layout, cell, name) for name in ("Activ", "pSD", "NWell", "Cont"))
    nplus = active - select - well
    ties = ((active & select) - well).interacting(contact)
    if nplus.is_empty():
        return 0.0, None
    points = sample_points(nplus, dbu, SAMPLE_STEP)
    distances = distance_to(points, ties, dbu)
    worst = int(numpy.argmax(distances))
    return float(distances[worst]), tuple(points[worst])


def wide_parts(metal, width, dbu):
    """Parts of a merged layer wider than width"""
    half = round(width / 2 / dbu)
    return metal.sized(-half).sized(half) & metal


def wide_spacing(layout, cell, layers, width, run, space):
    """Least spacing beside a wide line over a run above run, searched up to space + margin"""
    dbu = layout.dbu
    least = None
    where = None
    for name in layers:
        metal = region(layout, cell, name)
        if metal.is_empty():
            continue
        wide = wide_parts(metal, width, dbu)
        if wide.is_empty():
            continue

        # edges of the layer that bound a wide part
        boundary = wide.edges() & metal.edges()
        probe = round((space + SEARCH_MARGIN) / dbu)
        pairs = metal.space_check(probe, False, db.Metrics.Euclidian, None, round(run / dbu) + 1)
        for pair in pairs.each():
            if not any(not (db.Edges([edge]) & boundary).is_empty() for edge in (pair.first, pair.second)):
                continue
            gap = pair.distance() * dbu
            if least is None or gap < least:
                least = gap
                centre = pair.bbox().center()
                where = (name, centre.x * dbu, centre.y * dbu)
    return least, where


def measure(path, name=None):
    layout, cell = read(path, name)
    results = []
    distance, where = tie_distance(layout, cell)
    results.append(("LU.b", "largest distance from N+ active outside a well to a substrate tie",
                    distance, where, distance > TIE_DISTANCE - SAMPLE_STEP / math.sqrt(2), f"at most {TIE_DISTANCE:g}"))
    for rule, layers, width, run, space in WIDE_RULES:
        least, where = wide_spacing(layout, cell, layers, width, run, space)
        text = f"least space beside {'/'.join(layers)} wider than {width:g} um, run above {run:g} um"
        results.append((rule, text, least, where, least is not None and least < space - 1e-9, f"at least {space:g}"))
    return cell.name, results


def main(arguments):
    parser = argparse.ArgumentParser(description="measure LU.b and the wide-line spacings of a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    options = parser.parse_args(arguments)
    try:
        name, results = measure(options.gds, options.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print(f"rules: measured {options.gds}, cell {name}")
    failures = 0
    for rule, text, value, where, failed, limit in results:
        if value is None:
            shown = f"none within {SEARCH_MARGIN:g} um beyond the rule"
        elif math.isinf(value):
            shown = "no substrate tie"
            failed = True
        else:
            shown = f"{value:.3f} um"
        place = f" at ({where[-2]:.2f}, {where[-1]:.2f})" if where else ""
        verdict = "VIOLATION" if failed else "ok"
        print(f"{rule}: {text}: {shown}{place} ({limit}) {verdict}")
        failures += failed
    print(f"rules: {failures} violation(s)")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

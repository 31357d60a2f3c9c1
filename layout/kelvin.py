# Kelvin taps of the sense resistor

import argparse
import sys

import klayout.db as db
import klayout.pex as pex
import numpy

# metal stack, bottom up: name, GDS layer, sheet resistance in Ohm a square
# (the kit's Magic extraction tech, first style)
METALS = [
    ("Metal1", (8, 0), 0.110),
    ("Metal2", (10, 0), 0.088),
    ("Metal3", (30, 0), 0.088),
    ("Metal4", (50, 0), 0.088),
    ("Metal5", (67, 0), 0.088),
    ("TopMetal1", (126, 0), 0.018),
]

# cuts between neighbouring metals: name, GDS layer, Ohm a cut, cut edge in um
# (same tech file; klayout.pex takes a via's resistance as Ohm times cut area)
VIAS = [
    ("Via1", (19, 0), 9.0, 0.19),
    ("Via2", (29, 0), 9.0, 0.19),
    ("Via3", (49, 0), 9.0, 0.19),
    ("Via4", (66, 0), 9.0, 0.19),
    ("TopVia1", (125, 0), 2.2, 0.42),
]

# Square counting misreads bent straps (five times high on an L), so the metal is triangulated.
# Well-shaped triangles of at most 1 um2 read the known-answer cases within 1% of 0.05 um2 ones,
# in a tenth of the time.
TRIANGLE_AREA = 1.0
TRIANGLE_QUALITY = 1.0

CONT = (6, 0)
ACTIV = (1, 0)
EXTBLOCK = (111, 0)
LABEL_DATATYPE = 25

# R_S, ten rsil strips in parallel
SENSE_RESISTANCE = 1.83
LIMIT_MOHM = 5.0
NEGATIVE_FLOOR = -1e-4


class KelvinError(Exception):
    pass


def um(value, dbu):
    return int(round(value / dbu))


def _layer(layout, pair):
    index = layout.find_layer(*pair)
    return index


def flat_region(layout, cell, pair):
    index = _layer(layout, pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


class Stack:
    """Every metal and cut shape of a cell, flattened and merged"""

    def __init__(self, layout, cell):
        self.dbu = layout.dbu
        self.metals = [flat_region(layout, cell, pair) for _, pair, _ in METALS]
        self.cuts = [flat_region(layout, cell, pair) for _, pair, _, _ in VIAS]
        self.cont = flat_region(layout, cell, CONT)
        self.activ = flat_region(layout, cell, ACTIV)
        self.extblock = flat_region(layout, cell, EXTBLOCK)

    def net(self, level, point):
        """Metal of the net that holds point on metal level (0 is Metal1), grown through the cuts"""
        seed = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        net = [db.Region() for _ in self.metals]
        net[level] = self.metals[level].interacting(seed)
        if net[level].is_empty():
            raise KelvinError(f"no {METALS[level][0]} under ({point.x * self.dbu:.3f}, {point.y * self.dbu:.3f})")

        # grow up and down through every cut until nothing is added
        grown = True
        while grown:
            grown = False
            for index, cuts in enumerate(self.cuts):
                below, above = index, index + 1
                joined = cuts.interacting(net[below]) + cuts.interacting(net[above])
                for level_index in (below, above):
                    more = self.metals[level_index].interacting(joined)
                    if not (more - net[level_index]).is_empty():
                        net[level_index] = (net[level_index] + more).merged()
                        grown = True
        return net

    def net_cuts(self, net):
        return [cuts.interacting(net[index]).interacting(net[index + 1]) for index, cuts in enumerate(self.cuts)]


def technology():
    tech = pex.RExtractorTech()
    for index, (_, _, sheet) in enumerate(METALS):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = index
        conductor.resistance = sheet
        conductor.algorithm = pex.Algorithm.Tesselation
        conductor.triangulation_max_area = TRIANGLE_AREA
        conductor.triangulation_min_b = TRIANGLE_QUALITY
        tech.add_conductor(conductor)
    for index, (_, _, resistance, edge) in enumerate(VIAS):
        via = pex.RExtractorTechVia()
        via.cut_layer = 100 + index
        via.bottom_conductor = index
        via.top_conductor = index + 1
        via.resistance = resistance * edge * edge
        tech.add_via(via)
    return tech


def network(stack, net, vertex_ports, polygon_ports):
    """Resistor network of net; ports are (metal level, Point) and (metal level, Polygon) lists"""
    regions = {index: region for index, region in enumerate(net) if not region.is_empty()}
    for index, cuts in enumerate(stack.net_cuts(net)):
        if not cuts.is_empty():
            regions[100 + index] = cuts
    vertices = {}
    for level, point in vertex_ports:
        vertices.setdefault(level, []).append(point)
    polygons = {}
    for level, polygon in polygon_ports:
        polygons.setdefault(level, []).append(polygon)
    extracted = pex.RNetExtractor(stack.dbu).extract(technology(), regions, vertices, polygons)
    return extracted, vertices, polygons


def _port_key(node):
    kind = "V" if node.type() == pex.RNodeType.VertexPort else "P"
    return (kind, node.layer(), node.port_index())


def conductance(extracted, groups):
    """Conductance matrix of the network with each group of port keys joined into one node

    Returns the matrix, indexed by node, and the node of each group.
    """
    index = {}
    for node in extracted.each_node():
        index[node.object_id()] = len(index)
    ends = {}
    for node in extracted.each_node():
        if node.type() != pex.RNodeType.Internal:
            ends[_port_key(node)] = index[node.object_id()]
    for group in groups:
        for key in group:
            if key not in ends:
                raise KelvinError(f"port {key} is not connected to the net")

    # join each group, and the ends of every zero-ohm element
    alias = list(range(len(index)))

    def root(node):
        while alias[node] != node:
            alias[node] = alias[alias[node]]
            node = alias[node]
        return node

    def join(a, b):
        alias[root(b)] = root(a)

    for group in groups:
        for key in group[1:]:
            join(ends[group[0]], ends[key])
    first, second, values = [], [], []
    for element in extracted.each_element():
        a, b = index[element.a().object_id()], index[element.b().object_id()]
        resistance = element.resistance()
        # the triangulation may give small negative conductances, as finite elements do, and
        # infinite resistances across right angles, which conduct nothing
        if numpy.isnan(resistance):
            raise KelvinError("the network has a resistor of no value")
        if numpy.isinf(resistance):
            continue
        if resistance == 0:
            join(a, b)
        else:
            first.append(a)
            second.append(b)
            values.append(resistance)
    roots = numpy.array([root(node) for node in range(len(index))], dtype=int)
    _, alias = numpy.unique(roots, return_inverse=True)
    size = int(alias.max()) + 1
    nodes = [int(alias[ends[group[0]]]) for group in groups]
    if len(set(nodes)) != len(nodes):
        raise KelvinError("two ends are the same node")

    # stamp every resistor between distinct nodes
    a, b = alias[numpy.array(first, dtype=int)], alias[numpy.array(second, dtype=int)]
    g = 1.0 / numpy.array(values)
    keep = a != b
    a, b, g = a[keep], b[keep], g[keep]
    matrix = numpy.zeros((size, size))
    numpy.add.at(matrix, (a, a), g)
    numpy.add.at(matrix, (b, b), g)
    numpy.add.at(matrix, (a, b), -g)
    numpy.add.at(matrix, (b, a), -g)
    return matrix, nodes


def voltages(matrix, ground, source):
    """Node voltages for 1 A from source into ground; nodes without a resistor read nan"""
    size = len(matrix)
    used = [node for node in range(size) if node != ground and matrix[node, node] != 0]
    if source not in used:
        raise KelvinError("no resistor reaches the injection node")
    reduced = matrix[numpy.ix_(used, used)]
    current = numpy.zeros(len(used))
    current[used.index(source)] = 1.0
    try:
        solved = numpy.linalg.solve(reduced, current)
    except numpy.linalg.LinAlgError:
        raise KelvinError("the ends are not joined by metal") from None
    result = numpy.full(size, numpy.nan)
    result[used] = solved
    result[ground] = 0.0
    return result


def two_point(extracted, group_x, group_y):
    """Resistance between two groups of port keys, each group joined into one node"""
    matrix, (x_node, y_node) = conductance(extracted, [group_x, group_y])
    return float(voltages(matrix, y_node, x_node)[x_node])


def shared(extracted, heads, load_end, tap):
    """Resistance that the load current, from load_end into the heads, shares with the tap

    It is the tap's voltage above the heads for 1 A of load current; no current flows in the
    tap, so a vertex port adds no spreading resistance to it.
    """
    matrix, (heads_node, load_node, tap_node) = conductance(extracted, [heads, load_end, tap])
    value = float(voltages(matrix, heads_node, load_node)[tap_node])
    if not numpy.isfinite(value):
        raise KelvinError("the tap is not joined to the heads by metal")

    # A passive network cannot give a negative value; the triangulation's own error stays in microohms.
    if value < NEGATIVE_FLOOR:
        raise KelvinError(f"the tap reads {1000 * value:.3f} mOhm, below zero, so the network is garbled")
    return value


def keys(kind, ports):
    counters = {}
    result = []
    for level, _ in ports:
        number = counters.get(level, 0)
        counters[level] = number + 1
        result.append((kind, level, number))
    return result


def measure_tap(stack, seed, heads, load_end, tap):
    """Shared resistance of one tap; each argument is (level, Point) or a list of (level, Polygon)"""
    net = stack.net(*seed)
    vertex_ports, polygon_ports, groups = [], [], []
    for ports in (heads, load_end, tap):
        ports = ports if isinstance(ports, list) else [ports]
        if not ports:
            raise KelvinError("a port group is empty")
        if isinstance(ports[0][1], db.Point):
            groups.append(("V", len(vertex_ports), ports))
            vertex_ports.extend(ports)
        else:
            groups.append(("P", len(polygon_ports), ports))
            polygon_ports.extend(ports)
    extracted, _, _ = network(stack, net, vertex_ports, polygon_ports)
    all_vertex, all_polygon = keys("V", vertex_ports), keys("P", polygon_ports)
    resolved = []
    for kind, start, ports in groups:
        table = all_vertex if kind == "V" else all_polygon
        resolved.append(table[start:start + len(ports)])
    return shared(extracted, *resolved)


def labels(layout, top, text):
    """(cell name, metal level, Point) of every label text below top, in top's coordinates"""
    found = []
    for level, (_, (number, _), _) in enumerate(METALS):
        index = layout.find_layer(number, LABEL_DATATYPE)
        if index is None:
            continue
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string == text:
                position = shapes.trans() * (db.Point() + shape.text_pos)
                found.append((shapes.cell().name, level, position))
            shapes.next()
    return found


def instance_box(top, name):
    boxes = [instance.bbox() for instance in top.each_inst() if instance.cell.name == name]
    if len(boxes) != 1:
        raise KelvinError(f"expected one {name} in {top.name}, found {len(boxes)}")
    return boxes[0]


def one_label(found, cell, text):
    matches = [(level, point) for name, level, point in found if name == cell]
    if len(matches) != 1:
        raise KelvinError(f"expected one label {text} in {cell}, found {len(matches)}")
    return matches[0]


def strip_heads(stack, net, inside):
    """Contact bars of the resistor heads on net, within box inside"""
    region = db.Region(inside)
    bars = stack.cont.inside(stack.extblock).interacting(net[0]) & region
    return [(0, polygon) for polygon in bars.each()]


def drain_contacts(stack, net, inside):
    region = db.Region(inside)
    contacts = (stack.cont & stack.activ).interacting(net[0]) & region
    merged = contacts.merged()
    return [(0, polygon) for polygon in merged.each()]


def read(path, name):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise KelvinError(f"cannot read {path}: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise KelvinError(f"{path} has no cell {name}")
    return layout, top


def measure(path, top_name="jerboa_ldo", core="jerboa_core", pass_cell="jerboa_pass"):
    """Shared resistance of the vin tap and the sense tap of the macro in path, in Ohm"""
    layout, top = read(path, top_name)
    stack = Stack(layout, top)
    pass_box = instance_box(top, pass_cell)
    vin_labels = labels(layout, top, "vin")
    sense_labels = labels(layout, top, "sense")
    pin = one_label(vin_labels, top_name, "vin")
    vin_tap = one_label(vin_labels, core, "vin")
    sense_tap = one_label(sense_labels, core, "sense")

    # load current enters at the pin and leaves into the vin-side heads
    print(f"kelvin: vin net from the pin on {METALS[pin[0]][0]}")
    vin_net = stack.net(*pin)
    vin_heads = strip_heads(stack, vin_net, pass_box)
    if not vin_heads:
        raise KelvinError("no resistor head on the vin net inside the pass group")
    vin_shared = measure_tap(stack, pin, vin_heads, pin, vin_tap)

    # load current leaves the sense-side heads into the pass device's drain
    print(f"kelvin: sense net from the core's sense port on {METALS[sense_tap[0]][0]}")
    sense_net = stack.net(*sense_tap)
    sense_heads = strip_heads(stack, sense_net, pass_box)
    drains = drain_contacts(stack, sense_net, pass_box)
    if not sense_heads or not drains:
        raise KelvinError("no resistor head or no drain contact on the sense net inside the pass group")
    sense_shared = measure_tap(stack, sense_tap, sense_heads, drains, sense_tap)
    return {"vin": vin_shared, "sense": sense_shared}


def report(values, limit=LIMIT_MOHM):
    """Print each tap and the limit's shift; return the taps above limit, worst first"""
    failed = []
    total = 0.0
    for tap, ohm in values.items():
        milliohm = 1000 * ohm
        total += ohm
        shift = -100 * ohm / (SENSE_RESISTANCE + ohm)
        verdict = "FAIL" if milliohm > limit else "ok"
        print(f"kelvin: {tap} tap shares {milliohm:.3f} mOhm with the load current, "
              f"current limit {shift:+.3f}% ({verdict}, limit {limit:g} mOhm)")
        if milliohm > limit:
            failed.append((milliohm, tap))
    print(f"kelvin: both taps together {1000 * total:.3f} mOhm, "
          f"current limit {-100 * total / (SENSE_RESISTANCE + total):+.3f}%")
    return [tap for _, tap in sorted(failed, reverse=True)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="metal resistance shared by the load current and the sense taps")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="jerboa_ldo")
    arguments = parser.parse_args(argv)
    try:
        values = measure(arguments.gds, arguments.cell)
    except KelvinError as error:
        print(f"kelvin: FAILED, {error}")
        return 1
    failed = report(values)
    if failed:
        print(f"kelvin: FAILED, {', '.join(failed)} above {LIMIT_MOHM:g} mOhm")
        return 1
    print("kelvin: passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())

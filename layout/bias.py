# Bias group

from parts import METAL_PAD, POLY_BAR, Mos, Sheet

CELL = "core_bias"
WIRE = 0.3
TRACK = METAL_PAD

# kit PCell margins beyond the active area
WELL_EDGE = 0.62
IMPLANT_SIDE = 0.18
IMPLANT_END = 0.4

# pull-up array
# Each unit is drawn as two fingers in each row, so that both rows hold every unit.
UNITS = 25
UNIT_FINGERS = 2
FINGER = 6.0
LENGTH = 2.0
PITCH = 2.38
DUMMY_FINGERS = 2
BIAS_UNITS = {"regulate": 11, "pbias": 12, "tbias": 13}
ROW_A = 0.0
ROW_B = 8.2
ARRAY_TAP = (6.8, 7.4)
STRAP_LOW = 1.5
STRAP_HIGH = 4.5

# leaker and enable PMOS
SMALL_TOP = -2.7
SMALL_TAP = (-1.9, -1.3)
LEAKER_X = 20.0
LEAKER_UNITS = 5
LEAKER_STEP = 10.38
SMALL_X = 4.5
SMALL_GAP = 1.0

# Metal2 bundle
BUNDLE_TOP = -6.2
BUNDLE_PITCH = 0.8
BUNDLE_NETS = ["en", "disable", "enable", "enb", "start", "pbias", "regulate", "nbias", "tbias"]

# NMOS row
NMOS_TOP = -13.9
NMOS_X = 88.0
NMOS_GAP = 1.0
NMOS_TAP = (-17.2, -16.8)

# resistor row
RESISTOR_X = 0.0
RESISTOR_PITCH = 2.0
RESISTOR_Y = -27.73
RESISTOR_TAP = (-29.33, -28.93)
RESISTOR_LENGTH = 14.0
HEAD = 0.28
HEAD_INSET = 0.02

# ports and capacitor
PORT_Y = 17.6
VSS_X = -4.5
VIN_X = -1.0
EN_X = 30.0
ENB_X = 40.0
SPINE = (-1.3, -0.8)
MIM_X = 134.0
MIM_Y = 0.6
ISLAND = 2.0
ISLAND_GAP = 1.0
JOG_Y = 15.6
WELL = (-5.5, 15.3)
OXIDE_MARGIN = 0.5


class Bundle:
    """Horizontal Metal2 tracks, one a net, drawn once every reach is known"""

    def __init__(self, sheet, nets):
        self.sheet = sheet
        self.y = {net: BUNDLE_TOP - index * BUNDLE_PITCH for index, net in enumerate(nets)}
        self.reach = {net: [] for net in nets}

    def metal3(self, x, y, net):
        """Drop from a Metal3 via stack at (x, y) onto the net's track"""
        self.sheet.wire(3, [(x, y), (x, self.y[net])], WIRE)
        self.land(x, net, 2)

    def metal1(self, x, y, net):
        """Run a Metal1 stub from a gate bar at (x, y) onto the net's track"""
        self.sheet.wire(1, [(x, y), (x, self.y[net])], WIRE)
        self.land(x, net, 1)

    def land(self, x, net, bottom):
        self.sheet.via(x, self.y[net], bottom, 3 if bottom == 2 else 2)
        self.reach[net].append(x)

    def draw(self):
        half = TRACK / 2
        for net, xs in self.reach.items():
            y = self.y[net]
            self.sheet.rect("metal2", min(xs) - half, y - half, max(xs) + half, y + half)


def array_row(sheet, y, gate, tap_y):
    """One row: a dummy, the 25 units two fingers each, a dummy; sources to the tap"""
    dummy_width = DUMMY_FINGERS * FINGER
    main_x = DUMMY_FINGERS * PITCH
    right_x = main_x + UNITS * UNIT_FINGERS * PITCH
    left = Mos(sheet, "phv", dummy_width, LENGTH, DUMMY_FINGERS, 0.0, y, gate)
    main = Mos(sheet, "phv", UNITS * UNIT_FINGERS * FINGER, LENGTH, UNITS * UNIT_FINGERS, main_x, y, gate)
    right = Mos(sheet, "phv", dummy_width, LENGTH, DUMMY_FINGERS, right_x, y, gate)

    # tie the dummies, gate included, to the well
    for dummy in (left, right):
        dummy.extend(dummy.strips, tap_y)
        dummy.extend(dummy.drains(), dummy.gate_y)
    main.extend(main.sources(), tap_y)
    return main, left, right


def unit_drain(main, unit):
    return main.centre(main.strips[UNIT_FINGERS * unit + 1])


def draw_array(sheet):
    print("bias: pull-up array")
    low, high = ARRAY_TAP
    tap_y = (low + high) / 2
    row_a, left_a, right_a = array_row(sheet, ROW_A, "bottom", tap_y)
    row_b, _, right_b = array_row(sheet, ROW_B, "top", tap_y)
    sheet.ntap(SPINE[0], low, right_a.right + 0.1, high)

    # cover both rows with one implant
    box = left_a.bbox + right_b.bbox
    left, right = box.left + WELL_EDGE - IMPLANT_SIDE, box.right - WELL_EDGE + IMPLANT_SIDE
    for y in (ROW_A, ROW_B):
        sheet.rect("psd", left, y - IMPLANT_END, right, y + FINGER + IMPLANT_END)

    # strap the pull-up drains of each row onto the gate net
    pull_ups = [unit for unit in range(UNITS) if unit not in BIAS_UNITS.values()]
    for row, strap, pad in ((row_a, ROW_A + STRAP_LOW, ROW_A + STRAP_HIGH), (row_b, ROW_B + STRAP_HIGH, ROW_B + STRAP_LOW)):
        row.strap([row.strips[UNIT_FINGERS * unit + 1] for unit in pull_ups], strap)
        for unit in BIAS_UNITS.values():
            sheet.via(unit_drain(row, unit), pad, 1, 3)
    return row_a, row_b, right_a


def draw_small(sheet, bundle):
    print("bias: enable buffer PMOS and start-up leaker")
    devices = [("XME1", 2.0, 1, "disable", "en"), ("XME3", 2.0, 1, "enable", "disable"),
               ("XME5", 4.0, 2, "enb", "enable"), ("XMD1", 2.0, 1, "pbias", "enable")]
    tap_y = sum(SMALL_TAP) / 2
    x = SMALL_X
    for _, width, fingers, drain, gate in devices:
        mos = Mos(sheet, "phv", width, 0.5, fingers, x, SMALL_TOP - width / fingers)
        mos.extend(mos.sources(), tap_y)
        for strip in mos.drains():
            centre = mos.centre(strip)
            sheet.via(centre, (mos.bottom + mos.top) / 2, 1, 3)
            bundle.metal3(centre, (mos.bottom + mos.top) / 2, drain)
        bundle.metal1(sum(mos.gate_span) / 2, mos.gate_y, gate)
        x = mos.bbox.right - WELL_EDGE + SMALL_GAP

    # chain the leaker on shared diffusion
    units = []
    for index in range(LEAKER_UNITS):
        units.append(Mos(sheet, "phv", 0.3, 10.0, 1, LEAKER_X + index * LEAKER_STEP, SMALL_TOP - 0.3))
    first, last = units[0], units[-1]
    sheet.rect("gatpoly", first.gate_span[0], first.gate_y - 0.15, last.gate_span[1], first.gate_y + 0.15)
    sheet.rect("metal1", first.gate_span[0], first.gate_y - 0.15, last.gate_span[1], first.gate_y + 0.15)
    bundle.metal1(first.gate_span[0] + 5.0, first.gate_y, "disable")
    first.extend(first.strips[:1], tap_y)

    # widen the inner nodes to the Metal1 minimum area
    for unit in units[1:]:
        a, b = unit.strips[0]
        sheet.rect("metal1", a, unit.bottom - 0.16, b, unit.top + 0.16)
    start = last.centre(last.strips[-1])
    sheet.via(start, (last.bottom + last.top) / 2, 1, 3)
    bundle.metal3(start, (last.bottom + last.top) / 2, "start")

    low, high = SMALL_TAP
    sheet.ntap(SPINE[0], low, last.right + 1.0, high)
    return last.right + 1.0


def draw_nmos(sheet, bundle):
    print("bias: reference, start-up, enable and clamp NMOS")
    devices = [
        ("XMD4", 1.0, 0.6, "tbias", "disable", "vss"),
        ("XMD3", 1.0, 0.6, "regulate", "disable", "vss"),
        ("XMD2", 1.0, 0.6, "nbias", "disable", "vss"),
        ("XM2", 2.0, 1.0, "pbias", "regulate", "nbias"),
        ("XM1", 2.0, 1.0, "regulate", "nbias", "vss"),
        ("XMS11", 2.0, 1.0, "start", "nbias", "vss"),
        ("XMS12", 1.0, 10.0, "pbias", "start", "vss"),
        ("XMS13", 1.0, 0.6, "start", "disable", "vss"),
        ("XME2", 1.0, 0.6, "disable", "en", "vss"),
        ("XME4", 1.0, 0.6, "enable", "disable", "vss"),
        ("XME6", 2.0, 0.6, "enb", "enable", "vss"),
    ]
    tap_y = sum(NMOS_TAP) / 2
    x = NMOS_X
    for _, width, length, drain, gate, source in devices:
        mos = Mos(sheet, "nhv", width, length, 1, x, NMOS_TOP - width, gate="top")
        middle = (mos.bottom + mos.top) / 2
        for strip, net in ((mos.strips[0], source), (mos.strips[1], drain)):
            if net == "vss":
                mos.extend([strip], tap_y)
            else:
                sheet.via(mos.centre(strip), middle, 1, 3)
                bundle.metal3(mos.centre(strip), middle, net)
        bundle.metal1(sum(mos.gate_span) / 2, mos.gate_y, gate)
        right = mos.right
        bar_top = mos.gate_y + POLY_BAR / 2
        x = mos.bbox.right + NMOS_GAP

    # tie the substrate under the row
    low, high = NMOS_TAP
    sheet.ptap(NMOS_X - 1.0, low, right + 1.0, high)
    sheet.rect("tgo", NMOS_X - 1.0 - OXIDE_MARGIN, low - OXIDE_MARGIN, right + 1.0 + OXIDE_MARGIN, bar_top + OXIDE_MARGIN)
    return NMOS_X - 1.0


def draw_resistors(sheet):
    print("bias: reference resistor and R_L")
    resistor = sheet.pcell("rppd", w="1u", l="14u")
    low_head, high_head = RESISTOR_Y - HEAD, RESISTOR_Y + RESISTOR_LENGTH + HEAD
    heads = {}
    count = UNITS + 2 + 2
    for position in range(count):
        x = RESISTOR_X + position * RESISTOR_PITCH
        sheet.place(resistor, x, RESISTOR_Y)
        heads[position] = x

    # link alternate heads along the chain
    def link(first, second, y):
        sheet.rect("metal1", heads[first] + HEAD_INSET, y - 0.15, heads[second] + 1.0 - HEAD_INSET, y + 0.15)

    for position in range(1, UNITS):
        link(position, position + 1, low_head if position % 2 else high_head)
    link(UNITS + 1, UNITS + 2, low_head)

    # short the dummies and the vss end to the ties
    low, high = RESISTOR_TAP
    for position in (0, count - 1):
        sheet.rect("metal1", heads[position] + HEAD_INSET, low + 0.1, heads[position] + 1.0 - HEAD_INSET, high_head + 0.15)
    sheet.rect("metal1", heads[UNITS] + 0.3, low + 0.1, heads[UNITS] + 0.7, low_head)
    ends = {"nbias": heads[1] + 0.5, "gate": heads[UNITS + 1] + 0.5, "vout": heads[UNITS + 2] + 0.5}
    for x in ends.values():
        sheet.via(x, high_head, 1, 3)
    return ends, high_head


def draw_capacitor(sheet):
    print("bias: pbias capacitor")
    capacitor = sheet.pcell("cmim", w="16u", l="16u")
    sheet.place(capacitor, MIM_X, MIM_Y)

    # carry the top plate out to a Metal5 island beside the bottom plate
    island_x = MIM_X - 0.6 - ISLAND_GAP - ISLAND / 2
    island_y = JOG_Y - 0.6
    half = ISLAND / 2
    sheet.rect("metal5", island_x - half, island_y - half, island_x + half, island_y + half)
    sheet.rect("topmetal1", island_x - half, island_y - half, MIM_X + 2.0, island_y + half)
    sheet.rect("topvia1", island_x - 0.21, island_y - 0.21, island_x + 0.21, island_y + 0.21)
    sheet.via(island_x, island_y, 2, 5)
    return island_x, island_y


def draw(layout, labels=True):
    sheet = Sheet(layout, CELL)
    bundle = Bundle(sheet, BUNDLE_NETS)
    row_a, row_b, right_a = draw_array(sheet)
    small_right = draw_small(sheet, bundle)
    nmos_left = draw_nmos(sheet, bundle)
    ends, head_y = draw_resistors(sheet)
    island_x, island_y = draw_capacitor(sheet)

    print("bias: wells and wiring")

    # draw one well and one oxide over every PMOS
    bottom, top = WELL
    left, right = SPINE[0] - 0.7, right_a.bbox.right + 0.2
    step = ROW_A - 1.0
    for x1, y1, x2, y2 in ((left, step, right, top), (left, bottom, small_right + 0.7, step)):
        sheet.rect("nwell", x1, y1, x2, y2)
        sheet.rect("tgo", x1 - OXIDE_MARGIN, y1 - OXIDE_MARGIN, x2 + OXIDE_MARGIN, y2 + OXIDE_MARGIN)

    # join the well ties and the bottom plate of the capacitor to vin
    tap_y = sum(ARRAY_TAP) / 2
    sheet.rect("metal1", SPINE[0], SMALL_TAP[0], SPINE[1], PORT_Y)
    sheet.wire(1, [(right_a.right, tap_y), (MIM_X - 0.3, tap_y)], 0.4)
    sheet.via(MIM_X - 0.3, tap_y, 1, 5)

    # join the gate net of both rows, the port and R_L
    gate_x = unit_drain(row_a, 0)
    sheet.via(gate_x, ROW_A + STRAP_LOW, 2, 3)
    sheet.via(gate_x, ROW_B + STRAP_HIGH, 2, 3)
    sheet.wire(3, [(gate_x, ROW_A + STRAP_LOW), (gate_x, PORT_Y)], WIRE)
    sheet.via(ends["gate"], ROW_A + STRAP_LOW, 2, 3)
    sheet.wire(3, [(ends["gate"], head_y), (ends["gate"], ROW_A + STRAP_LOW)], WIRE)

    # diode the pbias unit and run pbias to the capacitor
    pbias_x = unit_drain(row_a, BIAS_UNITS["pbias"])
    sheet.via(pbias_x, row_a.gate_y, 1, 3)
    sheet.via(pbias_x, row_b.gate_y, 1, 3)
    sheet.via(pbias_x, JOG_Y, 2, 3)
    sheet.wire(2, [(pbias_x, JOG_Y), (island_x, JOG_Y), (island_x, island_y)], METAL_PAD)
    bundle.metal3(pbias_x, JOG_Y, "pbias")
    regulate_x = unit_drain(row_a, BIAS_UNITS["regulate"])
    bundle.metal3(regulate_x, ROW_B + STRAP_LOW, "regulate")
    tbias_x = unit_drain(row_a, BIAS_UNITS["tbias"])
    bundle.metal3(tbias_x, PORT_Y, "tbias")

    # raise the bundle and resistor nets to the ports
    bundle.metal3(EN_X, PORT_Y, "en")
    bundle.metal3(ENB_X, PORT_Y, "enb")
    sheet.wire(3, [(ends["nbias"], head_y), (ends["nbias"], PORT_Y)], WIRE)
    bundle.land(ends["nbias"], "nbias", 2)
    sheet.wire(3, [(ends["vout"], head_y), (ends["vout"], PORT_Y)], WIRE)
    bundle.draw()

    # join the tie rows and carry vss up the left side
    low, high = RESISTOR_TAP
    sheet.ptap(VSS_X - 0.5, low, nmos_left + 0.4, high)
    sheet.rect("metal1", nmos_left, low + 0.1, nmos_left + 0.4, NMOS_TAP[1])
    sheet.via(VSS_X, (low + high) / 2, 1, 3)
    sheet.wire(3, [(VSS_X, (low + high) / 2), (VSS_X, PORT_Y)], WIRE)

    # place the ports along the top edge
    ports = {}
    for net, x in (("vss", VSS_X), ("vin", VIN_X), ("nbias", ends["nbias"]), ("gate", gate_x),
                   ("en", EN_X), ("enb", ENB_X), ("vout", ends["vout"]), ("tbias", tbias_x)):
        ports[net] = sheet.port(x, PORT_Y, net, labels)
    box = sheet.cell.dbbox()
    print(f"bias: {CELL} {box.width():.2f} um by {box.height():.2f} um")
    return sheet.cell, ports

# Current-limit group

from parts import METAL_PAD, Mos, Sheet

CELL_NAME = "core_limit"

# pair unit halves, two 300 um PCells of 25 um fingers in parallel
HALF_W = 300.0
HALF_NG = 12
UNIT_L = 1.0
HALF_ACTIVE = 16.86
HALF_PITCH = 18.66
UNIT_ACTIVE = HALF_PITCH + HALF_ACTIVE
FINGER = 25.0

# tie ring, from the left half's active corner
TIE = 0.6
TIE_GAP = 0.6
TIE_COLUMNS = (-TIE_GAP - TIE, HALF_ACTIVE + TIE_GAP, UNIT_ACTIVE + TIE_GAP)
BOTTOM_TIE = -1.6
TOP_TIE = FINGER + TIE_GAP
TIE_Y = TOP_TIE + TIE / 2
# NW.e1 asks 0.62 um of well beyond a tie inside ThickGateOx, not the 0.31 ntap draws
WELL_MARGIN = 0.62
WELL = (
    TIE_COLUMNS[0] - WELL_MARGIN, BOTTOM_TIE - WELL_MARGIN,
    TIE_COLUMNS[2] + TIE + WELL_MARGIN, TOP_TIE + TIE + WELL_MARGIN,
)
GATE_VIA_X = 0.6
STRAP_Y = FINGER / 2
GATE_X = -2.3
SENSE_TAPS = (4.0, 13.0, UNIT_ACTIVE - 13.0, UNIT_ACTIVE - 4.0)

# array, with 3 um of substrate between wells
WELL_SPACE = 3.0
COLUMN_PITCH = WELL[2] - WELL[0] + WELL_SPACE
ROW_PITCH = WELL[3] - WELL[1] + WELL_SPACE
ORIGIN = (4.5, 2.5)
CHANNEL_X = 38.0
SENSE_RISER_GAP = 3.3
BUS_RISE = 1.5

# sinks and pull-down
SINK_W = 2.0
SINK_L = 1.0
SINK_PITCH = 2.5
SINK_ACTIVE = 1.68
SINK_RISE = 3.0
SINK_GAP = 1.5
PULL_W = 4.0
PULL_GAP = 2.82
JOINT_Y = 2.6
EXIT_X = 1.5
NBIAS_X = 0.5
PULL_GATE_X = 2.3
PULL_DRAIN_X = 2.6
PULL_DRAIN_RISE = 0.6
TIE_RISE = 5.2
TIE_HEIGHT = 0.6
TIE_MARGIN = 2.5
TIE_END = 4.3
GROUND_X = 3.8
PORT_RISE = 2.5

# capacitor
CAP_SIZE = 45.0
CAP_GAP = 40.5
PLATE_TAB = (2.0, 4.0)
PLATE_VIA_Y = 47.3
ISLAND = 1.2
GROUND_TAB_X = 44.0
GROUND_VIA_Y = 46.2
GROUND_TAB = 1.0

# wires
M1_WIRE = 0.31
WIRE = METAL_PAD
BAR = 0.3
TOPVIA = 0.42


def _pair_unit(sheet, x, y, centre):
    """One 600 um PMOS unit in its own well, its two halves inside a tie ring

    The gate wire runs out to the riser on the left; the sense units join their
    drain strap to it, the centre unit carries its strap out to the right.
    """
    halves = [Mos(sheet, "phv", HALF_W, UNIT_L, HALF_NG, x + offset, y, gate="bottom") for offset in (0.0, HALF_PITCH)]

    # well and tie ring
    sheet.rect("nwell", x + WELL[0], y + WELL[1], x + WELL[2], y + WELL[3])
    left, right = x + TIE_COLUMNS[0], x + TIE_COLUMNS[-1] + TIE
    for row in (BOTTOM_TIE, TOP_TIE):
        sheet.ntap(left, y + row, right, y + row + TIE)

    # Run each column's Metal1 into both rows, as ntap insets its metal and
    # abutting strips would leave a 0.04 um slot. The ring is then closed on
    # Metal1, so the gate and drains leave it on Metal2.
    for column in TIE_COLUMNS:
        sheet.ntap(x + column, y + BOTTOM_TIE + TIE, x + column + TIE, y + TOP_TIE)
        sheet.rect("metal1", x + column + 0.02, y + BOTTOM_TIE + 0.02, x + column + TIE - 0.02, y + TOP_TIE + TIE - 0.02)

    # sources into the top of the ring
    for half in halves:
        half.extend(half.sources(), y + TIE_Y)

    # gate bars to the gate riser
    for half in halves:
        sheet.via(half.x + GATE_VIA_X, half.gate_y, 1, 2)
    gate_y = halves[0].gate_y
    sheet.wire(2, [(x + GATE_X, gate_y), (halves[-1].x + GATE_VIA_X, gate_y)], WIRE)

    # drain straps across both halves
    for half in halves:
        half.strap(half.drains(), y + STRAP_Y)
    first = halves[0].centre(halves[0].drains()[0])
    last = halves[-1].centre(halves[-1].drains()[-1])
    if centre:
        sheet.wire(2, [(first, y + STRAP_Y), (x + CHANNEL_X, y + STRAP_Y)], WIRE)
    else:
        sheet.wire(2, [(x + GATE_X, y + STRAP_Y), (last, y + STRAP_Y)], WIRE)
    return halves[0]


def _sink_stack(sheet, x, y):
    """Four 2u/1u NMOS in series, joined strip to strip above the channels"""
    devices = [Mos(sheet, "nhv", SINK_W, SINK_L, 1, x + i * SINK_PITCH, y) for i in range(4)]
    for left, right in zip(devices, devices[1:]):
        left.extend(left.strips[1:], y + JOINT_Y + M1_WIRE / 2)
        right.extend(right.strips[:1], y + JOINT_Y + M1_WIRE / 2)
        sheet.rect("metal1", left.strips[1][0], y + JOINT_Y - M1_WIRE / 2, right.strips[0][1], y + JOINT_Y + M1_WIRE / 2)
    return devices


def draw(layout, labels=True):
    sheet = Sheet(layout, CELL_NAME)
    ports = {}

    # frame
    columns = [ORIGIN[0] + c * COLUMN_PITCH for c in range(3)]
    rows = [ORIGIN[1] + r * ROW_PITCH for r in range(3)]
    well_top = rows[2] + WELL[3]
    bus_y = well_top + BUS_RISE
    sink_y = well_top + SINK_RISE
    tie_y = sink_y + TIE_RISE
    port_y = tie_y + PORT_RISE
    middle = columns[1] + UNIT_ACTIVE / 2
    left_channel = columns[0] + CHANNEL_X
    right_channel = columns[1] + CHANNEL_X
    sense_left = columns[0] - SENSE_RISER_GAP
    sense_right = columns[2] + CHANNEL_X

    # place the 3 by 3 pair array, XMP1 in the centre
    print(f"{CELL_NAME}: pair array")
    lowest_gate = None
    for r, unit_y in enumerate(rows):
        for c, unit_x in enumerate(columns):
            unit = _pair_unit(sheet, unit_x, unit_y, (c, r) == (1, 1))
            lowest_gate = unit.gate_y if lowest_gate is None else min(lowest_gate, unit.gate_y)

    # join the gate risers on the pg bus
    for unit_x in columns:
        sheet.wire(2, [(unit_x + GATE_X, lowest_gate), (unit_x + GATE_X, bus_y)], WIRE)
        sheet.via(unit_x + GATE_X, bus_y, 2, 3)
    sheet.wire(3, [(columns[0] + GATE_X, bus_y), (columns[2] + GATE_X, bus_y)], WIRE)

    # join the sense ties row by row
    print(f"{CELL_NAME}: sense and vin")
    for r, unit_y in enumerate(rows):
        tie = unit_y + TIE_Y
        for c, unit_x in enumerate(columns):
            if (c, r) != (1, 1):
                for tap in SENSE_TAPS:
                    sheet.via(unit_x + tap, tie, 1, 3)
        if r == 1:
            sheet.wire(3, [(sense_left, tie), (columns[0] + SENSE_TAPS[-1], tie)], WIRE)
            sheet.wire(3, [(columns[2] + SENSE_TAPS[0], tie), (sense_right, tie)], WIRE)
        else:
            sheet.wire(3, [(sense_left, tie), (sense_right, tie)], WIRE)
        sheet.via(sense_left, tie, 2, 3)
        sheet.via(sense_right, tie, 2, 3)
    sheet.wire(2, [(sense_right, rows[0] + TIE_Y), (sense_right, rows[2] + TIE_Y)], WIRE)
    sheet.wire(2, [(sense_left, rows[0] + TIE_Y), (sense_left, port_y)], WIRE)

    # Carry the centre tie out on Metal1 under the gate riser, because the
    # Metal3 track at that height belongs to sense in the middle row.
    centre_x, centre_y = columns[1], rows[1]
    ring_left = centre_x + TIE_COLUMNS[0] + TIE / 2
    sheet.rect("metal1", left_channel - M1_WIRE / 2, centre_y + TOP_TIE + 0.02, ring_left, centre_y + TOP_TIE + TIE - 0.02)
    sheet.via(left_channel, centre_y + TIE_Y, 1, 2)
    sheet.wire(2, [(left_channel, centre_y + TIE_Y), (left_channel, port_y)], WIRE)

    # carry the centre drain out to trip
    trip_y = sink_y - 0.55
    sheet.wire(2, [(right_channel, centre_y + STRAP_Y), (right_channel, trip_y)], WIRE)

    # place the sink stacks about the middle, pull-down beside
    print(f"{CELL_NAME}: sinks and pull-down")
    stack_span = 3 * SINK_PITCH + SINK_ACTIVE
    diode_x = middle - SINK_GAP - stack_span
    unit_x = middle + SINK_GAP
    diode_stack = _sink_stack(sheet, diode_x, sink_y)
    unit_stack = _sink_stack(sheet, unit_x, sink_y)
    pull_x = unit_x + stack_span + PULL_GAP
    pull = Mos(sheet, "nhv", PULL_W, SINK_L, 1, pull_x, sink_y)

    # sink gates to nbias
    gate_y = diode_stack[0].gate_y
    nbias_x = diode_x - NBIAS_X
    sheet.rect("metal1", nbias_x - M1_WIRE / 2, gate_y - BAR / 2, unit_stack[-1].gate_span[1], gate_y + BAR / 2)
    sheet.via(nbias_x, gate_y, 1, 2)
    sheet.wire(2, [(nbias_x, gate_y), (nbias_x, port_y)], WIRE)

    # ground the inner stack ends and the pull-down source
    tie_high = tie_y + TIE_HEIGHT
    for device, strip in ((diode_stack[-1], 1), (unit_stack[0], 0), (pull, 0)):
        device.extend(device.strips[strip:strip + 1], tie_y + TIE_HEIGHT / 2)
    sheet.ptap(diode_x - TIE_MARGIN, tie_y, pull_x + TIE_END, tie_high)
    sheet.rect("metal1", middle - 0.35, tie_y, middle + 0.35, port_y)

    # pg from the diode stack to the bus
    exit_y = sink_y + JOINT_Y
    pg_x = diode_x - EXIT_X
    first = diode_stack[0].strips[0]
    diode_stack[0].extend([first], exit_y + M1_WIRE / 2)
    sheet.wire(1, [(pg_x, exit_y), (first[1] - M1_WIRE / 2, exit_y)], M1_WIRE)
    sheet.via(pg_x, exit_y, 1, 3)
    sheet.wire(3, [(pg_x, exit_y), (pg_x, bus_y)], WIRE)

    # trip from the unit stack, its mirror image
    trip_x = unit_x + stack_span + EXIT_X
    last = unit_stack[-1].strips[1]
    unit_stack[-1].extend([last], exit_y + M1_WIRE / 2)
    sheet.wire(1, [(last[0] + M1_WIRE / 2, exit_y), (trip_x, exit_y)], M1_WIRE)
    sheet.via(trip_x, exit_y, 1, 2)
    sheet.wire(2, [(trip_x, exit_y), (trip_x, trip_y)], WIRE)

    # pull-down gate on trip
    pull_gate_x = pull_x + PULL_GATE_X
    sheet.rect("metal1", pull.gate_span[1], trip_y - BAR / 2, pull_gate_x + M1_WIRE / 2, trip_y + BAR / 2)
    sheet.via(pull_gate_x, trip_y, 1, 2)

    # pull-down drain up to the gate port
    gate_x = pull_x + PULL_DRAIN_X
    drain_y = sink_y + PULL_W + PULL_DRAIN_RISE
    drain = pull.strips[1]
    pull.extend([drain], drain_y + M1_WIRE / 2)
    sheet.wire(1, [(drain[0] + M1_WIRE / 2, drain_y), (gate_x, drain_y)], M1_WIRE)
    sheet.via(gate_x, drain_y, 1, 2)
    sheet.wire(2, [(gate_x, drain_y), (gate_x, port_y)], WIRE)

    # one thick-oxide area over every transistor
    sheet.rect("tgo", columns[0] - 2.0, rows[0] + WELL[1] - 1.0, columns[2] + WELL[2] + 2.0, tie_high + 1.0)

    # place the capacitor beside the array
    print(f"{CELL_NAME}: capacitor")
    cap_x = columns[2] + CAP_GAP
    cap_y = trip_y - PLATE_VIA_Y
    cap = sheet.pcell("cmim", w=f"{CAP_SIZE:g}u", l=f"{CAP_SIZE:g}u")
    sheet.place(cap, cap_x, cap_y)

    # Reach the top plate through a TopMetal1 tab and a Metal5 island beyond
    # the bottom plate, as TopVia1 lands only on Metal5.
    plate_x = cap_x + (PLATE_TAB[0] + PLATE_TAB[1]) / 2
    plate_y = cap_y + PLATE_VIA_Y
    sheet.wire(2, [(trip_x, trip_y), (plate_x, trip_y)], WIRE)
    sheet.via(plate_x, plate_y, 2, 5)
    sheet.rect("metal5", plate_x - ISLAND / 2, plate_y - ISLAND / 2, plate_x + ISLAND / 2, plate_y + ISLAND / 2)
    sheet.rect("topvia1", plate_x - TOPVIA / 2, plate_y - TOPVIA / 2, plate_x + TOPVIA / 2, plate_y + TOPVIA / 2)
    sheet.rect("topmetal1", cap_x + PLATE_TAB[0], cap_y + CAP_SIZE - 1.0, cap_x + PLATE_TAB[1], plate_y + 1.0)

    # bottom plate to the vss tie
    ground_x = cap_x + GROUND_TAB_X
    ground_y = cap_y + GROUND_VIA_Y
    sheet.rect("metal5", ground_x - GROUND_TAB / 2, cap_y + CAP_SIZE, ground_x + GROUND_TAB / 2, ground_y + 0.4)
    sheet.via(ground_x, ground_y, 3, 5)
    tie_x = pull_x + GROUND_X
    sheet.via(tie_x, tie_y + TIE_HEIGHT / 2, 1, 3)
    sheet.wire(3, [(tie_x, tie_y + TIE_HEIGHT / 2), (ground_x, tie_y + TIE_HEIGHT / 2), (ground_x, ground_y)], WIRE)

    # ports along the top edge
    for net, x in (("sense", sense_left), ("vin", left_channel), ("nbias", nbias_x), ("vss", middle), ("gate", gate_x)):
        ports[net] = sheet.port(x, port_y, net, labels)

    box = sheet.cell.dbbox()
    print(f"{CELL_NAME}: {box.width():.2f} x {box.height():.2f} um")
    return sheet.cell, ports

# jerboa-rail power-mode leaf layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import METAL_PAD, POLY_BAR, Mos, Sheet, new_layout, snap  # noqa: E402

CELL = "jerboa_power"
PORTS = ["vin", "vss", "vout", "vref", "en", "gate", "pbias", "nbias", "floor", "tap_rise", "tap_fall", "ready"]
WIRE = 0.3
TIE = 0.4

# spacing along a row, active to active
GAP = 1.0
UNIT_GAP = 0.6
# NW.c1 inside thick oxide on both sides of NW.b1
WELL_MARGIN = 0.62
WELL_SPACE = 1.8
WELL_GAP = 2 * WELL_MARGIN + WELL_SPACE + 0.06
IMPLANT_SIDE = 0.18
IMPLANT_END = 0.4

# rows and bundles
ROW_LEFT = 6.0
TIE_CLEAR = 0.6
BAR_CLEAR = 1.2
TRACK_PITCH = 0.6
PTAP_A = 3.0
COLUMN = (0.4, 0.8)
OXIDE_EDGE = 0.1

# landings
LANDING_Y = 1.0
LANDING_WIDTH = 1.2
LANDING_HEIGHT = 2.0

# capacitor and its top-plate island
CAP = 40.0
PLATE_MARGIN = 0.6
ISLAND = 2.0
ISLAND_CLEAR = 1.0

VIA_PITCH = 0.41

# spacing a stub keeps to another net on its level
SPACE = {1: 0.18, 3: 0.21, 4: 0.21}

# Each row entry is a device (name, w, l, fingers, strip nets from the left, gate net and
# optionally a sideways shift of its gate stub), a dummy (w, l), a group of matched units at the
# unit spacing, an island of units in a well of its own, tied to the net that names it, or
# extra space.
LOWER_A = [
    ("XMD1", 10.0, 0.6, 2, ["vss", "vout", "vss"], "off"),
    ("XME2", 1.0, 0.6, 1, ["vss", "off"], "en"),
    ("XME4", 1.0, 0.6, 1, ["vss", "on"], "off"),
    ("XMK1", 1.0, 0.6, 1, ["vss", "above"], "off"),
    ("XMK3", 1.0, 0.6, 1, ["vss", "low_side"], "off"),
    ("XMK4", 1.0, 0.6, 1, ["vss", "window"], "off"),
    ("XMR4", 1.0, 0.6, 1, ["vss", "stack"], "vref_ok"),
    ("XMR3", 1.0, 0.6, 1, ["stack", "restart"], "on"),
    ("XMF9", 1.0, 0.6, 1, ["vss", "vref_ok"], "vref_low"),
    ("XMS7", 1.0, 10.0, 1, ["vss", "ramp_low"], "nbias"),
    ("XMS3", 1.0, 0.6, 1, ["vss", "ramp"], "restart"),
    ("XMS9", 1.0, 0.6, 1, ["vss", "started"], "ramp_low"),
    ("XMA5", 0.5, 4.0, 1, ["vss", "pull"], "pull"),
    ("XMA6", 20.0, 1.0, 4, ["vss", "gate", "vss", "gate", "vss"], "pull"),
    ("XMY4", 1.0, 0.6, 1, ["vss", "and1"], "started"),
    ("XMY3", 1.0, 0.6, 1, ["and1", "ready_n"], "window"),
    ("XMY6", 2.0, 0.6, 1, ["vss", "ready"], "ready_n"),
]

UPPER_A = [
    ("XME1", 2.0, 0.5, 1, ["vin", "off"], "en"),
    ("XME3", 2.0, 0.5, 1, ["vin", "on"], "off"),
    ("XMK2", 2.0, 0.5, 1, ["vin", "vref_low"], "on"),
    ("XMR1", 2.0, 0.5, 1, ["vin", "restart"], "on"),
    ("XMR2", 2.0, 0.5, 1, ["restart", "vin"], "vref_ok"),
    ("XMS1", 0.3, 10.0, 1, ["vin", "ramp"], "pbias"),
    ("XMS6", 2.0, 1.0, 1, ["vin", "ramp_low"], "ramp"),
    ("XMS8", 2.0, 0.5, 1, ["vin", "started"], "ramp_low"),
    ("XMA1", 12.0, 2.0, 3, ["vin", "tail", "vin", "tail"], "pbias"),
    ("island", "tail", [("XMA2", 2.0, 0.5, 1, ["tail", "tail_on"], "started")]),
    ("XMA3", 10.0, 1.0, 2, ["tail_on", "pull", "tail_on"], "ramp"),
    ("XMA4", 10.0, 1.0, 2, ["tail_on", "vss", "tail_on"], "vout"),
    ("XMF8", 2.0, 0.5, 1, ["vin", "vref_ok"], "vref_low"),
    ("XMY2", 2.0, 0.5, 1, ["vin", "ready_n"], "started"),
    ("XMY1", 2.0, 0.5, 1, ["ready_n", "vin"], "window", -0.5),
    ("XMY5", 4.0, 0.5, 1, ["vin", "ready"], "ready_n"),
]

LOWER_B = [
    1.2,
    ("group", [(2.0, 4.0), ("XMF4", 2.0, 4.0, 1, ["vss", "floor_mirror"], "floor_mirror"),
               ("XMF5", 2.0, 4.0, 1, ["vss", "above"], "floor_mirror"), (2.0, 4.0)]),
    ("XMF6", 4.0, 4.0, 1, ["vss", "vref_low"], "above"),
    ("group", [(4.0, 4.0), ("XMC4", 4.0, 4.0, 1, ["vss", "mirror"], "mirror"),
               ("XMC5", 4.0, 4.0, 1, ["vss", "low_side"], "mirror"), (4.0, 4.0)]),
    ("XMC6", 8.0, 4.0, 2, ["vss", "window", "vss"], "low_side"),
    ("XMC9", 1.0, 0.6, 1, ["vss", "window_n"], "window"),
    ("XMT1", 1.0, 0.6, 1, ["tap_rise", "tap"], "window_n"),
    ("XMT2", 1.0, 0.6, 1, ["tap", "tap_fall"], "window"),
]

# The pairs are ABBA about their centre, each unit's source beside the other side's.
UPPER_B = [
    ("XMF1", 2.0, 4.0, 1, ["vin", "floor_tail"], "pbias"),
    ("XMF7", 2.0, 4.0, 1, ["vin", "vref_low"], "pbias"),
    ("XMC1", 6.0, 2.0, 1, ["vin", "comp_tail"], "pbias"),
    ("XMC7", 6.0, 2.0, 1, ["vin", "window"], "pbias"),
    ("XMC8", 2.0, 0.5, 1, ["vin", "window_n"], "window"),
    ("island", "floor_tail", [
        (2.0, 2.0),
        ("XMF2", 2.0, 2.0, 1, ["floor_mirror", "floor_tail"], "vref"),
        ("XMF3", 2.0, 2.0, 1, ["floor_tail", "above"], "floor"),
        ("XMF3", 2.0, 2.0, 1, ["above", "floor_tail"], "floor"),
        ("XMF2", 2.0, 2.0, 1, ["floor_tail", "floor_mirror"], "vref"),
        (2.0, 2.0)]),
    ("island", "comp_tail", [
        (10.0, 2.0),
        ("XMC2", 10.0, 2.0, 1, ["mirror", "comp_tail"], "vref"),
        ("XMC3", 10.0, 2.0, 1, ["comp_tail", "low_side"], "tap"),
        ("XMC3", 10.0, 2.0, 1, ["low_side", "comp_tail"], "tap"),
        ("XMC2", 10.0, 2.0, 1, ["comp_tail", "mirror"], "vref"),
        (10.0, 2.0)]),
]

# tracks of each bundle, bottom up
BUNDLE_A = ["gate", "nbias", "ramp", "above", "low_side", "vout", "off", "en", "window", "vref_ok", "restart",
            "ramp_low", "started", "pull", "on", "vref_low", "ready_n", "ready", "pbias", "tail_on", "tail", "vss"]
BUNDLE_B = ["tap_rise", "tap_fall", "tap", "vref_low", "mirror", "floor_mirror", "above", "low_side", "window_n",
            "window", "vref", "floor", "comp_tail", "floor_tail", "pbias"]

# where each port leaves for its landing: a device's strip (by index) or its gate bar (with a shift)
RISERS = {
    "en": ("XME2", "gate", -0.1),
    "nbias": ("XMS7", "gate", -1.5),
    "gate": ("XMA6", "strip", 1),
    "ready": ("XMY6", "strip", 1),
    "pbias": ("XMS1", "gate", 0.0),
    "vref": ("XMF2", "gate", 0.0),
    "floor": ("XMF3", "gate", 0.0),
    "tap_rise": ("XMT1", "strip", 0),
    "tap_fall": ("XMT2", "strip", 1),
}
VIN_X = 12.5

# discharge device and its straps
DISCHARGE = "XMD1"
SOURCE_STRAP = 0.9
DISCHARGE_RISER = 2.0
RETURN = (2.1, 3.42)
# bottom plate ties, from the plate's left edge
PLATE_TIES = [3.0, 13.0, 23.0, 33.0]
RAMP_DEVICE = "XMS3"

# nets joined strip to strip between neighbours, with no track
LOCAL = ["stack", "and1"]

# nets carried between the bundles on Metal4 at the left edge, left to right
CROSSING = ["pbias", "above", "low_side", "window", "vref_low"]
CROSSING_X = 1.6
CROSSING_PITCH = 0.8


def activ_width(l, ng):
    return ng * (l + 0.38) + 0.3


class Leaf:
    def __init__(self, layout):
        self.sheet = Sheet(layout, CELL)
        self.segments = []
        self.devices = {}
        self.reach = {}

    def track(self, bundle, net):
        if net not in bundle:
            raise ValueError(f"{CELL}: no track for {net}")
        return bundle[net]

    def record(self, level, x, half, y1, y2, net):
        self.segments.append((level, x, half, min(y1, y2), max(y1, y2), net))

    def stub(self, bundle, level, x, y, net):
        """Run a stub from a device on Metal1 (gates) or Metal3 (strips) to its net's track"""
        s = self.sheet
        ty = self.track(bundle, net)

        # Land two stubs of one net that meet a track side by side on one cut, as their metal
        # merges and a second cut would overlap the first.
        reach = self.reach.setdefault((id(bundle), net), (bundle, net, []))[2]
        shared = any(abs(x - other) < VIA_PITCH for other, other_level in reach if other_level == level)
        if level == 1:
            s.wire(1, [(x, y), (x, ty)], WIRE)
            if not shared:
                s.via(x, ty, 1, 2)
            self.record(1, x, 0.155, y, ty, net)
        else:
            s.via(x, y, 1, 3)
            s.wire(3, [(x, y), (x, ty)], WIRE)
            if not shared:
                s.via(x, ty, 2, 3)
            self.record(3, x, METAL_PAD / 2, y, ty, net)
        reach.append((x, level))

    def place(self, kind, entries, edge, bundle, tie_y, rail):
        """Place one row from ROW_LEFT; NMOS rows lie below their bundle, PMOS rows above"""
        below = kind == "nhv"
        x = ROW_LEFT
        segment = {"net": rail, "left": x, "right": x, "top": edge, "bottom": edge}
        placed = []

        def unit(spec, tie, gap, position):
            nonlocal x
            shift = 0.0
            if len(spec) == 2:
                name, (w, l, ng, strips, gate) = "dummy", (spec[0], spec[1], 1, [tie, tie], tie)
            elif len(spec) == 7:
                name, w, l, ng, strips, gate, shift = spec
            else:
                name, w, l, ng, strips, gate = spec
            finger = w / ng
            y = edge - finger if below else edge
            mos = Mos(self.sheet, kind, w, l, ng, x, y, gate="top" if below else "bottom")
            placed.append((name, mos, strips, gate, tie, position, shift))
            segment["right"] = x + activ_width(l, ng)
            segment["top"] = max(segment["top"], y + finger)
            segment["bottom"] = min(segment["bottom"], y)
            x += activ_width(l, ng) + gap

        def close(next_net, next_left):
            self.segments_row.append(dict(segment, kind=kind))
            segment.update(net=next_net, left=next_left, right=next_left, top=edge, bottom=edge)

        self.segments_row = []
        for entry in entries:
            if isinstance(entry, float):
                x += entry
            elif entry[0] == "group":
                units = entry[1]
                for index, spec in enumerate(units):
                    position = "first" if index == 0 else "last" if index == len(units) - 1 else "inner"
                    unit(spec, rail, UNIT_GAP if index < len(units) - 1 else GAP, position)
            elif entry[0] == "island":
                _, net, units = entry
                x += WELL_GAP - GAP
                close(net, x)
                for index, spec in enumerate(units):
                    position = "first" if index == 0 else "last" if index == len(units) - 1 else "inner"
                    unit(spec, net, UNIT_GAP, position)
                x += WELL_GAP - UNIT_GAP
                close(rail, x)
            else:
                unit(entry, rail, GAP, "inner")
        if segment["right"] > segment["left"]:
            close(rail, x)
        segments = [seg for seg in self.segments_row if seg["right"] > seg["left"]]

        # connect every strip and gate
        stubbed = set()
        local = {}
        for name, mos, strips, gate, tie, position, shift in placed:
            self.devices.setdefault(name, []).append(mos)
            middle = (mos.bottom + mos.top) / 2
            for strip, net in zip(mos.strips, strips):
                centre = mos.centre(strip)
                if net == tie:
                    mos.extend([strip], tie_y)
                    if net != rail and net not in stubbed and name != "dummy":
                        self.stub(bundle, 3, centre, middle, net)
                        stubbed.add(net)
                elif net in LOCAL:
                    local.setdefault(net, []).append((mos, strip))
                else:
                    self.stub(bundle, 3, centre, middle, net)
            if gate == tie:
                outer = mos.strips[0] if position == "first" else mos.strips[-1]
                mos.extend([outer], mos.gate_y)
                half = POLY_BAR / 2
                left, right = min(outer[0], mos.gate_span[0]), max(outer[1], mos.gate_span[1])
                self.sheet.rect("metal1", left, mos.gate_y - half, right, mos.gate_y + half)
            else:
                gate_x = sum(mos.gate_span) / 2 + shift
                if shift:
                    half = POLY_BAR / 2
                    self.sheet.rect("metal1", min(mos.gate_span[0], gate_x - WIRE / 2), mos.gate_y - half,
                                    max(mos.gate_span[1], gate_x + WIRE / 2), mos.gate_y + half)
                self.stub(bundle, 1, gate_x, mos.gate_y, gate)

        # join local nets strip to strip, below the gate bars
        for net, pair in local.items():
            if len(pair) != 2:
                raise ValueError(f"{CELL}: local net {net} joins {len(pair)} strips")
            (first, a), (second, b) = pair
            y = min(first.top, second.top) - 0.5 if below else max(first.bottom, second.bottom) + 0.5
            self.sheet.rect("metal1", min(a[0], b[0]), y - 0.15, max(a[1], b[1]), y + 0.15)
        return segments

    def riser(self, x, y, bottom, net, landings, width=WIRE, landing=LANDING_WIDTH, rows=2):
        """Metal4 from a via stack at (x, y) straight down to a Metal5 landing on the bottom edge"""
        s = self.sheet
        s.via(x, y, bottom, 4)
        s.wire(4, [(x, y), (x, LANDING_Y)], width)
        s.via(x, LANDING_Y, 4, 5, 2, rows)
        if bottom <= 3:
            self.record(3, x, METAL_PAD / 2, y, y, net)
        self.record(4, x, max(0.45, width / 2), LANDING_Y, y, net)
        box = s.rect("metal5", x - landing / 2, 0.0, x + landing / 2, LANDING_HEIGHT)
        s.label("metal5", x, LANDING_HEIGHT / 2, net)
        landings[net] = ("metal5", box.left, box.bottom, box.right, box.top)

    def draw_bundle(self, bundle):
        for owner, net, reach in self.reach.values():
            if owner is not bundle:
                continue
            xs = [x for x, _ in reach]
            y = bundle[net]
            half = METAL_PAD / 2
            self.sheet.rect("metal2", min(xs) - half, y - half, max(xs) + half, y + half)

    def check(self):
        """Fill the slot between close stubs of one net; refuse close stubs of different nets"""
        clashes = []
        for i, (level, x, half, y1, y2, net) in enumerate(self.segments):
            for other in self.segments[i + 1:]:
                if other[0] != level:
                    continue
                dx = abs(x - other[1]) - half - other[2]
                dy = max(y1, other[3]) - min(y2, other[4])
                if other[5] == net:
                    if 0 < dx < SPACE[level] and dy < 0:
                        low, high = max(y1, other[3]), min(y2, other[4])
                        left, right = min(x - half, other[1] - other[2]), max(x + half, other[1] + other[2])
                        self.sheet.rect(f"metal{level}", left, low, right, high)
                    continue
                if dx < SPACE[level] - 1e-6 and dy < SPACE[level] - 1e-6:
                    clashes.append(f"metal{level} {net} at x {x:.2f} against {other[5]} at x {other[1]:.2f},"
                                   f" y {max(y1, other[3]):.2f} to {min(y2, other[4]):.2f}")
        if clashes:
            raise ValueError(f"{CELL}: {len(clashes)} clashes\n  " + "\n  ".join(clashes))


def bundle_at(nets, bottom):
    return {net: snap(bottom + index * TRACK_PITCH) for index, net in enumerate(nets)}


def row_height(entries):
    heights = []
    for entry in entries:
        if isinstance(entry, float):
            continue
        units = entry[1] if entry[0] == "group" else entry[2] if entry[0] == "island" else [entry]
        for spec in units:
            heights.append(spec[0] if len(spec) == 2 else spec[1] / spec[3])
    return max(heights)


def draw_into(layout):
    leaf = Leaf(layout)
    s = leaf.sheet

    # stack the stripes bottom up
    print(f"{CELL}: rows and bundles")
    lower_a_top = PTAP_A + TIE + TIE_CLEAR + row_height(LOWER_A)
    bundle_a = bundle_at(BUNDLE_A, lower_a_top + BAR_CLEAR)
    upper_a_bottom = max(bundle_a.values()) + BAR_CLEAR
    ntap_a = upper_a_bottom + row_height(UPPER_A) + TIE_CLEAR
    well_a_top = ntap_a + TIE + WELL_MARGIN
    ptap_b = well_a_top + WELL_MARGIN
    lower_b_top = ptap_b + TIE + TIE_CLEAR + row_height(LOWER_B)
    bundle_b = bundle_at(BUNDLE_B, lower_b_top + BAR_CLEAR)
    upper_b_bottom = max(bundle_b.values()) + BAR_CLEAR
    ntap_b = upper_b_bottom + row_height(UPPER_B) + TIE_CLEAR
    top = ntap_b + TIE + WELL_MARGIN

    rows = [
        ("nhv", LOWER_A, lower_a_top, bundle_a, PTAP_A + TIE / 2, "vss"),
        ("phv", UPPER_A, upper_a_bottom, bundle_a, ntap_a + TIE / 2, "vin"),
        ("nhv", LOWER_B, lower_b_top, bundle_b, ptap_b + TIE / 2, "vss"),
        ("phv", UPPER_B, upper_b_bottom, bundle_b, ntap_b + TIE / 2, "vin"),
    ]
    right = 0.0
    leaf.rows = []
    for kind, entries, edge, bundle, tie_y, rail in rows:
        segments = leaf.place(kind, entries, edge, bundle, tie_y, rail)
        leaf.rows.append(segments)
        right = max(right, max(seg["right"] for seg in segments))
        if kind == "phv":
            for seg in segments:
                s.rect("nwell", seg["left"] - WELL_MARGIN, seg["bottom"] - WELL_MARGIN,
                       seg["right"] + WELL_MARGIN, tie_y + TIE / 2 + WELL_MARGIN)
                s.rect("psd", seg["left"] - IMPLANT_SIDE, seg["bottom"] - IMPLANT_END,
                       seg["right"] + IMPLANT_SIDE, seg["top"] + IMPLANT_END)
                s.ntap(seg["left"], tie_y - TIE / 2, seg["right"], tie_y + TIE / 2)
    width = snap(right + 1.5)

    # substrate ties: two rows and the left column
    print(f"{CELL}: ties, crossings and landings")
    for y in (PTAP_A, ptap_b):
        s.ptap(COLUMN[1], y, right + 0.5, y + TIE)
        s.rect("metal1", COLUMN[1] - 0.02, y + 0.02, right + 0.48, y + TIE - 0.02)
    s.ptap(COLUMN[0], LANDING_Y - 0.5, COLUMN[1], ptap_b + TIE)
    s.rect("tgo", OXIDE_EDGE, 0.2, width - OXIDE_EDGE, top - OXIDE_EDGE)

    # vss track of bundle A onto the column
    column_x = sum(COLUMN) / 2
    vss_y = bundle_a["vss"]
    s.via(column_x, vss_y, 1, 2)
    leaf.reach.setdefault((id(bundle_a), "vss"), (bundle_a, "vss", []))[2].append((column_x, 2))

    # crossings between the bundles at the left edge
    for index, net in enumerate(CROSSING):
        x = CROSSING_X + index * CROSSING_PITCH
        for bundle in (bundle_a, bundle_b):
            s.via(x, bundle[net], 2, 4)
            leaf.reach[(id(bundle), net)][2].append((x, 4))
        s.wire(4, [(x, bundle_a[net]), (x, bundle_b[net])], WIRE)
        leaf.record(4, x, METAL_PAD / 2, bundle_a[net], bundle_b[net], net)

    # Carry the discharge current of XMD1, about 4 mA at first, on via columns along its
    # strips, Metal2 straps from its sources and a wide Metal4 riser from its drain.
    landings = {}
    mos = leaf.devices[DISCHARGE][0]
    middle = (mos.bottom + mos.top) / 2
    reach = int((mos.top - mos.bottom - 0.5) / 2 / VIA_PITCH)
    rows = [middle + k * VIA_PITCH for k in range(-reach, reach + 1)]
    drain = mos.centre(mos.strips[1])
    for y in rows:
        s.via(drain, y, 1, 4)
        for strip in mos.sources():
            s.via(mos.centre(strip), y, 1, 2)
    s.rect("metal1", drain - 0.155, rows[0] - 0.155, drain + 0.155, rows[-1] + 0.155)
    for level in (2, 3, 4):
        s.rect(f"metal{level}", drain - METAL_PAD / 2, rows[0] - METAL_PAD / 2, drain + METAL_PAD / 2,
               rows[-1] + METAL_PAD / 2)
    for strip in mos.sources():
        centre = mos.centre(strip)
        s.rect("metal1", centre - 0.155, rows[0] - 0.155, centre + 0.155, rows[-1] + 0.155)
        s.rect("metal2", centre - SOURCE_STRAP / 2, RETURN[0], centre + SOURCE_STRAP / 2, rows[-1] + METAL_PAD / 2)
    leaf.riser(drain, middle, 4, "vout", landings, DISCHARGE_RISER, LANDING_HEIGHT, 4)

    # return vss along ptap A on Metal2 to the column and its landing
    s.rect("metal2", COLUMN[0], RETURN[0], right + 0.48, RETURN[1])
    x = COLUMN[1] + 0.5
    while x < right:
        s.via(x, PTAP_A + TIE / 2, 1, 2)
        x += 1.0
    s.rect("metal2", column_x - 0.35, LANDING_Y, column_x + 0.35, RETURN[0] + 0.1)

    # ports down to the bottom edge
    for net, (name, where, value) in RISERS.items():
        mos = leaf.devices[name][0]
        if where == "strip":
            leaf.riser(mos.centre(mos.strips[value]), (mos.bottom + mos.top) / 2, 1, net, landings)
        else:
            leaf.riser(sum(mos.gate_span) / 2 + value, mos.gate_y, 1, net, landings)

    # join the vin ties of row A across the tail island on Metal2
    vin_segments = [seg for seg in leaf.rows[1] if seg["net"] == "vin"]
    bridge = [VIN_X] + [(seg["left"] + seg["right"]) / 2 for seg in vin_segments[1:]]
    for x in bridge[1:]:
        s.via(x, ntap_a + TIE / 2, 1, 2)
    s.wire(2, [(bridge[0], ntap_a + TIE / 2), (bridge[-1], ntap_a + TIE / 2)], METAL_PAD)

    # vin from both well ties
    s.via(VIN_X, ntap_b + TIE / 2, 1, 4)
    s.wire(4, [(VIN_X, ntap_b + TIE / 2), (VIN_X, ntap_a + TIE / 2)], WIRE)
    leaf.record(4, VIN_X, METAL_PAD / 2, ntap_a + TIE / 2, ntap_b + TIE / 2, "vin")
    leaf.riser(VIN_X, ntap_a + TIE / 2, 1, "vin", landings)

    # vss from the tie column
    s.via(column_x, LANDING_Y, 1, 5, 2, 4)
    box = s.rect("metal5", column_x - LANDING_WIDTH / 2, 0.0, column_x + LANDING_WIDTH / 2, LANDING_HEIGHT)
    s.label("metal5", column_x, LANDING_HEIGHT / 2, "vss")
    landings["vss"] = ("metal5", box.left, box.bottom, box.right, box.top)

    # place the capacitor in the top right corner, its bottom plate tied down to ptap B
    print(f"{CELL}: ramp capacitor")
    cap = s.pcell("cmim", w=f"{CAP:g}u", l=f"{CAP:g}u")
    cap_x, cap_y = width - CAP - PLATE_MARGIN, top - CAP - PLATE_MARGIN
    s.place(cap, cap_x, cap_y)
    plate_left, plate_bottom = cap_x - PLATE_MARGIN, cap_y - PLATE_MARGIN
    for offset in PLATE_TIES:
        s.via(plate_left + offset, ptap_b + TIE / 2, 1, 5)
        leaf.record(4, plate_left + offset, METAL_PAD / 2, ptap_b + TIE / 2, ptap_b + TIE / 2, "vss")

    # Reach the top plate from the ramp device's drain through a Metal5 island below the
    # bottom plate, since TopVia1 lands only on Metal5.
    mos = leaf.devices[RAMP_DEVICE][0]
    x, y = mos.centre(mos.strips[1]), (mos.bottom + mos.top) / 2
    if y + ISLAND / 2 + ISLAND_CLEAR > plate_bottom:
        raise ValueError(f"{CELL}: the ramp island meets the bottom plate")
    s.via(x, y, 1, 5)
    leaf.record(4, x, METAL_PAD / 2, y, y, "ramp")
    s.rect("metal5", x - ISLAND / 2, y - ISLAND / 2, x + ISLAND / 2, y + ISLAND / 2)
    s.rect("topvia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    plate_top_left = cap_x + 0.47
    reach_y = cap_y + 0.47 + ISLAND
    s.rect("topmetal1", x - ISLAND / 2, y - ISLAND / 2, x + ISLAND / 2, reach_y)
    s.rect("topmetal1", x - ISLAND / 2, reach_y - ISLAND, max(x + ISLAND / 2, plate_top_left + ISLAND), reach_y)

    leaf.draw_bundle(bundle_a)
    leaf.draw_bundle(bundle_b)
    leaf.check()

    missing = [net for net in PORTS if net not in landings]
    if missing:
        raise ValueError(f"{CELL}: no landing for {', '.join(missing)}")
    cell = s.cell
    box = cell.dbbox()
    print(f"{CELL}: {box.width():.2f} um by {box.height():.2f} um")
    return cell, landings


def draw(path):
    layout = new_layout()
    cell, landings = draw_into(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    for net, (metal, x1, y1, x2, y2) in landings.items():
        print(f"{CELL}: {net} lands on {metal} ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f})")
    print(f"{CELL}: wrote {path}")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/jerboa_power.gds")

# jerboa-rail pass group layout

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import VIAS, Mos, Sheet, new_layout, snap  # noqa: E402

CELL_NAME = "jerboa_pass"
PORTS = ("vin", "sense", "gate", "vout", "vss")

# kit DC current density, from its technology LEF (mA/um of width, mA a cut)
LINE_DENSITY = {"metal1": 1.0, "metal2": 2.0, "metal3": 2.0, "metal4": 2.0, "metal5": 2.0, "topmetal1": 15.0}
CUT_CURRENT = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4}
UPPER = ("metal2", "metal3", "metal4", "metal5")

# short-circuit current that every load strap carries
SHORT_CURRENT = 60.0

# cut sizes and the margins kept inside their metals
VIA = 0.19
VIA_PITCH = 0.41
VIA_MARGIN = 0.06
TOPVIA = 0.42
TOPVIA_PITCH = 0.84
TOPVIA_MARGIN = 0.42

# sense resistor
STRIPS = 10
STRIP_W = 10.0
STRIP_L = 24.9
STRIP_PITCH = 11.0
RS_LEFT = 0.2
CHANNEL = 2.8
KELVIN_STRIP = 4
HEAD_INNER = 0.07
HEAD_OUTER = 0.33
HEAD_PAD = 1.5
HEAD_VIA_COLUMNS = 24
HEAD_VIA_ROWS = 2
HEAD_VIA_OFFSET = 0.55
HEAD_TOPVIA_COLUMNS = 11
HEAD_TOPVIA_ROWS = 2
FEED_WIDTH = 5.0
SENSE_BAND = 4.5
VIN_LANDING = 6.0

# follower
FOLLOWER_W = 700.0
FOLLOWER_L = 0.45
FOLLOWER_NG = 35
STRIP_METAL = 0.30
STRAP = 0.55
STRAP_VIAS = 48
STRAP_OVERLAP = 1.0
HEADER_GAP = 3.2
SOURCE_BAND = 4.5
SOURCE_BOTTOM = 6.0
HEADER_VIA_COLUMNS = 70
HEADER_VIA_ROWS = 3
HEADER_TOPVIA_COLUMNS = 34
HEADER_TOPVIA_ROWS = 2

# gate and ties
GATE_RISER_X = 1.2
GATE_WIRE = 0.4
TIE = 0.6
TIE_GAP = 2.0
TGO_MARGIN = 3.0

# output
RISER_GAP = 2.5
VOUT_WIDTH = 5.0
PLATE_OVERHANG = 0.3

# bleeder
BLEED_UNITS = 5
BLEED_W = 1.0
BLEED_L = 14.0
BLEED_PITCH = 2.0
BLEED_GAP = 1.7
BLEED_HEAD = (0.13, 0.43)
BLEED_DROP = 9.2

# bottom landings
LANDING_WIDTH = 1.2
LANDING_HEIGHT = 2.0
LANDING_Y = 1.0
TAP_WIRE = 0.3
VIN_TAP_X = 55.6
SENSE_TAP_X = 56.6
VIN_TAP_LANDING_X = 51.0
TAP_JOG_Y = 3.0
GATE_LANDING_X = 62.0

FINGER = FOLLOWER_W / FOLLOWER_NG
FINGER_CURRENT = SHORT_CURRENT / FOLLOWER_NG
STRIP_CURRENT = 2 * FINGER_CURRENT
HEAD_CURRENT = SHORT_CURRENT / STRIPS
GROUP_CURRENT = SHORT_CURRENT / 2

# Each entry is a strap of the load path with its layer, its width (um) or cut count
# and the current it carries (mA) at the short-circuit limit.
STRAPS = [
    ("vin landing", "topmetal1", VIN_LANDING, SHORT_CURRENT),
    ("vin feed", "topmetal1", FEED_WIDTH, SHORT_CURRENT),
    ("feed onto a head", "topvia1", HEAD_TOPVIA_COLUMNS * HEAD_TOPVIA_ROWS, HEAD_CURRENT),
    ("head stack, each via level", "via1", HEAD_VIA_COLUMNS * HEAD_VIA_ROWS, HEAD_CURRENT),
    ("head pad", "metal1", STRIP_W - 2 * 0.02, HEAD_CURRENT),
    ("head plates", UPPER, STRIP_W - 2 * 0.02, HEAD_CURRENT),
    ("sense collector", "topmetal1", SENSE_BAND, SHORT_CURRENT),
    ("sense plates beside the follower", UPPER, SENSE_BAND, GROUP_CURRENT),
    ("east head stack with the west share", "via2", HEAD_VIA_COLUMNS * HEAD_VIA_ROWS, 2 * HEAD_CURRENT),
    ("east head onto the collector", "topvia1", HEAD_TOPVIA_COLUMNS * HEAD_TOPVIA_ROWS, HEAD_CURRENT),
    ("finger strip between cuts", "metal1", STRIP_METAL, STRIP_CURRENT * VIA_PITCH / FINGER),
    ("finger strap", UPPER, STRAP, STRIP_CURRENT),
    ("finger strap, each via level", "via1", STRAP_VIAS, STRIP_CURRENT),
    # The header's vias span its width, so its plates carry one strap's current sideways.
    ("source header plates", UPPER, SOURCE_BAND, STRIP_CURRENT),
    ("source header, each via level", "via2", HEADER_VIA_COLUMNS * HEADER_VIA_ROWS, SHORT_CURRENT),
    ("source header onto topmetal1", "topvia1", HEADER_TOPVIA_COLUMNS * HEADER_TOPVIA_ROWS, SHORT_CURRENT),
    ("source plate", "topmetal1", SOURCE_BAND, SHORT_CURRENT),
    ("vout riser", "topmetal1", VOUT_WIDTH, SHORT_CURRENT),
    ("vout landing", "topmetal1", VOUT_WIDTH, SHORT_CURRENT),
]


def capacity(layer, size):
    """Current a strap may carry at the kit's DC density"""
    layers = (layer,) if isinstance(layer, str) else layer
    if all(name in CUT_CURRENT for name in layers):
        return sum(size * CUT_CURRENT[name] for name in layers)
    if all(name in LINE_DENSITY for name in layers):
        return sum(size * LINE_DENSITY[name] for name in layers)
    raise ValueError(f"no current density for {layer}")


def check_straps(straps=STRAPS):
    """Print the strap table and refuse any strap above the density"""
    print(f"{CELL_NAME}: straps at {SHORT_CURRENT:g} mA")
    over = []
    for name, layer, size, current in straps:
        layers = layer if isinstance(layer, str) else f"{layer[0]}-{layer[-1][-1]}"
        shown = f"{size:d} cuts" if isinstance(size, int) else f"{size:.2f} um"
        limit = capacity(layer, size)
        print(f"  {name:34s} {layers:10s} {shown:>10s} {current:7.2f} mA of {limit:7.2f}")
        if current > limit:
            over.append(name)
    if over:
        raise ValueError(f"{CELL_NAME}: above the current density: {', '.join(over)}")


def cut_array(sheet, cut, x, y, columns, rows, size, pitch):
    """Centred array of cuts on one cut layer"""
    for column in range(columns):
        for row in range(rows):
            left = x - (columns * pitch - (pitch - size)) / 2 + column * pitch
            low = y - (rows * pitch - (pitch - size)) / 2 + row * pitch
            sheet.rect(cut, left, low, left + size, low + size)


def array_span(count, size, pitch):
    return count * pitch - (pitch - size)


def stack_array(sheet, x, y, columns, rows, bottom, top):
    """The same via array on every level from metal bottom to metal top"""
    for level in range(bottom, top):
        cut_array(sheet, VIAS[level - 1], x, y, columns, rows, VIA, VIA_PITCH)


def plates(sheet, x1, y1, x2, y2, layers=UPPER):
    for name in layers:
        sheet.rect(name, x1, y1, x2, y2)


def fits(what, count, size, pitch, length, margin):
    if array_span(count, size, pitch) + 2 * margin > length + 1e-9:
        raise ValueError(f"{CELL_NAME}: {count} cuts of {what} do not fit in {length:.2f} um")


def draw_into(layout):
    """Draw the pass group into layout; return its cell and the landing boxes"""
    check_straps()
    sheet = Sheet(layout, CELL_NAME)
    landings = {}

    # frame, bottom up
    source_top = SOURCE_BOTTOM + SOURCE_BAND
    active_bottom = source_top + HEADER_GAP
    active_top = active_bottom + FINGER
    sense_bottom = active_top + HEADER_GAP
    sense_top = sense_bottom + SENSE_BAND
    rs_y = sense_top + HEAD_INNER
    feed_bottom = rs_y + STRIP_L + HEAD_INNER
    feed_top = feed_bottom + FEED_WIDTH

    # place the ten strips, the taps' channel in the middle
    print(f"{CELL_NAME}: sense resistor")
    strips = []
    for index in range(STRIPS):
        x = RS_LEFT + index * STRIP_PITCH + (CHANNEL if index >= STRIPS // 2 else 0.0)
        sheet.place(sheet.pcell("rsil", w=f"{STRIP_W:g}u", l=f"{STRIP_L:g}u"), x, rs_y)
        strips.append(x)
    west = (strips[0] + 0.02, strips[STRIPS // 2 - 1] + STRIP_W - 0.02)
    east = (strips[STRIPS // 2] + 0.02, strips[-1] + STRIP_W - 0.02)
    rs_right = strips[-1] + STRIP_W

    # land both heads of every strip on via stacks
    fits("head vias", HEAD_VIA_COLUMNS, VIA, VIA_PITCH, STRIP_W - 0.04, VIA_MARGIN)
    fits("head top vias", HEAD_TOPVIA_COLUMNS, TOPVIA, TOPVIA_PITCH, STRIP_W - 0.04, 0.1)
    for x in strips:
        centre = x + STRIP_W / 2
        for inner, step in ((feed_bottom, 1), (sense_top, -1)):
            outer = inner + step * HEAD_PAD
            sheet.rect("metal1", x + 0.02, inner, x + STRIP_W - 0.02, outer)
            for row in range(HEAD_VIA_ROWS):
                y = inner + step * (HEAD_VIA_OFFSET + row * VIA_PITCH)
                stack_array(sheet, centre, y, HEAD_VIA_COLUMNS, 1, 1, 5)
        cut_array(sheet, "topvia1", centre, (feed_bottom + feed_top) / 2, HEAD_TOPVIA_COLUMNS,
                  HEAD_TOPVIA_ROWS, TOPVIA, TOPVIA_PITCH)
        cut_array(sheet, "topvia1", centre, (sense_bottom + sense_top) / 2, HEAD_TOPVIA_COLUMNS,
                  HEAD_TOPVIA_ROWS, TOPVIA, TOPVIA_PITCH)

    # plates of each half, joined only on TopMetal1 so the taps pass between them
    for left, right in (west, east):
        plates(sheet, left, feed_bottom, right, feed_top)
        plates(sheet, left, sense_bottom, right, sense_top)
    sheet.rect("topmetal1", west[0], feed_bottom, east[1], feed_top)
    sheet.rect("topmetal1", west[0], sense_bottom, east[1], sense_top)

    # place the follower below the east half
    print(f"{CELL_NAME}: follower")
    # Measure the active from the PCell's gate oxide, which overhangs it by 0.27 um.
    width = sheet.pcell("nmosHV", w=f"{FOLLOWER_W:g}u", l=f"{FOLLOWER_L:g}u", ng=FOLLOWER_NG).dbbox().width() - 0.54
    x0 = snap((east[0] + east[1]) / 2 - width / 2)
    follower = Mos(sheet, "nhv", FOLLOWER_W, FOLLOWER_L, FOLLOWER_NG, x0, active_bottom, gate="bottom")
    bottom_gate = follower.gate_y
    follower._gate_bar("top")
    top_gate = follower.gate_y
    x1 = x0 + width

    # Widen every strip's Metal1 for its via row. The Metal1 stops at the channel's
    # ends, so it carries only the current between two cuts.
    fits("strap vias", STRAP_VIAS, VIA, VIA_PITCH, FINGER, 0.1)
    middle = (active_bottom + active_top) / 2
    for strip in follower.strips:
        centre = follower.centre(strip)
        sheet.rect("metal1", centre - STRIP_METAL / 2, active_bottom, centre + STRIP_METAL / 2, active_top)
        stack_array(sheet, centre, middle, 1, STRAP_VIAS, 1, 5)

    # strap drains up into the sense plates, sources down into the source header
    for strip in follower.drains():
        centre = follower.centre(strip)
        plates(sheet, centre - STRAP / 2, active_bottom, centre + STRAP / 2, sense_bottom + STRAP_OVERLAP)
    for strip in follower.sources():
        centre = follower.centre(strip)
        plates(sheet, centre - STRAP / 2, source_top - STRAP_OVERLAP, centre + STRAP / 2, active_top)

    # source header up to TopMetal1
    header = (x0 - PLATE_OVERHANG, x1 + PLATE_OVERHANG)
    fits("header vias", HEADER_VIA_COLUMNS, VIA, VIA_PITCH, header[1] - header[0], VIA_MARGIN)
    fits("header top vias", HEADER_TOPVIA_COLUMNS, TOPVIA, TOPVIA_PITCH, header[1] - header[0], 0.1)
    plates(sheet, header[0], SOURCE_BOTTOM, header[1], source_top)
    header_x = (header[0] + header[1]) / 2
    stack_array(sheet, header_x, (SOURCE_BOTTOM + source_top) / 2, HEADER_VIA_COLUMNS, HEADER_VIA_ROWS, 2, 5)
    cut_array(sheet, "topvia1", header_x, (SOURCE_BOTTOM + source_top) / 2, HEADER_TOPVIA_COLUMNS,
              HEADER_TOPVIA_ROWS, TOPVIA, TOPVIA_PITCH)

    # riser to the top edge beside the resistor
    riser = (rs_right + RISER_GAP, rs_right + RISER_GAP + VOUT_WIDTH)
    sheet.rect("topmetal1", header[0], SOURCE_BOTTOM, riser[1], source_top)
    sheet.rect("topmetal1", riser[0], SOURCE_BOTTOM, riser[1], feed_top)

    # join both gate bars on a Metal2 riser at the left
    print(f"{CELL_NAME}: gate, ties and bleeder")
    riser_x = x0 - GATE_RISER_X
    for y in (bottom_gate, top_gate):
        sheet.rect("metal1", riser_x - 0.155, y - 0.15, follower.gate_span[0], y + 0.15)
        sheet.via(riser_x, y, 1, 2)
    sheet.wire(2, [(riser_x, bottom_gate), (riser_x, top_gate)], GATE_WIRE)
    sheet.wire(2, [(riser_x, middle), (GATE_LANDING_X, middle), (GATE_LANDING_X, LANDING_Y)], GATE_WIRE)

    # tie ring around the follower
    ring = (x0 - TIE_GAP - TIE, active_bottom - TIE_GAP - TIE, x1 + TIE_GAP + TIE, active_top + TIE_GAP + TIE)
    sheet.ptap(ring[0], ring[1], ring[0] + TIE, ring[3])
    sheet.ptap(ring[2] - TIE, ring[1], ring[2], ring[3])
    sheet.ptap(ring[0] + TIE, ring[1], ring[2] - TIE, ring[1] + TIE)
    sheet.ptap(ring[0] + TIE, ring[3] - TIE, ring[2] - TIE, ring[3])
    for x1_, y1_, x2_, y2_ in ((ring[0], ring[1], ring[0] + TIE, ring[3]), (ring[2] - TIE, ring[1], ring[2], ring[3]),
                               (ring[0], ring[1], ring[2], ring[1] + TIE), (ring[0], ring[3] - TIE, ring[2], ring[3])):
        sheet.rect("metal1", x1_ + 0.02, y1_ + 0.02, x2_ - 0.02, y2_ - 0.02)
    sheet.rect("tgo", x0 - TGO_MARGIN, active_bottom - TGO_MARGIN, x1 + TGO_MARGIN, active_top + TGO_MARGIN)
    vss_x = ring[0] + TIE / 2
    sheet.wire(1, [(vss_x, ring[1] + TIE / 2), (vss_x, LANDING_Y)], TIE - 0.04)

    # bleeder beside the ring, a serpentine of five units
    first = ring[2] + BLEED_GAP
    units = [first + index * BLEED_PITCH for index in range(BLEED_UNITS)]
    for x in units:
        sheet.place(sheet.pcell("rppd", w=f"{BLEED_W:g}u", l=f"{BLEED_L:g}u"), x, active_bottom)
    low_head = (active_bottom - BLEED_HEAD[1], active_bottom - BLEED_HEAD[0])
    high_head = (active_bottom + BLEED_L + BLEED_HEAD[0], active_bottom + BLEED_L + BLEED_HEAD[1])
    for index in range(BLEED_UNITS - 1):
        y1_, y2_ = high_head if index % 2 == 0 else low_head
        sheet.rect("metal1", units[index] + 0.02, y1_, units[index + 1] + BLEED_W - 0.02, y2_)

    # Take the bleeder's vout end from the source plate's Metal2, below the ring.
    drop_x = units[0] + BLEED_W / 2
    sheet.wire(1, [(drop_x, low_head[1]), (drop_x, BLEED_DROP)], STRIP_METAL)
    sheet.via(drop_x, BLEED_DROP, 1, 2)
    sheet.wire(2, [(header[1] - 0.2, BLEED_DROP), (drop_x, BLEED_DROP)], GATE_WIRE)

    # return its vss end to the ring on Metal2, over the jumpers
    return_y = (high_head[0] + high_head[1]) / 2
    last_x = units[-1] + BLEED_W / 2
    ring_x = ring[2] - TIE / 2
    sheet.via(last_x, return_y, 1, 2)
    sheet.via(ring_x, return_y, 1, 2)
    sheet.wire(2, [(ring_x, return_y), (last_x, return_y)], GATE_WIRE)

    # Kelvin taps from the contact rows of one strip's heads, down the channel
    print(f"{CELL_NAME}: taps and landings")
    kelvin_end = strips[KELVIN_STRIP] + STRIP_W - 0.02
    vin_row = (rs_y + STRIP_L + HEAD_INNER, rs_y + STRIP_L + HEAD_OUTER)
    sense_row = (rs_y - HEAD_OUTER, rs_y - HEAD_INNER)
    for (low, high), x in ((vin_row, VIN_TAP_X), (sense_row, SENSE_TAP_X)):
        sheet.rect("metal1", kelvin_end, low, x + 0.155, high)
        sheet.via(x, (low + high) / 2, 1, 2)
    sheet.wire(2, [(VIN_TAP_X, sum(vin_row) / 2), (VIN_TAP_X, TAP_JOG_Y), (VIN_TAP_LANDING_X, TAP_JOG_Y),
                   (VIN_TAP_LANDING_X, LANDING_Y)], TAP_WIRE)
    sheet.wire(2, [(SENSE_TAP_X, sum(sense_row) / 2), (SENSE_TAP_X, LANDING_Y)], TAP_WIRE)

    # vout_sense drops from the source plate's Metal2
    vout_sense_x = header_x
    sheet.wire(2, [(vout_sense_x, SOURCE_BOTTOM + 0.2), (vout_sense_x, LANDING_Y)], TAP_WIRE)

    # Metal5 landings on the bottom edge
    bottom = {"vin_tap": (VIN_TAP_LANDING_X, 2), "sense_tap": (SENSE_TAP_X, 2), "gate": (GATE_LANDING_X, 2),
              "vss": (vss_x, 1), "vout_sense": (vout_sense_x, 2)}
    for name, (x, level) in bottom.items():
        sheet.via(x, LANDING_Y, level, 5, 2, 2)
        box = sheet.rect("metal5", x - LANDING_WIDTH / 2, 0.0, x + LANDING_WIDTH / 2, LANDING_HEIGHT)
        landings[name] = ("metal5", box.left, box.bottom, box.right, box.top)
    spread = sorted(box[1] for box in landings.values())
    if min(b - a for a, b in zip(spread, spread[1:])) < 4.0 + LANDING_WIDTH:
        raise ValueError(f"{CELL_NAME}: bottom landings closer than 4 um")

    # TopMetal1 landings on the top edge
    feed_x = (west[1] + east[0]) / 2
    landings["vin_feed"] = ("topmetal1", snap(feed_x - VIN_LANDING / 2), snap(feed_bottom),
                            snap(feed_x + VIN_LANDING / 2), snap(feed_top))
    landings["vout"] = ("topmetal1", snap(riser[0]), snap(feed_top - VOUT_WIDTH), snap(riser[1]), snap(feed_top))

    # label the ports
    for name, port in (("vin_feed", "vin"), ("vout", "vout"), ("gate", "gate"), ("vss", "vss"),
                       ("sense_tap", "sense")):
        metal, a, b, c, d = landings[name]
        sheet.label(metal, (a + c) / 2, (b + d) / 2, port)

    box = sheet.cell.dbbox()
    if not math.isclose(box.bottom, 0.0, abs_tol=1e-6) or not math.isclose(box.top, feed_top, abs_tol=1e-6):
        raise ValueError(f"{CELL_NAME}: landings do not reach the cell's edges ({box})")
    print(f"{CELL_NAME}: {box.width():.2f} x {box.height():.2f} um")
    return sheet.cell, landings


def draw(path):
    layout = new_layout()
    cell, landings = draw_into(layout)
    for name, (metal, x1, y1, x2, y2) in landings.items():
        print(f"{CELL_NAME}: landing {name:10s} {metal:9s} ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f})")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    print(f"{CELL_NAME}: wrote {path}")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/jerboa_pass.gds")

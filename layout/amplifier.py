# Amplifier group

from parts import METAL_PAD, POLY_BAR, Mos, Sheet, db, snap

CELL = "core_amplifier"

# unit sizes (w, l, ng)
PAIR = (8, 2, 1)
TAIL = (4, 2, 1)
MIRROR = (64, 1, 8)
XM5 = (8, 1, 1)
HV_UNIT = (2, 0.5, 1)
HV_HALF = (16, 0.5, 8)
CLAMP = (2, 0.6, 1)

# clearances
NLV_GAP = 0.62
PLV_GAP = 0.6
NHV_GAP = 0.5
TIE = 0.4
TIE_CLEAR = 0.6
ROW_CLEAR = 3.2
WELL_CLEAR = 0.4
WELL_MARGIN = 1.0
NTAP_CLEAR = 0.5
TGO_CLEAR = 0.8
TGO_MARGIN = 1.0
TGO_SIDE = 0.6
WELL_SIDE = 0.5
PSD_SIDE = 0.18
PSD_END = 0.3
NTAP_WELL = 0.31
TIE_OVERHANG = 0.3
PORT_CLEAR = 0.8
WIRE = 0.3

# port and riser columns, centred frame
VSS_X = -11.2
TIE_LEFT = -11.7
TBIAS_X = -7.0
VREF_X = -3.0
GATE_X = 0.0
FB_X = 3.0
VOUT_X = 6.0
D1_X = -2.0
TAIL_X = 0.0
V1_X = 0.0


def activ_width(l, ng=1):
    """Activ width of a kit MOS: each finger takes its gate plus one contacted strip"""
    return ng * (l + 0.38) + 0.3


def place_row(sheet, kind, y, units, gap, gate="bottom"):
    """Place units (w, l, ng) left to right, centred on x = 0"""
    widths = [activ_width(l, ng) for _, l, ng in units]
    x = -(sum(widths) + gap * (len(units) - 1)) / 2
    row = []
    for (w, l, ng), width in zip(units, widths):
        row.append(Mos(sheet, kind, w, l, ng, x, y, gate))
        x += width + gap
    return row


def mid(strip):
    return (strip[0] + strip[1]) / 2


def gate_mid(mos):
    return (mos.gate_span[0] + mos.gate_span[1]) / 2


def strap(sheet, strips, y, level=2):
    """Join Metal1 strips at height y with vias and a bar on metal level"""
    xs = [mid(strip) for strip in strips]
    for x in xs:
        sheet.via(x, y, 1, level)
    half = METAL_PAD / 2
    sheet.rect(f"metal{level}", min(xs) - half, y - half, max(xs) + half, y + half)


def join_bars(sheet, first, last):
    """Join the Metal1 gate bars of a run of units"""
    half = POLY_BAR / 2
    sheet.rect("metal1", first.gate_span[0], first.gate_y - half, last.gate_span[1], first.gate_y + half)


def tie_to_bar(mos, strip):
    """Carry a strip into the unit's own gate bar, widening the bar out to the strip"""
    mos.extend([strip], mos.gate_y)
    half = POLY_BAR / 2
    left, right = min(strip[0], mos.gate_span[0]), max(strip[1], mos.gate_span[1])
    mos.sheet.rect("metal1", left, mos.gate_y - half, right, mos.gate_y + half)


def tie_dummy(mos, tie_y, outer):
    """Carry both strips to the tie row and the outer strip into the gate bar"""
    mos.extend(mos.strips, tie_y)
    tie_to_bar(mos, outer)


def riser(sheet, points, bottom):
    """Metal3 path from a port down to a via stack on metal level bottom"""
    x, y = points[-1]
    sheet.via(x, y, bottom, 3)
    sheet.wire(3, points, WIRE)


def draw(layout, labels=True):
    sheet = Sheet(layout, CELL)

    # set row heights
    bottom_tie = 0.0
    tail_y = bottom_tie + TIE + TIE_CLEAR
    pair_y = tail_y + TAIL[0] + ROW_CLEAR
    mid_tie = pair_y + PAIR[0] + TIE_CLEAR
    pmos_y = mid_tie + TIE + WELL_CLEAR + WELL_MARGIN
    pmos_top = pmos_y + MIRROR[0] / MIRROR[2]
    ntap_y = pmos_top + NTAP_CLEAR
    hv_y = ntap_y + TIE + TGO_CLEAR + TGO_MARGIN
    hv_tie = hv_y + HV_UNIT[0] + TIE_CLEAR
    port_y = hv_tie + TIE + PORT_CLEAR
    bottom_mid, mid_mid = bottom_tie + TIE / 2, mid_tie + TIE / 2

    # place dummy, XMT1, XMT2, XMT, XMT3, dummy
    tail_units = place_row(sheet, "nlv", tail_y, [TAIL] * 6, NLV_GAP, gate="top")
    dummy_a, mt1, mt2, mt, mt3, dummy_b = tail_units
    tie_dummy(dummy_a, bottom_mid, dummy_a.strips[0])
    tie_dummy(dummy_b, bottom_mid, dummy_b.strips[1])
    for unit, source in ((mt1, 0), (mt2, 0), (mt, 1), (mt3, 1)):
        unit.extend([unit.strips[source]], bottom_mid)
    tie_to_bar(mt, mt.strips[0])
    join_bars(sheet, mt1, mt3)
    tail_strap_y = tail_y + TAIL[0] / 2
    strap(sheet, [mt1.strips[1], mt2.strips[1], mt3.strips[0]], tail_strap_y)

    # place dummy, XM1A, XM2A, XM2B, XM1B, dummy
    pair_units = place_row(sheet, "nlv", pair_y, [PAIR] * 6, NLV_GAP)
    dummy_c, m1a, m2a, m2b, m1b, dummy_d = pair_units
    tie_dummy(dummy_c, mid_mid, dummy_c.strips[0])
    tie_dummy(dummy_d, mid_mid, dummy_d.strips[1])

    # strap the pair: tail low, d1 and v1 high
    pair_tail_y = pair_y + 1.0
    d1_y = pair_y + 6.3
    pair_v1_y = pair_y + 7.3
    strap(sheet, [m1a.strips[1], m2a.strips[0], m2b.strips[1], m1b.strips[0]], pair_tail_y)
    strap(sheet, [m1a.strips[0], m1b.strips[1]], d1_y)
    strap(sheet, [m2a.strips[1], m2b.strips[0]], pair_v1_y)

    # join the tail node between rows
    sheet.via(TAIL_X, tail_strap_y, 2, 3)
    sheet.via(TAIL_X, pair_tail_y, 2, 3)
    sheet.wire(3, [(TAIL_X, tail_strap_y), (TAIL_X, pair_tail_y)], WIRE)

    # draw the input lines
    # vref and fb get lines of the same length and mirrored risers, so both inputs see the same wire.
    join_bars(sheet, m2a, m2b)
    vref_y = pair_y - 1.2
    fb_y = pair_y - 1.9
    left, right = gate_mid(m1a), gate_mid(m1b)
    for x in (left, right):
        sheet.wire(1, [(x, m1a.gate_y), (x, vref_y)], WIRE)
        sheet.via(x, vref_y, 1, 2)
    sheet.wire(1, [(0, m2a.gate_y), (0, fb_y)], WIRE)
    sheet.via(0, fb_y, 1, 2)
    sheet.wire(2, [(left, vref_y), (right, vref_y)], WIRE)
    sheet.wire(2, [(left, fb_y), (right, fb_y)], WIRE)

    # place XM3A, XM4A, XM4B, XM3B as one eight-finger device, then XM5 and a dummy
    mirror_width = activ_width(MIRROR[1], MIRROR[2])
    mirror = Mos(sheet, "plv", *MIRROR, -mirror_width / 2, pmos_y)
    xm5_x = mirror_width / 2 + PLV_GAP
    xm5 = Mos(sheet, "plv", *XM5, xm5_x, pmos_y)
    dummy_p = Mos(sheet, "plv", *XM5, xm5_x + activ_width(XM5[1]) + PLV_GAP, pmos_y)
    pmos_left, pmos_right = mirror.x, dummy_p.x + activ_width(XM5[1])

    # draw well, implant and vout tie
    sheet.rect("nwell", pmos_left - WELL_SIDE, pmos_y - WELL_MARGIN, pmos_right + WELL_SIDE, ntap_y + TIE + NTAP_WELL)
    sheet.rect("psd", pmos_left - PSD_SIDE, pmos_y - PSD_END, pmos_right + PSD_SIDE, pmos_top + PSD_END)
    sheet.ntap(pmos_left - TIE_OVERHANG, ntap_y, pmos_right + TIE_OVERHANG, ntap_y + TIE)
    ntap_mid = ntap_y + TIE / 2
    mirror.extend(mirror.sources() + xm5.strips[:1], ntap_mid)
    tie_dummy(dummy_p, ntap_mid, dummy_p.strips[1])

    # join d1: mirror diodes and the outer pair drains
    mirror.extend([mirror.drains()[0], mirror.drains()[3]], mirror.gate_y)
    sheet.wire(2, [(D1_X, d1_y), (D1_X, mirror.gate_y)], WIRE)
    sheet.via(D1_X, mirror.gate_y, 1, 2)

    # join v1: mirror outputs, inner pair drains and the XM5 gate
    # v1 runs along the foot of the mirror row, the shortest way to the XM5 gate bar.
    v1_y = pmos_y + 0.5
    xm5_gate = gate_mid(xm5)
    strap(sheet, [mirror.drains()[1], mirror.drains()[2]], v1_y)
    sheet.wire(2, [(V1_X, pair_v1_y), (V1_X, v1_y), (xm5_gate, v1_y), (xm5_gate, xm5.gate_y)], WIRE)
    sheet.via(xm5_gate, xm5.gate_y, 1, 2)

    # place dummy, eight XM7, XM6, eight XM7, dummy, then XMOFF
    hv_units = place_row(sheet, "nhv", hv_y, [HV_UNIT, HV_HALF, HV_UNIT, HV_HALF, HV_UNIT], NHV_GAP)
    dummy_e, m7_left, m6, m7_right, dummy_f = hv_units
    xmoff = Mos(sheet, "nhv", *CLAMP, dummy_f.x + activ_width(HV_UNIT[1]) + NHV_GAP, hv_y)
    hv_right = xmoff.x + activ_width(CLAMP[1])
    hv_mid = hv_tie + TIE / 2
    for unit in (m7_left, m7_right):
        unit.extend(unit.sources(), hv_mid)
    m6.extend(m6.strips[:1], hv_mid)
    xmoff.extend(xmoff.strips[1:], hv_mid)
    tie_dummy(dummy_e, hv_mid, dummy_e.strips[0])
    tie_dummy(dummy_f, hv_mid, dummy_f.strips[1])

    # join gate: XM7 drains and the clamp
    gate_y = hv_y + HV_UNIT[0] / 2
    strap(sheet, m7_left.drains() + m7_right.drains() + xmoff.strips[:1], gate_y)

    # join tdiode: XM6 diode, XM7 gates and the XM5 drain
    join_bars(sheet, m7_left, m7_right)
    tie_to_bar(m6, m6.strips[1])
    xm5_drain = mid(xm5.strips[1])
    tdiode_y = pmos_top - 0.3
    sheet.via(xm5_drain, tdiode_y, 1, 2)
    sheet.wire(2, [(xm5_drain, tdiode_y), (xm5_drain, m7_right.gate_y)], WIRE)
    sheet.via(xm5_drain, m7_right.gate_y, 1, 2)

    # cover the hv row and its tie with thick oxide
    sheet.rect("tgo", TIE_LEFT - TGO_SIDE, hv_y - TGO_MARGIN, hv_right + TGO_SIDE, hv_tie + TIE + TGO_SIDE)

    # draw substrate ties
    row_right = tail_units[-1].x + activ_width(TAIL[1])
    sheet.ptap(TIE_LEFT, bottom_tie, row_right + TIE_OVERHANG, bottom_tie + TIE)
    sheet.ptap(TIE_LEFT, mid_tie, row_right + TIE_OVERHANG, mid_tie + TIE)
    sheet.ptap(TIE_LEFT, hv_tie, hv_right + TIE_OVERHANG, hv_tie + TIE)

    # run risers to the ports
    enb_x = gate_mid(xmoff)
    tbias_x = mt1.gate_span[0] + WIRE + METAL_PAD / 2
    for y in (mid_mid, hv_mid):
        sheet.via(VSS_X, y, 1, 3)
    riser(sheet, [(VSS_X, port_y), (VSS_X, bottom_mid)], 1)
    riser(sheet, [(TBIAS_X, port_y), (TBIAS_X, mt1.gate_y), (tbias_x, mt1.gate_y)], 1)
    riser(sheet, [(VREF_X, port_y), (VREF_X, vref_y)], 2)
    riser(sheet, [(FB_X, port_y), (FB_X, fb_y)], 2)
    riser(sheet, [(GATE_X, port_y), (GATE_X, gate_y)], 2)
    riser(sheet, [(VOUT_X, port_y), (VOUT_X, ntap_mid)], 1)
    riser(sheet, [(enb_x, port_y), (enb_x, xmoff.gate_y)], 1)

    # draw ports along the top edge
    columns = {"vss": VSS_X, "tbias": TBIAS_X, "vref": VREF_X, "gate": GATE_X, "fb": FB_X, "vout": VOUT_X, "enb": enb_x}
    for net, x in columns.items():
        sheet.port(x, port_y, net, labels)

    # move the origin to the lower-left corner
    box = sheet.cell.dbbox()
    shift = db.DVector(-snap(box.left), -snap(box.bottom))
    sheet.cell.transform(db.DTrans(shift))
    ports = {net: (snap(x + shift.x), snap(port_y + shift.y)) for net, x in columns.items()}
    return sheet.cell, ports

# Trim divider layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from parts import Mos, Sheet, new_layout, snap  # noqa: E402

CELL = "jerboa_divider"
BITS = 5
WIRE = 0.3

# string units
UNIT_W = 1.0
UNIT_L = 0.7
BOTTOM_HEAD = (-0.43, -0.13)
TOP_HEAD = (0.83, 1.13)
HEAD_INSET = 0.02
PITCH = 2.4
ROW_PITCH = 3.0

# array of the upper and lower parts, and the tap row below it
ROWS = 7
COLUMNS = 43
TAP_UNITS = 31
UNITS = 332
TAP_TOP = 265
TAP_BOTTOM = TAP_TOP - TAP_UNITS

# The serpentine through the array is broken after these positions. The upper part
# (vout to the taps) is the run between the breaks, so it holds the middle row and
# twelve units at opposite ends of the rows beside it. The lower part (taps to vss) is
# the two runs outside the breaks, joined by a jumper. Both parts are symmetric about
# the centre of the array under a half turn, so they share its centroid, and a linear
# gradient of sheet resistance scales both alike and leaves the ratio unchanged.
BREAKS = (117, 184)

# tree
SWITCH_W = [0.5, 0.7, 1.0, 1.4, 2.0]
SWITCH_L = 0.6
SOURCE_OFFSET = 0.15
DRAIN_OFFSET = 1.13
GATE_OFFSET = 0.64
RISER = 0.6
NODE_BAR = 0.5
LEVEL_GAP = 1.7
UPPER_LINE = 1.25
LOWER_LINE = -0.15

# trim buffers
BUFFER_X = 3.0
BUFFER_PITCH = 2.4
NMOS_Y = 4.0
PMOS_Y = 7.0
JOIN_Y = 6.0
BUFFER_NMOS = (1.0, 0.6)
BUFFER_PMOS = (2.0, 0.5)
GROUND_TIE = (2.4, 2.8)
WELL_TIE = (10.3, 10.7)
TRIM_Y = 13.0
TRIM_PITCH = 2.5
LANDING_TRIM = (1.2, 0.8)

# floorplan
X0 = 29.0
TREE_Y = 12.0
TIE = 0.4
OXIDE_MARGIN = 0.3
VIN_X = 1.5
LANDING_Y = 1.0
LANDING = 2.0


def column_x(column):
    return X0 + column * PITCH


def head_y(row_y, side):
    low, high = BOTTOM_HEAD if side == "bottom" else TOP_HEAD
    return row_y + (low + high) / 2


def head_band(row_y, side):
    low, high = BOTTOM_HEAD if side == "bottom" else TOP_HEAD
    return row_y + low, row_y + high


def opposite(side):
    return "top" if side == "bottom" else "bottom"


def array_path():
    """Row, column and exit side of every array position, in serpentine order"""
    path = []
    for row in range(1, ROWS + 1):
        columns = range(1, COLUMNS + 1) if row % 2 else range(COLUMNS, 0, -1)
        for step, column in enumerate(columns):
            exit_side = "top" if step % 2 == 0 else "bottom"
            path.append((row, column, exit_side))
    return path


def string_order(path):
    """Array position of each unit of the string counted from vss, 0 for the tap row"""
    first, second = BREAKS
    lower = list(range(len(path), second, -1)) + list(range(first, 0, -1))
    upper = list(range(first + 1, second + 1))
    order = {}
    for unit, position in enumerate(lower, start=1):
        order[unit] = position
    for offset in range(TAP_UNITS):
        order[TAP_BOTTOM + 1 + offset] = -(offset + 1)
    for unit, position in enumerate(upper, start=TAP_TOP + 1):
        order[unit] = position
    if len(order) != UNITS:
        raise SystemExit(f"divider: the string holds {len(order)} units, expected {UNITS}")
    return order


class Divider:
    def __init__(self, layout):
        self.sheet = Sheet(layout, CELL)
        self.unit = self.sheet.pcell("rppd", w=f"{UNIT_W:g}u", l=f"{UNIT_L:g}u")
        self.lines = {}
        self.bottoms = self.tree_rows()
        self.tree_top = self.bottoms[0] + SWITCH_W[0]
        self.tree_tie_y = (self.tree_top + 1.9, self.tree_top + 1.9 + TIE)

    def draw_unit(self, column, row_y):
        self.sheet.place(self.unit, column_x(column), row_y)

    def link_across(self, column, row_y, side):
        """Join the heads of two neighbouring units on one side"""
        low, high = head_band(row_y, side)
        self.sheet.rect("metal1", column_x(column) + HEAD_INSET, low, column_x(column + 1) + UNIT_W - HEAD_INSET, high)

    def link_up(self, column, lower_y, upper_y):
        """Join a top head to the bottom head of the unit above"""
        x = column_x(column)
        self.sheet.rect("metal1", x + HEAD_INSET, lower_y + TOP_HEAD[0], x + UNIT_W - HEAD_INSET, upper_y + BOTTOM_HEAD[1])

    def short_dummy(self, column, row_y, tie_x):
        """Short a dummy's heads and tie them to a substrate strip at tie_x"""
        x = column_x(column)
        s = self.sheet
        s.rect("metal1", x + HEAD_INSET, row_y + BOTTOM_HEAD[0], x + UNIT_W - HEAD_INSET, row_y + TOP_HEAD[1])
        s.rect("metal1", min(tie_x, x + 0.5), row_y + 0.2, max(tie_x, x + 0.5), row_y + 0.5)

    def draw_string(self, tap_row_y):
        print("divider: string of 332 units in rows with dummies")
        s = self.sheet
        self.tap_row_y = tap_row_y
        self.row_y = {row: tap_row_y + row * ROW_PITCH for row in range(ROWS + 1)}
        left_tie = X0 - 1.4
        right_tie = column_x(COLUMNS + 1) + UNIT_W + 1.4

        # place the array with a dummy at each row end
        for row in range(1, ROWS + 1):
            for column in range(COLUMNS + 2):
                self.draw_unit(column, self.row_y[row])
            self.short_dummy(0, self.row_y[row], left_tie)
            self.short_dummy(COLUMNS + 1, self.row_y[row], right_tie)

        # link the serpentine, leaving out the two breaks
        path = array_path()
        for position in range(1, len(path)):
            row, column, side = path[position - 1]
            next_row, next_column, _ = path[position]
            if position in BREAKS:
                continue
            if next_row == row:
                self.link_across(min(column, next_column), self.row_y[row], side)
            else:
                self.link_up(column, self.row_y[row], self.row_y[next_row])

        # place the tap row below the array
        for column in range(TAP_UNITS + 2):
            self.draw_unit(column, tap_row_y)
        self.short_dummy(0, tap_row_y, left_tie)
        dummy_x = column_x(TAP_UNITS + 1)
        s.rect("metal1", dummy_x + HEAD_INSET, tap_row_y + BOTTOM_HEAD[0], dummy_x + UNIT_W - HEAD_INSET, tap_row_y + TOP_HEAD[1])
        s.rect("metal1", dummy_x + 0.3, self.tree_tie_y[0] + 0.1, dummy_x + 0.7, tap_row_y)

        # link the tap row, entering its first unit from the top
        self.taps = {}
        side = "top"
        for column in range(1, TAP_UNITS + 1):
            side = opposite(side)
            node = TAP_BOTTOM + column
            if column < TAP_UNITS:
                self.link_across(column, tap_row_y, side)
                self.taps[node] = (column_x(column) + 1.7, head_y(tap_row_y, side))
            else:
                self.taps[node] = (column_x(column) + 1.7, head_y(tap_row_y, side))
                low, high = head_band(tap_row_y, side)
                s.rect("metal1", column_x(column) + UNIT_W - HEAD_INSET, low, column_x(column) + 1.855, high)

        # join the lower part's end to the first tap
        self.link_up(1, tap_row_y, self.row_y[1])
        low, high = head_band(tap_row_y, "top")
        s.rect("metal1", column_x(0) + 1.545, low, column_x(1) + HEAD_INSET, high)
        self.taps[TAP_BOTTOM] = (column_x(0) + 1.7, head_y(tap_row_y, "top"))

        # bridge the lower part's two runs across the upper part
        first, second = BREAKS
        row, column, side = path[first - 1]
        start = (column_x(column) + 0.5, head_y(self.row_y[row], side))
        row, column, _ = path[second]
        end = (column_x(column) + 0.5, head_y(self.row_y[row], "bottom"))
        channel_y = self.row_y[path[first - 1][0]] + 1.85
        s.via(*start, 1, 2)
        s.via(*end, 1, 2)
        s.wire(2, [start, (start[0], channel_y), (end[0], channel_y), end], WIRE)

        # carry the last tap up to the upper part's first unit
        row, column, side = path[first]
        entry = (column_x(column) + 0.5, head_y(self.row_y[row], "top"))
        tap_x, tap_y = self.taps[TAP_TOP]
        s.via(tap_x, tap_y, 1, 3)
        s.via(*entry, 1, 3)
        s.wire(3, [(tap_x, tap_y), (tap_x, entry[1]), entry], WIRE)

        # note where the string leaves for vout and vss
        row, column, side = path[second - 1]
        self.vout_start = (column_x(column) + 0.5, head_y(self.row_y[row], side))
        row, column, side = path[-1]
        self.vss_start = (column_x(column) + 0.5, head_y(self.row_y[row], side))
        self.path = path
        self.right_tie = right_tie

    def centroids(self):
        """Print and return the centroids of the upper part, the lower part and the taps"""
        order = string_order(self.path)

        def centre(unit):
            position = order[unit]
            if position < 0:
                return column_x(-position) + UNIT_W / 2, self.tap_row_y + UNIT_L / 2
            row, column, _ = self.path[position - 1]
            return column_x(column) + UNIT_W / 2, self.row_y[row] + UNIT_L / 2

        def mean(units):
            points = [centre(unit) for unit in units]
            return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))

        parts = {
            "upper part (vout to s265)": mean(range(TAP_TOP + 1, UNITS + 1)),
            "lower part (s234 to vss)": mean(range(1, TAP_BOTTOM + 1)),
            "tap units (s234 to s265)": mean(range(TAP_BOTTOM + 1, TAP_TOP + 1)),
        }
        for name, (x, y) in parts.items():
            print(f"divider: centroid of the {name} at ({x:.3f}, {y:.3f}) um")
        return parts

    def tree_rows(self):
        """Bottom of every level's devices, level 4 lowest"""
        bottoms = [0.0] * BITS
        bottoms[BITS - 1] = TREE_Y + TIE + 1.2
        for level in range(BITS - 2, -1, -1):
            bottoms[level] = bottoms[level + 1] + SWITCH_W[level + 1] + LEVEL_GAP
        return bottoms

    def draw_tree(self):
        print("divider: five-level tree")
        s = self.sheet
        bottoms = self.bottoms

        # place every level, each source beside its parent's riser
        sources = [[column_x(TAP_UNITS - index) + 2.3 for index in range(1 << BITS)]]
        for level in range(1, BITS):
            below = sources[-1]
            sources.append([(below[2 * j] + below[2 * j + 1]) / 2 + DRAIN_OFFSET - SOURCE_OFFSET + RISER
                            for j in range(len(below) // 2)])
        self.devices = []
        for level in range(BITS):
            row = []
            for index, x in enumerate(sources[level]):
                device = Mos(s, "nhv", SWITCH_W[level], SWITCH_L, 1, x - SOURCE_OFFSET, bottoms[level], gate="top")
                row.append(device)
            self.devices.append(row)

        # select lines above and over each level
        right = max(device.right for row in self.devices for device in row) + 0.5
        for level in range(BITS):
            top = bottoms[level] + SWITCH_W[level]
            self.lines[f"sel{level}_n"] = top + UPPER_LINE
            self.lines[f"sel{level}"] = top + LOWER_LINE
            for index, device in enumerate(self.devices[level]):
                gate_x = device.x + GATE_OFFSET
                line = self.lines[f"sel{level}" if index & 1 else f"sel{level}_n"]
                s.via(gate_x, device.gate_y, 1, 3)
                s.wire(3, [(gate_x, device.gate_y), (gate_x, line)], WIRE)
        self.line_right = right

        # bring each source up on its riser
        for level in range(BITS):
            for index, device in enumerate(self.devices[level]):
                source_x = device.x + SOURCE_OFFSET
                middle = device.bottom + SWITCH_W[level] / 2
                s.via(source_x, middle, 1, 2)
                if level == 0:
                    node = TAP_TOP - index
                    riser_top = self.taps[node][1]
                    if node != TAP_TOP:
                        s.via(*self.taps[node], 1, 2)
                else:
                    riser_top = bottoms[level - 1] - NODE_BAR
                s.wire(2, [(source_x, middle), (source_x - RISER, middle), (source_x - RISER, riser_top)], WIRE)

        # drop each drain pair onto its node bar
        for level in range(BITS):
            bar_y = bottoms[level] - NODE_BAR
            row = self.devices[level]
            for j in range(0, len(row), 2):
                drains = [row[j].x + DRAIN_OFFSET, row[j + 1].x + DRAIN_OFFSET]
                for device, x in zip(row[j:j + 2], drains):
                    middle = device.bottom + SWITCH_W[level] / 2
                    s.via(x, middle, 1, 2)
                    s.wire(2, [(x, middle), (x, bar_y)], WIRE)
                s.wire(2, [(min(drains), bar_y), (max(drains), bar_y)], WIRE)
        self.fb = ((self.devices[BITS - 1][0].x + self.devices[BITS - 1][1].x) / 2 + DRAIN_OFFSET, bottoms[BITS - 1] - NODE_BAR)

        # cover the tree with thick oxide
        left = min(device.bbox.left for row in self.devices for device in row) - OXIDE_MARGIN
        right_edge = max(device.bbox.right for row in self.devices for device in row) + OXIDE_MARGIN
        low = bottoms[BITS - 1] - 0.52 - 0.2
        high = bottoms[0] + SWITCH_W[0] + 0.7 + 0.5
        s.rect("tgo", left, low, right_edge, high)
        self.tree_right = right_edge

    def draw_buffers(self):
        print("divider: trim input buffers")
        s = self.sheet
        nmos_w, nmos_l = BUFFER_NMOS
        pmos_w, pmos_l = BUFFER_PMOS
        self.trim_stacks = {}
        last_right = 0.0
        for bit in range(BITS):
            for stage in range(2):
                x = BUFFER_X + (2 * bit + stage) * BUFFER_PITCH
                nmos = Mos(s, "nhv", nmos_w, nmos_l, 1, x, NMOS_Y, gate="top")
                pmos = Mos(s, "phv", pmos_w, pmos_l, 1, x, PMOS_Y, gate="bottom")
                last_right = pmos.bbox.right

                # join the gates and put the input via to their left
                s.rect("metal1", x - 0.56, nmos.gate_y - 0.15, x + 0.84, pmos.gate_y + 0.15)
                gate = (x - 0.4, JOIN_Y)

                # tie the sources to the rails
                nmos.extend(nmos.sources(), GROUND_TIE[1] - 0.02)
                pmos.extend(pmos.sources(), WELL_TIE[0] + 0.02)

                # join the drains and run the output up to its select line
                net = f"sel{bit}" if stage else f"sel{bit}_n"
                drain_x = x + 1.08
                s.via(nmos.centre(nmos.drains()[0]), NMOS_Y + nmos_w / 2, 1, 2)
                s.via(pmos.centre(pmos.drains()[0]), PMOS_Y + pmos_w / 2, 1, 2)
                line_y = self.lines[net]
                s.wire(2, [(drain_x, NMOS_Y + nmos_w / 2), (drain_x, line_y)], WIRE)
                s.via(drain_x, line_y, 2, 3)
                s.wire(3, [(drain_x, line_y), (self.line_right, line_y)], WIRE)

                if stage == 0:
                    s.via(*gate, 1, 4)
                    self.trim_stacks[bit] = gate
                    first_drain = drain_x
                else:
                    s.via(*gate, 1, 2)
                    s.wire(2, [(first_drain, JOIN_Y), gate], WIRE)

        # wells, oxide and rails
        s.rect("nwell", VIN_X - 0.61, PMOS_Y - 0.62, last_right, WELL_TIE[1] + 0.4)
        s.rect("tgo", BUFFER_X - 0.72, NMOS_Y - 0.6, last_right + 0.1, PMOS_Y + pmos_w + 0.7)
        s.ntap(VIN_X - 0.3, WELL_TIE[0], last_right - 0.4, WELL_TIE[1])
        s.via(VIN_X, sum(WELL_TIE) / 2, 1, 3)
        self.buffer_right = last_right

    def tie(self, x1, y1, x2, y2):
        """Substrate strip whose Metal1 fills its active area, so that strips meet without a notch"""
        self.sheet.ptap(x1, y1, x2, y2)
        self.sheet.rect("metal1", x1, y1, x2, y2)

    def draw_ties(self):
        print("divider: substrate ties")
        s = self.sheet
        left = X0 - 1.6

        # ring the tree and run strips up both sides of the array
        tree_right = self.tree_right + 0.6
        top_row = self.row_y[ROWS] + TOP_HEAD[1]
        low, high = self.tree_tie_y
        self.tie(left, GROUND_TIE[0], left + TIE, top_row)
        self.tie(left + TIE, TREE_Y, tree_right, TREE_Y + TIE)
        self.tie(tree_right, TREE_Y, tree_right + TIE, low)
        self.tie(left + TIE, low, self.right_tie - 0.2, high)
        self.tie(self.right_tie - 0.2, low, self.right_tie + 0.2, top_row)

        # ground strip under the buffers and the tree, out to the vss landing
        self.vss_x = self.right_tie + 1.4
        ground_x = self.vss_x - 2.4
        self.tie(BUFFER_X - 0.5, GROUND_TIE[0], left, GROUND_TIE[1])
        self.tie(left + TIE, GROUND_TIE[0], ground_x + 0.2, GROUND_TIE[1])
        s.rect("metal1", ground_x - 0.2, LANDING_Y - 0.2, ground_x + 0.2, GROUND_TIE[0] + 0.1)
        s.via(ground_x, LANDING_Y, 1, 5, 2, 1)

    def draw_landings(self):
        print("divider: landings")
        s = self.sheet
        landings = {}

        def box(net, metal, x1, y1, x2, y2):
            s.rect(metal, x1, y1, x2, y2)
            s.label(metal, (x1 + x2) / 2, (y1 + y2) / 2, net)
            landings[net] = (metal, snap(x1), snap(y1), snap(x2), snap(y2))

        # string top to vout on the top edge
        x, y = self.vout_start
        top = self.row_y[ROWS] + 1.6
        s.via(x, y, 1, 3)
        s.wire(3, [(x, y), (x, top + LANDING / 2)], WIRE)
        s.via(x, top + LANDING / 2, 3, 5, 2, 2)
        box("vout", "metal5", x - LANDING / 2, top, x + LANDING / 2, top + LANDING)

        # string bottom to vss on its own wire
        x, y = self.vss_start
        s.via(x, y, 1, 3)
        s.wire(3, [(x, y), (self.vss_x, y), (self.vss_x, LANDING_Y)], WIRE)
        s.via(self.vss_x, LANDING_Y, 3, 5, 2, 2)
        box("vss", "metal5", self.vss_x - 3.4, 0.0, self.vss_x + 0.8, LANDING)

        # tree output to fb
        x, y = self.fb
        s.wire(2, [(x, y), (x, LANDING_Y)], WIRE)
        s.via(x, LANDING_Y, 2, 5, 2, 2)
        box("fb", "metal5", x - LANDING / 2, 0.0, x + LANDING / 2, LANDING)

        # well tie to vin
        y = sum(WELL_TIE) / 2
        s.wire(3, [(VIN_X, y), (VIN_X, LANDING_Y)], WIRE)
        s.via(VIN_X, LANDING_Y, 3, 5, 2, 2)
        box("vin", "metal5", VIN_X - LANDING / 2, 0.0, VIN_X + LANDING / 2, LANDING)

        # trim inputs from the left edge, the lowest to the leftmost buffer
        width, height = LANDING_TRIM
        for bit in range(BITS):
            y = TRIM_Y + bit * TRIM_PITCH
            gate_x, gate_y = self.trim_stacks[bit]
            s.wire(4, [(width, y), (gate_x, y), (gate_x, gate_y)], WIRE)
            box(f"trim{bit}", "metal4", 0.0, y - height / 2, width, y + height / 2)
        return landings

    def draw(self):
        self.draw_string(self.tree_top + 3.6)
        self.draw_tree()
        self.draw_buffers()
        self.draw_ties()
        self.centroids()
        landings = self.draw_landings()
        box = self.sheet.cell.dbbox()
        print(f"divider: {CELL} {box.width():.2f} um by {box.height():.2f} um")
        return self.sheet.cell, landings


def draw_into(layout):
    """Draw the divider into layout; return its cell and a landing box for each port"""
    return Divider(layout).draw()


def draw(path):
    layout = new_layout()
    cell, landings = draw_into(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    for net, (metal, x1, y1, x2, y2) in landings.items():
        print(f"divider: {net} lands on {metal} ({x1:.2f}, {y1:.2f}) to ({x2:.2f}, {y2:.2f})")
    print(f"divider: wrote {path}")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/jerboa_divider.gds")

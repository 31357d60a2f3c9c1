# jerboa-rail macro layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import jerboa_core  # noqa: E402
import jerboa_divider  # noqa: E402
import jerboa_pass  # noqa: E402
from parts import Sheet, new_layout, snap  # noqa: E402

TRIMS = ["trim4", "trim3", "trim2", "trim1", "trim0"]

# floorplan: core at the bottom, divider and pass group above it
LEFT_MARGIN = 6.0
LOWER_BAND = 8.0
CELL_GAP = 20.0
TOP_BAND = 14.0

# wires
SIGNAL_WIDTH = 1.0
TRACK_WIDTH = 0.6
VSS_WIDTH = 2.0
PIN_LENGTH = 2.0

# The vin and vout pins carry the 60 mA short current on TopMetal1 at 15 mA/um.
SUPPLY_PIN_MIN = 4.0
VSS_PIN_MARGIN = 2.0

# TopVia1 (TV1.a, TV1.b) with Metal5 (TV1.c) and TopMetal1 (TV1.d) enclosures
TOPVIA = 0.42
TOPVIA_SPACE = 0.42
TOPVIA_METAL5 = 0.10
TOPVIA_TOPMETAL = 0.42


def moved(landing, dx, dy):
    metal, x1, y1, x2, y2 = landing
    return metal, snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy)


def centre_x(landing):
    return snap((landing[1] + landing[3]) / 2)


def topvia(sheet, x, y, columns, rows):
    """TopVia1 array centred on (x, y), with its Metal5 and TopMetal1 pads"""
    width = columns * TOPVIA + (columns - 1) * TOPVIA_SPACE
    height = rows * TOPVIA + (rows - 1) * TOPVIA_SPACE
    sheet.rect("metal5", x - width / 2 - TOPVIA_METAL5, y - height / 2 - TOPVIA_METAL5,
               x + width / 2 + TOPVIA_METAL5, y + height / 2 + TOPVIA_METAL5)
    sheet.rect("topmetal1", x - width / 2 - TOPVIA_TOPMETAL, y - height / 2 - TOPVIA_TOPMETAL,
               x + width / 2 + TOPVIA_TOPMETAL, y + height / 2 + TOPVIA_TOPMETAL)
    for column in range(columns):
        for row in range(rows):
            left = x - width / 2 + column * (TOPVIA + TOPVIA_SPACE)
            low = y - height / 2 + row * (TOPVIA + TOPVIA_SPACE)
            sheet.rect("topvia1", left, low, left + TOPVIA, low + TOPVIA)


class Macro:
    def __init__(self, layout):
        self.top = Sheet(layout, "jerboa_ldo")
        self.tracks = {}

    def place(self, module):
        cell, landings = module.draw_into(self.top.layout)
        return cell, landings

    def extend_track(self, net, x):
        """Carry a core track along its own row to x; every row holds one net only"""
        _, x1, y1, x2, y2 = self.tracks[net]
        self.top.rect("metal4", min(x1, x - 0.5), y1, max(x2, x + 0.5), y2)
        self.tracks[net] = ("metal4", min(x1, x - 0.5), y1, max(x2, x + 0.5), y2)

    def drop(self, landing, net):
        """Metal5 from a landing on a cell's bottom edge straight down onto a core track"""
        metal, x1, y1, x2, y2 = landing
        if metal != "metal5":
            raise SystemExit(f"layout: {net} lands on {metal}, expected metal5")
        x = centre_x(landing)
        track_y = snap((self.tracks[net][2] + self.tracks[net][4]) / 2)
        self.extend_track(net, x)
        self.top.wire(5, [(x, y1 + 0.5), (x, track_y)], SIGNAL_WIDTH)
        self.top.via(x, track_y, 4, 5, 2, 1)

    def pin(self, metal, x1, y1, x2, y2, name):
        self.top.rect(metal, x1, y1, x2, y2)
        self.top.label(metal, (x1 + x2) / 2, (y1 + y2) / 2, name)


def draw_into(layout):
    macro = Macro(layout)
    top = macro.top

    # draw the three groups
    print("layout: drawing the core")
    core, core_ports = macro.place(jerboa_core)
    print("layout: drawing the divider")
    divider, divider_ports = macro.place(jerboa_divider)
    print("layout: drawing the pass group")
    pass_cell, pass_ports = macro.place(jerboa_pass)

    # place the core at the origin, the divider and the pass group above it
    core_box, divider_box, pass_box = core.dbbox(), divider.dbbox(), pass_cell.dbbox()
    core_dx, core_dy = -core_box.left, -core_box.bottom
    top.place(core, core_dx, core_dy)
    core_top = core_box.height()
    row_y = snap(core_top + LOWER_BAND)
    divider_dx, divider_dy = snap(LEFT_MARGIN - divider_box.left), snap(row_y - divider_box.bottom)
    top.place(divider, divider_dx, divider_dy)
    divider_right = LEFT_MARGIN + divider_box.width()
    pass_left = max(divider_right + CELL_GAP, core_box.width() - pass_box.width())
    pass_dx, pass_dy = snap(pass_left - pass_box.left), snap(row_y - pass_box.bottom)
    top.place(pass_cell, pass_dx, pass_dy)
    cells_top = row_y + max(divider_box.height(), pass_box.height())
    macro_top = snap(cells_top + TOP_BAND)
    macro_right = snap(max(core_box.width(), pass_left + pass_box.width()))

    macro.tracks = {net: moved(landing, core_dx, core_dy) for net, landing in core_ports.items()}
    divider_at = {net: moved(landing, divider_dx, divider_dy) for net, landing in divider_ports.items()}
    pass_at = {net: moved(landing, pass_dx, pass_dy) for net, landing in pass_ports.items()}

    # drop the groups' signals onto the core's tracks
    for landing, net in [(pass_at["gate"], "gate"), (pass_at["sense_tap"], "sense"), (pass_at["vin_tap"], "vin"),
                         (pass_at["vout_sense"], "vout"), (pass_at["vss"], "vss"),
                         (divider_at["fb"], "fb"), (divider_at["vin"], "vin")]:
        macro.drop(landing, net)

    # carry vin and vout up to the top edge on TopMetal1
    for net, name in (("vin_feed", "vin"), ("vout", "vout")):
        metal, x1, y1, x2, y2 = pass_at[net]
        if metal != "topmetal1" or x2 - x1 < SUPPLY_PIN_MIN:
            raise SystemExit(f"layout: the pass group's {net} landing is not TopMetal1 of {SUPPLY_PIN_MIN} um")
        macro.pin("topmetal1", x1, y1, x2, macro_top, name)

    # bring vss to a pin of its own between the groups, on two lanes
    lane_core = snap(divider_right + CELL_GAP * 0.65)
    lane_string = snap(divider_right + CELL_GAP * 0.35)
    pin_low = snap(cells_top + 2.0)
    macro.pin("topmetal1", lane_string - VSS_PIN_MARGIN, pin_low, lane_core + VSS_PIN_MARGIN, macro_top, "vss")
    vss_track_y = snap((macro.tracks["vss"][2] + macro.tracks["vss"][4]) / 2)
    macro.extend_track("vss", lane_core)
    top.wire(5, [(lane_core, vss_track_y), (lane_core, pin_low + 1.5)], VSS_WIDTH)
    top.via(lane_core, vss_track_y, 4, 5, 3, 1)
    topvia(top, lane_core, pin_low + 1.5, 2, 2)

    # return the string's bottom to the vss pin on its own wire
    metal, x1, y1, x2, y2 = divider_at["vss"]
    string_x = centre_x(divider_at["vss"])
    band_y = snap(core_top + LOWER_BAND / 2)
    top.wire(5, [(string_x, y1 + 0.5), (string_x, band_y)], SIGNAL_WIDTH)
    top.via(string_x, band_y, 4, 5, 2, 1)
    top.wire(4, [(string_x, band_y), (lane_string, band_y)], SIGNAL_WIDTH)
    top.via(lane_string, band_y, 4, 5, 2, 1)
    top.wire(5, [(lane_string, band_y), (lane_string, pin_low + 1.5)], SIGNAL_WIDTH)
    topvia(top, lane_string, pin_low + 1.5, 1, 2)

    # take the divider's top from the vout pin, so the strap's drop is inside the loop
    metal, x1, y1, x2, y2 = divider_at["vout"]
    string_top = centre_x(divider_at["vout"])
    sense_y = snap(cells_top + TOP_BAND / 2 + 2.0)
    vout_x = centre_x(pass_at["vout"])
    top.wire(5, [(string_top, y2 - 0.5), (string_top, sense_y)], SIGNAL_WIDTH)
    top.via(string_top, sense_y, 4, 5, 2, 1)
    top.wire(4, [(string_top, sense_y), (vout_x, sense_y)], SIGNAL_WIDTH)
    top.via(vout_x, sense_y, 4, 5, 2, 1)
    topvia(top, vout_x, sense_y, 1, 1)

    # bring vref and en out to the left edge on their own rows
    for net in ("vref", "en"):
        macro.extend_track(net, 0.5)
        _, _, y1, _, y2 = macro.tracks[net]
        macro.pin("metal4", 0.0, y1, PIN_LENGTH, y2, net)

    # bring the trim inputs out to the left edge
    for net in TRIMS:
        metal, x1, y1, x2, y2 = divider_at[net]
        if metal != "metal4":
            raise SystemExit(f"layout: the divider's {net} landing is not Metal4")
        top.rect("metal4", 0.0, y1, x1 + 0.5, y2)
        macro.pin("metal4", 0.0, y1, PIN_LENGTH, y2, net)

    box = top.cell.dbbox()
    if box.left < 0 or box.bottom < 0 or box.right > macro_right + 0.01 or box.top > macro_top + 0.01:
        raise SystemExit(f"layout: the macro spills out of its frame ({box})")
    return top.cell


def draw(path):
    layout = new_layout()
    top = draw_into(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"layout: wrote {path}, {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/jerboa_ldo.gds")

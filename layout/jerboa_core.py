# jerboa-rail core layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import amplifier  # noqa: E402
import bias  # noqa: E402
import limit  # noqa: E402
from parts import Sheet, new_layout, snap  # noqa: E402

PORTS = ["vin", "vout", "vss", "vref", "fb", "gate", "sense", "en"]
GROUP_GAP = 6.0
CHANNEL_GAP = 3.0
TRACK_PITCH = 2.0
TRACK_WIDTH = 0.6
STUB_WIDTH = 0.6


def draw_into(layout):
    """Draw the core into layout; return its cell and a Metal4 landing box for each port"""
    top = Sheet(layout, "jerboa_core")

    # place the groups side by side, bottoms aligned
    pads = {}
    x = 0.0
    height = 0.0
    for module in (bias, amplifier, limit):
        print(f"layout: drawing {module.__name__}")
        cell, ports = module.draw(layout, labels=False)
        box = cell.dbbox()
        offset_x, offset_y = x - box.left, -box.bottom
        top.place(cell, offset_x, offset_y)
        for net, (px, py) in ports.items():
            pads.setdefault(net, []).append((snap(px + offset_x), snap(py + offset_y)))
        x += box.width() + GROUP_GAP
        height = max(height, box.height())

    # one Metal4 track a net in the channel above the groups
    nets = sorted(pads, key=lambda net: (net not in PORTS, net))
    tracks = {net: height + CHANNEL_GAP + index * TRACK_PITCH for index, net in enumerate(nets)}
    landings = {}
    for net in nets:
        y = tracks[net]
        xs = [px for px, _ in pads[net]]
        top.wire(4, [(min(xs) - 0.5, y), (max(xs) + 0.5, y)], TRACK_WIDTH)
        landings[net] = ("metal4", snap(min(xs) - 0.5 - TRACK_WIDTH / 2), snap(y - TRACK_WIDTH / 2),
                         snap(max(xs) + 0.5 + TRACK_WIDTH / 2), snap(y + TRACK_WIDTH / 2))

        # rise from every pad on Metal3 and drop onto the track
        for px, py in pads[net]:
            top.wire(3, [(px, py), (px, y)], STUB_WIDTH)
            top.via(px, y, 3, 4, 1, 2)
        if net in PORTS:
            top.label("metal4", xs[0], y, net)

    missing = [net for net in PORTS if net not in pads]
    if missing:
        raise SystemExit(f"layout: no group brings out {', '.join(missing)}")
    return top.cell, {net: landings[net] for net in PORTS}


def draw(path):
    layout = new_layout()
    top, _ = draw_into(layout)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = top.dbbox()
    print(f"layout: wrote {path}, {box.width():.1f} um by {box.height():.1f} um")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "build/gds/jerboa_core.gds")

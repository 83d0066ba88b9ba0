import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import *  # noqa: F401,F403  the kit's PCells and the drawing helpers

OUT = "build/layout/blh.gds"

start("blh")

# PLAN
# Every device row has its own channel of Metal3 tracks below it, one track for each net
# of the row. Terminals drop to their tracks in Metal2, and the tracks of one net meet on a
# Metal4 riser at the right. The NMOS rows sit at the bottom, the PMOS rows share one well
# above them, and the integrator sits beside the PMOS rows.
LEFT = 4.0
GAP = 1.2            # between the units of a row
PITCH = 0.8          # between the tracks of a channel
rows = []            # (kind, units), each unit as (x, width, length, fingers, strip nets, gate net)


def row(kind, units):
    """One row of units, each (width, length, fingers, strip nets, gate net), left to right."""
    placed, x = [], LEFT
    for width, length, count, strips, gate in units:
        placed.append((x, width, length, count, strips, gate))
        x += 0.3 + (length + 0.38) * count + GAP
    rows.append((kind, placed))


def dummy(kind, width, length):
    rail = "vss" if kind == "n" else "vdd"
    return (width, length, 1, [rail, rail], rail)


# NMOS ROWS
# Bias sink and its mirror, then the four long mirror devices of the output stage, each
# pair in adjacent rows, then the first stage's mirrors as two rows of 4u/20u units:
# d D1 D1 D1 N1 D2 D2 D2 d over d D2 D2 D2 N2 D1 D1 D1 d, so that both sides' diode units
# share one centroid and the two output units sit one above the other in the middle.
row("n", [(1, 10, 10, ["vss", "ib"] * 5 + ["vss"], "ib"), (1, 10, 1, ["vss", "pb"], "ib")])
row("n", [(0.5, 200, 1, ["vss", "d6"], "d6")])                    # xmd6
row("n", [(0.5, 200, 1, ["vss", "p7"], "d6")])                    # xmn6
row("n", [(0.5, 200, 1, ["vss", "pzin"], "d5")])                  # xmn5
row("n", [(0.5, 200, 1, ["vss", "d5"], "d5")])                    # xmd5
D1, D2 = (4, 20, 1, ["vss", "d1"], "d1"), (4, 20, 1, ["vss", "d2"], "d2")
N1, N2 = (4, 20, 1, ["vss", "p3"], "d1"), (4, 20, 1, ["vss", "vint"], "d2")
row("n", [dummy("n", 4, 20), D1, D1, D1, N1, D2, D2, D2, dummy("n", 4, 20)])
row("n", [dummy("n", 4, 20), D2, D2, D2, N2, D1, D1, D1, dummy("n", 4, 20)])

# PMOS ROWS
# Input pair ABBA in 7u/14u fingers, each with its source on the left strip, then the
# first stage's mirror with a dummy at each end. The rows stay short enough to leave
# room for the integrator at their right.
A, B = (7, 14, 1, ["tail1", "d1"], "out"), (7, 14, 1, ["tail1", "d2"], "vbl")
row("p", [dummy("p", 7, 14), A, B, B, A, dummy("p", 7, 14)])
row("p", [dummy("p", 5, 25), (5, 25, 1, ["vdd", "p3"], "p3"), (5, 25, 1, ["vdd", "vint"], "p3"),
          dummy("p", 5, 25)])

# bias diode with the output tail, and the input tail as five devices in series
row("p", [(1, 10, 10, ["vdd", "pb"] * 5 + ["vdd"], "pb"), (1, 10, 1, ["vdd", "tail2"], "pb")])
stack = ["vdd", "t1a", "t1b", "t1c", "t1d", "tail1"]
row("p", [(1, 10, 1, [stack[k], stack[k + 1]], "pb") for k in range(5)])

# output pair and its mirror to pzin, one long finger a row
row("p", [(0.5, 80, 1, ["tail2", "d5"], "vint")])     # xmo1
row("p", [(0.5, 80, 1, ["tail2", "d6"], "vbl")])      # xmo2
row("p", [(0.5, 80, 1, ["vdd", "p7"], "p7")])         # xmp7
row("p", [(0.5, 80, 1, ["vdd", "pzin"], "p7")])       # xmp6

# PLACEMENT AND DROPS
# Tracks run in name order from the bottom of each channel, except that out and vbl come
# last, beside the quiet rail, and not beside the mirror nodes d1 and d2.
ORDER = ["vdd", "vss", "out", "vbl"]
drops = {}           # net: [(x, y, channel index)]
tracks = {}          # (channel index, net): y


def end(units):
    return max(x + 0.3 + (length + 0.38) * count for x, _, length, count, _, _ in units)


right = max(end(units) for _, units in rows)
well_right = max(end(units) for kind, units in rows if kind == "p") + 1.0
y = 0.0
well_bottom = None
for index, (kind, units) in enumerate(rows):
    nets = sorted({net for *_, strips, gate in units for net in strips + [gate]} | {"vss" if kind == "n" else "vdd"},
                  key=lambda net: (ORDER.index(net) if net in ORDER else 0, net))
    for k, net in enumerate(nets):
        tracks[(index, net)] = y + 0.6 + PITCH * k
    top_track = y + 0.6 + PITCH * (len(nets) - 1)
    row_y = top_track + 1.4
    height = max(width for _, width, *_ in units)
    if kind == "p" and well_bottom is None:
        well_bottom = row_y - 1.2

    for x, width, length, count, strips, gate in units:
        device = mos("nmosHV" if kind == "n" else "pmosHV", x, row_y, width, length, count)
        middle = (device.gates[0][0] + device.gates[0][1]) / 2
        if count == 1:
            bar = gate_bar(device, "bottom", [(middle - 0.3, middle + 0.3)])
        else:
            bar = gate_bar(device, "bottom")
        via(middle, bar, "Metal1", "Metal2")
        drops.setdefault(gate, []).append((middle, bar, index))
        for strip, net in zip(device.strips, strips):
            via(strip, row_y + width / 2, "Metal1", "Metal2")
            drops.setdefault(net, []).append((strip, row_y + width / 2, index))

    # substrate or well tie along the row, joined to its rail at the left
    tie_y = row_y + height + 1.0
    (ptap if kind == "n" else ntap)(LEFT - 2.0, tie_y, end(units) - LEFT + 2.0)
    via(LEFT - 1.4, tie_y + 0.5, "Metal1", "Metal2")
    drops.setdefault("vss" if kind == "n" else "vdd", []).append((LEFT - 1.4, tie_y + 0.5, index))
    y = tie_y + 1.8

well_top = y
box("NWell", LEFT - 3.0, well_bottom, well_right, well_top)
box("ThickGateOx", LEFT - 3.0, -0.2, right + 1.0, well_bottom)
box("ThickGateOx", LEFT - 3.0, well_bottom, well_right, well_top + 0.2)

# TRACKS AND RISERS
# Each multi-channel net, and each port, gets a Metal4 riser right of the rows.
PORTS = ["out", "vbl", "pzin", "vint", "ib", "vdd", "vss"]
channels = {}
for net, points in drops.items():
    channels[net] = sorted({index for *_, index in points})
riser_nets = [net for net in sorted(drops) if len(channels[net]) > 1 or net in PORTS]
riser_x = {net: right + 3.0 + 1.0 * k for k, net in enumerate(riser_nets)}
for net, points in drops.items():
    for x, y_from, index in points:
        y_track = tracks[(index, net)]
        vwire("Metal2", x, y_track, y_from, 0.3)
        via(x, y_track, "Metal2", "Metal3")
    for index in channels[net]:
        xs = [x for x, _, i in points if i == index]
        first, last = min(xs) - 0.3, max(xs) + 0.3
        if net in riser_x:
            last = riser_x[net] + 0.3
            via(riser_x[net], tracks[(index, net)], "Metal3", "Metal4")
        hwire("Metal3", first, last, tracks[(index, net)], 0.3)
riser_span = {net: [tracks[(i, net)] for i in channels[net]] for net in riser_nets}

# INTEGRATOR
# It sits right of the PMOS rows. The top plate (vint) leaves in TopMetal1 and the bottom
# plate (vbl) in Metal5, each to the top of its riser, above the Metal3 tracks that pass
# under the capacitor.
cap_x, cap_y = well_right + 3.0, well_bottom + 1.0
place("cmim", cap_x, cap_y, w="65.8u", l="65.8u")
plate_y, top_y = cap_y + 20.0, cap_y + 45.0
hwire("Metal5", cap_x + 60.0, riser_x["vbl"] + 0.5, plate_y, 1.0)
via(riser_x["vbl"], plate_y, "Metal4", "Metal5")
box("TopMetal1", cap_x + 60.0, top_y - 1.5, riser_x["vint"] + 1.0, top_y + 1.5)
tab_down(riser_x["vint"], top_y, "Metal4")
riser_span["vbl"].append(plate_y)
riser_span["vint"].append(top_y)
for net, span in riser_span.items():
    vwire("Metal4", riser_x[net], min(span) - 0.3, max(span) + 0.3, 0.3)

# PORTS
for net in PORTS:
    pin(net, "Metal4", riser_x[net], min(riser_span[net]))

write(OUT)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import *  # noqa: F401,F403  the kit's PCells and the drawing helpers

OUT = "build/layout/discriminator.gds"

start("discriminator")

# PLAN
# The quad of the input pair sits over the tail source, the latch loads in one row above it,
# and the output stage, buffer and level shift in a column at the right.
centre = 30.0
QUAD_PITCH = 2.6
LOAD_PITCH = 4.6
quad_x = centre - 7.34
row_a, row_b = 15.0, 26.2
load_x, load_y = centre - 22.54, 46.0
right_x = load_x + 52.0
left_x, right_net_x = centre - 17.0, centre + 17.0
inp_x, vth_x = centre - 8.8, centre + 8.8

# TAIL SOURCE XMB2 AND ITS MIRROR XMB1 ON ONE ib BAR
bias_y = 2.5
mirror = mos("nmosHV", centre - 10.0, bias_y, 5, 4, 2)
tail_sink = mos("nmosHV", centre + 1.0, bias_y, 5, 4, 2)
ib_bar = gate_bar(mirror, "top", [mirror.gates[0], tail_sink.gates[-1]])
vwire("Metal1", mirror.strips[1], bias_y + 5.0, ib_bar, 0.16)
for device in (mirror, tail_sink):
    for x in device.strips[0::2]:
        vwire("Metal1", x, 0.5, bias_y, 0.3)
ptap(centre - 12.0, 0.0, 24.0)
ptap(centre - 20.0, 10.0, right_x - centre + 19.0)
vwire("Metal1", centre - 12.0 + 0.5, 0.5, 10.5, 0.4)

# INPUT PAIR, ABBA OVER BAAB WITH A DUMMY AT EACH END
# Every unit has its source on the left strip, so that both sides carry current the same way.
PATTERN = ("dABBAd", "dBAABd")
tracks = {row_a: {"left": 1.5, "tail": 5.0, "right": 8.5}, row_b: {"right": 1.5, "tail": 5.0, "left": 8.5}}
gate_tracks = {row_a: {"inp": row_a - 1.6, "vth": row_a - 2.6}, row_b: {"vth": row_b + 11.6, "inp": row_b + 12.6}}
for row_y, pattern in zip((row_a, row_b), PATTERN):
    side = "bottom" if row_y == row_a else "top"
    for k, kind in enumerate(pattern):
        unit = mos("nmosHV", quad_x + QUAD_PITCH * k, row_y, 10, 1, 1)
        bar = gate_bar(unit, side)
        source, drain = unit.strips
        middle = (unit.gates[0][0] + unit.gates[0][1]) / 2
        if kind == "d":
            # dummy gate, source and drain on the substrate tie
            edge = row_y if side == "bottom" else row_y + 10
            box("Metal1", source - 0.08, bar - 0.13, drain + 0.08, bar + 0.13)
            for x in (source, drain):
                vwire("Metal1", x, min(edge, bar), max(edge, bar), 0.16)
            tie = 10.5 if side == "bottom" else 40.5
            vwire("Metal1", source, min(bar, tie), max(bar, tie), 0.3)
            continue
        net, gate = ("left", "inp") if kind == "A" else ("right", "vth")
        via(source, row_y + tracks[row_y]["tail"], "Metal1", "Metal2")
        via(drain, row_y + tracks[row_y][net], "Metal1", "Metal2")
        target = gate_tracks[row_y][gate]
        via(middle, bar, "Metal1", "Metal2")
        vwire("Metal2", middle, min(bar, target), max(bar, target), 0.3)
        via(middle, target, "Metal2", "Metal3")

    # drain and tail tracks, drawn alike for both sides
    hwire("Metal2", left_x - 0.3, centre + 4.59 + 0.3, row_y + tracks[row_y]["left"], 0.5)
    hwire("Metal2", centre - 4.59 - 0.3, right_net_x + 0.3, row_y + tracks[row_y]["right"], 0.5)
    hwire("Metal2", centre - 4.59 - 0.3, centre + 3.21 + 0.3, row_y + tracks[row_y]["tail"], 0.5)
    via(left_x, row_y + tracks[row_y]["left"], "Metal2", "Metal3")
    via(right_net_x, row_y + tracks[row_y]["right"], "Metal2", "Metal3")
    via(centre, row_y + tracks[row_y]["tail"], "Metal2", "Metal3")

# gate tracks, joined across the rows at the ends of the quad
for row_y in (row_a, row_b):
    hwire("Metal3", inp_x - 0.3, centre + 3.9 + 0.3, gate_tracks[row_y]["inp"], 0.4)
    hwire("Metal3", centre - 3.9 - 0.3, vth_x + 0.3, gate_tracks[row_y]["vth"], 0.4)
    via(inp_x, gate_tracks[row_y]["inp"], "Metal3", "Metal4")
    via(vth_x, gate_tracks[row_y]["vth"], "Metal3", "Metal4")
vwire("Metal4", inp_x, gate_tracks[row_a]["inp"], gate_tracks[row_b]["inp"], 0.5)
vwire("Metal4", vth_x, gate_tracks[row_a]["vth"], gate_tracks[row_b]["vth"], 0.5)

# tail down the middle to xmb2
tail_a, tail_b = row_a + tracks[row_a]["tail"], row_b + tracks[row_b]["tail"]
vwire("Metal3", centre, tail_a, tail_b, 0.4)
via(centre, tail_a, "Metal3", "Metal4")
vwire("Metal4", centre, 5.0, tail_a, 0.5)
hwire("Metal4", centre - 0.25, tail_sink.strips[1] + 0.25, 5.0, 0.5)
via(tail_sink.strips[1], 5.0, "Metal1", "Metal4")

# substrate ties above the quad, joined at the left
ptap(centre - 20.0, 40.0, 32.0)
vwire("Metal1", centre - 19.5, 10.5, 40.5, 0.4)

# LATCH LOADS, ACDB BDCA WITH A DUMMY AT EACH END, OUTPUT COPIES OUTSIDE
# Diodes A (xml1, left) and B (xml2, right), cross-coupled C (xml3, left) and D (xml4, right).
LOADS = "dACDBBDCAd"
load_gate = {"A": "left", "B": "right", "C": "right", "D": "left"}
load_drain = {"A": "left", "B": "right", "C": "left", "D": "right"}
load_width = {"A": 1.5, "B": 1.5, "C": 1.68, "D": 1.68, "d": 1.5}
gate_y = {"left": load_y - 1.6, "right": load_y - 2.6}
drain_y = {"left": 48.5, "right": 49.5}
tie_y = 51.5
for j, kind in enumerate(LOADS):
    unit = mos("pmosHV", load_x + LOAD_PITCH * j, load_y, load_width[kind], 3, 1)
    bar = gate_bar(unit, "bottom")
    source, drain = unit.strips
    middle = (unit.gates[0][0] + unit.gates[0][1]) / 2
    vwire("Metal1", source, unit.top, tie_y + 0.5, 0.2)
    if kind == "d":
        vwire("Metal1", drain, unit.top, tie_y + 0.5, 0.2)
        vwire("Metal1", source, bar, load_y, 0.16)
        box("Metal1", source - 0.08, bar - 0.13, unit.gates[0][0] + 0.2, bar + 0.13)
        continue
    net = load_drain[kind]
    vwire("Metal1", drain, unit.top, drain_y[net], 0.2)
    via(drain, drain_y[net], "Metal1", "Metal2")
    via(middle, bar, "Metal1", "Metal2")
    vwire("Metal2", middle, gate_y[load_gate[kind]], bar, 0.3)
    via(middle, gate_y[load_gate[kind]], "Metal2", "Metal3")

# xmo2 (high, gate on left) and xmo1 (fold, gate on right) at the two ends
copies = {}
for name, x, net in (("high", load_x - LOAD_PITCH, "left"), ("fold", load_x + LOAD_PITCH * 10, "right")):
    copy = mos("pmosHV", x, load_y, 2, 2, 1)
    bar = gate_bar(copy, "bottom")
    middle = (copy.gates[0][0] + copy.gates[0][1]) / 2
    vwire("Metal1", copy.strips[0], copy.top, tie_y + 0.5, 0.2)
    vwire("Metal1", copy.strips[1], copy.top, drain_y["left"], 0.2)
    via(copy.strips[1], drain_y["left"], "Metal1", "Metal4")
    via(middle, bar, "Metal1", "Metal2")
    vwire("Metal2", middle, gate_y[net], bar, 0.3)
    via(middle, gate_y[net], "Metal2", "Metal3")
    copies[name] = copy

# gate and drain tracks of the loads, and the risers from the quad
hwire("Metal3", copies["high"].gates[0][0] + 0.3, load_x + LOAD_PITCH * 8 + 2.04, gate_y["left"], 0.4)
hwire("Metal3", load_x + LOAD_PITCH * 2 + 1.64, copies["fold"].gates[0][1] - 0.3, gate_y["right"], 0.4)
for net in ("left", "right"):
    hwire("Metal2", load_x + 4.5, load_x + 40.6, drain_y[net], 0.5)
vwire("Metal3", left_x, row_a + tracks[row_a]["left"], drain_y["left"], 0.4)
vwire("Metal3", right_net_x, row_a + tracks[row_a]["right"], drain_y["right"], 0.4)
via(left_x, drain_y["left"], "Metal2", "Metal3")
via(right_net_x, drain_y["right"], "Metal2", "Metal3")

# well tie and wells
ntap(load_x - 5.0, tie_y, right_x + 16.5 - load_x)
box("NWell", load_x - 5.7, load_y - 1.0, right_x + 12.2, tie_y + 1.7)

# OUTPUT MIRROR, BUFFER AND LEVEL SHIFT
column_y = 37.5
sink = mos("nmosHV", right_x, column_y, 2, 2, 1)            # xmo3, fold diode
pull_down = mos("nmosHV", right_x + 4.5, column_y, 2, 2, 1)  # xmo4
buffer_n = mos("nmosHV", right_x + 10.0, column_y, 1, 0.5, 1)
shift_n = mos("nmosHV", right_x + 16.0, column_y, 1, 0.45, 1)
buffer_p = mos("pmosHV", right_x + 10.0, load_y, 2, 0.5, 1)
shift_p = mos("pmosHV", right_x + 16.0, load_y, 2, 0.4, 1)
ptap(right_x - 2.0, column_y - 3.5, 20.0)
vwire("Metal1", right_x - 1.5, 10.5, column_y - 3.0, 0.4)
for device in (sink, pull_down, buffer_n, shift_n):
    vwire("Metal1", device.strips[0], column_y - 3.0, column_y, 0.3)
vwire("Metal1", buffer_p.strips[0], buffer_p.top, tie_y + 0.5, 0.2)
vwire("Metal1", shift_p.strips[0], shift_p.top, tie_y + 0.5, 0.2)

# fold: xmo3 gate and drain, xmo4 gate, from xmo1 over the top
fold_bar = gate_bar(sink, "top", [sink.gates[0], pull_down.gates[0]])
vwire("Metal1", sink.strips[1], column_y + 2.0, fold_bar, 0.16)
fold_x = right_x + 1.2
vwire("Metal4", copies["fold"].strips[1], drain_y["left"], 55.0, 0.5)
hwire("Metal4", copies["fold"].strips[1] - 0.25, fold_x + 0.25, 55.0, 0.5)
vwire("Metal4", fold_x, fold_bar, 55.0, 0.5)
via(fold_x, fold_bar, "Metal1", "Metal4")

# high: xmo4 drain, buffer gates through one poly strip, from xmo2 over the top
high_x = pull_down.strips[1]
vwire("Metal4", copies["high"].strips[1], drain_y["left"], 56.0, 0.5)
hwire("Metal4", copies["high"].strips[1] - 0.25, high_x + 0.25, 56.0, 0.5)
vwire("Metal4", high_x, column_y + 1.0, 56.0, 0.5)
via(high_x, column_y + 1.0, "Metal1", "Metal4")


def poly_bridge(lower, upper, contact_y):
    """One poly strip from the lower gate to the upper one, contacted at contact_y; returns its middle."""
    left, right = upper.gates[0]
    box("GatPoly", left, lower.top, right, upper.y)
    middle = (left + right) / 2
    box("Cont", middle - 0.08, contact_y - 0.08, middle + 0.08, contact_y + 0.08)
    via(middle, contact_y, "Metal1", "Metal2")
    return middle


high_gate = poly_bridge(buffer_n, buffer_p, 42.0)
via(high_x, 42.0, "Metal2", "Metal4")
hwire("Metal2", high_x, high_gate, 42.0, 0.3)

# low: buffer drains, level-shift gates
low_x = buffer_n.strips[1]
via(low_x, column_y + 0.5, "Metal1", "Metal3")
via(low_x, load_y + 1.0, "Metal1", "Metal3")
vwire("Metal3", low_x, column_y + 0.5, load_y + 1.0, 0.4)
low_gate = poly_bridge(shift_n, shift_p, 43.0)
via(low_x, 43.0, "Metal2", "Metal3")
hwire("Metal2", low_x, low_gate, 43.0, 0.3)

# hit: level-shift drains
hit_bottom, hit_top = shift_n.strips[1], shift_p.strips[1]
via(hit_bottom, column_y + 0.5, "Metal1", "Metal3")
via(hit_top, load_y + 1.0, "Metal1", "Metal3")
box("Metal3", min(hit_bottom, hit_top) - 0.2, column_y + 0.5, max(hit_bottom, hit_top) + 0.2, load_y + 1.0)

# vddd well of the level shift, apart from the vdd well
ntap(right_x + 15.5, tie_y, 3.0)
box("NWell", right_x + 14.8, load_y - 1.0, right_x + 19.2, tie_y + 1.7)
box("ThickGateOx", load_x - 6.5, -1.0, right_x + 20.0, tie_y + 2.5)

# PORTS
pin("inp", "Metal3", inp_x + 1.0, gate_tracks[row_a]["inp"])
pin("vth", "Metal3", vth_x - 1.0, gate_tracks[row_a]["vth"])
pin("hit", "Metal3", hit_bottom, 42.0)
pin("ib", "Metal1", centre - 8.0, ib_bar)
pin("vdd", "Metal1", load_x, tie_y + 0.5)
pin("vddd", "Metal1", right_x + 17.0, tie_y + 0.5)
pin("vss", "Metal1", centre, 10.5)

write(OUT)

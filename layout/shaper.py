import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import *  # noqa: F401,F403  the kit's PCells and the drawing helpers

# SIZES
UNIT_SIDE = 15.785     # C1 and C2 unit
UNIT_PITCH = 18.285
STRIP_PITCH = 0.85     # rppd strips of one run, blocks merged
R_UNIT = 17.4          # R1, R2 and R3 unit, 9 k
DIVIDER_UNIT = 156.0
FILTER_LEG = 76.855    # rhigh, nineteen bends, 5 M a segment

array_x, array_y = 236.0, 2.0   # C1 and C2 array

OUT = "build/layout/shaper.gds"

start("shaper")

# AMPLIFIER ROWS
nmos_y, pmos_y = 2.5, 25.5      # activ bottoms
ptap_y, ntap_y = 0.3, 34.8
TRACKS = ["ib", "vrdiv", "tail2", "mir2", "st2", "vbuf", "tail1", "mir1", "sum", "vr", "st1", "out"]
track = {net: 14.5 + 0.8 * k for k, net in enumerate(TRACKS)}
drops = {net: [] for net in TRACKS}   # (x, y, layer) of every drop onto a track
BUS = ["st2", "vbuf", "st1", "vr", "vrdiv", "out", "sum"]
bus = {net: 216.0 + 1.5 * k for k, net in enumerate(BUS)}


def nmos(x, width, length, count, gate, drains, sources="vss"):
    """NMOS below the tracks: sources down to the tie, gate and drains up in Metal2; returns
    where the next device starts."""
    device = track_device("nmosHV", x, nmos_y, width, length, count, gate, drains, sources, "Metal2", ptap_y, drops)
    return device.right + 2.0


def pmos(x, width, length, count, gate, drains):
    """PMOS above the tracks: sources up to the well tie, gate and drains down in Metal4;
    returns where the next device starts."""
    device = track_device("pmosHV", x, pmos_y, width, length, count, gate, drains, "vdd", "Metal4", ntap_y, drops)
    return device.right + 2.0


# NMOS ROW
# bias diode, buffer tail and pair, buffer sink, shaper tail, shaper pair ABBA, output sink
x = 4.0
for _ in range(2):
    x = nmos(x, 2, 4, 1, "ib", ["ib"])
for _ in range(3):
    x = nmos(x, 2, 4, 1, "ib", ["tail2"])
x = nmos(x, 10, 1, 2, "vbuf", ["mir2"], "tail2")
x = nmos(x, 10, 1, 2, "vrdiv", ["st2"], "tail2")
x = nmos(x, 2, 4, 3, "ib", ["vbuf", "vbuf"])
for _ in range(8):
    x = nmos(x, 2, 4, 1, "ib", ["tail1"])
for gate, drain in (("sum", "mir1"), ("vr", "st1"), ("vr", "st1"), ("sum", "mir1")):
    x = nmos(x, 10, 2, 4, gate, [drain, drain], "tail1")
x = nmos(x, 2, 4, 12, "ib", ["out"] * 6)
nmos_right = x
ptap(3.0, ptap_y, nmos_right - 3.0)
hwire("Metal1", 0.7, array_x + 8.5, ptap_y + 0.5, 0.6)
box("ThickGateOx", 2.4, ptap_y - 0.6, nmos_right + 0.6, nmos_y + 11.2)

# PMOS ROW
# buffer mirror and output, shaper mirror ABBA, shaper output
x = 4.0
x = pmos(x, 4, 2, 2, "mir2", ["mir2"])
x = pmos(x, 4, 2, 2, "mir2", ["st2"])
x = pmos(x, 4, 2, 4, "st2", ["vbuf", "vbuf"])
for drain in ("mir1", "st1", "st1", "mir1"):
    x = pmos(x, 8, 4, 2, "mir1", [drain])
x = pmos(x, 4, 2, 10, "st1", ["out"] * 5)
pmos_right = x
ntap(3.0, ntap_y, pmos_right - 4.0)
hwire("Metal1", 2.5, pmos_right, ntap_y + 0.5, 0.84)
box("NWell", 2.3, pmos_y - 1.0, pmos_right + 0.6, ntap_y + 1.62)
box("ThickGateOx", 2.3, pmos_y - 1.0, pmos_right + 0.6, ntap_y + 1.62)

# TRACKS AND BUS
# NMOS drops arrive in Metal2 and PMOS drops in Metal4, so the two never meet. Nets that
# leave the rows run on to the bus, one Metal4 riser each between the rows' end and C1.
for net, points in drops.items():
    xs = [px for px, _, _ in points]
    left, right = min(xs) - 0.3, max(xs) + 0.3
    if net in bus:
        right = bus[net] + 0.3
        via(bus[net], track[net], "Metal3", "Metal4")
    track_wire(track[net], left, right, points)

bus_top = {}


def to_bus(net, x_from, y):
    """A Metal3 run at y from x_from to the net's riser, which is carried up to it."""
    hwire("Metal3", min(x_from, bus[net]) - 0.2, max(x_from, bus[net]) + 0.2, y, 0.3)
    via(bus[net], y, "Metal3", "Metal4")
    bus_top[net] = max(bus_top.get(net, 0.0), y)


# RESISTOR RUNS
def run(x0, y0, length, chains, dummies, exits):
    """Vertical rppd strips, one per position. chains: (start net, start end, positions, end net).
    Neighbours at one end are joined in Metal1, the rest through Metal2 stubs and Metal3 tracks.
    exits: net to the x where its track must reach. Returns the track height of every net."""
    heads = {"B": -0.28, "T": length + 0.28}
    groups = {"B": {}, "T": {}}
    for start_net, end, positions, end_net in chains:
        groups[end].setdefault(start_net, []).append(positions[0])
        for first, second in zip(positions, positions[1:]):
            end = "T" if end == "B" else "B"
            groups[end].setdefault(f"{start_net}.{first}", []).extend([first, second])
        end = "T" if end == "B" else "B"
        groups[end].setdefault(end_net, []).append(positions[-1])
    for position in sorted(set(p for _, _, ps, _ in chains for p in ps) | set(dummies)):
        place("rppd", x0 + STRIP_PITCH * position, y0, w="0.5u", l=f"{length}u", b=0)
    levels = {}
    for end, sign in (("B", -1), ("T", 1)):
        taken = []
        for net, positions in groups[end].items():
            xs = [x0 + STRIP_PITCH * p + 0.25 for p in positions]
            y = y0 + heads[end]
            if len(positions) == 2 and abs(positions[0] - positions[1]) == 1 and net not in exits:
                box("Metal1", min(xs) - 0.23, y - 0.15, max(xs) + 0.23, y + 0.15)
                continue
            left, right = min(xs), max(xs)
            if net in exits:
                left, right = min(left, exits[net]), max(right, exits[net])
            level = 0
            while any(lv == level and a < right + 1.0 and left < b + 1.0 for lv, a, b in taken):
                level += 1
            taken.append((level, left, right))
            y_track = y + sign * (1.2 + 0.8 * level)
            levels[net] = y_track
            hwire("Metal3", left - 0.2, right + 0.2, y_track, 0.3)
            for x in xs:
                via(x, y, "Metal1", "Metal2")
                vwire("Metal2", x, min(y, y_track), max(y, y_track), 0.3)
                via(x, y_track, "Metal2", "Metal3")
    # dummies shorted onto their neighbour's lower head
    for position, neighbour in dummies.items():
        x = x0 + STRIP_PITCH * position + 0.25
        vwire("Metal1", x, y0 - 0.43, y0 + length + 0.43, 0.3)
        x_next = x0 + STRIP_PITCH * neighbour + 0.25
        box("Metal1", min(x, x_next) - 0.23, y0 - 0.43, max(x, x_next) + 0.23, y0 - 0.13)
    return levels


# DIVIDER, SIX TOP UNITS IN THE MIDDLE OF FORTY-FOUR
divider_x, divider_y = 106.0, 52.0
top = list(range(23, 29))
bottom = list(range(29, 51)) + list(range(22, 0, -1))
divider = run(divider_x, divider_y, DIVIDER_UNIT,
              [("vrefpz", "B", top, "vrdiv"), ("vrdiv", "B", bottom, "vbl")], {0: 1, 51: 50},
              {"vrefpz": divider_x - 1.0, "vbl": divider_x - 1.0, "vrdiv": divider_x + 46.0})
to_bus("vrdiv", divider_x + 46.0, divider["vrdiv"])

# R1, R2 AND R3 IN ONE RUN
# R1 on 5, 15, 23 and R3 on 6, 14, 24 have their centroids within a sixth of a pitch of R2's.
network_x, network_y = 152.0, 120.0
r2 = [28, 27, 26, 25] + list(range(22, 15, -1)) + list(range(13, 6, -1)) + [4, 3, 2, 1]
network = run(network_x, network_y, R_UNIT,
              [("in", "T", [5, 15, 23], "mid"), ("mid", "B", [24, 14, 6], "sum"), ("mid", "B", r2, "out")],
              {0: 1, 29: 28},
              {"in": network_x - 1.0, "sum": bus["sum"], "out": bus["out"], "mid": 229.0})
to_bus("sum", bus["sum"], network["sum"])
to_bus("out", bus["out"], network["out"])

# REFERENCE FILTER RESISTOR, TWO FOLDED SEGMENTS
filter_x, filter_y = 185.0, 45.0
for k in range(2):
    place("rhigh", filter_x + 15.0 * k, filter_y, w="0.5u", l=f"{FILTER_LEG}u", b=19)
box("Metal1", filter_x + 12.94, filter_y - 0.51, filter_x + 15.48, filter_y - 0.15)
for x, y, net, level in ((filter_x + 0.25, filter_y - 0.28, "vbuf", filter_y - 2.5),
                         (filter_x + 28.17, filter_y - 0.38, "vr", filter_y - 1.6)):
    via(x, y, "Metal1", "Metal2")
    vwire("Metal2", x, level, y, 0.3)
    via(x, level, "Metal2", "Metal3")
    to_bus(net, x, level)

# MOS CAPACITORS ON VR, FOUR DEVICES OF TWO FINGERS
# Gates on vr, and source, drain and well on vss, so they sit in accumulation. Well ties
# run up both sides of every device, since no P+ may be over 20 um from one.
capacitor_y = 46.0
capacitors = [mos("pmosHV", 5.2 + 24.5 * k, capacitor_y, 170, 10, 2) for k in range(4)]
for k in range(5):
    tie_x = 3.0 + 24.5 * k
    place("ntap1", tie_x, capacitor_y - 2.4, w="1u", l="171.4u")
for capacitor in capacitors:
    vr_bar = gate_bar(capacitor, "top")
    for strip in capacitor.strips:
        vwire("Metal1", strip, capacitor_y - 1.9, capacitor_y, 0.16)
hwire("Metal1", capacitors[0].gates[0][0], capacitors[-1].right + 1.0, vr_bar, 0.26)
via(capacitors[-1].right + 0.8, vr_bar, "Metal1", "Metal3")
to_bus("vr", capacitors[-1].right + 0.8, vr_bar)
hwire("Metal1", 0.7, tie_x + 1.0, capacitor_y - 1.9, 0.84)
box("NWell", 2.38, capacitor_y - 3.1, tie_x + 1.62, capacitor_y + 170.62)
box("ThickGateOx", 2.38, capacitor_y - 3.1, tie_x + 1.62, capacitor_y + 170.62)

# vss from the row tie up to the capacitors' well tie
vwire("Metal2", 1.0, ptap_y + 0.5, capacitor_y - 1.9, 0.4)
for y in (ptap_y + 0.5, capacitor_y - 1.9):
    via(1.0, y, "Metal1", "Metal2")

# C1 AND C2 ARRAY IN A RING OF DUMMIES
# C2 is the cross of twelve units at the centre, so C1 and C2 share their centroid. Bottom
# plates are bridged in Metal5 and top plates in TopMetal1 on separate halves of each gap,
# so that no bridge of C2 adds to C2.
COLUMNS, ROWS = 16, 10
C2_UNITS = [(r, c) for r in range(3, 7) for c in (7, 8)] + [(r, c) for r in (4, 5) for c in (6, 9)]


def corner(row, column):
    return array_x + column * UNIT_PITCH, array_y + row * UNIT_PITCH


def kind(row, column):
    if (row, column) in C2_UNITS:
        return "c2"
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return "dummy"
    return "c1"


BOTTOM = {"c1": "vss", "dummy": "vss", "c2": "out"}
for row in range(ROWS):
    for column in range(COLUMNS):
        x, y = corner(row, column)
        place("cmim", x, y, w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
        for other, across in (((row, column + 1), True), ((row + 1, column), False)):
            if other[0] == ROWS or other[1] == COLUMNS:
                continue
            if BOTTOM[kind(row, column)] == BOTTOM[kind(*other)]:
                if across:
                    box("Metal5", x + UNIT_SIDE, y + 1.5, x + UNIT_PITCH, y + 7.0)
                else:
                    box("Metal5", x + 1.5, y + UNIT_SIDE, x + 7.0, y + UNIT_PITCH)
            if kind(row, column) == kind(*other):
                if across:
                    box("TopMetal1", x + UNIT_SIDE - 1.0, y + 9.5, x + UNIT_PITCH + 1.0, y + 15.0)
                else:
                    box("TopMetal1", x + 9.5, y + UNIT_SIDE - 1.0, x + 15.0, y + UNIT_PITCH + 1.0)

# dummy tops to the vss bottoms outside the corner unit, and vss up from the row tie
x, y = corner(0, 0)
box("TopMetal1", x - 3.4, y + 3.0, x + 2.0, y + UNIT_SIDE - 3.0)
box("Metal5", x - 3.0, y + 3.5, x, y + UNIT_SIDE - 3.5)
box("TopVia1", x - 2.2, grid(y + UNIT_SIDE / 2) - 0.21, x - 1.78, grid(y + UNIT_SIDE / 2) + 0.21)
vwire("Metal1", x + 8.0, ptap_y + 0.5, y + 0.5, 0.4)
via(x + 8.0, y + 0.5, "Metal1", "Metal5")

# mid onto a C1 top, out onto a C2 top, sum under C1 onto a C2 bottom
# C2 has out on its top plate, so that the bottom plate's larger stray capacitance lands
# on the virtual ground and not on the amplifier's output.
mid_x, mid_y = 229.0, network["mid"]
x, y = corner(6, 1)
via(mid_x, mid_y, "Metal3", "TopMetal2")
hwire("TopMetal2", mid_x - 1.0, x + 7.0, mid_y, 2.0)
vwire("TopMetal2", x + 6.0, mid_y - 1.0, y + 9.0, 2.0)
via(x + 6.0, y + 8.0, "TopMetal1", "TopMetal2")

x, y = corner(4, 6)
out_y, sum_y = y + 11.0, y + 2.5
via(bus["out"], out_y, "Metal4", "TopMetal2")
hwire("TopMetal2", bus["out"] - 1.0, x + 7.0, out_y, 2.0)
via(x + 6.0, out_y, "TopMetal1", "TopMetal2")
hwire("Metal4", bus["sum"] - 0.3, x + 6.3, sum_y, 0.6)
via(x + 6.0, sum_y, "Metal4", "Metal5")

# COMPENSATION CAPACITORS AND NULLING RESISTORS ABOVE THE ARRAY
top_y = 194.0
cc2_x, cc1_x = 245.0, 305.0
place("cmim", cc2_x, top_y, w="51.5u", l="51.5u")
place("cmim", cc1_x, top_y, w="36.5u", l="36.5u")
rz2_x, rz1_x = 300.0, 345.0
place("rppd", rz2_x, top_y + 8.0, w="0.5u", l="40u", b=0)
place("rppd", rz1_x, top_y + 8.0, w="0.5u", l="20u", b=0)

# cz2 and cz1 from the bottom plates to the resistors' upper heads
# The bottom plates sit on cz2 and cz1, behind the nulling resistors, so that their stray
# capacitance does not load vbuf and out.
for plate_right, resistor_x, length in ((cc2_x + 52.1, rz2_x, 40.0), (cc1_x + 37.1, rz1_x, 20.0)):
    head_y = top_y + 8.0 + length + 0.28
    box("Metal5", plate_right - 1.0, head_y - 0.5, resistor_x + 0.6, head_y + 0.5)
    via(resistor_x + 0.25, head_y, "Metal1", "Metal5")

# st2 and st1 from the lower heads, vbuf and out onto the top plates
for resistor_x, net, y in ((rz2_x, "st2", top_y - 2.0), (rz1_x, "st1", top_y - 6.0)):
    head_x, head_y = resistor_x + 0.25, top_y + 8.0 - 0.28
    via(head_x, head_y, "Metal1", "Metal2")
    vwire("Metal2", head_x, y, head_y, 0.3)
    via(head_x, y, "Metal2", "Metal3")
    to_bus(net, head_x, y)
for plate_x, net in ((cc2_x, "vbuf"), (cc1_x, "out")):
    box("TopMetal1", plate_x - 2.8, top_y + 5.0, plate_x + 1.6, top_y + 11.0)
    tab_down(plate_x - 2.0, top_y + 8.0, "Metal3")
to_bus("vbuf", cc2_x - 2.0, top_y + 8.0)
to_bus("out", cc1_x - 2.0, top_y - 4.0)
vwire("Metal3", cc1_x - 2.0, top_y - 4.0, top_y + 8.0, 0.3)

# RISERS
for net, x in bus.items():
    vwire("Metal4", x, track[net] - 0.2, bus_top[net] + 0.2, 0.4)

# PORTS
pin("in", "Metal3", network_x - 0.8, network["in"])
pin("out", "Metal4", bus["out"], 60.0)
pin("vrefpz", "Metal3", divider_x - 0.8, divider["vrefpz"])
pin("vbl", "Metal3", divider_x - 0.8, divider["vbl"])
pin("ib", "Metal3", 5.0, track["ib"])
pin("sum", "Metal4", bus["sum"], 60.0)
pin("vr", "Metal4", bus["vr"], 60.0)
pin("vrdiv", "Metal4", bus["vrdiv"], 40.0)
pin("vbuf", "Metal4", bus["vbuf"], 60.0)
pin("vdd", "Metal1", 20.0, ntap_y + 0.5)
pin("vss", "Metal1", 20.0, ptap_y + 0.5)

write(OUT)

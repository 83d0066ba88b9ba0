import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import *  # noqa: F401,F403  the kit's PCells and the drawing helpers

# SIZES
C2_SIDE = 22.30      # gain centring knob, as in pz_gain.sp
C2_SLOT = 24.0       # room kept beside C2 for it to grow
CC_SIDE = 16.3
UNIT_SIDE = 12.1     # Cf and every Cpz
UNIT_PITCH = 14.6    # 1.3 um between bottom plates keeps Cf clear of csaout
RD_COUNT = 12
RD_LENGTH = 197.5
RD_PITCH = 0.85      # strip blocks overlap, so they merge

OUT = "build/layout/front_end.gds"

start("front_end")

# CSA LOAD ML, TWO ROWS OF 30 FINGERS ON ONE TIE
left, base = 2.0, 2.0
load_a = mos("pmosHV", left, base, 10, 4, 30)
load_b = mos("pmosHV", left, base + 13, 10, 4, 30)
ntap(left, base + 11, load_a.right - left)
pbias_a, pbias_b = gate_bar(load_a, "bottom"), gate_bar(load_b, "top")

# out along the outer edges, vdd as one plate over the tie
for load, out_y, vdd_y in ((load_a, base + 1.0, base + 9.0), (load_b, base + 22.0, base + 14.0)):
    strap(load.strips[1::2], out_y, 2)
    strap(load.strips[0::2], vdd_y, 2)
    hwire("Metal2", load.strips[0] - 0.3, load.strips[-1] + 0.3, out_y, 1.0)
for x in range(4, 132, 8):
    via(left + x, base + 11.5, "Metal1", "Metal2", 1, 2)
box("Metal2", 0.2, base + 8.4, load_a.strips[-1] + 0.3, base + 14.6)

# pbias joined at the left edge
hwire("Metal1", 0.8, load_a.gates[0][1], pbias_a, 0.26)
hwire("Metal1", 0.8, load_b.gates[0][1], pbias_b, 0.26)
vwire("Metal1", 0.95, pbias_a - 0.13, pbias_b + 0.13, 0.3)
box("NWell", left - 0.62, base - 0.62, load_a.right + 0.62, base + 23.62)
box("ThickGateOx", left - 0.62, base - 0.62, load_a.right + 0.62, base + 23.62)

# INPUT DEVICE M1 WITH THE REPLICA MREP
# Five groups of 16 fingers with a replica finger between each two, one empty slot apart.
input_y = base + 26.8
groups, replicas, slot = [], [], 0
for part in range(9):
    count = 16 if part % 2 == 0 else 1
    (groups if count == 16 else replicas).append(mos("pmosHV", left + 0.88 * slot, input_y, 10, 0.5, count))
    slot += count + 1
input_right = groups[-1].right
ntap(left, input_y - 2.4, input_right - left)
box("pSD", left - 0.18, input_y - 0.4, input_right + 0.18, input_y + 10.4)
for group in groups:
    in_bar = gate_bar(group, "top")
    strap(group.strips[0::2], input_y + 1.0, 2)
    strap(group.strips[1::2], input_y + 9.0, 2)
hwire("Metal1", groups[0].gates[0][0], groups[-1].gates[-1][1], in_bar, 0.26)

# replica gate to its drain below the row, clear of the in bar
for replica in replicas:
    strap(replica.strips[:1], input_y + 1.0, 2)
    strap(replica.strips[1:], input_y + 5.0, 2)
    gate_left, gate_right = replica.gates[0]
    middle, drain = (gate_left + gate_right) / 2, replica.strips[1]
    box("GatPoly", gate_left, input_y - 0.80, gate_right, input_y - 0.10)
    box("Cont", middle - 0.08, input_y - 0.66, middle + 0.08, input_y - 0.50)
    box("Metal1", middle - 0.13, input_y - 0.71, drain + 0.08, input_y - 0.45)
    box("Metal1", drain - 0.08, input_y - 0.71, drain + 0.08, input_y)

# tie up to the vdd track, and the tracks
for x in range(3, 81, 6):
    via(left + x + 0.15, input_y - 1.9, "Metal1", "Metal2")
    vwire("Metal2", left + x + 0.15, input_y - 1.9, input_y + 1.5, 0.3)
vdd_track, vrefpz_track, fold_track = input_y + 1.0, input_y + 5.0, input_y + 9.0
hwire("Metal2", 0.2, input_right, vdd_track, 1.0)
hwire("Metal2", replicas[0].strips[1] - 0.3, 148.2, vrefpz_track, 0.6)
hwire("Metal2", groups[0].strips[1] - 0.3, 137.4, fold_track, 0.8)
box("NWell", left - 0.62, base + 23.0, input_right + 0.62, input_y + 10.62)
box("ThickGateOx", left - 0.62, base + 23.0, input_right + 0.62, input_y + 10.62)

# vdd rail at the left edge
vwire("Metal3", 0.7, base + 8.4, vdd_track + 0.5, 1.0)
for y in (base + 9.0, base + 14.0, vdd_track):
    via(0.7, y, "Metal2", "Metal3", 2, 2)

# MF AND THE TWENTY MPZ UNITS
# Units stand upright, drains down and sources up; one poly sheet gates Mf and every Mpz, and is
# contacted in the gaps next to the dummies. Each dummy has gate, source and drain on csaout, so
# that it stays off and LVS drops it.
array_x, array_y = 3.4, 60.5
centre = array_x + 4 * UNIT_PITCH + UNIT_SIDE / 2      # under Cf
row_y = 42.5
units = [centre - 0.25 + (i - 11) * 1.0 for i in range(1, 22)]
units = [units[0] - 1.35] + units + [units[-1] + 1.35]
for x in units:
    place("pmosHV", x, row_y + 10.68, 3, w="0.5u", l="10u", ng=1)
first, last = units[0], units[-1] + 0.5
box("pSD", first - 0.4, row_y - 0.18, last + 0.4, row_y + 10.86)
box("GatPoly", units[1] - 0.42, row_y + 0.34, units[-2] + 0.92, row_y + 10.34)

# gate contacts, vgf out in Metal2
vgf_left = first - 4.6
for x, end in ((units[1] - 0.27, vgf_left), (units[-2] + 0.77, last + 4.6)):
    for k in range(27):
        box("Cont", x - 0.08, row_y + 0.6 + 0.36 * k, x + 0.08, row_y + 0.76 + 0.36 * k)
    vwire("Metal1", x, row_y + 0.55, row_y + 10.13, 0.26)
    via(x, row_y + 5.3, "Metal1", "Metal2")
    hwire("Metal2", x, end, row_y + 5.3, 0.4)

# drain and source stubs, the same on every unit
pzin_track, in_track = row_y - 1.05, row_y - 2.05
csaout_track, fb_track = row_y + 11.55, row_y + 12.55
for i, x in enumerate(units):
    middle = x + 0.25
    drain, source = ("in", "fb") if i == 11 else ("pzin", "csaout")
    via(middle, row_y + 0.15, "Metal1", "Metal2")
    via(middle, row_y + 10.53, "Metal1", "Metal2")
    vwire("Metal2", middle, in_track - 0.4, row_y + 0.15, 0.3)
    vwire("Metal2", middle, row_y + 10.53, fb_track + 0.4, 0.3)
    if i not in (0, 22):
        via(middle, {"pzin": pzin_track, "in": in_track}[drain], "Metal2", "Metal3")
    via(middle, {"csaout": csaout_track, "fb": fb_track}[source], "Metal2", "Metal3")

# dummy gate, source and drain on one strap
for x, outward in ((first, -1), (last, 1)):
    contact = x + outward * 0.62
    box("GatPoly", x + outward * 0.18, row_y + 0.34, x + outward * 0.90, row_y + 10.34)
    for k in range(27):
        box("Cont", contact - 0.08, row_y + 0.6 + 0.36 * k, contact + 0.08, row_y + 0.76 + 0.36 * k)
    box("Metal1", contact - 0.13, row_y, x - outward * 0.1, row_y + 0.3)
    box("Metal1", contact - 0.13, row_y + 10.38, x - outward * 0.1, row_y + 10.68)
    box("Metal1", contact - 0.13, row_y, contact + 0.13, row_y + 10.68)

# tracks and well ties
hwire("Metal3", units[1], units[21] + 0.5, pzin_track, 0.5)
hwire("Metal3", centre - 0.5, centre + 3.3, in_track, 0.5)
hwire("Metal3", first - 3.9, last + 3.9, csaout_track, 0.5)
hwire("Metal3", centre - 3.3, centre + 0.5, fb_track, 0.5)
for x in (first - 4.2, last + 3.2):
    place("ntap1", x, row_y, w="1u", l="10.68u")
    vwire("Metal1", x + 0.5, row_y + 10.0, csaout_track + 0.2, 0.84)
    via(x + 0.5, csaout_track, "Metal1", "Metal3")
box("NWell", first - 4.82, row_y - 0.62, last + 4.82, row_y + 11.3)
box("ThickGateOx", first - 4.82, row_y - 0.62, last + 4.82, row_y + 11.3)

# CF AND THE TWENTY CPZ UNITS IN A RING OF DUMMIES
# Cpz and dummy bottom plates are one csaout mesh in Metal5; Cpz tops are a pzin mesh and the
# dummy tops a csaout ring in TopMetal1. Cf's plates leave across the units below it, the top
# in TopMetal2 and the bottom in Metal3, well away from the csaout plates.
COLUMNS, ROWS, CF = 9, 5, (2, 4)


def corner(row, column):
    return array_x + column * UNIT_PITCH, array_y + row * UNIT_PITCH


def kind(row, column):
    if (row, column) == CF:
        return "cf"
    return "dummy" if row in (0, ROWS - 1) or column in (0, COLUMNS - 1) else "cpz"


for row in range(ROWS):
    for column in range(COLUMNS):
        x, y = corner(row, column)
        place("cmim", x, y, w=f"{UNIT_SIDE}u", l=f"{UNIT_SIDE}u")
        # bridges to the next unit up and to the right
        for other, across in (((row, column + 1), True), ((row + 1, column), False)):
            if other[0] == ROWS or other[1] == COLUMNS or "cf" in (kind(row, column), kind(*other)):
                continue
            if across:
                box("Metal5", x + UNIT_SIDE, y + 2.0, x + UNIT_PITCH, y + UNIT_SIDE - 2.0)
            else:
                box("Metal5", x + 2.0, y + UNIT_SIDE, x + UNIT_SIDE - 2.0, y + UNIT_PITCH)
            if kind(row, column) != kind(*other):
                continue
            if across:
                box("TopMetal1", x + UNIT_SIDE - 1.0, y + 3.0, x + UNIT_PITCH + 1.0, y + UNIT_SIDE - 3.0)
            else:
                box("TopMetal1", x + 3.0, y + UNIT_SIDE - 1.0, x + UNIT_SIDE - 3.0, y + UNIT_PITCH + 1.0)

# dummy ring top to bottom, outside the corner unit
x, y = corner(0, 0)
box("TopMetal1", x - 3.4, y + 3.0, x + 2.0, y + UNIT_SIDE - 3.0)
box("Metal5", x - 3.0, y + 3.5, x, y + UNIT_SIDE - 3.5)
box("TopVia1", x - 2.2, y + UNIT_SIDE / 2 - 0.21, x - 1.78, y + UNIT_SIDE / 2 + 0.21)

# exits below the array
exit_y = array_y - 2.3
cf_y = corner(*CF)[1]
under_array = 57.0   # Metal4 crossings between the array and the Mpz row
fb_drop, in_drop, pzin_drop = centre - 3.0, centre + 3.0, centre - 9.5
pzin_unit_y = corner(1, 3)[1]
for x, unit_y, track in ((fb_drop, cf_y, fb_track), (pzin_drop, pzin_unit_y, pzin_track)):
    via(x, unit_y + 6.0, "TopMetal1", "TopMetal2")
    vwire("TopMetal2", x, exit_y - 1.0, unit_y + 7.0, 2.0)
    via(x, exit_y, "Metal4", "TopMetal2")
    vwire("Metal4", x, track, exit_y, 0.5)
    via(x, track, "Metal3", "Metal4")

via(in_drop, cf_y + 3.0, "Metal3", "Metal5")
vwire("Metal3", in_drop, under_array, cf_y + 3.0, 0.6)
via(in_drop, under_array, "Metal3", "Metal4")
vwire("Metal4", in_drop, in_bar, under_array, 0.6)
via(in_drop, in_track, "Metal3", "Metal4")
via(in_drop, in_bar, "Metal1", "Metal4")

for x in (centre - UNIT_PITCH, centre + UNIT_PITCH):
    via(x, array_y + 1.0, "Metal4", "Metal5")
    vwire("Metal4", x, csaout_track, array_y + 1.0, 0.6)
    via(x, csaout_track, "Metal3", "Metal4")

# OUT AND VDD BETWEEN THE COLUMNS
out_x, vdd_x = 135.0, 145.0
for y in (base + 1.0, base + 22.0):
    hwire("Metal2", load_a.strips[-1], out_x + 0.3, y, 1.0)
    via(out_x, y, "Metal2", "Metal3", 1, 2)
vwire("Metal3", out_x, base + 0.5, under_array + 0.3, 1.0)
hwire("Metal4", centre + UNIT_PITCH - 0.3, out_x + 0.3, under_array, 0.6)
via(out_x, under_array, "Metal3", "Metal4")
via(centre + UNIT_PITCH, under_array, "Metal3", "Metal4")

via(0.7, 20.0, "Metal3", "Metal4")
hwire("Metal4", 0.2, vdd_x + 0.3, 20.0, 1.0)

# FOLDING SINK MS, TEN ROWS OF SEVEN FINGERS
fold_x, vss_x, sink_x = 137.0, 138.3, 140.0
sinks = [mos("nmosHV", sink_x, base + 2.0 + 3.0 * row, 2, 8, 7) for row in range(10)]
sink_right = sinks[0].right
nbias_x = sink_right + 1.0
ptap(sink_x, base, sink_right - sink_x)
ptap(sink_x, sinks[-1].top + 1.3, sink_right - sink_x)
for sink in sinks:
    hwire("Metal1", sink.gates[-1][0], nbias_x + 0.13, gate_bar(sink, "top"), 0.26)
    strap(sink.strips[0::2], sink.y + 0.45)
    strap(sink.strips[1::2], sink.y + 1.55)
    hwire("Metal2", vss_x - 0.4, sink.strips[-2] + 0.3, sink.y + 0.45, 0.6)
    hwire("Metal2", fold_x - 0.4, sink.strips[-1] + 0.3, sink.y + 1.55, 0.6)
    via(vss_x, sink.y + 0.45, "Metal2", "Metal3")
    via(fold_x, sink.y + 1.55, "Metal2", "Metal3")
vwire("Metal1", nbias_x, sinks[0].top + 0.26, sinks[-1].top + 0.52, 0.26)

# ties and straps
for y in (base + 0.5, sinks[-1].top + 1.8):
    for x in range(144, int(sink_right), 8):
        via(x, y, "Metal1", "Metal2")
    hwire("Metal2", vss_x - 0.4, sink_right - 0.1, y, 0.5)
    via(vss_x, y, "Metal2", "Metal3")
via(fold_x, fold_track, "Metal2", "Metal3")
vwire("Metal3", fold_x, sinks[0].y + 1.2, fold_track + 0.4, 0.8)

# CASCODE MC
upper = sinks[-1].top + 3.5
cascode = mos("nmosHV", sink_x, upper, 5, 1, 4)
vcas_bar = gate_bar(cascode, "top")
strap(cascode.strips[0::2], upper + 0.7)
strap(cascode.strips[1::2], upper + 4.3)
hwire("Metal2", fold_x - 0.4, cascode.right, upper + 0.7, 0.6)
hwire("Metal2", out_x - 0.5, cascode.right, upper + 4.3, 0.6)
via(fold_x, upper + 0.7, "Metal2", "Metal3")
via(out_x, upper + 4.3, "Metal2", "Metal3")

# BIAS ROW AND MSINK ON ONE ib BAR
# Their sources and drains reach down through their strips to a channel of four Metal2 tracks.
channel = {"vss": upper - 0.4, "ib": upper + 0.3, "vrefpz": upper + 1.0, "tail": upper + 1.7}
drains = ["tail", "vrefpz", "tail", "ib", "tail", "vrefpz", "tail", "vrefpz"]
mirrors = [mos("nmosHV", 150.0 + 3.4 * k, upper + 2.5, 2, 2, 1) for k in range(8)]
outsink = mos("nmosHV", 178.5, upper + 0.5, 4, 2, 4)
box("GatPoly", mirrors[0].gates[0][0], upper + 4.6, outsink.gates[-1][1], upper + 5.05)
for device in mirrors + [outsink]:
    ib_bar = gate_bar(device, "top")
hwire("Metal1", 148.87, outsink.gates[-1][1], ib_bar, 0.26)

# strips down to the channel
for mirror, drain in zip(mirrors, drains):
    for x, net in ((mirror.strips[0], "vss"), (mirror.strips[1], drain)):
        vwire("Metal1", x, channel[net] - 0.2, mirror.y, 0.16)
        via(x, channel[net], "Metal1", "Metal2")
for x in outsink.strips[0::2]:
    vwire("Metal1", x, channel["vss"] - 0.2, outsink.y, 0.16)
    via(x, channel["vss"], "Metal1", "Metal2")
strap(outsink.strips[1::2], upper + 3.5)

# channel tracks
hwire("Metal2", vss_x - 0.4, outsink.strips[-1] + 0.3, channel["vss"], 0.4)
hwire("Metal2", 148.8, mirrors[3].strips[1] + 0.3, channel["ib"], 0.4)
hwire("Metal2", 147.8, mirrors[7].strips[1] + 0.3, channel["vrefpz"], 0.4)
hwire("Metal2", 149.3, mirrors[6].strips[1] + 0.3, channel["tail"], 0.4)
via(vss_x, channel["vss"], "Metal2", "Metal3")
vwire("Metal1", 149.0, channel["ib"], ib_bar, 0.26)
via(149.0, channel["ib"], "Metal1", "Metal2")
vwire("Metal3", 148.0, vrefpz_track, channel["vrefpz"], 0.4)
via(148.0, vrefpz_track, "Metal2", "Metal3")
via(148.0, channel["vrefpz"], "Metal2", "Metal3")

# GAIN STAGE INPUT PAIR MIN1 AND MIN2, ABBA
pair_y = upper + 8.5
pair = [mos("nmosHV", 150.0 + 10.06 * k, pair_y, 10, 4, 2) for k in range(4)]
for half in (pair[0], pair[3]):
    pzin_bar = gate_bar(half, "top")
    strap(half.strips[1:2], pair_y + 5.0, 2)
for half in (pair[1], pair[2]):
    vreff_bar = gate_bar(half, "bottom")
    strap(half.strips[1:2], pair_y + 9.0, 2)
for half in pair:
    strap(half.strips[0::2], pair_y + 1.0, 2)
for bar in (pzin_bar, vreff_bar):
    hwire("Metal1", pair[0].gates[0][0], pair[3].gates[-1][1], bar, 0.26)

# tail, d1 and d2 tracks, tail down to the channel
hwire("Metal2", 149.3, pair[3].right, pair_y + 1.0, 0.8)
hwire("Metal2", 146.8, pair[3].right, pair_y + 5.0, 0.8)
hwire("Metal2", 145.8, pair[3].right, pair_y + 9.0, 0.8)
vwire("Metal3", 149.5, channel["tail"], pair_y + 1.0, 0.4)
via(149.5, channel["tail"], "Metal2", "Metal3")
via(149.5, pair_y + 1.0, "Metal2", "Metal3")

# tie above the pair, and the vss strap
ptap(150.0, pair_y + 11.3, 39.0)
hwire("Metal1", vss_x, 150.5, pair_y + 11.8, 0.4)
via(vss_x, pair_y + 11.8, "Metal1", "Metal3")
vwire("Metal3", vss_x, base + 0.2, pair_y + 11.8, 0.8)

# MIRROR MLD1 AND MLD2, ABBA, AND OUTPUT DEVICE MOUT
load_y = upper + 23.5
mirror_load = [mos("pmosHV", 150.0 + 5.5 * k, load_y, 4, 4, 1) for k in range(4)]
d1_bar = gate_bar(mirror_load[0], "bottom", [mirror_load[0].gates[0], mirror_load[3].gates[0]])
for device in mirror_load:
    strap(device.strips[:1], load_y + 0.6)
strap([mirror_load[0].strips[1], mirror_load[3].strips[1]], load_y + 2.0)
strap([mirror_load[1].strips[1], mirror_load[2].strips[1]], load_y + 3.4)

# d1 bar to its track, tracks, d1 and d2 up from the pair
hwire("Metal1", 148.87, mirror_load[0].gates[0][0], d1_bar, 0.26)
vwire("Metal1", 149.0, d1_bar, load_y + 2.0, 0.26)
via(149.0, load_y + 2.0, "Metal1", "Metal2")
hwire("Metal2", vdd_x - 0.3, mirror_load[3].right, load_y + 0.6, 0.5)
hwire("Metal2", 146.8, mirror_load[3].right, load_y + 2.0, 0.5)
hwire("Metal2", 145.8, 172.8, load_y + 3.4, 0.5)
for x, low, high in ((147.0, pair_y + 5.0, load_y + 2.0), (146.0, pair_y + 9.0, load_y + 3.4)):
    vwire("Metal3", x, low, high, 0.4)
    via(x, low, "Metal2", "Metal3")
    via(x, high, "Metal2", "Metal3")

ccz_x = 195.0
output = mos("pmosHV", 174.0, load_y - 1.0, 5, 1, 4)
d2_bar = gate_bar(output, "bottom")
hwire("Metal1", 172.47, ccz_x + 0.23, d2_bar, 0.26)
vwire("Metal1", 172.6, d2_bar, load_y + 3.4, 0.26)
via(172.6, load_y + 3.4, "Metal1", "Metal2")
strap(output.strips[0::2], load_y - 0.3)
strap(output.strips[1::2], load_y + 3.3)
hwire("Metal2", vdd_x - 0.3, output.right, load_y - 0.3, 0.5)
hwire("Metal2", output.strips[1] - 0.3, 192.3, load_y + 3.3, 0.5)
for y in (load_y - 0.3, load_y + 0.6):
    via(vdd_x, y, "Metal2", "Metal4")

# tie, well and vdd from the left column
ntap(150.0, load_y + 5.5, 30.0)
hwire("Metal1", vdd_x, 150.5, load_y + 6.0, 0.84)
via(vdd_x, load_y + 6.0, "Metal1", "Metal4")
vwire("Metal4", vdd_x, 19.5, load_y + 6.3, 0.6)
box("NWell", 149.38, load_y - 2.0, 180.62, load_y + 7.12)
box("ThickGateOx", 139.4, base - 0.6, sink_right + 0.6, upper - 0.6)
box("ThickGateOx", 139.4, upper - 0.6, 190.0, load_y - 2.1)
box("ThickGateOx", 149.38, load_y - 2.1, 180.62, load_y + 7.12)

# gout from Mout down to Msink
gout_x = 192.0
vwire("Metal3", gout_x, upper + 3.3, load_y + 7.3, 0.6)
for y in (upper + 3.5, load_y + 3.3):
    via(gout_x, y, "Metal2", "Metal3")
via(gout_x, load_y + 7.0, "Metal3", "Metal4")
hwire("Metal2", outsink.strips[1] - 0.3, gout_x + 0.3, upper + 3.5, 0.5)

# MILLER CC AND RZ
cc_x, cc_y = 165.0, 100.0
place("cmim", cc_x, cc_y, w=f"{CC_SIDE}u", l=f"{CC_SIDE}u")
via(cc_x + 5.0, cc_y + 1.0, "Metal4", "Metal5")
vwire("Metal4", cc_x + 5.0, load_y + 6.7, cc_y + 1.0, 0.6)
hwire("Metal4", cc_x + 4.7, gout_x + 0.3, load_y + 7.0, 0.6)

# ccz down to Rz
box("TopMetal1", cc_x + CC_SIDE - 1.0, cc_y + 5.0, ccz_x + 1.3, cc_y + 11.0)
tab_down(ccz_x, cc_y + 8.0, "Metal3")
place("rppd", ccz_x - 0.25, load_y - 1.5, w="0.5u", l="3.9u", b=0)
vwire("Metal1", ccz_x, load_y - 1.93, d2_bar + 0.13, 0.46)
vwire("Metal1", ccz_x, load_y + 2.53, load_y + 3.6, 0.46)
via(ccz_x, load_y + 3.4, "Metal1", "Metal3")
vwire("Metal3", ccz_x, load_y + 3.4, cc_y + 8.0, 0.4)

# RD, TWELVE STRIPS JOINED AT ALTERNATE ENDS
rd_right, rd_y = 200.0, 133.0
rd_top = rd_y + RD_PITCH * (RD_COUNT - 1) + 0.25
for strip in range(RD_COUNT):
    y = rd_y + RD_PITCH * strip
    place("rppd", rd_right, y, 1, w="0.5u", l=f"{RD_LENGTH}u", b=0)
    if strip + 1 < RD_COUNT:
        x = rd_right - RD_LENGTH - 0.43 if strip % 2 == 0 else rd_right + 0.13
        box("Metal1", x, y + 0.02, x + 0.3, y + RD_PITCH + 0.48)

# the two ends, Rd1 on pzin and Rd12 on gfb
for strip, link in ((0, rd_y - 1.5), (RD_COUNT - 1, rd_top + 1.9)):
    y = rd_y + RD_PITCH * strip + 0.25
    box("Metal1", rd_right + 0.13, y - 0.23, rd_right + 1.4, y + 0.23)
    via(rd_right + 1.2, y, "Metal1", "Metal4")
    vwire("Metal4", rd_right + 1.2, min(y, link), max(y, link), 0.6)

# C2 WITH ROOM BESIDE IT
c2_x, c2_y = 135.0, 96.0
place("cmim", c2_x, c2_y, w=f"{C2_SIDE}u", l=f"{C2_SIDE}u")

# pzin from the Cpz mesh, over the dummy column
link_x, link_y = corner(3, 7)[0] + 10.9, corner(3, 7)[1] + 6.85
via(link_x, link_y, "TopMetal1", "TopMetal2")
hwire("TopMetal2", link_x - 1.0, c2_x + 3.0, link_y, 2.0)
via(c2_x + 2.0, link_y, "TopMetal1", "TopMetal2")

# pzin down to the pair and up to Rd1, gfb up to Rd12
pzin_x = c2_x + C2_SLOT + 2.0
box("TopMetal1", c2_x + C2_SIDE - 1.0, link_y - 3.0, pzin_x + 0.8, link_y + 3.0)
tab_down(pzin_x, link_y, "Metal4")
vwire("Metal4", pzin_x, pzin_bar, rd_y - 1.2, 0.6)
via(pzin_x, pzin_bar, "Metal1", "Metal4")
gfb_x = c2_x + 0.3
via(gfb_x, c2_y + 1.5, "Metal4", "Metal5")
vwire("Metal4", gfb_x, c2_y + 1.5, rd_top + 2.2, 0.6)
hwire("Metal4", pzin_x - 0.3, rd_right + 1.5, rd_y - 1.5, 0.6)
hwire("Metal4", gfb_x - 0.3, rd_right + 1.5, rd_top + 1.9, 0.6)

# PORTS
pin("in", "Metal4", in_drop, row_y + 6.0)
pin("csaout", "Metal3", out_x, 45.0)
pin("fb", "Metal3", centre - 1.0, fb_track)
pin("pzin", "Metal3", centre - 5.0, pzin_track)
pin("gout", "Metal3", gout_x, load_y)
pin("gfb", "Metal4", gfb_x, rd_y + 6.0)
pin("vrefpz", "Metal2", 120.0, vrefpz_track)
pin("vreff", "Metal1", 160.0, vreff_bar)
pin("vgf", "Metal2", vgf_left + 0.3, row_y + 5.3)
pin("nbias", "Metal1", nbias_x, 15.0)
pin("pbias", "Metal1", 0.95, 13.0)
pin("vcas", "Metal1", 143.0, vcas_bar)
pin("ibgain", "Metal1", 149.0, upper + 2.5)
pin("vdd", "Metal3", 0.7, 25.0)
pin("vss", "Metal3", vss_x, 40.0)

write(OUT)

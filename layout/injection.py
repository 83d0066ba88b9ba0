import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import *  # noqa: F401,F403  the kit's PCells and the drawing helpers

OUT = "build/layout/injection.gds"

start("injection")

# ROWS AND TRACKS
nmos_y, pmos_y = 2.5, 16.5      # activ bottoms
ptap_y, ntap_y = 0.3, 19.8
TRACKS = ["vinj_lo", "plate", "en", "enb", "ls", "lsb", "injb", "inj", "ib", "vbst"]
track = {net: 8.0 + 0.8 * k for k, net in enumerate(TRACKS)}
drops = {net: [] for net in TRACKS}   # (x, y, layer) of every drop onto a track


def nmos(x, width, length, count, gate, drains, sources="vss"):
    """NMOS below the tracks: sources down to the tie, gate and drains up in Metal2."""
    return track_device("nmosHV", x, nmos_y, width, length, count, gate, drains, sources, "Metal2", ptap_y, drops)


def pmos(x, width, length, count, gate, drains, sources):
    """PMOS above the tracks: sources up to the well tie, gate and drains down in Metal4."""
    return track_device("pmosHV", x, pmos_y, width, length, count, gate, drains, sources, "Metal4", ntap_y, drops)


def dummy(x, outward):
    """A shorted PMOS finger at a row end, gate tied up to the well rail on its outer side."""
    device = mos("pmosHV", x, pmos_y, 2.5, 4, 1)
    y = gate_bar(device, "bottom")
    if outward < 0:
        edge = device.strips[0] - 0.65
        hwire("Metal1", edge - 0.13, device.gates[0][0], y, 0.26)
    else:
        edge = device.strips[-1] + 0.65
        hwire("Metal1", device.gates[0][1], edge + 0.13, y, 0.26)
    vwire("Metal1", edge, y - 0.13, ntap_y + 0.5, 0.26)
    for strip in device.strips:
        vwire("Metal1", strip, pmos_y + 2.5, ntap_y + 0.5, 0.16)


# NMOS ROW
nmos(3.5, 1, 0.45, 1, "inj", ["injb"])
nmos(6.5, 4, 0.45, 2, "inj", ["lsb"])
nmos(10.5, 4, 0.45, 2, "injb", ["ls"])
nmos(14.5, 1, 0.45, 1, "ls", ["enb"])
nmos(17.5, 1, 0.45, 1, "enb", ["en"])
nmos(20.5, 0.3, 0.45, 1, "en", ["plate"], "vinj_lo")
nmos(24.0, 1, 4, 1, "ib", ["vbst"])
nmos(31.0, 2.5, 4, 4, "ib", ["ib", "ib"])
ptap(2.5, ptap_y, 47.0)
hwire("Metal1", 0.8, 49.5, ptap_y + 0.5, 0.6)
box("ThickGateOx", 1.9, ptap_y - 0.6, 50.1, 7.6)

# PMOS ROW IN THREE WELLS
# The level shifter's input inverter sits on vddd and the rest of the logic on vdd. The
# replica and the return device sit on vinj_hi, which keeps both free of body effect.
pmos(3.5, 2, 0.4, 1, "inj", ["injb"], "vddd")
pmos(9.0, 0.5, 2, 1, "ls", ["lsb"], "vdd")
pmos(13.5, 0.5, 2, 1, "lsb", ["ls"], "vdd")
pmos(18.0, 2, 0.4, 1, "ls", ["enb"], "vdd")
pmos(21.0, 2, 0.4, 1, "enb", ["en"], "vdd")
pmos(24.0, 0.6, 0.4, 1, "enb", ["plate"], "vinj_lo")

# replica and return device in one row, rep rep st st rep rep, with a dummy at each end
dummy(29.5, -1)
pmos(36.0, 2.5, 4, 6, "vbst", ["vbst", "plate", "vbst"], "vinj_hi")
dummy(64.2, 1)

wells = {"vddd": (2.6, 5.6), "vdd": (7.9, 26.0), "vinj_hi": (28.3, 70.1)}
for left, right in wells.values():
    ntap(left + 0.7, ntap_y, right - left - 1.4)
    hwire("Metal1", left + 0.5, right - 0.5, ntap_y + 0.5, 0.84)
    box("NWell", left, pmos_y - 1.0, right, ntap_y + 1.62)
    box("ThickGateOx", left, pmos_y - 1.0, right, ntap_y + 1.62)

# TRACKS
# Drops from the NMOS row arrive in Metal2, those from the PMOS row in Metal4, so that the
# two never meet; the tracks run in Metal3 between them.
for net, points in drops.items():
    xs = [x for x, _, _ in points]
    left, right = min(xs) - 0.3, max(xs) + 0.3
    if net == "inj":
        left = 0.5
    track_wire(track[net], left, right, points)

# PLATE CAPACITOR
# Its top plate is vss, and its bottom plate (the plate net) is joined to Cinj's in Metal5.
plate_x, plate_y = 5.0, 22.6
place("cmim", plate_x, plate_y, w="44.7u", l="44.7u")
return_drain = 36.0 + 0.15 + 3 * 4.38
vwire("Metal4", return_drain, pmos_y + 1.25, plate_y - 0.3, 0.3)
via(return_drain, plate_y - 0.3, "Metal4", "Metal5")

# vss from the tie up to the top plate at the left edge
tab_down(1.2, ptap_y + 0.5, "Metal1")
box("TopMetal1", 0.2, 0.0, 7.5, plate_y + 3.0)

# CINJ APART FROM THE LOGIC
# Cinj sits 30 um above the level shifter and drivers. in leaves its top plate in TopMetal2,
# whose coupling to the plate margin below is a sixth of TopMetal1's, between two vss
# TopMetal2 strips and over a vss TopMetal1 frame and Metal5 floor.
cinj_x, cinj_y = 53.0, 52.0
middle = cinj_y + 2.86
place("cmim", cinj_x, cinj_y, w="5.72u", l="5.72u")
box("Metal5", 50.3, cinj_y + 0.5, cinj_x - 0.6, cinj_y + 5.2)
via(cinj_x + 4.4, middle, "TopMetal1", "TopMetal2")
hwire("TopMetal2", cinj_x + 3.4, 71.0, middle, 2.0)

box("TopMetal1", 49.0, 44.0, 51.6, 67.0)
box("TopMetal1", 49.0, 44.0, 71.0, cinj_y - 1.4)
box("TopMetal1", 49.0, cinj_y + 7.1, 71.0, 67.0)
box("TopMetal1", cinj_x + 7.1, 44.0, 71.0, 67.0)
box("Metal5", cinj_x + 6.92, 44.0, 71.0, 67.0)
for y in (middle - 4.0, middle + 4.0):
    hwire("TopMetal2", cinj_x, 71.0, y, 2.0)
    for x in (62.0, 66.0, 69.5):
        via(x, y, "TopMetal1", "TopMetal2")
for x in (62.0, 66.0, 70.0):
    for y in (46.0, 64.0):
        box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)

# PORTS
pin("in", "TopMetal2", 70.0, middle)
pin("plate", "Metal5", return_drain, plate_y - 0.3)
pin("inj", "Metal3", 1.0, track["inj"])
pin("vinj_hi", "Metal1", 40.0, ntap_y + 0.5)
pin("vinj_lo", "Metal3", 22.0, track["vinj_lo"])
pin("ib", "Metal3", 29.0, track["ib"])
pin("vdd", "Metal1", 12.0, ntap_y + 0.5)
pin("vddd", "Metal1", 4.0, ntap_y + 0.5)
pin("vss", "Metal1", 20.0, ptap_y + 0.5)

write(OUT)

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from drawing import *  # noqa: F401,F403  the kit's PCells and the drawing helpers

OUT = "build/layout/bias.gds"

# SIZES
TRACK_PITCH = 0.8
GAP = 1.0            # between the unit devices of a matched row
DROP_GAP = 1.6       # room for a gate drop between two devices
CAP_FINGER = 170.5
FILTER_LEG, FILTER_BENDS = 249.345, 29
REF_LEG, REF_BENDS = 233.78, 7
SHIFT_LEG, SHIFT_BENDS = 194.48, 3
PTAT_LEG, PTAT_BENDS = 48.135, 1

# Every net that joins two rows runs up a Metal3 spine at the left edge.
SPINE = ["vss", "vdd", "iref", "pdiode", "ibcsa", "gshift", "pts", "ptx", "pty", "ptz",
         "cbp", "ccas", "vgf", "vrefpz"]
spine_x = {net: 1.0 + 1.2 * k for k, net in enumerate(SPINE)}
spine_y = {net: [] for net in SPINE}
LEFT = 20.0

start("bias")


class Row:
    """A tap at y, a channel of Metal2 tracks above it, and devices above the channel."""

    def __init__(self, y, nets):
        self.tap_y = y
        self.track = {net: y + 1.9 + TRACK_PITCH * k for k, net in enumerate(nets)}
        self.device_y = y + 1.9 + TRACK_PITCH * len(nets) + 0.6
        self.reach = {net: [] for net in nets}

    def stub(self, x, net, top=None):
        """Metal1 from a strip down to its track, or into the tap."""
        if net == "tap":
            vwire("Metal1", x, self.tap_y + 0.3, top or self.device_y + 0.1, 0.16)
            return
        y = self.track[net]
        vwire("Metal1", x, y - 0.2, top or self.device_y + 0.1, 0.16)
        via(x, y, "Metal1", "Metal2")
        self.reach[net].append(x)

    def drop(self, x, net, bar):
        """Gate bar down to its track beside the device."""
        y = self.track[net]
        vwire("Metal1", x, y - 0.2, bar + 0.13, 0.26)
        via(x, y, "Metal1", "Metal2")
        self.reach[net].append(x)

    def tie(self, x, net):
        """The tap up to the track of its net."""
        self.stub(x, net, self.tap_y + 0.5)
        vwire("Metal1", x, self.tap_y + 0.3, self.track[net], 0.16)

    def finish(self):
        for net, xs in self.reach.items():
            if not xs:
                continue
            left = spine_x[net] if net in spine_x else min(xs)
            hwire("Metal2", left - 0.3, max(xs) + 0.3, self.track[net], 0.4)
            if net in spine_x:
                via(spine_x[net], self.track[net], "Metal2", "Metal3")
                spine_y[net].append(self.track[net])


def units(pcell, row, x, width, length, pattern):
    """One unit finger for each letter, GAP apart; returns (letter, fingers) pairs."""
    pitch = 0.3 + length + 0.38 + GAP
    return [(letter, mos(pcell, x + pitch * k, row.device_y, width, length, 1)) for k, letter in enumerate(pattern)]


def dummy(row, fingers):
    """Gate, source and drain on the tap, so that LVS drops the device."""
    bar = gate_bar(fingers, "top")
    box("Metal1", fingers.strips[0] - 0.08, fingers.top - 0.3, fingers.strips[0] + 0.08, bar + 0.13)
    box("Metal1", fingers.strips[0] - 0.08, bar - 0.13, fingers.gates[0][0] + 0.3, bar + 0.13)
    for x in fingers.strips:
        row.stub(x, "tap")


def matched(row, devices, drains, sources, gate, drop_x):
    """Unit fingers on one gate bar, each with its source left and its drain right."""
    for letter, fingers in devices:
        if letter == "X":
            dummy(row, fingers)
            continue
        bar = gate_bar(fingers, "top")
        row.stub(fingers.strips[0], sources[letter])
        row.stub(fingers.strips[1], drains[letter])
    real = [fingers for letter, fingers in devices if letter != "X"]
    hwire("Metal1", drop_x - 0.13, real[-1].gates[-1][1], bar, 0.26)
    row.drop(drop_x, gate, bar)


def device(pcell, row, x, width, length, count, gate, strips):
    """A multi-finger device whose gate drops on its left; strips name the net of each strip."""
    fingers = mos(pcell, x + DROP_GAP, row.device_y, width, length, count)
    bar = gate_bar(fingers, "top")
    hwire("Metal1", x + 0.8 - 0.13, fingers.gates[0][1], bar, 0.26)
    row.drop(x + 0.8, gate, bar)
    for strip, net in zip(fingers.strips, strips):
        if net:
            row.stub(strip, net)
    return fingers


def wells(x1, y1, x2, y2, nwell=True):
    if nwell:
        box("NWell", x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)
    box("ThickGateOx", x1 - 0.62, y1 - 0.62, x2 + 0.62, y2 + 0.62)


# FILTER CAPACITORS AND RESISTORS
# MOS capacitors in accumulation, two fingers each. The pbias pair sits in a well of its own;
# the others share one well on vss. A well tie stands on either side of every capacitor, since
# no P+ may lie more than 20 um from one. Resistor legs stand upright with both ends down.
band = Row(0.0, ["vss", "pbias", "nbias", "vcas", "vreff", "vdd", "ibcsa", "cbp", "ccas",
                 "vrefpz", "vgf", "gshift", "pts"])
cap_pitch = 0.3 + 2 * 10.38 + 3.0
x = LEFT
groups = []
for gate, count, body in (("vdd", 2, "pbias"), ("nbias", 2, "vss"), ("vcas", 2, "vss"), ("vreff", 4, "vss")):
    if body == "vss" and groups and groups[-1][1] == "pbias":
        x += 6.0
    fingers = [mos("pmosHV", x + DROP_GAP + 2.0 + cap_pitch * k, band.device_y, CAP_FINGER, 10, 2) for k in range(count)]
    for k, cap in enumerate(fingers):
        bar = gate_bar(cap, "top")
        for strip in cap.strips:
            band.stub(strip, "tap")
        for tie_x in ([cap.strips[0] - 2.15] if k == 0 else []) + [cap.right + 1.0]:
            place("ntap1", tie_x, band.device_y, w="1u", l=f"{CAP_FINGER}u")
            band.stub(tie_x + 0.5, "tap", band.device_y + 0.5)
    hwire("Metal1", x + 0.8 - 0.13, fingers[-1].gates[-1][1], bar, 0.26)
    band.drop(x + 0.8, gate, bar)
    groups.append((x, body, fingers[-1].right + 2.0))
    x = fingers[-1].right + 2.6

# taps under the caps, tied to their tracks
pbias_right = groups[0][2]
ntap(LEFT - 1.2, band.tap_y, pbias_right - LEFT + 1.2)
band.tie(LEFT - 0.6, "pbias")
wells(LEFT - 1.2, band.tap_y, pbias_right, band.device_y + CAP_FINGER)
vss_left = groups[1][0]
ntap(vss_left - 1.2, band.tap_y, groups[-1][2] - vss_left + 1.2)
band.tie(vss_left - 0.6, "vss")
wells(vss_left - 1.2, band.tap_y, groups[-1][2], band.device_y + CAP_FINGER)

# resistor segments, each pair joined at the foot
res_left = groups[-1][2] + 6.0
x = res_left
foot = band.device_y + 0.45
for kind, start_net, end_net, leg, bends in (
        ("rhigh", "ibcsa", "nbias", FILTER_LEG, FILTER_BENDS), ("rhigh", "cbp", "pbias", FILTER_LEG, FILTER_BENDS),
        ("rhigh", "ccas", "vcas", FILTER_LEG, FILTER_BENDS), ("rhigh", "vrefpz", "vreff", REF_LEG, REF_BENDS),
        ("rppd", "vgf", "gshift", SHIFT_LEG, SHIFT_BENDS), ("rppd", "pts", "vss", PTAT_LEG, PTAT_BENDS)):
    width = 0.68 * bends + 0.5
    segments = 1 if end_net == "vss" else 2
    for segment in range(segments):
        place(kind, x, foot, w="0.5u", l=f"{leg}u", b=bends)
        if segment == 0:
            band.stub(x + 0.25, start_net, foot - 0.15)
        else:
            box("Metal1", x - 1.5 - 0.23, foot - 0.43, x + 0.48, foot - 0.15)
        if segment == segments - 1:
            band.stub(x + width - 0.25, end_net, foot - 0.15)
        x += width + 1.5
res_right = x - 1.5
ptap(res_left - 1.5, band.tap_y, res_right - res_left + 1.5)
band.tie(res_left - 0.9, "vss")
band.finish()

# PMOS MIRROR FROM PDIODE
# The diode D and the outputs C (csa), G (gain), S (shaper), d (discriminator), b (holder) and
# i (injection) share one row of 2u/4u units. Every output's centroid falls on the diode's,
# except the two single units, one pitch either side of it. X marks a dummy.
PATTERN = "XCGDCSCdDCSGCSiDbGCSGCDdCGCDSCX"
mirror = Row(band.device_y + CAP_FINGER + 4.0, ["vdd", "pdiode", "ibcsa", "ibgain", "ibshaper", "ibdisc", "ibblh", "ibinj"])
row = units("pmosHV", mirror, LEFT, 2, 4, PATTERN)
drains = dict(D="pdiode", C="ibcsa", G="ibgain", S="ibshaper", d="ibdisc", b="ibblh", i="ibinj")
matched(mirror, row, drains, {letter: "tap" for letter in drains}, "pdiode", row[1][1].strips[0] - 0.65)
mirror_right = row[-1][1].right
ntap(LEFT - 1.2, mirror.tap_y, mirror_right - LEFT + 1.2)
mirror.tie(LEFT - 0.6, "vdd")
wells(LEFT - 1.2, mirror.tap_y, mirror_right, row[0][1].top + 0.6)
mirror.finish()

# NMOS ROW: IREF MIRROR AND THE CSA GATE DIODES
# A is the reference diode, B its pdiode output and R the 1 uA for Mr, centroids together.
sinks = Row(mirror.device_y + 2.6 + 4.0, ["vss", "iref", "pdiode", "gshift", "ibcsa", "cbp", "ccas", "ccs",
                                          "ptx", "ptz", "pty"])
row = units("nmosHV", sinks, LEFT, 1, 4, "XBAABBRAABABX")
matched(sinks, row, dict(A="iref", B="pdiode", R="gshift"), dict(A="tap", B="tap", R="tap"), "iref",
        row[1][1].strips[0] - 0.65)
x = row[-1][1].right + 0.6
for width, length, count, gate, strips in (
        (2, 8, 2, "ibcsa", ["tap", "ibcsa", "tap"]),     # xmcb
        (2, 8, 1, "ibcsa", ["tap", "cbp"]),              # xmcbl
        (2, 1, 1, "ccas", ["ccs", "ccas"]),              # xmccc
        (2, 4, 1, "ccs", ["tap", "ccs"]),                # xmccs
        (0.5, 1, 1, "ptz", ["pty", "ptx"])):             # xmkick
    x = device("nmosHV", sinks, x, width, length, count, gate, strips).right + 0.6
sinks_right = x
ptap(LEFT - 1.2, sinks.tap_y, sinks_right - LEFT + 1.2)
sinks.tie(LEFT - 0.6, "vss")
wells(LEFT - 1.2, sinks.tap_y, sinks_right, sinks.device_y + 2.6, nwell=False)
sinks.finish()

# PTAT PAIR, 4:1 IN COMMON CENTROID, AND ITS COPIES
ptat = Row(sinks.device_y + 2.6 + 3.0, ["vss", "pts", "ptx", "pty", "ptz", "gshift"])
row = units("nmosHV", ptat, LEFT, 10, 2, "XAAABAAAABAABAAAABAAAX")
matched(ptat, row, dict(A="ptx", B="pty"), dict(A="pts", B="tap"), "pty", row[1][1].strips[0] - 0.65)
x = row[-1][1].right + 0.6
for drain in ("ptz", "gshift"):                     # xmsn, xmnshift
    x = device("nmosHV", ptat, x, 10, 2, 4, "pty", ["tap", drain, "tap", drain, "tap"]).right + 0.6
ptat_right = x
ptap(LEFT - 1.2, ptat.tap_y, ptat_right - LEFT + 1.2)
ptat.tie(LEFT - 0.6, "vss")
wells(LEFT - 1.2, ptat.tap_y, ptat_right, ptat.device_y + 10.6, nwell=False)
ptat.finish()

# PMOS ROW: PTAT MIRROR, CSA LOAD COPIES AND THE START-UP PULL-UP
loads = Row(ptat.device_y + 10.6 + 4.0, ["vdd", "vss", "ptx", "pty", "vgf", "cbp", "ccas", "ptz"])
x = LEFT
for width, length, count, gate, strips in (
        (4, 8, 1, "ptx", ["tap", "pty"]),                      # xmpb
        (4, 8, 1, "ptx", ["tap", "ptx"]),                      # xmpa
        (4, 8, 1, "ptx", ["tap", "vgf"]),                      # xmpshift
        (10, 4, 6, "cbp", ["tap", "cbp"] * 3 + ["tap"]),       # xmcpd
        (10, 4, 6, "cbp", ["tap", "ccas"] * 3 + ["tap"]),      # xmcp3
        (0.3, 10, 8, "vss", ["tap"] + [None] * 7 + ["ptz"])):  # xmsp1 to xmsp8
    fingers = device("pmosHV", loads, x, width, length, count, gate, strips)
    x = fingers.right + 0.6

# pads on the pull-up's inner strips, which no wire reaches
for strip in fingers.strips[1:-1]:
    box("Metal1", strip - 0.1, loads.device_y - 0.35, strip + 0.1, loads.device_y + 0.3)
loads_right = x
ntap(LEFT - 1.2, loads.tap_y, loads_right - LEFT + 1.2)
loads.tie(LEFT - 0.6, "vdd")
wells(LEFT - 1.2, loads.tap_y, loads_right, loads.device_y + 10.6)
loads.finish()

# MR, TEN MF FINGERS IN A WELL ON VREFPZ
reset = Row(loads.device_y + 10.6 + 4.0, ["vrefpz", "gshift"])
mr = device("pmosHV", reset, LEFT, 0.5, 10, 10, "gshift", ["tap", "gshift"] * 5 + ["tap"])
ntap(LEFT - 1.2, reset.tap_y, mr.right - LEFT + 1.2)
reset.tie(LEFT - 0.6, "vrefpz")
wells(LEFT - 1.2, reset.tap_y, mr.right, reset.device_y + 1.1)
reset.finish()

# SPINE
for net, ys in spine_y.items():
    vwire("Metal3", spine_x[net], min(ys) - 0.3, max(ys) + 0.3, 0.4)

# PORTS
for net in ("vss", "vdd", "iref", "pdiode", "vgf", "vrefpz"):
    pin(net, "Metal3", spine_x[net], spine_y[net][0])
for net in ("nbias", "pbias", "vcas", "vreff"):
    pin(net, "Metal2", res_left, band.track[net])
for net in ("ibgain", "ibshaper", "ibdisc", "ibblh", "ibinj"):
    pin(net, "Metal2", max(mirror.reach[net]), mirror.track[net])

write(OUT)

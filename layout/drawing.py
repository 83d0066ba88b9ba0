import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {  # metal below: cut, size, space, enclosure below, enclosure above, least pad above
    "Metal1": ("Via1", 0.19, 0.22, 0.10, 0.10, 0.39),
    "Metal2": ("Via2", 0.19, 0.22, 0.10, 0.10, 0.39),
    "Metal3": ("Via3", 0.19, 0.22, 0.10, 0.10, 0.39),
    "Metal4": ("Via4", 0.19, 0.22, 0.10, 0.10, 0.39),
    "Metal5": ("TopVia1", 0.42, 0.42, 0.10, 0.42, 1.64),
    "TopMetal1": ("TopVia2", 0.90, 1.06, 0.50, 0.50, 2.00),
}


layout = top = shapes = None


def start(name):
    """A new layout for the cell name, on which every helper below draws."""
    global layout, top, shapes
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    top = layout.create_cell(name)
    shapes = {layer: top.shapes(layout.layer(*number)) for layer, number in LAYERS.items()}
    return layout, top


# HELPERS
def grid(value):
    return round(value / 0.005) * 0.005


def place(pcell, x, y, rotation=0, **params):
    """A kit PCell whose own origin lands on (x, y), turned by rotation quarters."""
    cell = layout.create_cell(pcell, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {pcell}")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, grid(x), grid(y))))


def box(layer, x1, y1, x2, y2):
    shapes[layer].insert(db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def via(x, y, bottom, upper, columns=1, rows=1):
    """Cut arrays centred on (x, y) from metal bottom up to metal upper, with a pad on each metal."""
    for level in range(METALS.index(bottom), METALS.index(upper)):
        below, above = METALS[level], METALS[level + 1]
        cut, size, space, enclose_below, enclose_above, least = CUTS[below]
        width, height = columns * size + (columns - 1) * space, rows * size + (rows - 1) * space
        for column in range(columns):
            for row in range(rows):
                left, low = x - width / 2 + column * (size + space), y - height / 2 + row * (size + space)
                box(cut, left, low, left + size, low + size)
        for metal, enclosure, pad in ((below, enclose_below, 0.39), (above, enclose_above, least)):
            half_x, half_y = max(width / 2 + enclosure, pad / 2), max(height / 2 + enclosure, pad / 2)
            box(metal, x - half_x, y - half_y, x + half_x, y + half_y)


def pin(net, layer, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(net, grid(x), grid(y)))


class Fingers:
    """Where the kit's MOS with its activ corner at (x, y) has its strips and gates."""

    def __init__(self, x, y, width, length, count):
        pitch = length + 0.38
        self.y, self.top, self.right = y, y + width, x + 0.3 + pitch * count
        self.strips = [x + 0.15 + pitch * k for k in range(count + 1)]
        self.gates = [(x + 0.34 + pitch * k, x + 0.34 + pitch * k + length) for k in range(count)]


def mos(pcell, x, y, width, length, count):
    place(pcell, x, y, w=f"{width * count}u", l=f"{length}u", ng=count)
    return Fingers(x, y, width, length, count)


def gate_bar(fingers, side="top", gates=None):
    """Poly bar across the chosen gates, a contact on each, Metal1 over all; returns the Metal1's y."""
    gates = gates or fingers.gates
    edge, sign = (fingers.top, 1) if side == "top" else (fingers.y, -1)
    box("GatPoly", gates[0][0], edge + sign * 0.10, gates[-1][1], edge + sign * 0.55)
    for left, right in gates:
        middle = (left + right) / 2
        box("Cont", middle - 0.08, edge + sign * 0.31, middle + 0.08, edge + sign * 0.47)
    hwire("Metal1", gates[0][0], gates[-1][1], edge + sign * 0.39, 0.26)
    return edge + sign * 0.39


def gate_pin(device, side):
    """Gate bar with its Metal1 carried 0.75 um left of the device, where the pin sits."""
    y = gate_bar(device, side)
    x = device.strips[0] - 0.75
    hwire("Metal1", x - 0.2, device.gates[0][1], y, 0.26)
    return x, y


def track_device(pcell, x, y, width, length, count, gate, drains, sources, layer, tie_y, drops):
    """A device beside a bundle of tracks. Its gate and every strip on a net of `drops` go up
    to `layer` at a via, noted in drops[net] as (x, y, layer) for the track's wire; the other
    strips run in Metal1 to the tie row at tie_y. Drains and sources alternate, sources first."""
    device = mos(pcell, x, y, width, length, count)
    x_pin, y_pin = gate_pin(device, "top" if tie_y < y else "bottom")
    via(x_pin, y_pin, "Metal1", layer)
    drops[gate].append((x_pin, y_pin, layer))
    middle = y + width / 2
    for k, strip in enumerate(device.strips):
        net = drains[(k - 1) // 2] if k % 2 else sources
        if net in drops:
            via(strip, middle, "Metal1", layer)
            drops[net].append((strip, middle, layer))
        elif tie_y < y:
            vwire("Metal1", strip, tie_y + 0.5, y, 0.16)
        else:
            vwire("Metal1", strip, y + width, tie_y + 0.5, 0.16)
    return device


def track_wire(y, left, right, points):
    """A Metal3 track at y from left to right, and a riser to it from every drop (x, y, layer)
    that track_device noted."""
    hwire("Metal3", left, right, y, 0.3)
    for x, drop_y, layer in points:
        vwire(layer, x, min(drop_y, y), max(drop_y, y), 0.3)
        if layer == "Metal2":
            via(x, y, "Metal2", "Metal3")
        else:
            via(x, y, "Metal3", "Metal4")


def strap(xs, y, rows=1):
    for x in xs:
        via(x, y, "Metal1", "Metal2", 1, rows)


def ntap(x, y, length):
    place("ntap1", x + length, y, 1, w="1u", l=f"{length}u")


def ptap(x, y, length):
    place("ptap1", x + length, y, 1, w="1u", l=f"{length}u")


def tab_down(x, y, metal):
    """TopVia1 onto a Metal5 island, for a TopMetal1 tab that ends at (x, y), then vias down to metal."""
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    via(x, y, metal, "Metal5")



def write(path):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False   # the same script gives the same bytes
    layout.write(path, options)

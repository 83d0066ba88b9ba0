"""Table of the largest noise contributors of one run of the noise bench, in electrons.

    python3 -m galdre.noise_table RUN_FOLDER [COUNT]

RUN_FOLDER is the bench's run folder (for example
build/signoff/galdre.sim.noise/spec/noise/fast_temp_85), which holds noise_contrib.txt,
noise_pulse.txt and cells.spice. The table is Markdown, for the design notes.

An extracted cell lists every finger as its own device with a number for a name. Those
devices are grouped by their model and nets, and each group takes the names of the devices
of the cell's schematic with the same model and nets (drain and source in either order).
"""

import sys
from pathlib import Path

from galdre import measure
from galdre.post import ELECTRON, pulse


EXTRACTED_CELLS = {
    "xfe": ("front_end", ["spice/front_end.sp", "spice/csa.sp", "spice/pz_gain.sp"]),
    "xblh": ("blh", ["spice/blh.sp"]),
    "xbias": ("bias", ["spice/bias.sp"]),
    "xshaper": ("shaper", ["spice/shaper.sp"]),
    "xdisc": ("discriminator", ["spice/discriminator.sp"]),
    "xinj": ("injection", ["spice/injection.sp"]),
}


def _cards(text):
    """SPICE cards of a netlist: continuation lines joined, comments dropped, lower case."""
    cards = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line.strip())
    return [card.lower().split() for card in cards]


def _subcircuits(cards):
    """Subcircuit name to (ports, instance cards)."""
    found, current = {}, None
    for card in cards:
        if card[0] == ".subckt":
            current = card[1]
            found[current] = (card[2:], [])
        elif card[0] == ".ends":
            current = None
        elif current is not None and card[0][0] == "x":
            found[current][1].append(card)
    return found


def _nodes(card):
    """Nets and model of an instance card: the words before the first name=value."""
    words = [word for word in card[1:] if "=" not in word]
    return words[:-1], words[-1]


def _key(nets, model):
    """Grouping key: MOS as (model, {drain, source}, gate, body), others by their nets."""
    if "mos" in model and len(nets) == 4:
        drain, gate, source, body = nets
        return (model, frozenset((drain, source)), gate, body)
    return (model, tuple(nets))


def _flatten(subcircuits, cell, prefix="", nets=None):
    """Devices of a schematic cell, as (flat name, key, size), with the extractor's net names:
    an inner net n of instance xa becomes xa_n, and the cell's ports keep their names."""
    ports, instances = subcircuits[cell]
    nets = nets or {port: port for port in ports}
    devices = []
    for card in instances:
        names, model = _nodes(card)
        if model in subcircuits:
            inner_ports = subcircuits[model][0]
            inner = {port: nets.get(net, f"{prefix}{net}") for port, net in zip(inner_ports, names)}
            for port in inner_ports:
                inner.setdefault(port, port)
            sub = _flatten(subcircuits, model, f"{prefix}{card[0]}_", inner)
            devices += [(f"{card[0]}.{name}", key, size) for name, key, size in sub]
        else:
            mapped = [nets.get(net, f"{prefix}{net}") for net in names]
            devices.append((card[0], _key(mapped, model), _size(card)))
    return devices


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def _size(card):
    """Model, w and l of an instance card, with w and l as numbers rounded to 1 nm."""
    values = {}
    for word in card:
        name, _, text = word.partition("=")
        if name in ("w", "l"):
            for suffix in sorted(SUFFIXES, key=len, reverse=True):
                if text.endswith(suffix):
                    values[name] = round(float(text[: -len(suffix)]) * SUFFIXES[suffix], 9)
                    break
            else:
                values[name] = round(float(text), 9)
    return (_nodes(card)[1], values.get("w"), values.get("l"))


def _label(names):
    """One label for the schematic devices of a group: xcsa.xms1-7 for a numbered run."""
    if len(names) == 1:
        return names[0]
    stems = {name.rstrip("0123456789") for name in names}
    if len(stems) == 1:
        numbers = sorted(int(name[len(next(iter(stems))):]) for name in names)
        return f"{next(iter(stems))}{numbers[0]}-{numbers[-1]}"
    return ", ".join(sorted(names))


def group_extracted(devices, netlist_text, root="."):
    """Sum the noise power of the fingers of each extracted device, under the schematic's
    names. Devices outside an extracted cell pass through unchanged."""
    subcircuits = _subcircuits(_cards(netlist_text))
    grouped = {}
    for instance, (cell, files) in EXTRACTED_CELLS.items():
        if cell not in subcircuits:
            continue
        schematic = _subcircuits(_cards("\n".join(Path(root, f).read_text() for f in files)))
        by_key, by_size = {}, {}
        for name, key, size in _flatten(schematic, cell):
            by_key.setdefault(key, []).append(name)
            by_size.setdefault(size, []).append(name)
        extracted, sizes = {}, {}
        for card in subcircuits[cell][1]:
            extracted[card[0]] = _key(*_nodes(card))
            sizes[card[0]] = _size(card)
        for name, rms in devices.items():
            head, _, device = name.rpartition(".")
            if not head.endswith(instance) or device not in extracted:
                continue
            key = extracted[device]
            # a device whose nets have no match (the extractor names the nets between the
            # segments of a resistor by place) takes the names of the schematic's devices
            # of its model and size
            if key in by_key:
                label = f"{head}.{_label(by_key[key])}"
            elif sizes[device] in by_size:
                label = f"{head}.{_label(by_size[sizes[device]])}"
            else:
                label = f"{head}.{device}"
            grouped[label] = grouped.get(label, 0.0) + rms * rms
    result = {}
    for name, rms in devices.items():
        head, _, device = name.rpartition(".")
        instance = head.rpartition(".")[2]
        if instance in EXTRACTED_CELLS and EXTRACTED_CELLS[instance][0] in subcircuits:
            continue
        result[name] = rms
    result.update({label: power ** 0.5 for label, power in grouped.items()})
    return result


def contributors(folder):
    """ENC of the whole channel and of each device, in electrons, largest first."""
    folder = Path(folder)
    total, devices = measure.read_noise_summary(folder / "noise_contrib.txt")
    netlist = folder / "cells.spice"
    if netlist.is_file():
        devices = group_extracted(devices, netlist.read_text())
    amplitude = pulse(measure.read_table(folder / "noise_pulse.txt"))[2]
    if amplitude <= 0:
        raise measure.MeasurementError("the 10 fC pulse of the noise bench has no positive amplitude")
    volts_per_electron = amplitude / 10e-15 * ELECTRON
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    return total / volts_per_electron, [(name, rms / volts_per_electron) for name, rms in ranked]


def markdown(folder, count=10):
    enc, ranked = contributors(folder)
    lines = [
        "| Device | ENC (e rms) | Share of noise power |",
        "|---|---|---|",
    ]
    for name, electrons in ranked[:count]:
        lines.append(f"| {name.removeprefix('xchannel.')} | {electrons:.1f} | {100 * (electrons / enc) ** 2:.1f}% |")
    lines.append(f"| whole channel | {enc:.1f} | 100% |")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2].strip(), file=sys.stderr)
        return 2
    try:
        print(markdown(argv[1], int(argv[2]) if len(argv) == 3 else 10))
    except (measure.MeasurementError, ValueError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Table of the largest noise contributors of one run of the noise bench, in electrons.

    python3 -m galdre.noise_table RUN_FOLDER [COUNT]

RUN_FOLDER is the bench's run folder (for example
build/signoff/galdre.sim.noise/spec/noise/fast_temp_85), which holds noise_contrib.txt and
noise_pulse.txt. The table is Markdown, for the design notes.
"""

import sys
from pathlib import Path

from galdre import measure
from galdre.post import ELECTRON, _pulse


def contributors(folder):
    """ENC of the whole channel and of each device, in electrons, largest first."""
    folder = Path(folder)
    total, devices = measure.read_noise_summary(folder / "noise_contrib.txt")
    amplitude = _pulse(measure.read_table(folder / "noise_pulse.txt"))[2]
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

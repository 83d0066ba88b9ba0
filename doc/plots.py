import argparse
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from scipy.special import erfc

# Put the repository root on the path, because Python starts the script with doc/ on it instead.
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from galdre import measure, scurve, spectrum  # noqa: E402
from galdre.measure import MeasurementError  # noqa: E402

DOC = ROOT / "doc"
SOURCES = ("model", "schematic", "extracted")
PULSE_CHARGES_FC = (1, 5, 10, 20, 28)
PULSE_WINDOW_S = (4e-6, 12e-6)
MIN_NOISE_POINTS = 10


# INPUT

def columns(path, names):
    table = measure.read_table(path)
    if list(table) != list(names):
        raise MeasurementError(f"{path}: header must be `{' '.join(names)}`, not `{' '.join(table)}`")
    return [table[name] for name in names]


def source_label(text):
    words = text.replace(",", " ").split()
    if not words or words[0] not in SOURCES:
        raise argparse.ArgumentTypeError(f"label must begin with one of {', '.join(SOURCES)}")
    return text


def positive(text):
    value = float(text)
    if not np.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


# FIGURE

def figure():
    page = Figure(figsize=(6, 3.5), dpi=100)
    FigureCanvasAgg(page)
    return page, page.add_subplot()


def save(page, path, caption):
    page.tight_layout(rect=(0, 0.05, 1, 1))
    page.text(0.01, 0.015, caption, fontsize=7, color="0.3")
    page.savefig(path)


# PLOTS

def pulses(arguments):
    start, stop = PULSE_WINDOW_S
    curves = []
    for charge in PULSE_CHARGES_FC:
        path = arguments.run / f"transistor_{charge}"
        time, out = columns(path, ("time", "v(out)"))
        if np.any(np.diff(time) < 0):
            raise MeasurementError(f"{path}: time runs backwards")
        if time[0] > start or time[-1] < stop * (1 - 1e-9):
            raise MeasurementError(f"{path}: runs from {time[0]:g} to {time[-1]:g} s, "
                                   f"not over {start:g} to {stop:g} s")
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 10:
            raise MeasurementError(f"{path}: fewer than ten samples from {start:g} to {stop:g} s")
        curves.append((charge, time[inside], out[inside]))

    page, axes = figure()
    for charge, time, out in curves:
        axes.plot(1e6 * time, out, linewidth=1, label=f"{charge} fC")
    axes.set_xlim(1e6 * start, 1e6 * stop)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("v(out) (V)")
    axes.set_title(f"Output pulses, charge injected at 5 us ({arguments.label})", fontsize=9)
    axes.legend(fontsize=7, title="Charge", title_fontsize=7)
    axes.grid(alpha=0.3)
    save(page, arguments.output, f"Run {arguments.run}")


def noise(arguments):
    path = arguments.run / "noise_spectrum.txt"
    frequency, density = columns(path, ("frequency", "onoise_spectrum"))
    if frequency.size < MIN_NOISE_POINTS:
        raise MeasurementError(f"{path}: {frequency.size} points, fewer than {MIN_NOISE_POINTS}")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path}: frequencies are not positive and increasing")
    if np.any(density <= 0):
        raise MeasurementError(f"{path}: a noise density is not positive")
    rms = float(np.sqrt(np.trapezoid(density ** 2, frequency)))

    page, axes = figure()
    axes.loglog(frequency, density, color="black", linewidth=1)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel(r"Noise at out (V/$\sqrt{\mathrm{Hz}}$)")
    axes.set_title(f"Output noise density ({arguments.label})", fontsize=9)
    summary = (f"ENC {arguments.enc:g} e rms\n{1e6 * rms:.1f} uV rms at out, "
               f"{frequency[0]:g} Hz to {frequency[-1] / 1e6:g} MHz")
    axes.text(0.03, 0.05, summary, transform=axes.transAxes, fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.6"})
    axes.grid(alpha=0.3, which="both")
    save(page, arguments.output, f"Run {arguments.run}")


def scurve_plot(arguments):
    vth, count, strobes = columns(arguments.points, ("vth_v", "count", "strobes"))
    if np.any(strobes != strobes[0]):
        raise MeasurementError(f"{arguments.points}: the strobe count differs between points")
    result = scurve.fit(vth, count, strobes[0])
    error = scurve.sigma_error(vth, strobes[0], result)

    page, axes = figure()
    dense = np.linspace(vth.min(), vth.max(), 400)
    fitted = 0.5 * erfc((dense - result.v50) / (np.sqrt(2.0) * result.sigma))
    axes.plot(1e3 * dense, fitted, color="tab:blue", linewidth=1, label="erf fit")
    axes.plot(1e3 * vth, count / strobes, "o", color="black", markersize=3,
              label=f"{strobes[0]:g} strobes a point")
    axes.axvline(1e3 * result.v50, color="0.6", linewidth=0.8, linestyle=":")
    axes.set_xlabel("vth (mV)")
    axes.set_ylabel("Fraction of strobes with a hit")
    axes.set_title(f"S-curve of the sequencer bench ({arguments.label})", fontsize=9)
    axes.text(0.97, 0.5, f"50% at {1e3 * result.v50:.2f} mV\nsigma {1e3 * result.sigma:.3f} +- {1e3 * error:.3f} mV",
              transform=axes.transAxes, ha="right", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.6"})
    axes.legend(fontsize=7, loc="upper right")
    axes.grid(alpha=0.3)
    save(page, arguments.output, f"Points {arguments.points}")


def spectrum_plot(arguments):
    result = spectrum.simulate(*spectrum.read_response(arguments.response), arguments.enc)
    spectrum.plot(result, arguments.output, f"Simulated line spectrum, ENC {arguments.enc:g} e rms, "
                                            f"Fano factor {result.fano:g} "
                                            f"({arguments.label})\nResponse {arguments.response}")


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="Plots of the Galdre datasheet.")
    commands = parser.add_subparsers(dest="command", required=True)

    def command(name, draw, output, **inputs):
        sub = commands.add_parser(name)
        for option, help_text in inputs.items():
            sub.add_argument(f"--{option}", required=True, type=Path, help=help_text)
        sub.add_argument("--label", required=True, type=source_label,
                         help="source and corner of the data, such as \"extracted, tt\"")
        sub.add_argument("--output", type=Path, default=DOC / output)
        sub.set_defaults(draw=draw)
        return sub

    command("pulses", pulses, "pulses.png", run="model bench run folder with transistor_1 to transistor_28")
    noise_command = command("noise", noise, "noise.png", run="noise bench run folder with noise_spectrum.txt")
    noise_command.add_argument("--enc", required=True, type=positive, help="ENC of the same run (e rms)")
    command("scurve", scurve_plot, "scurve.png", points="scurve_points.txt of the sequencer bench")
    spectrum_command = command("spectrum", spectrum_plot, "spectrum.png", response="charge_fc peak_v record")
    spectrum_command.add_argument("--enc", required=True, type=positive, help="input-referred noise (e rms)")

    arguments = parser.parse_args(argv)
    try:
        arguments.draw(arguments)
    except (MeasurementError, OSError) as error:
        print(f"plots {arguments.command}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

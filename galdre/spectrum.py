import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import curve_fit

from galdre import measure
from galdre.measure import MeasurementError
from galdre.post import ELECTRON

PAIR_ENERGY_EV = 4.43  # CdTe
FANO_CDTE = 0.14  # as assumed in the IDeF-X HD paper, section on spectroscopy
FWHM_PER_SIGMA = 2.0 * np.sqrt(2.0 * np.log(2.0))
LINES_KEV = {"am241": 59.54, "co57": 122.06, "cs137": 661.66}

MIN_RESPONSE_POINTS = 5
MIN_EVENTS = 1000
EDGE_SIGMAS = 5.0  # noise margin between a line and either end of the response
SEARCH_SIGMAS = 10.0
SEARCH_SHARE = 0.03  # of the line energy, room for the calibration's error
FIT_SIGMAS = 3.0
FIT_PASSES = 3
BINS_PER_SIGMA = 5
PLOT_BINS = 4000


@dataclass(frozen=True)
class Line:
    name: str
    energy_kev: float
    centroid_kev: float
    fwhm_kev: float
    counts: int


@dataclass(frozen=True)
class Spectrum:
    lines: dict
    edges_kev: np.ndarray
    counts: np.ndarray
    slope_v_fc: float
    offset_v: float
    enc_e: float
    fano: float


def line_sigma_kev(energy_kev, enc_e, fano):
    """Width of a line from the electronic noise and the statistics of pair creation."""
    pairs = energy_kev * 1e3 / PAIR_ENERGY_EV
    return PAIR_ENERGY_EV * 1e-3 * np.sqrt(enc_e ** 2 + fano * pairs)


def _charge_fc(energy_kev):
    return energy_kev * 1e3 / PAIR_ENERGY_EV * ELECTRON * 1e15


def _energy_kev(charge_fc):
    return charge_fc * 1e-15 / ELECTRON * PAIR_ENERGY_EV * 1e-3


# INPUT CHECKS

def _response(charges_fc, peaks_v):
    try:
        charges = np.asarray(charges_fc, dtype=float)
        peaks = np.asarray(peaks_v, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("response charges and peak amplitudes must be numbers") from None
    if charges.ndim != 1 or charges.shape != peaks.shape:
        raise MeasurementError("response needs one peak amplitude for every charge")
    if charges.size < MIN_RESPONSE_POINTS:
        raise MeasurementError(f"response has {charges.size} points, fewer than {MIN_RESPONSE_POINTS}")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasurementError("NaN or infinite value in the response")
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError("response charges do not increase")
    falling = np.flatnonzero(np.diff(peaks) <= 0)
    if falling.size:
        raise MeasurementError(f"response peak amplitude does not rise after {charges[falling[0]]:g} fC")
    return charges, peaks


def _lines(lines):
    try:
        items = list(lines.items()) if isinstance(lines, dict) else [tuple(item) for item in lines]
        names = [name for name, _ in items]
        energies = [float(energy) for _, energy in items]
    except (TypeError, ValueError):
        raise MeasurementError("lines must be pairs of a name and an energy in keV") from None
    if not items:
        raise MeasurementError("no lines")
    for name, energy in zip(names, energies):
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name, re.ASCII):
            raise MeasurementError(f"line name {name!r} is not a word of letters, digits and underscores")
        if not np.isfinite(energy) or energy <= 0:
            raise MeasurementError(f"line {name}: energy {energy} keV is not a positive number")
    if len(set(names)) != len(names):
        raise MeasurementError("line names repeat")
    # the events are drawn in order of energy, so the caller's order does not change them
    return sorted(zip(names, energies), key=lambda item: item[1])


# SIMULATION

def simulate(charges_fc, peaks_v, enc_e, lines=LINES_KEV, events=20000, seed=1, fano=FANO_CDTE):
    charges, peaks = _response(charges_fc, peaks_v)
    try:
        enc = float(enc_e)
    except (TypeError, ValueError):
        enc = np.nan
    if not np.isfinite(enc) or enc <= 0:
        raise MeasurementError(f"ENC of {enc_e} e is not a positive number")
    if not isinstance(events, (int, np.integer)) or events < MIN_EVENTS:
        raise MeasurementError(f"{events} events a line, not a whole number of at least {MIN_EVENTS}")
    if not isinstance(seed, (int, np.integer)) or seed < 0:
        raise MeasurementError(f"seed {seed} is not a whole number of at least 0")
    try:
        fano = float(fano)
    except (TypeError, ValueError):
        fano = np.nan
    if not np.isfinite(fano) or fano < 0 or fano > 1:
        raise MeasurementError(f"Fano factor {fano} is not a number from 0 to 1")
    lines = _lines(lines)

    sigmas_kev = [line_sigma_kev(energy, enc, fano) for _, energy in lines]
    for (name, energy), sigma_kev in zip(lines, sigmas_kev):
        charge = _charge_fc(energy)
        noise_fc = _charge_fc(sigma_kev)
        if charge + EDGE_SIGMAS * noise_fc > charges[-1]:
            raise MeasurementError(f"line {name}: {charge:.3f} fC and {EDGE_SIGMAS:g} sigma of noise reach beyond "
                                   f"the response's full scale of {charges[-1]:g} fC")
        if charge - EDGE_SIGMAS * noise_fc < charges[0]:
            raise MeasurementError(f"line {name}: {charge:.3f} fC less {EDGE_SIGMAS:g} sigma of noise lies below "
                                   f"the response's lowest charge of {charges[0]:g} fC")

    halves = [max(SEARCH_SIGMAS * sigma_kev, SEARCH_SHARE * energy)
              for (_, energy), sigma_kev in zip(lines, sigmas_kev)]
    for index in range(len(lines) - 1):
        (low_name, low), (high_name, high) = lines[index], lines[index + 1]
        if high - low < halves[index] + halves[index + 1]:
            raise MeasurementError(f"lines {low_name} and {high_name} lie too close to be fitted apart")

    # least-squares line over the whole response, which a tester's two-line calibration approximates
    slope, offset = np.polyfit(charges, peaks, 1)

    # pairs of each event scatter by the Fano factor, and the electronic noise adds to them
    rng = np.random.default_rng(seed)
    noise_fc = enc * ELECTRON * 1e15
    measured = []
    for _, energy in lines:
        pairs = energy * 1e3 / PAIR_ENERGY_EV
        created = rng.normal(pairs, np.sqrt(fano * pairs), events) * ELECTRON * 1e15
        charge = created + rng.normal(0.0, noise_fc, events)
        measured.append(_energy_kev((np.interp(charge, charges, peaks) - offset) / slope))
    measured = np.concatenate(measured)

    results = {}
    for (name, energy), half, sigma_kev in zip(lines, halves, sigmas_kev):
        results[name] = _fit_line(name, energy, half, measured, sigma_kev, events)

    low = min(0.0, measured.min())
    width = max(min(sigmas_kev) / 2, (measured.max() - low) / PLOT_BINS)
    bins = int(np.ceil((measured.max() - low) / width)) + 1
    counts, edges = np.histogram(measured, bins=low + width * np.arange(bins + 1))
    return Spectrum(results, edges, counts, float(slope), float(offset), enc, fano)


# LINE FIT

def _gauss(x, height, mean, sigma):
    return height * np.exp(-0.5 * ((x - mean) / sigma) ** 2)


def _fit_line(name, energy, half, measured, sigma_kev, events):
    near = measured[np.abs(measured - energy) <= half]
    if near.size < events / 2:
        raise MeasurementError(f"line {name}: fewer than half of its events lie within {half:.3g} keV of "
                               f"{energy:g} keV, so the linear calibration does not suit the response")
    centre, width = float(np.median(near)), sigma_kev
    # each pass sizes its bins and window from the width of the pass before
    for _ in range(FIT_PASSES):
        centre, width, counts = _gaussian(name, measured, centre, width)
    return Line(name, energy, centre, FWHM_PER_SIGMA * width, counts)


def _gaussian(name, measured, centre, width):
    step = width / BINS_PER_SIGMA
    half_bins = int(FIT_SIGMAS * BINS_PER_SIGMA)
    edges = centre + step * np.arange(-half_bins, half_bins + 1)
    counts, _ = np.histogram(measured, bins=edges)
    if np.count_nonzero(counts) < 5:
        raise MeasurementError(f"line {name}: fewer than five filled bins around {centre:g} keV")

    middle = 0.5 * (edges[1:] + edges[:-1])
    try:
        (height, mean, sigma), covariance = curve_fit(
            _gauss, middle, counts, p0=(counts.max(), centre, width),
            sigma=np.sqrt(np.maximum(counts, 1)), absolute_sigma=True)
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"line {name}: Gaussian fit failed ({error})") from None
    sigma = abs(sigma)
    if not (np.all(np.isfinite(covariance)) and height > 0 and sigma > 0 and edges[0] < mean < edges[-1]):
        raise MeasurementError(f"line {name}: Gaussian fit around {centre:g} keV did not converge")
    return float(mean), float(sigma), int(counts.sum())


# FILES AND PICTURE

def read_response(path):
    table = measure.read_table(path)
    if list(table) != ["charge_fc", "peak_v"]:
        raise MeasurementError(f"{path}: header must be `charge_fc peak_v`")
    return table["charge_fc"], table["peak_v"]


def plot(spectrum, path, title):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, 3.5), dpi=100)
    FigureCanvasAgg(figure)
    axes = figure.add_subplot()
    axes.stairs(spectrum.counts, spectrum.edges_kev, color="black", linewidth=0.7)
    axes.set_yscale("log")
    axes.set_ylim(bottom=0.5, top=3 * max(spectrum.counts.max(), 1))
    top = spectrum.edges_kev[-1]
    axes.set_xlim(min(0.0, spectrum.edges_kev[0]), 1.02 * top)
    for index, line in enumerate(spectrum.lines.values()):
        axes.axvline(line.energy_kev, color="tab:red", linewidth=0.6, linestyle=":")
        # neighbouring labels are staggered in height so that close lines stay legible
        right = line.energy_kev > 0.8 * top
        label = f"{line.name}\nFWHM {line.fwhm_kev:.2f} keV"
        label = "\n".join(f"{part} " if right else f" {part}" for part in label.splitlines())
        axes.annotate(label, (line.energy_kev, 0.97 - 0.16 * (index % 2)), xycoords=("data", "axes fraction"),
                      ha="right" if right else "left", va="top", fontsize=7, color="tab:red")
    axes.set_xlabel("Energy (keV)")
    axes.set_ylabel("Counts per bin")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m galdre.spectrum",
                                     description="Simulated CdTe line spectrum through the channel's response.")
    parser.add_argument("--response", required=True, type=Path, help="columns charge_fc and peak_v under that header")
    parser.add_argument("--enc", required=True, type=float, help="input-referred noise (e rms)")
    parser.add_argument("--fano", type=float, default=FANO_CDTE, help="Fano factor of the sensor")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--events", type=int, default=20000, help="events for every line")
    parser.add_argument("--png", required=True, type=Path)
    arguments = parser.parse_args(argv)

    try:
        spectrum = simulate(*read_response(arguments.response), arguments.enc,
                            events=arguments.events, seed=arguments.seed, fano=arguments.fano)
        plot(spectrum, arguments.png, f"{arguments.response}, ENC {arguments.enc:g} e rms, Fano {arguments.fano:g}, "
                                      f"{arguments.events} events a line, seed {arguments.seed}")
    except (MeasurementError, OSError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1

    for line in spectrum.lines.values():
        print(f"line_{line.name}_centroid_kev = {line.centroid_kev:.6g}")
        print(f"line_{line.name}_fwhm_kev = {line.fwhm_kev:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""The sequencer bench: the reset test and the directed runs of the RTL, then a threshold
scan of the channel model with the sequencer in d_cosim."""

import os
import sys
from pathlib import Path

import numpy as np

from galdre import measure, model_bench, post, scurve, sequencer_checks
from galdre.measure import MeasurementError
from galdre.model_bench import SimulationError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ELECTRON = 1.602176634e-19

STEP = 0.08                      # V of injection step, about 3.7 fC
STROBE_HIGH = 5e-6
STROBE_PERIOD = 30e-6
STROBES = 16
POINT_PERIOD = 0.57e-3
FIRST_START = 10.037e-6
# A first run of many strobes settles the holder, which drifts by a few mV under a
# strobe train, before the counted points begin.
SETTLE_STROBES = 150
SETTLE_PERIOD = 4.6e-3
NOISE_STEP = 40e-9              # also the step ceiling, under half a clock period
SEED = 11
# thresholds about the settling run's estimate of the 50% point, in units of the expected
# output noise; the points settle about 1 mV higher than that run's last strobes
OFFSETS = (-8.0, -1.5, -0.75, 0.0, 0.75, 1.5, 2.25, 3.0, 4.0, 9.0)
FAR = 5.0
COUNT_BITS = 10


# MODEL RUNS
def trips(folder, header, level):
    """True when the noiseless model fires on one injection with vth at level."""
    deck = model_bench.compose(BENCHES / "sequencer_threshold.sp", [header],
                               {"step": STEP, "strobe_high": STROBE_HIGH, "vth_level": level})
    model_bench.run(folder, "threshold", deck)
    table = measure.read_table(folder / "threshold.txt")
    vddd = float(np.mean(table["v(vddd)"]))
    return bool(np.any(table["v(hit)"] > 0.5 * vddd)), table


def predicted_trip(folder, header):
    """How far below the noiseless pulse's peak vth must sit for the model to fire, by
    bisection, with the pulse's amplitude and the time from the inj rise to its peak."""
    _, table = trips(folder, header, 2.5)
    base, peak_time, amplitude = post.pulse(table)
    peak = base + amplitude
    low, high = base + 0.5 * (peak - base), peak + 0.01
    if trips(folder, header, high)[0] or not trips(folder, header, low)[0]:
        raise MeasurementError("the noiseless model does not bracket its own trip level")
    for _ in range(14):
        middle = 0.5 * (low + high)
        if trips(folder, header, middle)[0]:
            low = middle
        else:
            high = middle
    return peak - 0.5 * (low + high), amplitude, peak_time - post.PULSE_START, peak


def impulse_energy(folder, header):
    """Peak and integral of the square of the model's response to 1 fC at the input, per
    coulomb, for sizing white input noise."""
    deck = model_bench.compose(model_bench.DECKS / "pulses.sp", [header])
    deck = deck.replace("foreach charge 1 5 10 20 28", "foreach charge 1").replace("wrdata pulse_", "wrdata impulse_")
    model_bench.run(folder, "impulse", deck)
    table = measure.read_table(folder / "impulse_1")
    time, out = table["time"], table["v(out)"]
    base = post.pulse(table)[0]
    after = time >= post.PULSE_START
    response = (out[after] - base) / 1e-15
    return float(np.max(response)), float(np.trapezoid(response ** 2, time[after]))


def noise_enc(folder, includes):
    """ENC of the noise deck at the bench's corner, through the bench's own post-processing."""
    # only the spectrum and the pulse: the per-device summary is not needed here
    deck = model_bench.compose(BENCHES / "noise.sp", includes)
    for line in ("noise v(out) isignal dec 20 10 100meg 1000\n", "setplot noise4\n", "print all > noise_contrib.txt\n"):
        if line not in deck:
            raise MeasurementError(f"the noise deck has no line {line.strip()}")
        deck = deck.replace(line, "")
    model_bench.run(folder, "noise", deck)
    return post.noise(folder)["enc_e"]


# THRESHOLD SCAN
def run_starts(points):
    return FIRST_START + np.concatenate([[0.0], SETTLE_PERIOD + POINT_PERIOD * np.arange(points)])


def write_sources(folder, settle_level, thresholds):
    """Threshold, start and strobe-count sources of the settling run and the points."""
    starts = run_starts(len(thresholds))
    levels = np.concatenate([[settle_level], thresholds])
    strobes = [SETTLE_STROBES] + [STROBES] * len(thresholds)
    edges = ["0", f"{levels[0]:.6f}"]
    for index in range(1, len(starts)):
        change = starts[index] - 5e-6
        edges += [f"{change:.9g}", f"{levels[index - 1]:.6f}", f"{change + 1e-7:.9g}", f"{levels[index]:.6f}"]
    lines = ["vth0 vth0 0 pwl(" + " ".join(edges) + ")"]
    pulses = ["0", "0"]
    for start in starts:
        pulses += [f"{start:.9g}", "0", f"{start + 5e-9:.9g}", "{vddd}", f"{start + 1e-6:.9g}", "{vddd}",
                   f"{start + 1.005e-6:.9g}", "0"]
    lines.append("vstart start 0 pwl(" + " ".join(pulses) + ")")
    for bit in range(COUNT_BITS):
        values = ["{vddd}" if count >> bit & 1 else "0" for count in strobes]
        edges = ["0", values[0]]
        for index in range(1, len(starts)):
            change = starts[index] - 5e-6
            edges += [f"{change:.9g}", values[index - 1], f"{change + 5e-9:.9g}", values[index]]
        lines.append(f"vcount{bit} n{bit} 0 pwl(" + " ".join(edges) + ")")
    (folder / "tester_sources.sp").write_text("\n".join(lines) + "\n")
    return starts, strobes


def counts_at_done(table, starts, misses):
    """The count one clock after the first rise of done within each run, or -1 where done
    never rose; a missing or extra done is a miss."""
    time, done = table["time"], table["v(done)"]
    vddd = float(np.mean(table["v(vddd)"]))
    high = done > 0.5 * vddd
    rises = time[np.flatnonzero(~high[:-1] & high[1:]) + 1]
    ends = np.append(starts[1:], np.inf)
    counts = []
    for start, end in zip(starts, ends):
        inside = rises[(rises > start) & (rises < end)]
        if inside.size != 1:
            misses.append(f"done rose {inside.size} times in the run at {1e6 * start:.1f} us")
        if inside.size == 0:
            counts.append(-1)
            continue
        sample = min(np.searchsorted(time, inside[0] + 100e-9), time.size - 1)
        value = 0
        for bit in range(COUNT_BITS):
            value += (table[f"v(c{bit})"][sample] > 0.5 * vddd) << bit
        counts.append(value)
    return np.array(counts)


def pulse_levels(table, starts, strobes, delay, misses, last=None):
    """Mean of out at the noiseless peak time after each inj rise, for each run, or over
    its last strobes only. The noise averages out there, and the holder's slow drift
    over the scan shows in it."""
    time, out, inj = table["time"], table["v(out)"], table["v(inj)"]
    vddd = float(np.mean(table["v(vddd)"]))
    high = inj > 0.5 * vddd
    rises = time[np.flatnonzero(~high[:-1] & high[1:]) + 1]
    ends = np.append(starts[1:], np.inf)
    levels = []
    for start, end, expected in zip(starts, ends, strobes):
        inside = rises[(rises > start) & (rises < end)]
        if inside.size != expected:
            misses.append(f"the run at {1e6 * start:.1f} us passed {inside.size} strobes to inj, not {expected}")
        if inside.size == 0:
            levels.append(np.nan)
            continue
        levels.append(float(np.mean(np.interp(inside[-(last or inside.size):] + delay, time, out))))
    return np.array(levels)


def scan_checks(relative, counts, trip, sigma_expected):
    """Misses of the threshold scan, with its figures. relative is each point's vth less
    the mean peak of its pulses; the model predicts its 50% point at -trip."""
    misses, figures = [], {}
    offsets = (np.asarray(relative) + trip) / sigma_expected
    below, above = offsets < -FAR, offsets > FAR
    if not np.all(np.isfinite(offsets)):
        misses.append("a point of the scan passed no strobe")
        return misses, figures
    if not np.any(below) or not np.any(above):
        misses.append("the scan has no point far below or far above the threshold")
    if np.any(counts[below] != STROBES):
        misses.append(f"far below the threshold the count is {counts[below].tolist()}, not {STROBES}")
    if np.any(counts[above] != 0):
        misses.append(f"far above the threshold the count is {counts[above].tolist()}, not 0")
    if np.any((counts < 0) | (counts > STROBES)):
        misses.append(f"counts {counts.tolist()} lie outside 0 to {STROBES}, so the S-curve is not fitted")
        return misses, figures
    rises = scurve.monotonic_within_noise(relative, counts, STROBES)
    if rises:
        misses.append(f"the S-curve rises {rises} times beyond its noise")
    try:
        fit = scurve.fit(relative, counts, STROBES)
    except MeasurementError as problem:
        misses.append(f"the S-curve could not be fitted: {problem}")
        return misses, figures
    # The noise on the pulse's top lifts its largest value, so the 50% point sits a few
    # tenths of a sigma nearer the peak than the noiseless trip level.
    tolerance = max(0.3e-3, sigma_expected)
    figures.update(scurve_v50_below_peak_mv=-1e3 * fit.v50, scurve_predicted_below_peak_mv=1e3 * trip,
                   scurve_sigma_mv=1e3 * fit.sigma, scurve_sigma_expected_mv=1e3 * sigma_expected)
    if abs(fit.v50 + trip) > tolerance:
        misses.append(f"the 50% point is {-1e3 * fit.v50:.3f} mV below the pulses' peak, against "
                      f"{1e3 * trip:.3f} mV from the noiseless model")
    if not 0.5 < fit.sigma / sigma_expected < 2.0:
        misses.append(f"the S-curve noise {1e3 * fit.sigma:.3f} mV is not near the expected "
                      f"{1e3 * sigma_expected:.3f} mV")
    return misses, figures


def run_scan(folder, header, netlist, temp):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = model_bench.compile_model(folder)
    model_bench.write_spiceinit(folder, [osdi])
    includes = [header, netlist]
    params = model_bench.block_parameters(folder, includes, temp)
    enc = noise_enc(folder, includes)
    model_bench.write_model_instance(folder, params)
    gain, energy = impulse_energy(folder, header)
    sigma_out = enc * ELECTRON * gain
    noise_sigma = sigma_out / np.sqrt(NOISE_STEP * energy)
    trip, amplitude, delay, peak = predicted_trip(folder, header)
    sequencer_checks.compile_rtl(folder, "sequencer.vvp", [sequencer_checks.RTL])
    settings = {"step": STEP, "noise_step": NOISE_STEP, "noise_sigma": noise_sigma,
                "strobe_high": STROBE_HIGH, "strobe_period": STROBE_PERIOD}

    below = peak - trip - 10 * sigma_out

    def scan(name, thresholds, last=None):
        starts, strobes = write_sources(folder, below, thresholds)
        stop = starts[-1] + (POINT_PERIOD if len(starts) > 1 else SETTLE_PERIOD)
        deck = model_bench.compose(BENCHES / "sequencer_scurve.sp", [header], dict(settings, stop=stop))
        deck = deck.replace(".control\n", f".option seed={SEED}\n.control\n", 1)
        deck = deck.replace("sequencer_scurve.txt", f"{name}.txt")
        model_bench.run(folder, name, deck)
        table = measure.read_table(folder / f"{name}.txt")
        return (counts_at_done(table, starts, run_misses),
                pulse_levels(table, starts, strobes, delay, run_misses, last))

    # The holder settles a few mV higher under a strobe train than after one pulse, so a
    # first run finds the settled pulse height, and the points are placed about it. Each
    # point is then judged against the pulses that it saw. The shim's time goes wrong
    # after about 15 ms of co-simulation ("XSPICE time is behind vtime", then timestep too
    # small), so the scan, its own settling train and ten points, stays near 10 ms.
    run_misses = []
    settle_counts, settle_levels = scan("settle", np.array([]), last=SETTLE_STROBES // 4)
    settled = settle_levels[0]
    thresholds = settled - trip + sigma_out * np.array(OFFSETS)
    counts, levels = scan("scurve", thresholds)
    settle_runs = [settle_counts[0], counts[0]]
    counts, levels = counts[1:], levels[1:]
    relative = thresholds - levels
    with open(folder / "scurve_absolute.txt", "w") as handle:
        handle.write("vth_v count strobes peak_v\n")
        for level, count, height in zip(thresholds, counts, levels):
            handle.write(f"{level:.6f} {count} {STROBES} {height:.6f}\n")
    # the S-curve as judged: each threshold less the mean peak of the pulses it saw
    with open(folder / "scurve_points.txt", "w") as handle:
        handle.write("vth_v count strobes\n")
        for level, count in zip(relative, counts):
            handle.write(f"{level:.7f} {count} {STROBES}\n")
    misses, figures = scan_checks(relative, counts, trip, sigma_out)
    misses = run_misses + misses
    for count in settle_runs:
        if count != SETTLE_STROBES:
            misses.append(f"a settling run far below the threshold counted {count} of {SETTLE_STROBES}")
    figures.update(scurve_enc_e=enc, scurve_amplitude_v=amplitude,
                   scurve_train_shift_mv=1e3 * (settled - peak),
                   scurve_drift_mv=1e3 * (np.nanmax(levels) - np.nanmin(levels)))
    return misses, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    figures, misses = sequencer_checks.run_directed(folder / "directed")
    scan_misses, scan_figures = run_scan(folder / "scan", header, netlist, temp)
    misses += scan_misses
    for text in misses:
        print(f"miss: {text}")
    failures = (figures["reset_failures"] + figures["rtl_failures"] + figures["directed_failures"]
                + len(scan_misses))
    for name, value in dict(figures, **scan_figures).items():
        print(f"{name} = {value:.6g}")
    print(f"scan_failures = {len(scan_misses)}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, KeyError, OSError) as failure:
        print(f"sequencer bench: {failure}", file=sys.stderr)
        sys.exit(1)

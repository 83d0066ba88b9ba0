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
# 20 us low: the return of a 3.7 fC step takes about 4.4 us, and 15 us more let the pulse's
# tail and the return's own small pulse die away
STROBE_PERIOD = 25e-6
RUN_GAP = 0.1e-3                 # from a run's last strobe to the next run's start
FIRST_START = 10.037e-6
# The holder drifts by a few mV over the first 10 ms of a strobe train (its loop's time
# constant is about 3.6 ms). Every transient starts from the same operating point under
# the same train, so a first transient far below the threshold, as long as the longest
# scan transient, records the drift, and each point is placed about the pulse height
# that it will see. Each scan transient opens with a run far below the threshold.
SETTLE_STROBES = 450
SCAN_SETTLE_STROBES = 100
LEVEL_SMOOTHING = 32            # strobes averaged for the drift at each time
TRACK_STEP = 50e-6              # of the threshold's steps as it follows the drift
NOISE_STEP = 40e-9              # also the step ceiling, under half a clock period
SEED = 11                       # of the first transient; each later one takes the next
# Points about the settling run's estimate of the 50% point, in units of the expected
# output noise, two to a transient. 160 strobes a point give a standard error of sigma
# near 5% (binomial information of 2.64 a strobe over the six points).
OFFSETS = (-1.8, -1.2, -0.6, 0.6, 1.2, 1.8)
POINTS_PER_RUN = 2
STROBES = 160
FAR_OFFSET = 9.0                # the point far above, 16 strobes in the last transient
FAR_STROBES = 16
FAR = 5.0
# The fitted sigma must lie within this many of its own standard errors of the expected.
SIGMA_ERRORS = 3.0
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
def run_starts(strobes):
    lengths = STROBE_PERIOD * np.asarray(strobes[:-1], dtype=float) + RUN_GAP
    return FIRST_START + np.concatenate([[0.0], np.cumsum(lengths)])


def write_sources(folder, levels, strobes):
    """Threshold, start and strobe-count sources of the runs of one transient. A run's
    level is a number, or a function of time that the threshold follows."""
    starts = run_starts(strobes)
    changes = np.append(starts - 5e-6, starts[-1] + STROBE_PERIOD * strobes[-1] + RUN_GAP)
    changes[0] = 0.0
    points = []
    for index, level in enumerate(levels):
        begin, end = changes[index] + (1e-7 if index else 0.0), changes[index + 1]
        follow = level if callable(level) else (lambda time, value=level: value)
        for time in np.append(np.arange(begin, end, TRACK_STEP), end):
            points += [f"{time:.9g}", f"{follow(time):.6f}"]
    lines = ["vth0 vth0 0 pwl(" + " ".join(points) + ")"]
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
    return starts


def rising_edges(table, name):
    """Times at which the 1.2 V logic signal `name` rises through half of vddd."""
    high = table[name] > 0.5 * float(np.mean(table["v(vddd)"]))
    return table["time"][np.flatnonzero(~high[:-1] & high[1:]) + 1]


def counts_at_done(table, starts, misses):
    """The count one clock after the first rise of done within each run, or -1 where done
    never rose; a missing or extra done is a miss."""
    time = table["time"]
    vddd = float(np.mean(table["v(vddd)"]))
    rises = rising_edges(table, "v(done)")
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
    time, out = table["time"], table["v(out)"]
    rises = rising_edges(table, "v(inj)")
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


def pulse_trace(table, start, delay):
    """Time of each inj rise after start, and out at the noiseless peak time after it."""
    time, out = table["time"], table["v(out)"]
    rises = rising_edges(table, "v(inj)")
    rises = rises[rises > start]
    return rises, np.interp(rises + delay, time, out)


def drift(times, levels, delay):
    """Smoothed pulse height of the settling run as a function of time, for a pulse that
    peaks at that time."""
    if times.size < LEVEL_SMOOTHING:
        raise MeasurementError(f"the settling run passed {times.size} strobes, fewer than {LEVEL_SMOOTHING}")
    kernel = np.ones(LEVEL_SMOOTHING) / LEVEL_SMOOTHING
    smooth = np.convolve(levels, kernel, mode="valid")
    centres = np.convolve(times, kernel, mode="valid") + delay
    return lambda time: float(np.interp(time, centres, smooth))


def pulse_margins(table, starts, strobes, delay):
    """Mean of vth less out at the noiseless peak time after each inj rise, for each run."""
    time, out, vth = table["time"], table["v(out)"], table["v(vth)"]
    rises = rising_edges(table, "v(inj)")
    ends = np.append(starts[1:], np.inf)
    margins = []
    for start, end in zip(starts, ends):
        peaks = rises[(rises > start) & (rises < end)] + delay
        margins.append(float(np.mean(np.interp(peaks, time, vth) - np.interp(peaks, time, out)))
                       if peaks.size else np.nan)
    return np.array(margins)


def scan_checks(relative, counts, trip, sigma_expected, far_counts):
    """Misses of the threshold scan, with its figures. relative is each point's vth less
    the mean peak of its pulses; the model predicts its 50% point at -trip."""
    misses, figures = [], {}
    if not np.all(np.isfinite(relative)):
        misses.append("a point of the scan passed no strobe")
        return misses, figures
    if np.any(far_counts != 0):
        misses.append(f"far above the threshold the count is {far_counts.tolist()}, not 0")
    if np.any((counts < 0) | (counts > STROBES)):
        misses.append(f"counts {counts.tolist()} lie outside 0 to {STROBES}, so the S-curve is not fitted")
        return misses, figures
    rises = scurve.monotonic_within_noise(relative, counts, STROBES)
    if rises:
        misses.append(f"the S-curve rises {rises} times beyond its noise")
    try:
        fit = scurve.fit(relative, counts, STROBES)
        error = scurve.sigma_error(relative, STROBES, fit)
    except MeasurementError as problem:
        misses.append(f"the S-curve could not be fitted: {problem}")
        return misses, figures
    # The noise on the pulse's top lifts its largest value, so the 50% point sits a little
    # nearer the peak than the noiseless trip level.
    tolerance = max(0.3e-3, sigma_expected)
    figures.update(scurve_v50_below_peak_mv=-1e3 * fit.v50, scurve_predicted_below_peak_mv=1e3 * trip,
                   scurve_sigma_mv=1e3 * fit.sigma, scurve_sigma_error_mv=1e3 * error,
                   scurve_sigma_error_pct=100 * error / fit.sigma,
                   scurve_sigma_expected_mv=1e3 * sigma_expected)
    if abs(fit.v50 + trip) > tolerance:
        misses.append(f"the 50% point is {-1e3 * fit.v50:.3f} mV below the pulses' peak, against "
                      f"{1e3 * trip:.3f} mV from the noiseless model")
    if abs(fit.sigma - sigma_expected) > SIGMA_ERRORS * error:
        misses.append(f"the S-curve noise {1e3 * fit.sigma:.3f} +- {1e3 * error:.3f} mV is not within "
                      f"{SIGMA_ERRORS:g} standard errors of the expected {1e3 * sigma_expected:.3f} mV")
    return misses, figures


def run_scan(folder, header, netlist, temp, logic_failed=False):
    folder.mkdir(parents=True, exist_ok=True)
    osdi = model_bench.compile_model(folder)
    model_bench.write_spiceinit(folder, [osdi])
    includes = [header, netlist]
    params = model_bench.block_parameters(folder, includes, temp)

    # The noise run and the co-simulations take most of the bench's time and mean little
    # on logic that has already failed, so they are left out then, as one more failure.
    # The block decks above run in any case, so the bench always simulates its netlist.
    if logic_failed:
        return ["threshold scan not run, because the reset test or the directed runs failed"], {}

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

    def scan(name, levels, strobes, seed, last=None):
        starts = write_sources(folder, levels, strobes)
        stop = starts[-1] + STROBE_PERIOD * strobes[-1] + RUN_GAP
        deck = model_bench.compose(BENCHES / "sequencer_scurve.sp", [header], dict(settings, stop=stop))
        deck = deck.replace(".control\n", f".option seed={seed}\n.control\n", 1)
        deck = deck.replace("sequencer_scurve.txt", f"{name}.txt")
        model_bench.run(folder, name, deck)
        table = measure.read_table(folder / f"{name}.txt")
        return (counts_at_done(table, starts, run_misses),
                pulse_levels(table, starts, strobes, delay, run_misses, last),
                pulse_margins(table, starts, strobes, delay), table)

    # The shim's time goes wrong after about 15 ms of co-simulation ("XSPICE time is behind
    # vtime", then timestep too small), so the points are spread over transients of about
    # 11 ms, two points each, every one with its own noise seed. Each point's threshold
    # follows the drift that the settling run recorded, at a fixed distance from the pulse
    # height, so that a point's count is not spread over the drift.
    run_misses = []
    settle_counts, settle_levels, _, settle_table = scan("settle", [below], [SETTLE_STROBES], SEED,
                                                         last=SETTLE_STROBES // 4)
    settled = settle_levels[0]
    height = drift(*pulse_trace(settle_table, FIRST_START, delay), delay)
    settle_runs = [(settle_counts[0], SETTLE_STROBES)]
    counts, levels, relative, far_counts = [], [], [], []
    for first in range(0, len(OFFSETS), POINTS_PER_RUN):
        offsets = list(OFFSETS[first:first + POINTS_PER_RUN])
        strobes = [SCAN_SETTLE_STROBES] + [STROBES] * len(offsets)
        last_group = first + POINTS_PER_RUN >= len(OFFSETS)
        if last_group:
            offsets.append(FAR_OFFSET)
            strobes.append(FAR_STROBES)
        group = [lambda time, margin=sigma_out * offset - trip: height(time) + margin for offset in offsets]
        index = first // POINTS_PER_RUN + 1
        run_counts, run_levels, run_margins, _ = scan(f"scurve_{index}", [below] + group, strobes, SEED + index)
        settle_runs.append((run_counts[0], SCAN_SETTLE_STROBES))
        points = len(OFFSETS[first:first + POINTS_PER_RUN])
        counts += list(run_counts[1:1 + points])
        levels += list(run_levels[1:1 + points])
        relative += list(run_margins[1:1 + points])
        if last_group:
            far_counts.append(run_counts[-1])
    counts, levels, far_counts = np.array(counts), np.array(levels), np.array(far_counts)
    relative = np.array(relative)
    thresholds = relative + levels
    with open(folder / "scurve_absolute.txt", "w") as handle:
        handle.write("vth_v count strobes peak_v\n")
        for level, count, height in zip(thresholds, counts, levels):
            handle.write(f"{level:.6f} {count} {STROBES} {height:.6f}\n")
    # the S-curve as judged: each threshold less the mean peak of the pulses it saw
    with open(folder / "scurve_points.txt", "w") as handle:
        handle.write("vth_v count strobes\n")
        for level, count in zip(relative, counts):
            handle.write(f"{level:.7f} {count} {STROBES}\n")
    misses, figures = scan_checks(relative, counts, trip, sigma_out, far_counts)
    misses = run_misses + misses
    for count, strobes in settle_runs:
        if count != strobes:
            misses.append(f"a settling run far below the threshold counted {count} of {strobes}")
    figures.update(scurve_enc_e=enc, scurve_amplitude_v=amplitude,
                   scurve_train_shift_mv=1e3 * (settled - peak),
                   scurve_drift_mv=1e3 * (np.nanmax(levels) - np.nanmin(levels)))
    return misses, figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    figures, misses = sequencer_checks.run_directed(folder / "directed")
    logic_failures = figures["reset_failures"] + figures["rtl_failures"] + figures["directed_failures"]
    scan_misses, scan_figures = run_scan(folder / "scan", header, netlist, temp, logic_failures > 0)
    misses += scan_misses
    for text in misses:
        print(f"miss: {text}")
    failures = logic_failures + len(scan_misses)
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

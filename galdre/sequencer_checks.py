"""Checks of the test-mode sequencer in Icarus and in ngspice through d_cosim."""

import argparse
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from galdre import measure, model_bench
from galdre.model_bench import SimulationError
from galdre.measure import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
RESET_BENCH = ROOT / "benches" / "sequencer_reset_tb.sv"
COSIM_TOP = ROOT / "benches" / "sequencer_cosim.sv"
DIRECTED_DECK = ROOT / "benches" / "sequencer_directed.sp"
DIRECTED_TABLE = "sequencer_directed.txt"
COSIM_IMAGE = "sequencer_cosim.vvp"
RESET_IMAGE = "sequencer_reset.vvp"

CLOCK_PERIOD = 100e-9
HIT_WINDOW = 50 * CLOCK_PERIOD
RETURN_TIME = 500 * CLOCK_PERIOD
COUNT_FULL = 1023
COUNT_BITS = 10
EDGE_BITS = 16

# Two synchroniser flops and the output register take three clocks, and one more covers
# the phase of an input edge against the clock.
LATENCY = 4 * CLOCK_PERIOD
LENGTH_TOLERANCE = 2 * CLOCK_PERIOD
# Icarus runs at 1 ps, so an output edge that lands exactly on a limit may read a few
# femtoseconds early after interpolation.
TIME_RESOLUTION = 1e-12
# A hit this long after the last inj rise is the directed one just inside the hit window.
LATE_HIT = (4.5e-6, 5.0e-6)
# Bridged outputs move in 1 ns, so a level between a quarter and three quarters of the
# supply held longer than this is an unknown from Icarus.
UNDEFINED_LIMIT = 5e-9


# WAVEFORMS

def deduplicated(table):
    """Drop the earlier sample of every repeated time, as ngspice writes breakpoints twice."""
    time = np.asarray(table["time"], dtype=float)
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time runs backwards")
    keep = np.append(step > 0, True)
    return {name: np.asarray(values, dtype=float)[keep] for name, values in table.items()}


def crossings(time, value, threshold, rising=True):
    """Times at which the waveform crosses the threshold upwards (or downwards),
    interpolated between samples."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be 1-D arrays of one length, two samples or more")
    above = value > threshold
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def pulses(time, value, threshold):
    """High pulses as (rise, fall) pairs. The waveform must start and end low."""
    value = np.asarray(value, dtype=float)
    if value.size and (value[0] > threshold or value[-1] > threshold):
        raise MeasurementError("waveform does not start and end low")
    rises = crossings(time, value, threshold, rising=True)
    falls = crossings(time, value, threshold, rising=False)
    return list(zip(rises.tolist(), falls.tolist()))


def bus_value(table, prefix, width, at, supply):
    """Unsigned value of the bus PREFIX(width-1) .. PREFIX0 at time `at`."""
    total = 0
    for bit in range(width):
        level = np.interp(at, table["time"], table[f"v({prefix}{bit})"])
        total |= int(level > supply / 2) << bit
    return total


def longest_undefined(time, value, supply):
    """Longest stretch for which the waveform sits between a quarter and three quarters
    of the supply."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = ((value > 0.25 * supply) & (value < 0.75 * supply)).astype(int)
    if not inside.any():
        return 0.0
    steps = np.diff(np.concatenate([[0], inside, [0]]))
    begins = np.nonzero(steps == 1)[0]
    ends = np.nonzero(steps == -1)[0] - 1
    return float(np.max(time[ends] - time[begins]))


def worst_length_error(passed, strobes):
    """Largest difference in length between each inj pulse and its strobe, with the
    shorter inj pulse winning a tie; negative when inj is the shorter."""
    if len(passed) != len(strobes):
        raise MeasurementError("inj pulses and strobes must pair up")
    worst = 0.0
    for (inj_rise, inj_fall), (strobe_rise, strobe_fall) in zip(passed, strobes):
        error = (inj_fall - inj_rise) - (strobe_fall - strobe_rise)
        if abs(error) > abs(worst) or (abs(error) == abs(worst) and error < worst):
            worst = error
    return worst


# RUNS

@dataclass
class Run:
    start: float
    done: float | None
    strobe_count: int
    end: float
    passed: list = field(default_factory=list)


def accepted_starts(starts, done_rises):
    """Starts that begin a run: the first, and each later one once done has risen after
    the previous accepted start."""
    accepted = []
    for start in starts:
        if not accepted or any(accepted[-1] < rise < start for rise in done_rises):
            accepted.append(start)
    return accepted


@dataclass
class Report:
    misses: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def check(self, good, text):
        if not good:
            self.misses.append(text)


def directed_checks(table):
    """Judge the directed deck's record. Returns a Report whose misses list every check
    that failed and whose figures hold the measured timing."""
    missing = [name for name in ("time", "v(vddd)", "v(clk)", "v(rst_n)", "v(start)", "v(strobe)",
                                 "v(hit)", "v(inj)", "v(done)") if name not in table]
    missing += [f"v(sc{bit})" for bit in range(COUNT_BITS) if f"v(sc{bit})" not in table]
    missing += [f"v(count{bit})" for bit in range(COUNT_BITS) if f"v(count{bit})" not in table]
    missing += [f"v(edge{bit})" for bit in range(EDGE_BITS) if f"v(edge{bit})" not in table]
    if missing:
        raise MeasurementError(f"record lacks {' '.join(missing)}")
    table = deduplicated(table)
    time = table["time"]
    supply = float(np.mean(table["v(vddd)"]))
    if supply <= 0:
        raise MeasurementError("logic supply is not positive")
    threshold = supply / 2
    report = Report()

    def edges(name, rising=True):
        return crossings(time, table[f"v({name})"], threshold, rising)

    resets = edges("rst_n")
    if resets.size != 1:
        raise MeasurementError(f"expected one reset release, found {resets.size}")
    released = resets[0] + LATENCY

    # UNKNOWN OUTPUTS
    after = time >= released
    outputs = ["inj", "done"] + [f"count{bit}" for bit in range(COUNT_BITS)]
    for name in outputs:
        report.check(longest_undefined(time[after], table[f"v({name})"][after], supply) <= UNDEFINED_LIMIT,
                     f"{name} is unknown after reset")

    # RUNS
    starts = edges("start")
    done_rises = edges("done")
    strobes = pulses(time, table["v(strobe)"], threshold)
    hits = edges("hit")
    passed = pulses(time, table["v(inj)"], threshold)
    accepted = accepted_starts(starts, done_rises)
    if not accepted:
        raise MeasurementError("no start in the record")
    report.check(all(rise > accepted[0] for rise, _ in passed), "inj pulse before the first start")

    runs = []
    for index, start in enumerate(accepted):
        end = accepted[index + 1] if index + 1 < len(accepted) else time[-1]
        done = next((rise for rise in done_rises if start < rise < end), None)
        runs.append(Run(start, done, bus_value(table, "sc", COUNT_BITS, start, supply), end,
                        [pulse for pulse in passed if start < pulse[0] < end]))

    fall_margins = []
    rise_margins = []
    late_hit_seen = False
    hit_after_done_seen = False
    strobe_at_start_seen = False
    for number, run in enumerate(runs, start=1):
        label = f"run {number} at {1e6 * run.start:.3f} us"
        if run.done is None:
            report.misses.append(f"{label}: done never rises")
            continue

        # done low from start to close
        report.check(np.interp(run.start + LATENCY, time, table["v(done)"]) < threshold,
                     f"{label}: done not low after start")

        # passed strobes
        eligible = [pulse for pulse in strobes if run.start < pulse[0] < run.done]
        expected = eligible[:run.strobe_count]
        report.check(len(run.passed) == run.strobe_count,
                     f"{label}: {len(run.passed)} inj pulses for a strobe count of {run.strobe_count}")
        report.check(len(expected) == run.strobe_count, f"{label}: stimulus has fewer strobes than the count")
        pairs = min(len(expected), len(run.passed))
        for (inj_rise, _), (strobe_rise, _) in zip(run.passed[:pairs], expected[:pairs]):
            report.check(strobe_rise < inj_rise <= strobe_rise + LATENCY,
                         f"{label}: inj at {1e6 * inj_rise:.3f} us does not follow its strobe")
        if pairs:
            worst = worst_length_error(run.passed[:pairs], expected[:pairs])
            report.check(abs(worst) <= LENGTH_TOLERANCE, f"{label}: inj length off its strobe by {1e9 * worst:.0f} ns")
        for strobe_rise, strobe_fall in strobes:
            if strobe_rise < run.start < strobe_fall:
                strobe_at_start_seen = True
                report.check(not any(run.start < rise < strobe_fall + LATENCY for rise, _ in run.passed),
                             f"{label}: strobe high at start was passed")

        # window close
        if run.passed:
            last_rise, last_fall = run.passed[-1]
            after_fall = run.done - last_fall
            after_rise = run.done - last_rise
            fall_margins.append(after_fall)
            rise_margins.append(after_rise)
            report.check(after_fall >= RETURN_TIME - TIME_RESOLUTION,
                         f"{label}: done {1e6 * after_fall:.3f} us after the last inj fall")
            report.check(after_rise >= HIT_WINDOW - TIME_RESOLUTION,
                         f"{label}: done {1e6 * after_rise:.3f} us after the last inj rise")
            report.check(run.done <= max(last_fall + RETURN_TIME, last_rise + HIT_WINDOW) + LATENCY,
                         f"{label}: done late")
            late_hit_seen |= any(LATE_HIT[0] <= hit - last_rise <= LATE_HIT[1] for hit in hits)
        else:
            report.check(run.done <= run.start + LATENCY + CLOCK_PERIOD, f"{label}: done late without strobes")

        # hit count
        near_edge = [hit for hit in hits if abs(hit - run.start) < LATENCY or abs(hit - run.done) < LATENCY]
        near_edge += [rise for rise, _ in strobes if abs(rise - run.start) < LATENCY]
        report.check(not near_edge, f"{label}: stimulus has an edge within the latency of start or done")
        counted = sum(1 for hit in hits if run.start < hit < run.done)
        at_done = bus_value(table, "count", COUNT_BITS, run.done + CLOCK_PERIOD, supply)
        at_end = bus_value(table, "count", COUNT_BITS, run.end - CLOCK_PERIOD, supply)
        report.check(at_done == min(counted, COUNT_FULL), f"{label}: count {at_done} for {counted} hits")
        report.check(at_end == at_done, f"{label}: count moved from {at_done} to {at_end} after done")
        hit_after_done_seen |= any(run.done < hit < run.end for hit in hits)
        if number > 1:
            before = bus_value(table, "count", COUNT_BITS, run.start - CLOCK_PERIOD, supply)
            cleared = bus_value(table, "count", COUNT_BITS, run.start + LATENCY, supply)
            report.check(before > 0, f"{label}: stimulus leaves a zero count before start")
            report.check(cleared == 0, f"{label}: count {cleared} after start")

    # STIMULUS COVERAGE
    report.check(len(runs) >= 2, "fewer than two runs began")
    report.check(len(starts) > len(accepted), "stimulus has no start during a run")
    report.check(strobe_at_start_seen, "stimulus has no strobe high at a start")
    report.check(late_hit_seen, "no run has a hit 4.5 to 5 us after its last inj rise")
    report.check(hit_after_done_seen, "no run has a hit after its done")

    # CLOCK EDGES
    analog_edges = edges("clk").size
    if analog_edges >= 2 ** EDGE_BITS:
        raise MeasurementError("run longer than the clock edge counter")
    if analog_edges < 0.9 * (time[-1] - time[0]) / CLOCK_PERIOD:
        raise MeasurementError(f"only {analog_edges} clock edges in {1e6 * (time[-1] - time[0]):.1f} us")
    seen_edges = bus_value(table, "edge", EDGE_BITS, time[-1], supply)
    if seen_edges == 0:
        raise MeasurementError("Icarus saw no clock edge, so d_cosim did not run the sequencer")
    clock_error = abs(seen_edges - analog_edges)
    report.check(clock_error <= 1, f"Icarus saw {seen_edges} clock edges against {analog_edges}")

    report.figures = {
        "clock_edges_error": clock_error,
        "done_after_fall_us": 1e6 * min(fall_margins) if fall_margins else float("nan"),
        "done_after_rise_us": 1e6 * min(rise_margins) if rise_margins else float("nan"),
    }
    return report


# SIMULATIONS

def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimulationError(f"{name} is not installed")
    return path


def _run(command, folder, log):
    """Run a command in the folder, keep its output in the log, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{Path(command[0]).name} exited with {result.returncode}, see {folder / log}")
    return result.stdout


def compile_rtl(folder, image, sources):
    """Compile SystemVerilog sources with Icarus into the folder."""
    _run([_tool("iverilog"), "-g2012", "-o", image, *map(str, sources)], folder, f"{Path(image).stem}.compile.log")
    return folder / image


def figures_from(text, names):
    """Read `name = number` lines; each of the names must appear exactly once."""
    found = {}
    for match in re.finditer(r"^(\w+) = (\S+)$", text, re.MULTILINE):
        if match.group(1) in found:
            raise SimulationError(f"{match.group(1)} printed twice")
        found[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in found:
            raise SimulationError(f"no line {name} = N")
        try:
            figures[name] = int(found[name])
        except ValueError:
            raise SimulationError(f"{name} = {found[name]} is not a count") from None
    return figures


def run_reset_test(folder, rtl=RTL):
    compile_rtl(folder, RESET_IMAGE, [rtl, RESET_BENCH])
    output = _run([_tool("vvp"), "-n", RESET_IMAGE], folder, "sequencer_reset.log")
    return figures_from(output, ["reset_failures", "rtl_failures"])


def run_deck(deck, folder, log):
    """Run a deck in batch mode with the folder as working directory."""
    _tool("ngspice")
    model_bench.run(folder, Path(log).stem, Path(deck).read_text())


def run_directed(folder, rtl=RTL):
    """Run the reset test and the directed deck into the folder; return their figures
    and the list of misses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (DIRECTED_TABLE, COSIM_IMAGE, RESET_IMAGE):
        (folder / stale).unlink(missing_ok=True)
    figures = run_reset_test(folder, rtl)
    compile_rtl(folder, COSIM_IMAGE, [rtl, COSIM_TOP])
    run_deck(DIRECTED_DECK, folder, "sequencer_directed.log")
    if not (folder / DIRECTED_TABLE).is_file():
        raise SimulationError(f"the directed deck wrote no {DIRECTED_TABLE}")
    report = directed_checks(measure.read_table(folder / DIRECTED_TABLE))
    figures["directed_failures"] = len(report.misses)
    figures.update(report.figures)
    return figures, report.misses


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m galdre.sequencer_checks")
    parser.add_argument("part", choices=["directed"])
    parser.add_argument("folder", type=Path, help="run folder, made if missing")
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer source (default: rtl/sequencer.sv)")
    arguments = parser.parse_args(argv)
    try:
        figures, misses = run_directed(arguments.folder.resolve(), arguments.rtl.resolve())
    except (SimulationError, MeasurementError, OSError) as problem:
        print(f"sequencer checks did not run: {problem}", file=sys.stderr)
        return 1
    for text in misses:
        print(f"miss: {text}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

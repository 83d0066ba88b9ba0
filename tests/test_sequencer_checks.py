import numpy as np
import pytest

from galdre import measure
from galdre import sequencer_checks as checks
from galdre.measure import MeasurementError

SUPPLY = 1.2
PERIOD = checks.CLOCK_PERIOD
RAMP = 1e-9
END = 136e-6


def waveform(transitions, initial=0.0):
    """Corner points of a logic waveform from (time, level) transitions with 1 ns ramps."""
    times, levels = [0.0], [initial * SUPPLY]
    level = initial
    for time, new in sorted(transitions):
        times += [time, time + RAMP]
        levels += [level * SUPPLY, new * SUPPLY]
        level = new
    times.append(END)
    levels.append(level * SUPPLY)
    return np.array(times), np.array(levels)


def pulse_train(pairs):
    return [(rise, 1) for rise, _ in pairs] + [(fall, 0) for _, fall in pairs]


def bus(changes, width):
    """Per-bit transitions of a bus from (time, value) changes."""
    bits = [[] for _ in range(width)]
    value = 0
    for time, new in sorted(changes):
        for bit in range(width):
            if (value ^ new) >> bit & 1:
                bits[bit].append((time, new >> bit & 1))
        value = new
    return bits


def record(first_strobe=2e-6, second_strobe=1e-6, extra_inj=False, done_shift=0.0,
           late_hit_counted=True, clock_factor=1):
    """An ideal two-run record of the directed kind: count 1, a strobe high at the first
    start, a start ignored during the first run, hits inside and after each window."""
    clock_rises = 50e-9 + PERIOD * np.arange(int((END - 100e-9) / PERIOD))
    inj = [(10.25e-6, 10.25e-6 + first_strobe), (80.35e-6, 80.35e-6 + second_strobe)]
    if extra_inj:
        inj.insert(1, (14.25e-6, 15.25e-6))
    done = [(inj[-2][1] + checks.RETURN_TIME, 1), (75.35e-6, 0),
            (inj[-1][1] + checks.RETURN_TIME + done_shift, 1)]
    counts = [(11.35e-6, 1), (16.35e-6, 2), (75.35e-6, 0), (78.35e-6, 1)]
    if late_hit_counted:
        counts.append((85.45e-6, 2))
    signals = {
        "vddd": [],
        "clk": [(rise, 1) for rise in clock_rises] + [(rise + PERIOD / 2, 0) for rise in clock_rises],
        "rst_n": [(1e-6, 1)],
        "start": pulse_train([(5.037e-6, 6.037e-6), (20.013e-6, 21.013e-6), (75.043e-6, 76.043e-6)]),
        "strobe": pulse_train([(3e-6, 8e-6), (10.031e-6, 10.031e-6 + first_strobe), (14.031e-6, 15.031e-6),
                               (80.071e-6, 80.071e-6 + second_strobe)]),
        "hit": pulse_train([(t, t + 0.5e-6) for t in (11e-6, 16e-6, 64.5e-6, 78e-6, 85.15e-6, 134e-6)]),
        "inj": pulse_train(inj),
        "done": done,
    }
    for bit, transitions in enumerate(bus(counts, checks.COUNT_BITS)):
        signals[f"count{bit}"] = transitions
    edges = [(rise + RAMP, clock_factor * (index + 1)) for index, rise in enumerate(clock_rises)]
    for bit, transitions in enumerate(bus(edges, checks.EDGE_BITS)):
        signals[f"edge{bit}"] = transitions
    for bit in range(checks.COUNT_BITS):
        signals[f"sc{bit}"] = []
    initial = {"vddd": 1.0, "sc0": 1.0}
    shapes = {name: waveform(transitions, initial.get(name, 0.0)) for name, transitions in signals.items()}
    grid = np.unique(np.concatenate([times for times, _ in shapes.values()] + [np.arange(0, END, 50e-9)]))
    table = {"time": grid}
    for name, (times, levels) in shapes.items():
        table[f"v({name})"] = np.interp(grid, times, levels)
    return table


# WAVEFORMS

def test_crossings_interpolate_on_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.2, 1.2, 0.0, 0.0])
    assert checks.crossings(time, value, 0.6) == pytest.approx([0.5])
    assert checks.crossings(time, value, 0.6, rising=False) == pytest.approx([2.5])


def test_pulses_pair_rises_with_falls():
    time = np.arange(8, dtype=float)
    value = np.array([0, 1.2, 1.2, 0, 0, 1.2, 0, 0])
    assert np.array(checks.pulses(time, value, 0.6)) == pytest.approx(np.array([[0.5, 2.5], [4.5, 5.5]]))


def test_pulses_reject_a_waveform_that_ends_high():
    with pytest.raises(MeasurementError):
        checks.pulses(np.arange(3, dtype=float), np.array([0, 0, 1.2]), 0.6)


def test_bus_value_reads_bits_msb_to_lsb():
    table = {"time": np.array([0.0, 1.0])}
    for bit in range(4):
        table[f"v(b{bit})"] = np.full(2, SUPPLY * (0b1010 >> bit & 1))
    assert checks.bus_value(table, "b", 4, 0.5, SUPPLY) == 0b1010


def test_longest_undefined_ignores_edges_and_finds_a_held_middle_level():
    time = np.array([0.0, 1e-9, 2e-9, 100e-9, 101e-9, 200e-9])
    value = np.array([0.0, 1.2, 1.2, 1.2, 0.6, 0.6])
    assert checks.longest_undefined(time, value, SUPPLY) == pytest.approx(99e-9)
    assert checks.longest_undefined(time[:4], value[:4], SUPPLY) == 0.0


def test_worst_length_error_in_either_order():
    strobes = [(0.0, 10.0), (20.0, 30.0)]
    good, short = (0.2, 10.2), (20.2, 29.5)
    assert checks.worst_length_error([good, short], strobes) == pytest.approx(-0.7)
    swapped = [(0.2, 9.5), (20.2, 30.2)]
    assert checks.worst_length_error(swapped, strobes) == pytest.approx(-0.7)
    with pytest.raises(MeasurementError):
        checks.worst_length_error([good], strobes)


def test_accepted_starts_skip_a_start_during_a_run():
    assert checks.accepted_starts([1.0, 2.0, 5.0, 6.0], [4.0]) == [1.0, 5.0]
    assert checks.accepted_starts([], [4.0]) == []


# DIRECTED CHECKS ON A KNOWN RECORD

def test_ideal_record_has_no_misses():
    report = checks.directed_checks(record())
    assert report.misses == []
    assert report.figures["clock_edges_error"] == 0
    assert report.figures["done_after_fall_us"] == pytest.approx(50.0, abs=1e-6)
    assert report.figures["done_after_rise_us"] == pytest.approx(51.0, abs=1e-6)


def test_done_margin_is_the_earliest_run_in_either_order():
    early_first = checks.directed_checks(record(first_strobe=1e-6, second_strobe=2e-6))
    early_last = checks.directed_checks(record(first_strobe=2e-6, second_strobe=1e-6))
    assert early_first.misses == [] and early_last.misses == []
    assert early_first.figures["done_after_rise_us"] == pytest.approx(51.0, abs=1e-6)
    assert early_last.figures["done_after_rise_us"] == pytest.approx(51.0, abs=1e-6)


@pytest.mark.parametrize("fault", [{"extra_inj": True}, {"done_shift": -PERIOD},
                                   {"late_hit_counted": False}, {"clock_factor": 2}])
def test_faulty_records_count_misses(fault):
    assert len(checks.directed_checks(record(**fault)).misses) >= 1


def test_doubled_clock_edges_show_in_the_error():
    report = checks.directed_checks(record(clock_factor=2))
    assert report.figures["clock_edges_error"] == pytest.approx(len(np.arange(int((END - 100e-9) / PERIOD))))


def test_record_without_icarus_raises():
    with pytest.raises(MeasurementError):
        checks.directed_checks(record(clock_factor=0))


def test_missing_column_raises():
    table = record()
    del table["v(count3)"]
    with pytest.raises(MeasurementError):
        checks.directed_checks(table)


def test_garbled_record_raises(tmp_path):
    path = tmp_path / "sequencer_directed.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 1.2x\n2e-9 0\n")
    with pytest.raises(MeasurementError):
        checks.directed_checks(measure.read_table(path))


# SIMULATION RESULTS

def test_figures_need_every_name_once():
    assert checks.figures_from("reset_failures = 0\nrtl_failures = 2\n", ["reset_failures", "rtl_failures"]) \
        == {"reset_failures": 0, "rtl_failures": 2}
    with pytest.raises(checks.SimulationError):
        checks.figures_from("reset_failures = 0\n", ["reset_failures", "rtl_failures"])
    with pytest.raises(checks.SimulationError):
        checks.figures_from("reset_failures = 0\nreset_failures = 0\n", ["reset_failures"])
    with pytest.raises(checks.SimulationError):
        checks.figures_from("reset_failures = x\n", ["reset_failures"])


def test_missing_simulator_fails_the_command(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(checks.SimulationError):
        checks.run_directed(tmp_path / "run")
    assert checks.main(["directed", str(tmp_path / "run")]) == 1

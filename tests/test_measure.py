from pathlib import Path

import numpy as np
import pytest

from galdre import measure
from galdre.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
TAU = 0.96e-6


def cr_rc2(amplitude, start=1e-6, tau=TAU, stop=20e-6, points=4001, base=0.8):
    """CR-RC^2 pulse on a baseline: peak amplitude*2e^-2 at 2 tau after start."""
    time = np.linspace(0.0, stop, points)
    x = np.clip((time - start) / tau, 0.0, None)
    return time, base + amplitude * 0.5 * x * x * np.exp(-x)


# READING

def test_read_table_gives_named_columns():
    table = measure.read_table(CASES / "pulse_ok.txt")
    assert list(table) == ["time", "v(out)"]
    assert table["v(out)"][2] == pytest.approx(1.3)
    assert table["time"][-1] == pytest.approx(5e-6)


@pytest.mark.parametrize("name", ["garbled_field.txt", "short_row.txt", "no_header.txt",
                                  "empty.txt", "nan_value.txt", "missing.txt"])
def test_read_table_rejects_bad_input(name):
    with pytest.raises(MeasurementError):
        measure.read_table(CASES / name)


# PULSE FIGURES

def test_peak_of_cr_rc2_pulse():
    time, value = cr_rc2(1.0)
    t_peak, v_peak = measure.peak(time, value, 1e-6, 15e-6)
    assert t_peak == pytest.approx(1e-6 + 2 * TAU, rel=2e-3)
    assert v_peak - 0.8 == pytest.approx(2 * np.exp(-2), rel=1e-4)


def test_peaking_time_counts_from_charge_start():
    time, value = cr_rc2(1.0, start=3e-6)
    assert measure.peaking_time(time, value, 3e-6, 15e-6) == pytest.approx(2 * TAU, rel=2e-3)
    # a factor of two in tau is seen
    time, value = cr_rc2(1.0, start=3e-6, tau=2 * TAU)
    assert measure.peaking_time(time, value, 3e-6, 19e-6) == pytest.approx(4 * TAU, rel=2e-3)


def test_peak_finds_the_larger_of_two_pulses_in_either_order():
    time = np.linspace(0, 10e-6, 1001)
    small = 0.3 * np.exp(-((time - 2e-6) / 0.3e-6) ** 2)
    large = 0.7 * np.exp(-((time - 7e-6) / 0.3e-6) ** 2)
    assert measure.peak(time, small + large, 0, 10e-6)[1] == pytest.approx(0.7, rel=1e-3)
    swapped = 0.7 * np.exp(-((time - 2e-6) / 0.3e-6) ** 2) + 0.3 * np.exp(-((time - 7e-6) / 0.3e-6) ** 2)
    t_peak, v_peak = measure.peak(time, swapped, 0, 10e-6)
    assert v_peak == pytest.approx(0.7, rel=1e-3)
    assert t_peak == pytest.approx(2e-6, abs=20e-9)


def test_baseline_is_time_weighted_mean():
    time = np.array([0.0, 1e-6, 3e-6])
    value = np.array([1.0, 1.0, 3.0])
    # 1 V for 1 us, then a ramp from 1 to 3 V over 2 us: area 1 + 4 over 3 us
    assert measure.baseline(time, value, 0, 3e-6) == pytest.approx(5 / 3)


def test_undershoot_is_depth_below_baseline_over_amplitude():
    time = np.linspace(0, 10e-6, 101)
    value = np.full_like(time, 0.8)
    value[60] = 0.786
    assert measure.undershoot(time, value, 0.8, 1.4, 5e-6, 10e-6) == pytest.approx(0.01)
    # an overshoot is not an undershoot, and the sign does not flip
    value[60] = 0.814
    assert measure.undershoot(time, value, 0.8, 1.4, 5e-6, 10e-6) == 0.0


def test_tail_is_height_above_baseline_over_amplitude():
    time = np.linspace(0, 10e-6, 101)
    value = np.full_like(time, 0.8)
    value[70] = 0.828
    assert measure.tail(time, value, 0.8, 1.4, 5e-6, 10e-6) == pytest.approx(0.02)
    # an undershoot is not a tail, and the sign does not flip
    value[70] = 0.772
    assert measure.tail(time, value, 0.8, 1.4, 5e-6, 10e-6) == 0.0
    # the tail before the window is not seen
    value[70] = 0.8
    value[20] = 0.9
    assert measure.tail(time, value, 0.8, 1.4, 5e-6, 10e-6) == 0.0


def test_tail_and_undershoot_pick_the_worst_in_either_order():
    time = np.linspace(0, 10e-6, 101)
    value = np.full_like(time, 0.8)
    value[60], value[80] = 0.807, 0.814
    assert measure.tail(time, value, 0.8, 1.4, 5e-6, 10e-6) == pytest.approx(0.01)
    value[60], value[80] = 0.814, 0.807
    assert measure.tail(time, value, 0.8, 1.4, 5e-6, 10e-6) == pytest.approx(0.01)
    value[60], value[80] = 0.793, 0.786
    assert measure.undershoot(time, value, 0.8, 1.4, 5e-6, 10e-6) == pytest.approx(0.01)
    value[60], value[80] = 0.786, 0.793
    assert measure.undershoot(time, value, 0.8, 1.4, 5e-6, 10e-6) == pytest.approx(0.01)


def test_undershoot_rejects_non_positive_amplitude():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        measure.undershoot(time, np.zeros(11), 0.0, 0.0, 0, 1e-6)
    with pytest.raises(MeasurementError):
        measure.tail(time, np.zeros(11), 0.0, -1.0, 0, 1e-6)


def test_rising_edges_counts_whole_edges_only():
    time = np.arange(12, dtype=float)
    hit = np.array([0, 1.2, 1.2, 0, 0, 0.7, 0.5, 0.7, 1.2, 0, 1.2, 1.2])
    # the wander between 0.5 and 0.7 V is no edge until it reaches the high level
    assert measure.rising_edges(time, hit, 0.4, 0.8) == 3
    assert measure.rising_edges(time, 1.2 - hit, 0.4, 0.8) == 2


def test_rising_edges_does_not_count_a_signal_that_starts_high():
    time = np.arange(4, dtype=float)
    assert measure.rising_edges(time, np.array([1.2, 1.2, 0.0, 0.0]), 0.4, 0.8) == 0


def test_time_running_backwards_fails():
    with pytest.raises(MeasurementError):
        measure.peak(np.array([0.0, 2.0, 1.0]), np.zeros(3), 0, 2)
    with pytest.raises(MeasurementError):
        measure.peak(np.array([1.0, 1.0]), np.zeros(2), 0, 2)


def test_repeated_time_keeps_the_later_sample():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 5.0, 1.0, 2.0, 0.0])
    # the 5.0 written first at t = 1 is replaced by the later 1.0, so the peak is 2.0
    assert measure.peak(time, value, 0, 3) == pytest.approx((2.0, 2.0), abs=0.2)


def test_empty_window_fails():
    time, value = cr_rc2(1.0)
    with pytest.raises(MeasurementError):
        measure.peak(time, value, 30e-6, 40e-6)


# TRANSFER FIGURES

def test_inl_of_a_line_is_zero_and_of_a_bow_is_known():
    charges = np.array([0.25, 1, 2, 5, 10, 15, 20, 28])
    assert measure.least_squares_inl(charges, 50e-3 * charges) == pytest.approx(0, abs=1e-9)
    bowed = 50e-3 * charges - 2e-5 * charges ** 2
    slope, offset = np.polyfit(charges, bowed, 1)
    expected = 100 * np.abs(bowed - slope * charges - offset).max() / (slope * 28 + offset)
    assert measure.least_squares_inl(charges, bowed) == pytest.approx(expected)
    assert measure.least_squares_inl(charges, bowed) > 0.1


def test_inl_is_the_same_for_either_order_of_points():
    charges = np.array([0.25, 4, 10, 28])
    amplitudes = np.array([0.0125, 0.2, 0.51, 1.38])
    forward = measure.least_squares_inl(charges, amplitudes)
    assert measure.least_squares_inl(charges[::-1], amplitudes[::-1]) == pytest.approx(forward)


def test_inl_rejects_falling_or_short_transfer():
    with pytest.raises(MeasurementError):
        measure.least_squares_inl([1, 2, 3], [3, 2, 1])
    with pytest.raises(MeasurementError):
        measure.least_squares_inl([1, 2], [1, 2])
    with pytest.raises(MeasurementError):
        measure.least_squares_inl([1, 1, 2], [1, 1, 2])


def test_gain_error_in_percent_and_symmetric_in_sign():
    assert measure.gain_error(51.5, 50.0) == pytest.approx(3.0)
    assert measure.gain_error(48.5, 50.0) == pytest.approx(3.0)
    assert measure.gain_error(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(MeasurementError):
        measure.gain_error(1.0, 0.0)


def test_operating_point_fallback_fails(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    measure.check_operating_points(good)
    bad = tmp_path / "bad.log"
    bad.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(MeasurementError):
        measure.check_operating_points(bad)
    with pytest.raises(MeasurementError):
        measure.check_operating_points(tmp_path / "missing.log")


def test_long_transient_operating_point_is_accepted(tmp_path):
    long_op = tmp_path / "long.log"
    long_op.write_text("galdre: long transient operating point\nNote: Transient op started\nNote: Transient op finished successfully\n")
    measure.check_operating_points(long_op)
    with pytest.raises(MeasurementError):
        measure.check_operating_points(long_op, dc_only=True)


def test_seed_on_a_missing_node_fails(tmp_path):
    good = tmp_path / "good.log"
    good.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    measure.check_names(good)
    bad = tmp_path / "bad.log"
    bad.write_text("Circuit: deck\nWarning : Nodeset on non-existent node - xchannel.xshaper.vr, ignored\n")
    with pytest.raises(MeasurementError, match="xshaper.vr"):
        measure.check_names(bad)
    with pytest.raises(MeasurementError):
        measure.check_names(tmp_path / "missing.log")


# NOISE SUMMARY

def test_noise_summary_keeps_device_totals_only():
    total, devices = measure.read_noise_summary(CASES / "noise_summary_ok.txt")
    assert total == pytest.approx(5e-4)
    assert devices == pytest.approx({
        "xchannel.xfe.xcsa.xm1": 4e-4,
        "xchannel.xfe.xpz.xrd1": 2e-4,
        "xchannel.xfe.xcsa.xcf": 1e-7,
        "rshot": 2.2e-4,
    })


def test_noise_summary_ranking_does_not_depend_on_line_order(tmp_path):
    lines = (CASES / "noise_summary_ok.txt").read_text().splitlines()
    reversed_file = tmp_path / "reversed.txt"
    reversed_file.write_text("\n".join(reversed(lines)) + "\n")
    forward = measure.read_noise_summary(CASES / "noise_summary_ok.txt")
    backward = measure.read_noise_summary(reversed_file)
    assert backward[0] == forward[0]
    assert backward[1] == pytest.approx(forward[1])
    assert max(backward[1], key=backward[1].get) == "xchannel.xfe.xcsa.xm1"


@pytest.mark.parametrize("name", ["noise_summary_garbled.txt", "noise_summary_no_total.txt",
                                  "empty.txt", "missing.txt"])
def test_noise_summary_rejects_bad_input(name):
    with pytest.raises(MeasurementError):
        measure.read_noise_summary(CASES / name)


def test_noise_summary_rejects_negative_noise(tmp_path):
    bad = tmp_path / "negative.txt"
    bad.write_text("onoise_total = 5e-4\nonoise_total_rshot = -2.2e-4\n")
    with pytest.raises(MeasurementError):
        measure.read_noise_summary(bad)


def test_noise_table_converts_to_electrons(tmp_path):
    from galdre import noise_table

    (tmp_path / "noise_contrib.txt").write_text((CASES / "noise_summary_ok.txt").read_text())
    time, value = cr_rc2(0.5 / (2 * np.exp(-2)), start=5e-6, stop=15e-6)
    rows = "\n".join(f"{t:.6e} {v:.9f}" for t, v in zip(time, value))
    (tmp_path / "noise_pulse.txt").write_text("time v(out)\n" + rows + "\n")

    enc, ranked = noise_table.contributors(tmp_path)
    volts_per_electron = 0.5 / 10e-15 * 1.602176634e-19
    assert enc == pytest.approx(5e-4 / volts_per_electron, rel=1e-3)
    assert [name for name, _ in ranked] == ["xchannel.xfe.xcsa.xm1", "rshot", "xchannel.xfe.xpz.xrd1",
                                            "xchannel.xfe.xcsa.xcf"]
    assert ranked[0][1] == pytest.approx(4e-4 / volts_per_electron, rel=1e-3)
    assert "| xfe.xcsa.xm1 |" in noise_table.markdown(tmp_path, 2)


def test_noise_table_groups_the_fingers_of_an_extracted_cell(tmp_path):
    from galdre import noise_table

    schematic = tmp_path / "spice"
    schematic.mkdir()
    (schematic / "front_end.sp").write_text(
        ".subckt front_end in csaout vdd vss\nxcsa in csaout vdd vss csa\n.ends front_end\n")
    (schematic / "csa.sp").write_text(
        ".subckt csa in out vdd vss\n"
        "xm1 fold in vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2  ; input pair\n"
        "xr1 fold mid vss rppd w=0.5u l=10u\nxr2 mid out vss rppd w=0.5u l=10u\n.ends csa\n")
    (schematic / "pz_gain.sp").write_text("* empty\n")
    # drain and source swap between the fingers, and the resistor's inner net is named by place
    (tmp_path / "cells.spice").write_text(
        ".subckt front_end in csaout vdd vss\n"
        "X0 xcsa_fold in vdd vdd sg13_hv_pmos w=10u l=0.5u\n"
        "X1 vdd in xcsa_fold vdd sg13_hv_pmos w=10u l=0.5u\n"
        "X2 xcsa_fold net_3_4 vss rppd l=10u w=0.5u b=0\n"
        "X3 net_3_4 csaout vss rppd l=10u w=0.5u b=0\n"
        ".ends front_end\n")
    devices = {"xchannel.xfe.x0": 3e-4, "xchannel.xfe.x1": 4e-4, "xchannel.xfe.x2": 1e-4,
               "xchannel.xfe.x3": 1e-4, "rshot": 2e-4}
    grouped = noise_table.group_extracted(devices, (tmp_path / "cells.spice").read_text(), root=tmp_path)
    assert grouped["xchannel.xfe.xcsa.xm1"] == pytest.approx(5e-4)
    assert grouped["xchannel.xfe.xcsa.xr1-2"] == pytest.approx(2 ** 0.5 * 1e-4)
    assert grouped["rshot"] == 2e-4
    assert len(grouped) == 3

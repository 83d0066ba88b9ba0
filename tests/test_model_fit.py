import numpy as np
import pytest

from galdre import model_bench, model_fit
from galdre.measure import MeasurementError

UT = model_fit.thermal_voltage(27.0)


# CURVES
def test_softclamp_has_unit_slope_inside_and_stops_at_the_limits():
    u = np.array([-0.1, 0.0, 0.1])
    assert np.allclose(model_fit.softclamp(u, -1.0, 1.0, 0.02), u, atol=1e-9)
    assert model_fit.softclamp(5.0, -1.0, 1.0, 0.02) == pytest.approx(1.0, abs=0.02)
    assert model_fit.softclamp(-5.0, -1.0, 1.0, 0.02) == pytest.approx(-1.0, abs=0.02)


def test_reset_fit_recovers_the_law():
    vin = np.full(40, 2.6166)
    vcsa = np.linspace(2.49, 2.81, 40)
    current = model_fit.reset_current(vcsa, vin, 2.694, np.log(21e-12), 1.57, 0.35e-12, UT)
    fit = model_fit.fit_reset(current, vin, vcsa, 2.694, UT)
    assert fit["reset_is"] == pytest.approx(21e-12, rel=1e-3)
    assert fit["reset_n"] == pytest.approx(1.57, rel=1e-3)
    assert fit["reset_offset"] == pytest.approx(0.35e-12, rel=1e-2)


def test_reset_fit_refuses_nan_and_short_sweeps():
    vcsa = np.linspace(2.49, 2.81, 40)
    current = np.linspace(-2e-11, 4e-10, 40)
    current[3] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.fit_reset(current, np.full(40, 2.6), vcsa, 2.694, UT)
    with pytest.raises(MeasurementError):
        model_fit.fit_reset(current[:4], np.full(4, 2.6), vcsa[:4], 2.694, UT)


def test_amplifier_curve_gain_and_limits():
    vin = np.linspace(2.6160, 2.6172, 200)
    vout = 2.69 + model_fit.softclamp(-2500 * (vin - 2.6166), 1.85 - 2.69, 3.25 - 2.69, 0.05)
    fit = model_fit.fit_amplifier_curve(vin, vout, 2.6166, 2.69, 0.1, 0.2)
    assert fit["a0"] == pytest.approx(2500, rel=0.01)
    assert fit["low"] == pytest.approx(1.85, abs=0.01)
    assert fit["high"] == pytest.approx(3.25, abs=0.01)


def test_amplifier_curve_refuses_a_follower():
    vin = np.linspace(2.60, 2.62, 50)
    with pytest.raises(MeasurementError):
        model_fit.fit_amplifier_curve(vin, vin + 0.1, 2.61, 2.71, 0.3, 0.3)


def test_shaper_curve_in_either_order():
    vin = np.linspace(2.25, 2.72, 236)
    vout = 0.8 + model_fit.softclamp(-7.3 * (vin - 2.6), -0.75, 2.46, 0.02)
    forward = model_fit.fit_shaper_curve(vin, vout, 2.6, 0.8, 0.3)
    backward = model_fit.fit_shaper_curve(vin[::-1], vout[::-1], 2.6, 0.8, 0.3)
    assert forward["gain"] == pytest.approx(7.3, rel=1e-3)
    assert backward["gain"] == pytest.approx(forward["gain"], rel=1e-9)
    assert forward["high"] == pytest.approx(2.46, abs=0.01)


# SMALL SIGNAL
NOMINAL = dict(cf=228e-15, cin=1.5e-12, csa_g=1.9e-6, csa_cout=1.6e-12, cpz=4.5e-12, cpin=50e-15,
               rd=1.21e6, c2=0.68e-12, gain_g=7e-8, gain_cout=20e-15)
FIXED = dict(gf_c=5.4e-10, gf_in=-4.1e-11, gpz_c=1.07e-8, gpz_p=-4.5e-10, csa_a0=2477.0, gain_a0=1953.0)


def test_front_end_response_mid_band_gains():
    params = dict(FIXED, **NOMINAL)
    csa, gout = model_fit.front_end_response(np.array([30e3, 1e6]), params, 3e-12)
    assert abs(csa[0]) == pytest.approx(1 / NOMINAL["cf"], rel=0.02)
    # above 1/(Rd C2) the pole-zero stage passes Cpz/C2 of the CSA step, inverted
    assert abs(gout[1] / csa[1]) == pytest.approx(NOMINAL["cpz"] / NOMINAL["c2"], rel=0.05)
    assert np.real(gout[1] / csa[1]) < 0


def test_front_end_fit_recovers_its_elements():
    params = dict(FIXED, **NOMINAL)
    freq = np.logspace(2, 8, 121)
    data = {}
    for cdet in (3e-12, 1e-15):
        data[cdet] = (freq,) + model_fit.front_end_response(freq, params, cdet)
    start = {name: value * 1.3 for name, value in NOMINAL.items()}
    fitted, worst = model_fit.fit_front_end(FIXED, start, data)
    assert worst < 1e-3
    for name in ("cf", "cin", "cpz", "rd", "c2"):
        assert fitted[name] == pytest.approx(NOMINAL[name], rel=0.02)


def test_shaper_fit_recovers_its_poles():
    freq = np.logspace(2, 8, 121)
    response = model_fit.shaper_response(freq, 7.33, 1.0e6, 0.5, 16e-9)
    fit, worst = model_fit.fit_shaper(freq, response)
    assert fit["shaper_gain"] == pytest.approx(7.33, rel=1e-3)
    assert fit["shaper_omega"] == pytest.approx(1.0e6, rel=1e-3)
    assert fit["shaper_q"] == pytest.approx(0.5, rel=1e-3)


def test_shaper_fit_refuses_a_garbled_response():
    freq = np.logspace(2, 8, 121)
    response = model_fit.shaper_response(freq, 7.33, 1.0e6, 0.5, 16e-9)
    response[40] = np.nan
    with pytest.raises(MeasurementError):
        model_fit.fit_shaper(freq, response)


# DISCRIMINATOR
def _ramp(rise, fall):
    time = np.linspace(0, 140e-6, 14001)
    vin = 1.0 + np.interp(time, [0, 5e-6, 65e-6, 75e-6, 135e-6, 140e-6],
                          [-15e-3, -15e-3, 15e-3, 15e-3, -15e-3, -15e-3])
    state, hit = False, []
    for level in vin:
        state = level > rise if not state else level > fall
        hit.append(1.2 if state else 0.0)
    return time, vin, np.array(hit)


def test_comparator_trips_are_rise_above_fall():
    time, vin, hit = _ramp(1.0027, 0.9975)
    rise, fall = model_fit.comparator_trips(time, vin, hit, 1.2)
    assert rise == pytest.approx(1.0027, abs=5e-5)
    assert fall == pytest.approx(0.9975, abs=5e-5)


def test_comparator_trips_refuse_a_ramp_that_never_trips():
    time, vin, _ = _ramp(1.0027, 0.9975)
    with pytest.raises(MeasurementError):
        model_fit.comparator_trips(time, vin, np.zeros_like(vin), 1.2)


def test_comparator_delay_and_refusal():
    time = np.linspace(0, 10e-6, 10001)
    vin = np.where(time < 2e-6, 0.95, 1.05)
    hit = np.where(time < 2.08e-6, 0.0, 1.2)
    assert model_fit.comparator_delay(time, vin, hit, 1.2, 1.0) == pytest.approx(80e-9, abs=2e-9)
    with pytest.raises(MeasurementError):
        model_fit.comparator_delay(time, vin, np.where(time < 1e-6, 1.2, 0.0), 1.2, 1.0)


def test_smooth_comparator_gives_its_hysteresis_and_delay():
    latch = model_fit.smooth_comparator(5e-3, 80e-9, 0.05)
    feedback, width, tau = latch["disc_feedback"], latch["disc_width"], latch["disc_tau"]
    dt = tau / 200
    y, trips = -1.0, []
    sweep = np.concatenate([np.linspace(-10e-3, 10e-3, 20001), np.linspace(10e-3, -10e-3, 20001)])
    for x in sweep:
        before = y
        for _ in range(20):
            y += dt / tau * (np.tanh((x + feedback * y) / width) - y)
        if (before < 0) != (y < 0):
            trips.append(x)
    assert len(trips) == 2
    assert trips[0] - trips[1] == pytest.approx(5e-3, rel=0.05)
    y = -1.0
    for _ in range(4000):
        y += dt / tau * (np.tanh((-0.05 + feedback * y) / width) - y)
    time = 0.0
    while y < 0 and time < 1e-6:
        y += dt / tau * (np.tanh((0.05 + feedback * y) / width) - y)
        time += dt
    assert time == pytest.approx(80e-9, rel=0.05)


def test_smooth_comparator_refuses_no_hysteresis():
    with pytest.raises(MeasurementError):
        model_fit.smooth_comparator(0.0, 80e-9, 0.05)


# AGREEMENT
def test_agreement_is_the_worst_relative_error_in_either_order():
    transistors = np.array([0.05, 0.25, 1.39])
    model = np.array([0.0501, 0.25, 1.36])
    errors = model_bench.agreement(model, transistors)
    assert errors.max() == pytest.approx(100 * 0.03 / 1.39, rel=1e-9)
    assert model_bench.agreement(model[::-1], transistors[::-1]).max() == pytest.approx(errors.max())


def test_agreement_refuses_mismatched_or_empty_lists():
    with pytest.raises(MeasurementError):
        model_bench.agreement([0.05, 0.25], [0.05])
    with pytest.raises(MeasurementError):
        model_bench.agreement([0.05], [0.0])


def test_ac_table_refuses_garbled_input(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("frequency v(out) v(out)\n1 0.1 0.2\n2 x 0.3\n")
    with pytest.raises(MeasurementError):
        model_bench.read_ac(path)

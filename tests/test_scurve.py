import numpy as np
import pytest
from scipy.stats import norm

from galdre import scurve
from galdre.measure import MeasurementError

V50 = 0.912
SIGMA = 0.0045
STROBES = 200
THRESHOLDS = np.linspace(0.88, 0.94, 31)


def exact_counts(thresholds=THRESHOLDS, v50=V50, sigma=SIGMA):
    return STROBES * norm.sf(thresholds, v50, sigma)


def binomial_counts(seed=7):
    return np.random.default_rng(seed).binomial(STROBES, norm.sf(THRESHOLDS, V50, SIGMA))


# FIT

def test_exact_curve_gives_v50_and_sigma():
    v50, sigma = scurve.fit(THRESHOLDS, exact_counts(), STROBES)
    assert v50 == pytest.approx(V50, abs=1e-6)
    assert sigma == pytest.approx(SIGMA, rel=1e-4)


def test_binomial_curve_gives_v50_and_sigma():
    v50, sigma = scurve.fit(THRESHOLDS, binomial_counts(), STROBES)
    # the spread over seeds is about 0.05 sigma in v50 and 5% in sigma
    assert v50 == pytest.approx(V50, abs=0.3 * SIGMA)
    assert sigma == pytest.approx(SIGMA, rel=0.2)


def test_twice_the_noise_gives_twice_sigma():
    counts = exact_counts(sigma=2 * SIGMA)
    assert scurve.fit(THRESHOLDS, counts, STROBES).sigma == pytest.approx(2 * SIGMA, rel=1e-4)


def test_fit_keeps_the_unit_and_sign_of_thresholds():
    millivolts = 1000 * THRESHOLDS
    v50, sigma = scurve.fit(millivolts, exact_counts(), STROBES)
    assert v50 == pytest.approx(1000 * V50, abs=1e-3)
    assert sigma == pytest.approx(1000 * SIGMA, rel=1e-4)
    v50, sigma = scurve.fit(-THRESHOLDS[::-1], exact_counts(-THRESHOLDS[::-1], -V50), STROBES)
    assert v50 == pytest.approx(-V50, abs=1e-6)
    assert sigma > 0


def test_point_order_does_not_matter():
    counts = binomial_counts()
    forward = scurve.fit(THRESHOLDS, counts, STROBES)
    backward = scurve.fit(THRESHOLDS[::-1], counts[::-1], STROBES)
    order = np.random.default_rng(3).permutation(THRESHOLDS.size)
    shuffled = scurve.fit(THRESHOLDS[order], counts[order], STROBES)
    assert backward == pytest.approx(forward, rel=1e-9)
    assert shuffled == pytest.approx(forward, rel=1e-9)


def test_partial_scan_still_fits():
    upper = THRESHOLDS >= V50 - SIGMA
    v50, sigma = scurve.fit(THRESHOLDS[upper], exact_counts()[upper], STROBES)
    assert v50 == pytest.approx(V50, abs=1e-6)
    assert sigma == pytest.approx(SIGMA, rel=1e-4)


@pytest.mark.parametrize("counts", [
    np.full(THRESHOLDS.size, STROBES),
    np.zeros(THRESHOLDS.size),
    np.full(THRESHOLDS.size, STROBES / 2),
    np.where(THRESHOLDS < V50, STROBES, 0),
    np.where(np.arange(THRESHOLDS.size) % 2, 98, 102),
], ids=["all_hits", "no_hits", "all_half", "step", "wander"])
def test_flat_curve_is_refused(counts):
    with pytest.raises(MeasurementError):
        scurve.fit(THRESHOLDS, counts, STROBES)


def test_scan_that_stops_short_of_the_50_percent_point_is_refused():
    lower = THRESHOLDS < V50 - SIGMA
    with pytest.raises(MeasurementError, match="outside the scan"):
        scurve.fit(THRESHOLDS[lower], exact_counts()[lower], STROBES)


def test_rising_curve_is_refused():
    with pytest.raises(MeasurementError, match="rise"):
        scurve.fit(THRESHOLDS, exact_counts()[::-1].copy(), STROBES)


def test_garbled_curve_is_refused():
    counts = exact_counts()
    counts[20] = 0.8 * STROBES
    with pytest.raises(MeasurementError, match="rise"):
        scurve.fit(THRESHOLDS, counts, STROBES)


def test_too_short_scan_is_refused():
    with pytest.raises(MeasurementError, match="fewer than"):
        scurve.fit(THRESHOLDS[13:17], exact_counts()[13:17], STROBES)


@pytest.mark.parametrize("change", ["above_strobes", "negative", "nan_count", "nan_threshold", "short_counts",
                                    "repeated_threshold", "text", "strobes_zero", "strobes_fraction", "strobes_nan",
                                    "strobes_list"])
def test_bad_input_is_refused(change):
    thresholds, counts, strobes = THRESHOLDS.copy(), exact_counts(), STROBES
    if change == "above_strobes":
        counts[0] = STROBES + 1
    elif change == "negative":
        counts[-1] = -1
    elif change == "nan_count":
        counts[15] = np.nan
    elif change == "nan_threshold":
        thresholds[15] = np.nan
    elif change == "short_counts":
        counts = counts[:-1]
    elif change == "repeated_threshold":
        thresholds[16] = thresholds[15]
    elif change == "text":
        counts = ["all"] * THRESHOLDS.size
    elif change == "strobes_zero":
        strobes = 0
    elif change == "strobes_fraction":
        strobes = 199.5
    elif change == "strobes_list":
        strobes = [STROBES] * THRESHOLDS.size
    else:
        strobes = np.nan
    with pytest.raises(MeasurementError):
        scurve.fit(thresholds, counts, strobes)


# MONOTONIC WITHIN NOISE

def test_clean_and_noisy_curves_have_no_rises():
    assert scurve.monotonic_within_noise(THRESHOLDS, exact_counts(), STROBES) == 0
    for seed in range(20):
        assert scurve.monotonic_within_noise(THRESHOLDS, binomial_counts(seed), STROBES) == 0


def test_rises_beyond_the_allowance_are_counted_in_either_order():
    # allowances of 3 sqrt(N p (1-p)) + 1: 10.0 counts for 80 to 100, 14.7 for 60 to 80, 11.7 for 0 to 30
    counts = np.array([100, 100, 80, 100, 100, 60, 80, 0, 0, 30])
    thresholds = np.arange(counts.size, dtype=float)
    assert scurve.monotonic_within_noise(thresholds, counts, 100) == 3
    assert scurve.monotonic_within_noise(thresholds[::-1], counts[::-1], 100) == 3
    counts[6] = 72
    assert scurve.monotonic_within_noise(thresholds, counts, 100) == 2
    assert scurve.monotonic_within_noise(thresholds[::-1], counts[::-1], 100) == 2
    counts[9] = 10
    assert scurve.monotonic_within_noise(thresholds, counts, 100) == 2
    counts[9] = 5
    assert scurve.monotonic_within_noise(thresholds, counts, 100) == 1


def test_small_rises_at_the_plateaus_are_allowed():
    counts = np.array([100, 99, 100, 50, 0, 1, 0])
    assert scurve.monotonic_within_noise(np.arange(7.0), counts, 100) == 0
    # from 0 to 8 of 100 the allowance is 6.9 counts
    counts[5] = 8
    assert scurve.monotonic_within_noise(np.arange(7.0), counts, 100) == 1


def test_monotonic_check_refuses_bad_input():
    with pytest.raises(MeasurementError):
        scurve.monotonic_within_noise([0.9], [10], 100)
    with pytest.raises(MeasurementError):
        scurve.monotonic_within_noise([0.9, 0.91], [10, 101], 100)
    with pytest.raises(MeasurementError):
        scurve.monotonic_within_noise([0.9, np.nan], [10, 5], 100)
    with pytest.raises(MeasurementError):
        scurve.monotonic_within_noise([0.9, 0.91, 0.92], [10, 5], 100)


# STANDARD ERROR OF SIGMA

def test_sigma_error_shrinks_with_the_root_of_the_strobes():
    offsets = np.array([-1.8, -1.2, -0.6, 0.6, 1.2, 1.8])
    thresholds = V50 + SIGMA * offsets
    error = scurve.sigma_error(thresholds, 160, (V50, SIGMA))
    # binomial information of these six points, 2.64 a strobe, gives 4.9% of sigma
    assert error / SIGMA == pytest.approx(1 / np.sqrt(160 * 2.64), rel=0.02)
    assert scurve.sigma_error(thresholds, 640, (V50, SIGMA)) == pytest.approx(error / 2, rel=1e-6)


def test_sigma_error_matches_the_spread_over_seeds():
    offsets = np.array([-1.8, -1.2, -0.6, 0.6, 1.2, 1.8])
    thresholds = V50 + SIGMA * offsets
    rng = np.random.default_rng(11)
    sigmas = [scurve.fit(thresholds, rng.binomial(160, norm.sf(thresholds, V50, SIGMA)), 160).sigma
              for _ in range(400)]
    assert np.std(sigmas) == pytest.approx(scurve.sigma_error(thresholds, 160, (V50, SIGMA)), rel=0.15)
    assert np.mean(sigmas) == pytest.approx(SIGMA, rel=0.02)


def test_sigma_error_refuses_points_that_do_not_settle_sigma():
    with pytest.raises(MeasurementError):
        scurve.sigma_error(THRESHOLDS[:3], STROBES, (V50, SIGMA))
    with pytest.raises(MeasurementError):
        scurve.sigma_error(THRESHOLDS, 0, (V50, SIGMA))


# LARGEST VALUE OF A NOISY PULSE

def test_a_pulse_of_one_sample_gives_the_noise_at_one_instant():
    pulse = np.zeros(50)
    pulse[20] = 1.0
    lift, spread = scurve.maximum_spread(pulse, [1.0], 50.0, trials=20000)
    assert lift == pytest.approx(0.0, abs=0.03)
    assert spread == pytest.approx(1.0, rel=0.02)


def test_a_flat_top_of_two_independent_samples_narrows_the_spread():
    # the larger of two independent unit normals has mean 1/sqrt(pi) and spread sqrt(1 - 1/pi)
    pulse = np.zeros(50)
    pulse[20:22] = 1.0
    lift, spread = scurve.maximum_spread(pulse, [1.0], 50.0, trials=40000)
    assert lift == pytest.approx(1 / np.sqrt(np.pi), abs=0.02)
    assert spread == pytest.approx(np.sqrt(1 - 1 / np.pi), rel=0.02)
    # scaled noise response: the same in units of the noise
    assert scurve.maximum_spread(pulse, [3.0], 50.0, trials=40000) == pytest.approx((lift, spread))


@pytest.mark.parametrize("change", ["nan_pulse", "zero_response", "negative_height", "few_trials", "text"])
def test_maximum_spread_refuses_bad_input(change):
    pulse, response, height, trials = np.ones(10), [1.0], 30.0, 1000
    if change == "nan_pulse":
        pulse[3] = np.nan
    elif change == "zero_response":
        response = [0.0, 0.0]
    elif change == "negative_height":
        height = -30.0
    elif change == "few_trials":
        trials = 10
    else:
        pulse = ["top"] * 10
    with pytest.raises(MeasurementError):
        scurve.maximum_spread(pulse, response, height, trials=trials)

import sys
from typing import NamedTuple

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import erfc

from galdre.measure import MeasurementError

MIN_POINTS = 5
WEIGHTED_PASSES = 3
NOISE_SIGMAS = 3.0  # binomial allowance of one rising pair, plus one count


class Fit(NamedTuple):
    v50: float
    sigma: float


def _fraction(thresholds, v50, sigma):
    return 0.5 * erfc((np.asarray(thresholds, dtype=float) - v50) / (np.sqrt(2.0) * sigma))


# INPUT CHECKS

def _checked(thresholds, counts, strobes, least):
    try:
        vth = np.asarray(thresholds, dtype=float)
        hits = np.asarray(counts, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError("thresholds and counts must be numbers") from None
    if vth.ndim != 1 or hits.ndim != 1:
        raise MeasurementError("thresholds and counts must be 1-D")
    if vth.size != hits.size:
        raise MeasurementError(f"{vth.size} thresholds but {hits.size} counts")
    if vth.size < least:
        raise MeasurementError(f"{vth.size} points, fewer than {least}")
    if not (np.all(np.isfinite(vth)) and np.all(np.isfinite(hits))):
        raise MeasurementError("NaN or infinite threshold or count")
    try:
        strobes = float(strobes)
    except (TypeError, ValueError):
        raise MeasurementError(f"strobes {strobes!r} is not one number") from None
    if not np.isfinite(strobes) or strobes < 1 or strobes != round(strobes):
        raise MeasurementError(f"strobes {strobes} is not a whole number of at least one")
    if np.any(hits < 0) or np.any(hits > strobes):
        raise MeasurementError(f"a count lies outside 0 to {strobes:g} strobes")

    order = np.argsort(vth, kind="stable")
    vth, hits = vth[order], hits[order]
    if np.any(np.diff(vth) == 0):
        raise MeasurementError(f"threshold {vth[np.flatnonzero(np.diff(vth) == 0)[0]]:g} repeats")
    return vth, hits, strobes


def _rises(hits, strobes):
    share = 0.5 * (hits[1:] + hits[:-1]) / strobes
    allowance = NOISE_SIGMAS * np.sqrt(strobes * share * (1.0 - share)) + 1.0
    return np.flatnonzero(np.diff(hits) > allowance)


# S-CURVE

def monotonic_within_noise(thresholds, counts, strobes):
    vth, hits, strobes = _checked(thresholds, counts, strobes, 2)
    return int(_rises(hits, strobes).size)


def fit(thresholds, counts, strobes):
    vth, hits, strobes = _checked(thresholds, counts, strobes, MIN_POINTS)
    share = hits / strobes

    if np.all(hits == hits[0]):
        raise MeasurementError(f"flat curve, every count is {hits[0]:g}")
    if not np.any((hits > 0) & (hits < strobes)):
        raise MeasurementError("no point between 0 and all strobes, so the width cannot be fitted")
    rises = _rises(hits, strobes)
    if rises.size:
        first = rises[0]
        raise MeasurementError(f"counts rise from {hits[first]:g} to {hits[first + 1]:g} between "
                               f"{vth[first]:g} and {vth[first + 1]:g}, more than binomial noise allows")

    # first guess from the moments of the drop between neighbouring points
    drop = -np.diff(share)
    middle = 0.5 * (vth[1:] + vth[:-1])
    if drop.sum() <= 0:
        raise MeasurementError("curve does not fall with threshold")
    centre = float(np.sum(drop * middle) / drop.sum())
    spread = float(np.sum(drop * (middle - centre) ** 2) / drop.sum())
    width = np.sqrt(max(spread, (0.5 * np.min(np.diff(vth))) ** 2))

    # least squares first, then passes weighted by each point's binomial spread at the fit
    # before, which makes the fit the binomial likelihood's
    weights = None
    for _ in range(WEIGHTED_PASSES + 1):
        try:
            (v50, sigma), covariance = curve_fit(_fraction, vth, share, p0=(centre, width), sigma=weights)
        except (RuntimeError, ValueError) as error:
            raise MeasurementError(f"erf fit failed ({error})") from None
        if not (np.isfinite(v50) and sigma > 0 and np.all(np.isfinite(covariance))):
            raise MeasurementError("erf fit did not converge, the points do not settle both v50 and sigma")
        centre, width = v50, sigma
        expected = np.clip(_fraction(vth, v50, sigma), 0.5 / strobes, 1 - 0.5 / strobes)
        weights = np.sqrt(expected * (1 - expected) / strobes)
    if not vth[0] <= v50 <= vth[-1]:
        raise MeasurementError(f"50% point {v50:g} lies outside the scan from {vth[0]:g} to {vth[-1]:g}")
    return Fit(float(v50), float(sigma))


def sigma_error(thresholds, strobes, fit_result):
    """Standard error of the fitted sigma from the binomial information of the points,
    with v50 fitted too."""
    vth, _, strobes = _checked(thresholds, np.zeros(np.size(thresholds)), strobes, MIN_POINTS)
    v50, sigma = fit_result
    z = (vth - v50) / sigma
    share = np.clip(_fraction(vth, v50, sigma), 1e-12, 1 - 1e-12)
    density = np.exp(-0.5 * z ** 2) / np.sqrt(2 * np.pi)
    slopes = np.vstack([density / sigma, density * z / sigma])
    information = (slopes * strobes / (share * (1 - share))) @ slopes.T
    try:
        covariance = np.linalg.inv(information)
    except np.linalg.LinAlgError:
        raise MeasurementError("the points do not settle sigma") from None
    return float(np.sqrt(covariance[1, 1]))


# LARGEST VALUE OF A NOISY PULSE

def maximum_spread(pulse, noise_response, height_sigmas, trials=20000, seed=1, window=None):
    """Mean and spread of the largest value of pulse plus stationary Gaussian noise, in
    units of the noise at one instant, over the samples in window (a slice).

    pulse and noise_response are sampled on one uniform grid; the noise is white noise
    through noise_response, and the pulse is scaled to height_sigmas at its peak. A
    continuous-time discriminator fires on this largest value, so its S-curve has this
    spread where a sampled one would have the noise at one instant."""
    try:
        shape = np.asarray(pulse, dtype=float)
        response = np.asarray(noise_response, dtype=float)
        height = float(height_sigmas)
    except (TypeError, ValueError):
        raise MeasurementError("pulse, noise response and height must be numbers") from None
    if shape.ndim != 1 or response.ndim != 1 or shape.size < 2 or response.size < 1:
        raise MeasurementError("pulse and noise response must be 1-D samples")
    if not (np.all(np.isfinite(shape)) and np.all(np.isfinite(response)) and np.isfinite(height)):
        raise MeasurementError("NaN or infinite value in the pulse, the noise response or the height")
    if shape.max() <= 0 or not np.any(response) or height <= 0:
        raise MeasurementError("the pulse, the noise response and the height must be positive")
    if not isinstance(trials, (int, np.integer)) or trials < 100:
        raise MeasurementError(f"{trials} trials, not a whole number of at least 100")
    response = response / np.sqrt(np.sum(response ** 2))
    signal = height * shape / shape.max()
    window = window or slice(0, shape.size)

    rng = np.random.default_rng(seed)
    length = shape.size + response.size - 1
    size = 1 << int(np.ceil(np.log2(length + response.size)))
    spectrum = np.fft.rfft(response, size)
    largest = []
    for start in range(0, trials, 1000):
        count = min(1000, trials - start)
        white = rng.standard_normal((count, length))
        noise = np.fft.irfft(np.fft.rfft(white, size, axis=1) * spectrum, size, axis=1)
        noise = noise[:, response.size - 1:response.size - 1 + shape.size]
        largest.append(np.max(signal[window] + noise[:, window], axis=1) - height)
    largest = np.concatenate(largest)
    return float(largest.mean()), float(largest.std())


def main():
    """Spread of the largest value of the channel's CR-RC2 pulse for white parallel and
    white series noise, at a few pulse heights."""
    tau, step = 0.96e-6, 5e-9
    time = np.arange(0.0, 16e-6, step)
    pulse = (time / tau) ** 2 * np.exp(-time / tau)
    top = slice(int(0.5e-6 / step), int(4e-6 / step))
    for name, response in (("parallel", pulse), ("series", np.gradient(pulse, step))):
        for height in (30, 100, 300):
            lift, spread = maximum_spread(pulse, response, height, window=top)
            print(f"{name}_{height}_lift = {lift:.4f}")
            print(f"{name}_{height}_spread = {spread:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

from typing import NamedTuple

import numpy as np
from scipy.optimize import curve_fit
from scipy.special import erfc

from galdre.measure import MeasurementError

MIN_POINTS = 5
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

    try:
        (v50, sigma), covariance = curve_fit(_fraction, vth, share, p0=(centre, width))
    except (RuntimeError, ValueError) as error:
        raise MeasurementError(f"erf fit failed ({error})") from None
    if not (np.isfinite(v50) and sigma > 0 and np.all(np.isfinite(covariance))):
        raise MeasurementError("erf fit did not converge, the points do not settle both v50 and sigma")
    if not vth[0] <= v50 <= vth[-1]:
        raise MeasurementError(f"50% point {v50:g} lies outside the scan from {vth[0]:g} to {vth[-1]:g}")
    return Fit(float(v50), float(sigma))

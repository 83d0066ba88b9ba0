"""Parameters of the Verilog-A channel model from the block simulations."""

import numpy as np
from scipy.optimize import least_squares

from galdre.measure import MeasurementError

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / ELECTRON


def _finite(*arrays):
    for array in arrays:
        if np.size(array) == 0 or not np.all(np.isfinite(array)):
            raise MeasurementError("block data is empty or not finite")


def _check(result, what, limit):
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or not np.isfinite(worst) or worst > limit:
        raise MeasurementError(f"{what} fit failed (worst residual {worst:.3g})")
    return worst


def softplus(x):
    return np.logaddexp(0.0, x)


def softclamp(u, low, high, knee):
    """Unit slope between low and high, bending into each limit over about knee."""
    return u - knee * softplus((u - high) / knee) + knee * softplus((low - u) / knee)


# RESET TRANSISTOR
def reset_current(vcsa, vin, vcsa_q, log_is, slope, offset, ut):
    """Mf in weak inversion with its source and well on the CSA output: the gate drive
    grows with vcsa, and the drain term closes the channel as vcsa approaches vin."""
    return np.exp(log_is + (vcsa - vcsa_q) / (slope * ut)) * (1 - np.exp(-(vcsa - vin) / ut)) - offset


def fit_reset(current, vin, vcsa, vcsa_q, ut):
    """Mf's current against its terminals, from the DC sweep of the detector current."""
    current, vin, vcsa = (np.asarray(a, dtype=float) for a in (current, vin, vcsa))
    _finite(current, vin, vcsa)
    if current.size < 8:
        raise MeasurementError("reset curve has too few points")
    scale = np.abs(current) + 5e-12

    def residual(p):
        return (reset_current(vcsa, vin, vcsa_q, p[0], p[1], p[2] * 1e-12, ut) - current) / scale

    result = least_squares(residual, [np.log(20e-12), 1.4, 0.0])
    _check(result, "reset", 0.1)
    return {"reset_is": float(np.exp(result.x[0])), "reset_n": float(result.x[1]),
            "reset_offset": float(result.x[2] * 1e-12)}


# AMPLIFIER AND SHAPER CURVES
def rail(v, low, high, knee):
    """Output limits of the model's amplifiers, in volts of output: a conductance a
    thousand times the amplifier's own that sets in over a quarter of the knee."""
    sharp = knee / 4
    return 1000 * sharp * (softplus((v - high) / sharp) - softplus((low - v) / sharp))


def fit_amplifier_curve(vin, vout, vin_q, vout_q, below, above, input_range=0.02, conductance=None, load=None):
    """Open-loop DC transfer of an inverting amplifier from points of a closed-loop sweep,
    as the model writes it: (vout - vout_q) + a0 (vin - vin_q) + rail(vout) + the load's
    current over the output conductance = 0. Points from below to above vout_q set a0.
    Points whose input has left vin_q by more than input_range are dropped: there the
    sweep has driven the loop out of its range (the CSA input collapses once the feedback
    can no longer carry the detector current) and the points trace other devices. load,
    a function of (vout, vin), is the current of elements that the model holds apart
    from the amplifier, such as the CSA's Mf and Mpz."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    _finite(vin, vout)
    inside = np.abs(vin - vin_q) <= input_range
    vin, vout = vin[inside], vout[inside]
    if vin.size < 8:
        raise MeasurementError("amplifier curve has too few points within its input range")
    near = (vout > vout_q - below) & (vout < vout_q + above)
    if np.count_nonzero(near) < 5 or np.ptp(vin[near]) <= 0:
        raise MeasurementError("amplifier curve has no points near its operating point")
    a0 = -np.polyfit(vin[near], vout[near], 1)[0]
    if not a0 > 1:
        raise MeasurementError(f"amplifier curve is not inverting with gain (slope {-a0:.3g})")
    loaded = np.zeros_like(vout)
    if load is not None:
        loaded = (load(vout, vin) - load(np.array([vout_q]), np.array([vin_q]))[0]) / conductance

    def residual(p):
        low, high, knee = p
        return (vout - vout_q) + a0 * (vin - vin_q) + loaded + rail(vout, low, high, abs(knee) + 1e-3)

    result = least_squares(residual, [vout.min() - 0.05, vout.max() + 0.05, 0.05], loss="soft_l1", f_scale=0.01)
    low, high, knee = result.x
    if not low < vout_q < high:
        raise MeasurementError("amplifier limits do not enclose its operating point")
    return {"a0": float(a0), "low": float(low), "high": float(high), "knee": float(abs(knee) + 1e-3)}


def fit_shaper_curve(vin, vout, vin_q, vout_q, window):
    """Shaper DC transfer, vout = vout_q + clamp(u + curve u^2) with u = -gain (vin - vin_q)."""
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    _finite(vin, vout)
    order = np.argsort(vin)
    vin, vout = vin[order], vout[order]
    near = np.abs(vout - vout_q) < window
    if np.count_nonzero(near) < 5:
        raise MeasurementError("shaper curve has no points near its operating point")
    gain = -np.polyfit(vin[near], vout[near], 1)[0]
    if not gain > 1:
        raise MeasurementError(f"shaper curve is not inverting with gain (slope {-gain:.3g})")

    def residual(p):
        low, high, knee, curve = p
        u = -gain * (vin - vin_q)
        return vout_q + softclamp(u + curve * u * u, low, high, abs(knee) + 1e-3) - vout

    result = least_squares(residual, [vout.min() - vout_q, vout.max() - vout_q, 0.05, 0.0],
                           loss="soft_l1", f_scale=0.005)
    low, high, knee, curve = result.x
    return {"gain": float(gain), "low": float(low), "high": float(high),
            "knee": float(abs(knee) + 1e-3), "curve": float(curve)}


# FRONT END, SMALL SIGNAL
FRONT_END_FREE = ("cf", "cin", "csa_g", "csa_cout", "cpz", "cpin", "rd", "c2", "gain_g", "gain_cout")


def front_end_response(freq, p, cdet):
    """Charge transfer to the CSA output and to gout (V/C) of the model's front end, with
    the current of the detector source pulled out of in."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    one = np.ones_like(s)
    gf_c, gf_in = p["gf_c"], p["gf_in"]
    gpz_c, gpz_p = p["gpz_c"], p["gpz_p"]
    csa_gm = p["csa_a0"] * p["csa_g"]
    gain_gm = p["gain_a0"] * p["gain_g"]
    yf = s * p["cf"]
    ypz = s * p["cpz"]
    yd = 1 / p["rd"] + s * p["c2"]
    matrix = np.zeros((s.size, 4, 4), dtype=complex)
    # in: detector, input capacitance, Cf, Mf current from csa (gf_c dVc + gf_in dVin)
    matrix[:, 0, 0] = s * (cdet + p["cin"]) + yf - gf_in
    matrix[:, 0, 1] = -yf - gf_c
    # csa: amplifier, output capacitance, Cf, Mf, Cpz and Mpz
    matrix[:, 1, 0] = csa_gm * one - yf + gf_in
    matrix[:, 1, 1] = p["csa_g"] + s * p["csa_cout"] + yf + gf_c + ypz + gpz_c
    matrix[:, 1, 2] = -ypz + gpz_p
    # pzin: Cpz, Mpz, its own capacitance, Rd and C2
    matrix[:, 2, 1] = -ypz - gpz_c
    matrix[:, 2, 2] = ypz - gpz_p + s * p["cpin"] + yd
    matrix[:, 2, 3] = -yd
    # gout: gain amplifier and its output capacitance
    matrix[:, 3, 2] = gain_gm * one - yd
    matrix[:, 3, 3] = p["gain_g"] + s * p["gain_cout"] + yd
    drive = np.zeros((s.size, 4), dtype=complex)
    drive[:, 0] = -1
    volts = np.linalg.solve(matrix, drive[..., None])[..., 0]
    # a current I out of in is a charge I/s
    return volts[:, 1] * s, volts[:, 3] * s


FIT_BAND = (2e3, 3e6)


def fit_front_end(fixed, start, data):
    """Small-signal elements of the model's front end from the closed-loop AC runs.
    data maps a detector capacitance to (freq, csa transfer, gout transfer), each in V/C."""
    names = [n for n in FRONT_END_FREE]
    x0 = np.log([start[n] for n in names])
    sets = []
    for cdet, (freq, csa, gout) in data.items():
        band = (freq >= FIT_BAND[0]) & (freq <= FIT_BAND[1])
        _finite(csa[band], gout[band])
        sets.append((cdet, freq[band], csa[band], gout[band]))

    def residual(x):
        p = dict(fixed, **dict(zip(names, np.exp(x))))
        parts = []
        for cdet, freq, csa, gout in sets:
            model_csa, model_gout = front_end_response(freq, p, cdet)
            parts.append(np.log(model_csa / csa))
            parts.append(np.log(model_gout / gout))
        errors = np.concatenate(parts)
        return np.concatenate([errors.real, errors.imag])

    result = least_squares(residual, x0, x_scale=1.0, max_nfev=4000)
    worst = _check(result, "front end", 0.05)
    fitted = dict(zip(names, (float(v) for v in np.exp(result.x))))
    return fitted, worst


# SHAPER, SMALL SIGNAL
def shaper_response(freq, gain, omega, quality, tau):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    return -gain / (1 + s / (omega * quality) + (s / omega) ** 2) / (1 + s * tau)


def fit_shaper(freq, response):
    freq, response = np.asarray(freq, dtype=float), np.asarray(response)
    band = (freq >= 1e3) & (freq <= 1.5e6)
    _finite(response[band])
    gain0 = float(abs(response[freq <= freq[band][0]][-1]))

    def residual(x):
        errors = np.log(shaper_response(freq[band], *np.exp(x)) / response[band])
        return np.concatenate([errors.real, errors.imag])

    result = least_squares(residual, np.log([gain0, 2 * np.pi * 150e3, 0.6, 20e-9]))
    worst = _check(result, "shaper", 0.05)
    gain, omega, quality, tau = (float(v) for v in np.exp(result.x))
    return {"shaper_gain": gain, "shaper_omega": omega, "shaper_q": quality, "shaper_tau": tau}, worst


# DISCRIMINATOR
def comparator_trips(time, vin, hit, vddd):
    """Input level at the first rise and the first fall of hit on a slow ramp."""
    high = hit > vddd / 2
    edges = np.flatnonzero(np.diff(high.astype(int)))
    rises = [i for i in edges if not high[i]]
    falls = [i for i in edges if high[i]]
    if not rises or not falls:
        raise MeasurementError("discriminator ramp gave no rise and fall of hit")
    return float(vin[rises[0] + 1]), float(vin[falls[0] + 1])


def comparator_delay(time, vin, hit, vddd, level):
    """Time from the input crossing level to hit crossing half of vddd, on the first rise."""
    up = np.flatnonzero((vin[:-1] < level) & (vin[1:] >= level))
    out = np.flatnonzero((hit[:-1] < vddd / 2) & (hit[1:] >= vddd / 2))
    if up.size == 0 or out.size == 0 or time[out[0]] < time[up[0]]:
        raise MeasurementError("discriminator step gave no delayed rise of hit")
    return float(time[out[0] + 1] - time[up[0] + 1])


def smooth_comparator(hysteresis, delay, overdrive):
    """Feedback h, width w and time constant tau of tau dy/dt = tanh((x + h y)/w) - y,
    whose trips lie hysteresis apart and whose rise after an overdrive step takes delay."""
    if not hysteresis > 0 or not delay > 0:
        raise MeasurementError("discriminator hysteresis and delay must be positive")
    ratio = 4.0
    # fold of y = tanh((x + h y)/w): x = w atanh(y) - h y with w/(1 - y^2) = h
    fold_y = np.sqrt(1 - 1 / ratio)
    half = abs(np.arctanh(fold_y) / ratio - fold_y)
    feedback = hysteresis / 2 / half
    width = feedback / ratio
    # delay per unit tau by integration from the low state
    steps = 20000
    dt = 20.0 / steps
    y = -1.0
    for _ in range(2000):
        y += 0.01 * (np.tanh((-overdrive + feedback * y) / width) - y)
    crossing = None
    for k in range(steps):
        y += dt * (np.tanh((overdrive + feedback * y) / width) - y)
        if y >= 0:
            crossing = (k + 1) * dt
            break
    if crossing is None:
        raise MeasurementError("smooth comparator does not trip at the step's overdrive")
    return {"disc_feedback": float(feedback), "disc_width": float(width), "disc_tau": float(delay / crossing)}

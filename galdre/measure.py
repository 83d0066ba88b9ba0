"""Waveform measurements of the Galdre benches."""

from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give the requested figure."""


# READING

def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    Returns a dict of column name to float array. Every row must have as many
    numbers as the header has names.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two rows of data")
    names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasurementError(f"{path}: first line is not a header of vector names")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {' '.join(fields)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    return {name: data[:, index] for index, name in enumerate(names)}


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasurementError("time and value must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("NaN or infinite sample")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time runs backwards")
    # ngspice can write a breakpoint twice; the later sample of a repeated time is kept
    keep = np.append(step > 0, True)
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise MeasurementError("fewer than two distinct times")
    return time, value


def _window(time, value, start, stop):
    time, value = _checked(time, value)
    if stop <= start:
        raise MeasurementError(f"empty window {start} to {stop}")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"window {start} to {stop} holds fewer than two samples")
    return time[inside], value[inside]


LONG_TRANSIENT_OP_MARK = "galdre: long transient operating point"


def check_operating_points(log, dc_only=False):
    """Fail when ngspice fell back to its short transient operating point.

    The default fallback runs 10 us, which leaves the millisecond filters and latches of
    the channel unsettled, so a run that used it gives no figures. A deck that sets a
    50 ms transient operating point (optran) says so in the log, and its fallback is
    accepted, because 50 ms, the start-up limit, settles the channel from power-up.
    With dc_only, any transient fallback fails the run: the noise deck's .noise read
    180.8 e at slow and 85 C from such an operating point against 92.9 e from the DC one.
    """
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    if "Transient op started" in text and (dc_only or LONG_TRANSIENT_OP_MARK not in text):
        kind = "transient" if dc_only else "short transient"
        raise MeasurementError(f"{log}: a DC operating point failed and ngspice used a {kind} one")


def check_names(log):
    """Fail when ngspice ignored a seed or an initial condition on a node that does not exist.

    ngspice only warns about a .nodeset or .ic on a missing node and goes on, so a net renamed
    by extraction would silently lose its seed.
    """
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log}: no such file")
    for line in log.read_text(errors="replace").splitlines():
        if "non-existent node" in line:
            raise MeasurementError(f"{log}: {line.strip()}")


# PULSE FIGURES

def baseline(time, value, start, stop):
    """Time-weighted mean of the waveform over [start, stop]."""
    t, v = _window(time, value, start, stop)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def peak(time, value, start, stop):
    """Largest value in [start, stop] and its time, refined by a parabola through the
    three samples around it."""
    t, v = _window(time, value, start, stop)
    index = int(np.argmax(v))
    if 0 < index < len(v) - 1:
        t0, t1, t2 = t[index - 1:index + 2]
        v0, v1, v2 = v[index - 1:index + 2]
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                c = v1 - a * t1 * t1 - b * t1
                return float(vertex), float(a * vertex * vertex + b * vertex + c)
    return float(t[index]), float(v[index])


def peaking_time(time, value, charge_start, stop):
    """Time from the start of the input charge to the maximum of the pulse."""
    t_peak, _ = peak(time, value, charge_start, stop)
    return t_peak - charge_start


def undershoot(time, value, base, amplitude, start, stop):
    """Depth below the baseline after the pulse, as a fraction of the pulse amplitude.

    A waveform that stays above the baseline over [start, stop] has no undershoot and
    gives 0.
    """
    if amplitude <= 0:
        raise MeasurementError("pulse amplitude must be positive")
    _, v = _window(time, value, start, stop)
    return float(max(0.0, base - v.min()) / amplitude)


def tail(time, value, base, amplitude, start, stop):
    """Height above the baseline after the pulse, as a fraction of the pulse amplitude.

    A waveform that stays at or below the baseline over [start, stop] gives 0.
    """
    if amplitude <= 0:
        raise MeasurementError("pulse amplitude must be positive")
    _, v = _window(time, value, start, stop)
    return float(max(0.0, v.max() - base) / amplitude)


def rising_edges(time, value, low, high):
    """Count rising edges that go from below low to above high, so chatter between the
    two levels is not counted twice."""
    if not low < high:
        raise MeasurementError("low level must lie below high level")
    _, v = _checked(time, value)
    armed = v[0] < low
    count = 0
    for sample in v[1:]:
        if armed and sample > high:
            count += 1
            armed = False
        elif sample < low:
            armed = True
    return count


# TRANSFER FIGURES

def least_squares_inl(charges, amplitudes, full_scale=None):
    """Largest deviation from the least-squares line, in percent of the output at the
    full-scale charge (the largest charge unless given)."""
    q = np.asarray(charges, dtype=float)
    v = np.asarray(amplitudes, dtype=float)
    if q.ndim != 1 or q.shape != v.shape or q.size < 3:
        raise MeasurementError("need at least three charges with one amplitude each")
    if not (np.all(np.isfinite(q)) and np.all(np.isfinite(v))):
        raise MeasurementError("NaN or infinite point")
    if len(np.unique(q)) != q.size:
        raise MeasurementError("charges repeat")
    slope, offset = np.polyfit(q, v, 1)
    if slope <= 0:
        raise MeasurementError("transfer does not rise with charge")
    q_full = q.max() if full_scale is None else float(full_scale)
    residual = v - (slope * q + offset)
    return float(100.0 * np.abs(residual).max() / (slope * q_full + offset))


def gain_error(gain, reference):
    """Relative difference of two gains, in percent of the reference."""
    if reference == 0 or not np.isfinite(reference) or not np.isfinite(gain):
        raise MeasurementError("reference gain must be finite and non-zero")
    return float(100.0 * abs(gain / reference - 1.0))


# NOISE SUMMARY

def read_noise_summary(path):
    """Per-device integrated output noise from ngspice's `print all` of a noise summary.

    Returns (total, devices): the rms output noise and a dict of device name to its rms
    noise. A device's total is the entry whose name is not a part of another entry's
    (`...xm1.nsg13_hv_pmos`, not `...xm1.nsg13_hv_pmos_idid`). Names lose the `onoise_total_`
    prefix, the element letter and the model name, so `n.xchannel.xcsa.xm1.nsg13_hv_pmos`
    becomes `xchannel.xcsa.xm1`.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    entries = {}
    total = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.rpartition(" = ")
        if not equals:
            raise MeasurementError(f"{path}:{number}: not a `name = value` line")
        try:
            rms = float(value)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()}") from None
        if not np.isfinite(rms) or rms < 0:
            raise MeasurementError(f"{path}:{number}: noise must be finite and not negative")
        if name == "onoise_total":
            total = rms
        elif name.startswith("onoise_total_"):
            entries[name[len("onoise_total_"):]] = rms
    if total is None or not entries:
        raise MeasurementError(f"{path}: no onoise_total summary")

    groups = {}
    for name in entries:
        head, _, tail = name.rpartition(".")
        groups.setdefault(head, []).append(tail)
    devices = {}
    for head, tails in groups.items():
        for tail in tails:
            if any(tail != other and tail.startswith(other) and tail[len(other)] in "_ " for other in tails):
                continue
            label = head.split(".", 1)[1] if head[:2] in ("n.", "r.", "m.") else head
            devices[label or tail] = entries[f"{head}.{tail}" if head else tail]
    return total, devices

"""Post-processing of the Galdre benches: reads what a deck wrote in its run folder and
prints figures as `name = number` lines."""

import os
import sys
from pathlib import Path

import numpy as np

from galdre import measure

ELECTRON = 1.602176634e-19
FULL_SCALE_FC = 28.0
NOMINAL_GAIN_MV_FC = 50.0

# logic levels of hit, as shares of vddd
HIT_LOW = 0.3
HIT_HIGH = 0.7

# detector pulses of the benches start here, after the baseline window
PULSE_START = 5e-6
BASELINE_WINDOW = (3e-6, 4.95e-6)


def pulse(table, start=PULSE_START, stop=None, window=None):
    """Baseline, peak time and amplitude of one pulse on v(out)."""
    time, out = table["time"], table["v(out)"]
    window = window or (start - 2e-6, start - 0.05e-6)
    base = measure.baseline(time, out, *window)
    t_peak, v_peak = measure.peak(time, out, start, stop or start + 7e-6)
    return base, t_peak, v_peak - base


COUNT_BITS = 10


def sequencer_count(table, vddd):
    """The sequencer's count once done has risen, read from its bit vectors at the end."""
    done = table["v(done)"]
    if not np.any(done[:-1] < 0.5 * vddd) or done[-1] < HIT_HIGH * vddd:
        raise measure.MeasurementError("the sequencer did not raise done within the run")
    count = 0
    for bit in range(COUNT_BITS):
        level = table[f"v(c{bit})"][-1]
        if HIT_LOW * vddd < level < HIT_HIGH * vddd:
            raise measure.MeasurementError(f"count bit {bit} ends between the logic levels")
        count += (level > 0.5 * vddd) << bit
    return count


def function(folder):
    table = measure.read_table(folder / "function.txt")
    vddd = table["v(vddd)"].mean()
    analog = measure.rising_edges(table["time"], table["v(hit)"], HIT_LOW * vddd, HIT_HIGH * vddd)
    return {"hits": sequencer_count(table, vddd), "analog_hits": analog}


def channel(folder):
    table = measure.read_table(folder / "channel.txt")
    base, _, amplitude = pulse(table)
    peaking = measure.peaking_time(table["time"], table["v(out)"], PULSE_START, PULSE_START + 7e-6)
    return {
        "baseline_v": base,
        "gain_mv_fc": 1000 * amplitude / 10.0,
        "peak_time_us": 1e6 * peaking,
    }


LINEARITY_CHARGES_FC = (0.25, 0.5, 1, 2, 4, 7, 10, 14, 20, 28)


def linearity(folder):
    amplitudes = []
    for charge in LINEARITY_CHARGES_FC:
        amplitudes.append(pulse(measure.read_table(folder / f"linearity_{charge:g}"))[2])
    slope = np.polyfit(LINEARITY_CHARGES_FC, amplitudes, 1)[0]
    full = measure.read_table(folder / f"linearity_{FULL_SCALE_FC:g}")
    csa = full["v(xchannel.csaout)"]
    figures = {
        "inl_pct": measure.least_squares_inl(LINEARITY_CHARGES_FC, amplitudes, FULL_SCALE_FC),
        "slope_mv_fc": 1000 * slope,
        "csa_swing_mv": 1000 * (csa.max() - csa[0]),
    }
    if "SIGNOFF_VDD" in os.environ:
        figures["csa_room_mv"] = 1000 * (float(os.environ["SIGNOFF_VDD"]) - csa.max())
    return figures


def noise(folder):
    base, _, amplitude = pulse(measure.read_table(folder / "noise_pulse.txt"))
    spectrum = measure.read_table(folder / "noise_spectrum.txt")
    frequency, density = spectrum["frequency"], spectrum["onoise_spectrum"]
    if np.any(np.diff(frequency) <= 0) or frequency.size < 10:
        raise measure.MeasurementError("noise spectrum frequencies do not increase")
    rms = float(np.sqrt(np.trapezoid(density ** 2, frequency)))
    volts_per_electron = amplitude / 10e-15 * ELECTRON
    return {"out_noise_uv": 1e6 * rms, "enc_e": rms / volts_per_electron}


def leakage(folder):
    table = measure.read_table(folder / "leakage.txt")
    base, t_peak, amplitude = pulse(table)
    after = (table["time"], table["v(out)"], base, amplitude, t_peak + 8e-6, table["time"][-1])
    return {
        "undershoot_pct": 100 * measure.undershoot(*after),
        "tail_pct": 100 * measure.tail(*after),
        "peak_v": amplitude,
    }


def baseline(folder):
    quiet = measure.read_table(folder / "baseline_0.txt")
    leaky = measure.read_table(folder / "baseline_2e-11.txt")
    base0, _, full_scale = pulse(quiet, start=10e-6, window=(5e-6, 9.9e-6))
    base20 = measure.baseline(leaky["time"], leaky["v(out)"], 5e-6, 20e-6)
    return {
        "baseline_0pa_v": base0,
        "baseline_20pa_v": base20,
        "shift_pct": 100 * abs(base20 - base0) / full_scale,
    }


STROBE_START = 20e-6


def testmode(folder):
    table = measure.read_table(folder / "testmode.txt")
    gain_detector = pulse(table)[2] / 10.0
    before = (table["time"] > STROBE_START - 2e-6) & (table["time"] < STROBE_START)
    step = float(np.mean(table["v(vinj_hi)"][before] - table["v(vinj_lo)"][before]))
    cinj_ff = float(np.mean(table["v(cinjff)"]))
    gain_injection = pulse(table, start=STROBE_START)[2] / (cinj_ff * step)
    return {
        "gain_detector_mv_fc": 1000 * gain_detector,
        "gain_testmode_mv_fc": 1000 * gain_injection,
        "gain_error_pct": measure.gain_error(gain_injection, gain_detector),
    }


# threshold setting whose spread is measured, near 4 fC above the 0.8 V baseline
DISPERSION_VTH = 1.0


RAMP_START = 20e-6


def dispersion(folder):
    table = measure.read_table(folder / "dispersion.txt")
    gain = pulse(table)[2] / 10.0
    ramp = table["time"] >= RAMP_START
    vddd = table["v(vddd)"].mean()
    high = table["v(hit)"][ramp] > 0.5 * vddd
    if high[0] or not high.any():
        raise measure.MeasurementError("hit does not rise once during the threshold ramp")
    trip = float(table["v(vth)"][ramp][np.argmax(high)])
    return {"trip_vth_v": trip, "threshold_fc": (DISPERSION_VTH - trip) / gain}


RAMP_END = 10e-6


def startup(folder):
    table = measure.read_table(folder / "startup.txt")
    band = 0.01 * FULL_SCALE_FC * NOMINAL_GAIN_MV_FC / 1000
    time = table["time"]
    outside = np.abs(table["v(out)"] - table["v(vbl)"]) > band
    if outside[-1]:
        raise measure.MeasurementError("baseline still outside 1% of full scale at the end of the run")
    last = time[np.nonzero(outside)[0][-1] + 1] if outside.any() else time[0]
    return {"settle_ms": 1000 * max(last - RAMP_END, 0.0)}


def log_only(folder):
    return {}


BENCHES = {
    "log": log_only,
    "function": function,
    "channel": channel,
    "linearity": linearity,
    "noise": noise,
    "leakage": leakage,
    "baseline": baseline,
    "testmode": testmode,
    "dispersion": dispersion,
    "startup": startup,
}
# benches whose small-signal analyses are taken only at a DC operating point
DC_ONLY = {"noise"}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m galdre.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", Path.cwd()))
    try:
        measure.check_operating_points(folder / "run.log", dc_only=argv[1] in DC_ONLY)
        measure.check_names(folder / "run.log")
        figures = BENCHES[argv[1]](folder)
    except measure.MeasurementError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

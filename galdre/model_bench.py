"""The model bench: block simulations at one corner, the model's parameters from them, and
the model against the transistor channel on peak amplitude."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from galdre import measure, model_fit, post
from galdre.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
KIT_OSDI = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
CHARGES_FC = (1, 5, 10, 20, 28)
LEAKAGE = 20e-12
DETECTOR = 3e-12
HOLDER_STEP = 0.3
DISCRIMINATOR_OVERDRIVE = 0.05
PULSE_START = 5e-6
RESET_FIT_LIMIT = 400e-12


class SimulationError(RuntimeError):
    """A block or channel simulation that did not run to its end."""


# RUNNING NGSPICE
def write_spiceinit(folder, extra=()):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in KIT_OSDI]
    lines += [f"osdi {path}" for path in extra]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, includes=(), params=None):
    """A deck from benches/model with the corner's header and netlists included after its
    title line, its parameters set, and its own includes made absolute."""
    lines = Path(deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.lower().startswith(".include "):
            target = line.split(None, 1)[1].strip()
            if (ROOT / target).is_file():
                line = f".include {ROOT / target}"
        body.append(line)
    head = [lines[0]] + [f".include {path}" for path in includes]
    if params:
        head.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in params.items()))
    return "\n".join(head + body) + "\n"


def run(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    failed = [line for line in output.splitlines()
              if line.lower().startswith("error") or "simulation(s) aborted" in line
              or "timestep too small" in line]
    if result.returncode != 0 or failed:
        raise SimulationError(f"{deck}: ngspice failed ({failed[0] if failed else result.returncode})")
    measure.check_operating_points(log)
    measure.check_names(log)
    return output


def run_seeded(folder, name, text):
    """Run a deck after an operating-point pass whose node voltages seed it as nodesets.
    At the cold corner ngspice's Newton, gmin and source stepping fail on these decks,
    and each analysis would otherwise fall back to its own 50 ms transient."""
    control = text.index(".control")
    first = text[:control] + (".control\noptran 1 1 1 10u 50m 0\n"
                              f"echo \"{measure.LONG_TRANSIENT_OP_MARK}\"\nop\nprint all > {name}_nodes.txt\n.endc\n.end\n")
    run(folder, f"{name}_point", first)
    seeds = []
    for line in (folder / f"{name}_nodes.txt").read_text().splitlines():
        node, _, value = line.partition(" = ")
        node = node.strip()
        if value and "#" not in node and not node.startswith("@"):
            seeds.append(f".nodeset v({node})={float(value):.10g}")
    if not seeds:
        raise SimulationError(f"{folder / name}: the operating-point pass gave no node voltages")
    (folder / f"{name}_seeds.sp").write_text("\n".join(seeds) + "\n")
    return run(folder, name, text[:control] + f".include {name}_seeds.sp\n\n" + text[control:])


def read_print(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        if "=" in line:
            name, value = line.split("=", 1)
            values[name.strip()] = float(value)
    if not values:
        raise MeasurementError(f"{path}: no values")
    return values


def read_ac(path):
    """Frequency and complex vectors of an ngspice AC wrdata file (two columns each)."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = lines[0]
    try:
        data = np.array([[float(field) for field in fields] for fields in lines[1:]])
    except ValueError:
        raise MeasurementError(f"{path}: not a number") from None
    if data.ndim != 2 or data.shape[1] != len(names) or data.shape[0] < 10 or names[0] != "frequency":
        raise MeasurementError(f"{path}: not an AC table")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or infinite value")
    vectors = {}
    for index in range(1, len(names), 2):
        vectors[names[index]] = data[:, index] + 1j * data[:, index + 1]
    return data[:, 0], vectors


def read_sweeps(folder, names):
    """Sweeps that run outwards from one point, joined in order of their first column."""
    parts = [measure.read_table(folder / name) for name in names]
    keys = list(parts[0])
    if any(list(part) != keys for part in parts):
        raise MeasurementError(f"{folder}: sweeps {', '.join(names)} hold different vectors")
    joined = {key: np.concatenate([part[key] for part in parts]) for key in keys}
    order = np.argsort(joined[keys[0]], kind="stable")
    return {key: value[order] for key, value in joined.items()}


# BLOCK SIMULATIONS
def block_parameters(folder, includes, temp):
    ut = model_fit.thermal_voltage(temp)
    params = {}

    # front end with the shaper as its load
    run_seeded(folder, "front_end", compose(DECKS / "front_end.sp", includes, {"ileak": LEAKAGE}))
    point = read_print(folder / "operating_point.txt")
    vin_q, vcsa_q, vpz_q, vgout_q = (point[k] for k in ("v(in)", "v(csaout)", "v(pzin)", "v(gout)"))
    reset = read_sweeps(folder, ["reset_down.txt", "reset_up.txt"])
    # Mf's weak-inversion law holds to about 400 pA, which a 28 fC pulse reaches
    weak = reset["i-sweep"] <= RESET_FIT_LIMIT
    fit = model_fit.fit_reset(reset["i-sweep"][weak], reset["v(in)"][weak], reset["v(csaout)"][weak], vcsa_q, ut)
    params.update(fit)
    # the CSA's curve joins the fine reset sweep, which holds the signal's range, to the wide one
    csa_curve = read_sweeps(folder, ["csa_down.txt", "csa_up.txt"])
    csa_in = np.concatenate([reset["v(in)"], csa_curve["v(in)"]])
    csa_out = np.concatenate([reset["v(csaout)"], csa_curve["v(csaout)"]])
    csa = model_fit.fit_amplifier_curve(csa_in, csa_out, vin_q, vcsa_q, 0.1, 0.1)
    # pulses move gout down by up to 0.75 V
    curve = read_sweeps(folder, ["gain_down.txt", "gain_up.txt"])
    gain = model_fit.fit_amplifier_curve(curve["v(pzin)"], curve["v(gout)"], vpz_q, vgout_q, 0.8, 0.1)
    params.update(csa_in_q=vin_q, csa_out_q=vcsa_q, csa_a0=csa["a0"], csa_low=csa["low"],
                  csa_high=csa["high"], csa_knee=csa["knee"])
    params.update(gain_in_q=vpz_q, gain_out_q=vgout_q, gain_a0=gain["a0"], gain_low=gain["low"],
                  gain_high=gain["high"], gain_knee=gain["knee"])

    def slopes(vdrain):
        step = 1e-6
        current = lambda a, b: model_fit.reset_current(a, b, vcsa_q, np.log(fit["reset_is"]),
                                                       fit["reset_n"], 0.0, ut)
        return ((current(vcsa_q + step, vdrain) - current(vcsa_q - step, vdrain)) / (2 * step),
                (current(vcsa_q, vdrain + step) - current(vcsa_q, vdrain - step)) / (2 * step))

    pz_ratio = 20.0
    gf_c, gf_in = slopes(vin_q)
    gpz_c, gpz_p = slopes(vpz_q)
    fixed = dict(gf_c=gf_c, gf_in=gf_in, gpz_c=pz_ratio * gpz_c, gpz_p=pz_ratio * gpz_p,
                 csa_a0=csa["a0"], gain_a0=gain["a0"])
    data = {}
    for cdet, name in ((DETECTOR, "closed_3p.txt"), (1e-15, "closed_0p.txt")):
        freq, vectors = read_ac(folder / name)
        s = 2j * np.pi * freq
        data[cdet] = (freq, vectors["v(csaout)"] * s, vectors["v(gout)"] * s)
    start = dict(cf=230e-15, cin=1e-12, csa_g=2e-6, csa_cout=1.5e-12, cpz=4.5e-12, cpin=0.1e-12,
                 rd=1.2e6, c2=0.75e-12, gain_g=1e-6, gain_cout=0.1e-12)
    small, worst = model_fit.fit_front_end(fixed, start, data)
    params.update(small)

    # The CSA's limits with Mf and the Mpz taken out, since the model holds them apart:
    # they draw 21 times the detector current from csaout in the sweep, far more than in a pulse.
    def feedback(vout, vin):
        law = lambda drain: model_fit.reset_current(vout, drain, vcsa_q, np.log(fit["reset_is"]),
                                                    fit["reset_n"], 0.0, ut)
        return law(vin) + pz_ratio * law(vpz_q)

    csa = model_fit.fit_amplifier_curve(csa_in, csa_out, vin_q, vcsa_q, 0.1, 0.1,
                                        conductance=small["csa_g"], load=feedback)
    params.update(csa_low=csa["low"], csa_high=csa["high"], csa_knee=csa["knee"])
    params["pz_ratio"] = pz_ratio
    params["front_end_fit_error"] = worst

    # shaper with the channel's loads on out
    shaper_params = {"vgout_q": vgout_q, "vpz_q": vpz_q, "vrefpz_q": point["v(vrefpz)"]}
    run_seeded(folder, "shaper", compose(DECKS / "shaper.sp", includes, shaper_params))
    shaper_point = read_print(folder / "shaper_point.txt")
    freq, vectors = read_ac(folder / "shaper_ac.txt")
    shaper, worst = model_fit.fit_shaper(freq, vectors["v(out)"])
    params.update(shaper)
    params["shaper_fit_error"] = worst
    curve = read_sweeps(folder, ["shaper_down.txt", "shaper_up.txt"])
    shape = model_fit.fit_shaper_curve(curve["v-sweep"], curve["v(out)"], shaper_point["v(in)"],
                                       shaper_point["v(out)"], 0.3)
    params.update(shaper_in_q=shaper_point["v(in)"], shaper_out_q=shaper_point["v(out)"], shaper_vbl=0.8,
                  shaper_dc_gain=shape["gain"], shaper_low=shape["low"], shaper_high=shape["high"],
                  shaper_knee=shape["knee"], shaper_curve=shape["curve"])

    # baseline holder between a driven output and pzin
    run_seeded(folder, "baseline_holder", compose(DECKS / "baseline_holder.sp", includes,
                                           {"vpz_q": vpz_q, "blh_step": HOLDER_STEP}))
    params.update(holder_parameters(folder))

    # discriminator
    run_seeded(folder, "discriminator", compose(DECKS / "discriminator.sp", includes))
    params.update(discriminator_parameters(folder))

    # injection
    run_seeded(folder, "injection", compose(DECKS / "injection.sp", includes, {"vin_q": vin_q}))
    params.update(injection_parameters(folder))
    return params


def holder_parameters(folder):
    point = read_print(folder / "holder_point.txt")
    freq, vectors = read_ac(folder / "holder_ac.txt")
    band = (freq >= 1.0) & (freq <= 30.0)
    admittance = -vectors["i(vpz)"][band] / vectors["v(out)"][band]
    rate = np.median(np.abs(admittance) * 2 * np.pi * freq[band])
    curve = measure.read_table(folder / "holder_curve.txt")
    current = -curve["i(vpz)"]
    sink, source = current.max(), -current.min()
    if not (sink > 0 and source > 0 and rate > 0):
        raise MeasurementError("holder curve gives no range or rate")
    step = measure.read_table(folder / "holder_step.txt")
    time, sunk = step["time"], -step["i(vpz)"]
    ramp = (time > 0.5e-3) & (time < 1.5e-3)
    slope = np.polyfit(time[ramp], sunk[ramp], 1)[0]
    swing = slope / rate
    if not 0 < swing < HOLDER_STEP:
        raise MeasurementError(f"holder step gives an input swing of {swing:.3g} V")
    return {"blh_rate": float(rate), "blh_range": float(min(sink, source)),
            "blh_offset": float(point["v(out)"] - point["v(vbl)"]), "blh_swing": float(swing)}


def discriminator_parameters(folder):
    ramp = measure.read_table(folder / "discriminator_ramp.txt")
    vddd = float(np.mean(ramp["v(vddd)"]))
    rise, fall = model_fit.comparator_trips(ramp["time"], ramp["v(out)"], ramp["v(hit)"], vddd)
    step = measure.read_table(folder / "discriminator_step.txt")
    delay = model_fit.comparator_delay(step["time"], step["v(out)"], step["v(hit)"], vddd, 1.0)
    hysteresis = rise - fall
    latch = model_fit.smooth_comparator(hysteresis, delay, DISCRIMINATOR_OVERDRIVE - (rise + fall) / 2 + 1.0)
    return dict(latch, disc_offset=(rise + fall) / 2 - 1.0, disc_hysteresis=hysteresis, disc_delay=delay)


def injection_parameters(folder):
    edge = measure.read_table(folder / "injection_edge.txt")
    table = measure.read_table(folder / "injection_step.txt")
    time, plate = table["time"], table["v(inj_plate)"]
    step = 0.2
    # The return source stays on while inj is high, so its steady current through the
    # switch is taken off the charge that vinj_lo delivers.
    during = (edge["time"] > 4.9e-6) & (edge["time"] < 5.9e-6)
    steady = (time > 13e-6) & (time < 14.9e-6)
    charge_in = abs(np.trapezoid(edge["i(vin)"][during], edge["time"][during]))
    held = float(np.mean(table["i(vlo)"][steady]))
    charge_lo = abs(np.trapezoid(edge["i(vlo)"][during] - held, edge["time"][during]))
    cinj = charge_in / step
    total = charge_lo / step
    fall = (edge["time"] > 5e-6) & (edge["time"] < 6e-6)
    settled = edge["v(inj_plate)"][fall]
    low_cross = edge["time"][fall][np.argmax(settled < 1.2 + 0.9 * step)]
    high_cross = edge["time"][fall][np.argmax(settled < 1.2 + 0.1 * step)]
    if not high_cross > low_cross:
        raise MeasurementError("injection plate does not fall to vinj_lo")
    gon = total / ((high_cross - low_cross) / np.log(9))
    back = (time > 15.1e-6) & (plate > 1.25) & (plate < 1.33)
    if np.count_nonzero(back) < 5:
        raise MeasurementError("injection plate does not return to vinj_hi")
    current = np.polyfit(time[back], plate[back], 1)[0] * total
    near = (time > 15.1e-6) & (plate > 1.385) & (plate < 1.395)
    if np.count_nonzero(near) < 2:
        raise MeasurementError("injection plate does not approach vinj_hi")
    slope_near = np.polyfit(time[near], plate[near], 1)[0] * total
    gap = 1.4 - float(np.mean(plate[near]))
    knee = gap / np.arctanh(min(slope_near / current, 0.999))
    return {"cinj": float(cinj), "cplate": float(total - cinj), "inj_gon": float(gon),
            "inj_return": float(current), "inj_return_knee": float(knee)}


# MODEL AGAINST TRANSISTORS
MODEL_PARAMETERS = (
    "cf cin csa_in_q csa_out_q csa_a0 csa_low csa_high csa_knee csa_g csa_cout reset_is reset_n "
    "reset_offset pz_ratio cpz cpin rd c2 gain_in_q gain_out_q gain_a0 gain_low gain_high gain_knee "
    "gain_g gain_cout shaper_in_q shaper_out_q shaper_vbl shaper_dc_gain shaper_gain shaper_omega "
    "shaper_q shaper_tau shaper_low shaper_high shaper_knee shaper_curve blh_rate blh_range blh_offset "
    "blh_swing disc_offset disc_feedback disc_width disc_tau cinj cplate inj_gon inj_return "
    "inj_return_knee").split()


def model_card(params, name="galdre"):
    values = " ".join(f"{key}={params[key]:.10g}" for key in MODEL_PARAMETERS)
    return f".model {name} galdre_channel {values}\n"


def compile_model(folder):
    osdi = Path(folder).resolve() / "channel.osdi"
    result = subprocess.run(["openvaf", str(ROOT / "model" / "channel.va"), "-o", str(osdi)],
                            capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise SimulationError(f"openvaf failed: {result.stdout}{result.stderr}")
    return osdi


def write_model_instance(folder, params):
    """The model in place of the channel, for the decks that include channel_instance.sp."""
    (folder / "channel_instance.sp").write_text(
        model_card(params) + "nchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 galdre\n")


def peaks(folder, prefix, charges=CHARGES_FC):
    return np.array([post.pulse(measure.read_table(folder / f"{prefix}{charge:g}"))[2] for charge in charges])


def agreement(model, transistors):
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0 or np.any(transistors <= 0):
        raise MeasurementError("peak lists differ in length or hold a non-positive transistor peak")
    return 100 * np.abs(model / transistors - 1)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    osdi = compile_model(folder)
    write_spiceinit(folder, [osdi])
    includes = [header, netlist]
    params = block_parameters(folder, includes, temp)
    with open(folder / "model_parameters.txt", "w") as handle:
        for key in sorted(params):
            handle.write(f"{key} = {params[key]:.10g}\n")

    # transistors: the channel with the extracted front end
    instance = [".include " + str(ROOT / "spice" / "channel.sp"), ".include " + str(ROOT / "benches" / "nodeset.inc"),
                "xchannel in out hit vth vbl iref vinj_hi vinj_lo inj vdd vddd 0 channel"]
    (folder / "channel_instance.sp").write_text("\n".join(instance) + "\n")
    run_seeded(folder, "transistors",
               compose(DECKS / "pulses.sp", includes).replace("wrdata pulse_", "wrdata transistor_"))

    # model: its own deck, with only the model's card
    write_model_instance(folder, params)
    run(folder, "model", compose(DECKS / "pulses.sp", [header]).replace("wrdata pulse_", "wrdata model_"))

    transistor_peaks = peaks(folder, "transistor_")
    model_peaks = peaks(folder, "model_")
    errors = agreement(model_peaks, transistor_peaks)
    for charge, peak_model, peak_transistors, error in zip(CHARGES_FC, model_peaks, transistor_peaks, errors):
        print(f"peak_model_{charge}fc_v = {peak_model:.6g}")
        print(f"peak_transistors_{charge}fc_v = {peak_transistors:.6g}")
        print(f"error_{charge}fc_pct = {error:.4g}")
    for key in sorted(params):
        print(f"param_{key} = {params[key]:.8g}")
    print(f"error_pct = {errors.max():.4g}")


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, KeyError, OSError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)

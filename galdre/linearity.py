"""Full linearity record of the channel model at each corner, from the parameters that a
model bench run left in its folder."""

import argparse
import sys
from pathlib import Path

import numpy as np

from galdre import measure, model_bench
from galdre.measure import MeasurementError

CHARGES_FC = np.round(np.linspace(0.25, 28.0, 112), 4)
FULL_SCALE_FC = 28.0


def read_parameters(path):
    values = model_bench.read_print(path)
    missing = [name for name in model_bench.MODEL_PARAMETERS if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return values


def record(folder):
    """Peak amplitude of the model at every charge, in a model bench's run folder."""
    folder = Path(folder).resolve()
    params = read_parameters(folder / "model_parameters.txt")
    work = folder / "linearity"
    work.mkdir(exist_ok=True)
    osdi = model_bench.compile_model(work)
    model_bench.write_spiceinit(work, [osdi])
    model_bench.write_model_instance(work, params)
    deck = model_bench.compose(model_bench.DECKS / "pulses.sp", [folder / "header.spice"])
    listed = " ".join(f"{charge:g}" for charge in CHARGES_FC)
    deck = deck.replace("foreach charge 1 5 10 20 28", f"foreach charge {listed}")
    # At the bench's 20 ns step ceiling the charge of the 10 ns input pulse is integrated
    # to about 0.1%, and its error jumps where the step sequence changes (at 10.54 fC at
    # tt), which shows as a step in the record. A 0.5 ns ceiling removes it.
    deck = deck.replace("  tran 20n 12u", "  tran 20n 12u 0 0.5n")
    model_bench.run(work, "linearity", deck.replace("wrdata pulse_", "wrdata record_"))
    amplitudes = model_bench.peaks(work, "record_", CHARGES_FC)
    return CHARGES_FC.copy(), amplitudes


def inl_curve(charges, amplitudes):
    """Deviation from the least-squares line at each charge, in percent of the output at
    full scale, and its worst."""
    worst = measure.least_squares_inl(charges, amplitudes, FULL_SCALE_FC)
    slope, offset = np.polyfit(charges, amplitudes, 1)
    deviation = 100 * (amplitudes - (slope * charges + offset)) / (slope * FULL_SCALE_FC + offset)
    return deviation, worst, slope


def write_record(path, charges, amplitudes, deviation):
    with open(path, "w") as handle:
        handle.write("charge_fc peak_v\n")
        for charge, amplitude in zip(charges, amplitudes):
            handle.write(f"{charge:.4f} {amplitude:.7f}\n")
    with open(Path(path).with_suffix(".inl.txt"), "w") as handle:
        handle.write("charge_fc inl_pct\n")
        for charge, value in zip(charges, deviation):
            handle.write(f"{charge:.4f} {value:.5f}\n")


def plot(curves, path, runs):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for corner, (charges, deviation, worst) in curves.items():
        axes.plot(charges, deviation, label=f"{corner} (worst {worst:.3f}%)")
    axes.axhline(0, color="0.6", linewidth=0.8)
    axes.set_xlabel("Charge at the input (fC)")
    axes.set_ylabel("INL (% of full scale)")
    axes.set_title(f"INL of the model, 3 pF and 20 pA ({runs})", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m galdre.linearity")
    parser.add_argument("folders", nargs="+", help="CORNER=RUN_FOLDER of a model bench run")
    parser.add_argument("--output", required=True, type=Path, help="folder for the records")
    parser.add_argument("--plot", type=Path)
    arguments = parser.parse_args(argv)
    arguments.output.mkdir(parents=True, exist_ok=True)
    curves = {}
    try:
        for item in arguments.folders:
            corner, _, folder = item.partition("=")
            if not folder:
                raise MeasurementError(f"{item}: give CORNER=RUN_FOLDER")
            charges, amplitudes = record(folder)
            deviation, worst, slope = inl_curve(charges, amplitudes)
            write_record(arguments.output / f"{corner}.txt", charges, amplitudes, deviation)
            curves[corner] = (charges, deviation, worst)
            print(f"inl_{corner}_pct = {worst:.4g}")
            print(f"slope_{corner}_mv_fc = {1000 * slope:.5g}")
        if arguments.plot:
            plot(curves, arguments.plot, "make linearity")
    except (MeasurementError, model_bench.SimulationError, OSError) as failure:
        print(f"linearity: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

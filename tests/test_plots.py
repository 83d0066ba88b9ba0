import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
_spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)

PNG_MAGIC = b"\x89PNG"


def write_table(path, names, columns):
    rows = "".join(" ".join(f"{value:.6e}" for value in row) + "\n" for row in zip(*columns))
    path.write_text(" ".join(names) + "\n" + rows)
    return path


# SYNTHETIC INPUTS

def pulse_run(folder):
    time = np.linspace(0, 12e-6, 601)
    rise = np.clip(time - 5e-6, 0, None) / 2e-6
    for charge in plots.PULSE_CHARGES_FC:
        out = 0.8 + 0.05 * charge * rise * np.exp(1 - rise)
        write_table(folder / f"transistor_{charge}", ("time", "v(out)"), (time, out))
    return folder


def noise_run(folder):
    frequency = np.logspace(1, 8, 141)
    density = 8e-6 / np.sqrt(1 + (frequency / 1e5) ** 2)
    write_table(folder / "noise_spectrum.txt", ("frequency", "onoise_spectrum"), (frequency, density))
    return folder


def scurve_points(folder):
    vth = np.linspace(0.99, 1.01, 11)
    count = np.round(100 * 0.5 * (1 - np.tanh((vth - 1.0) / 0.004)))
    return write_table(folder / "scurve_points.txt", ("vth_v", "count", "strobes"),
                       (vth, count, np.full(vth.size, 100)))


def response(folder):
    charges = np.linspace(0.25, 28.0, 112)
    return write_table(folder / "response.txt", ("charge_fc", "peak_v"), (charges, 0.05 * charges))


CASES = {
    "pulses": (pulse_run, "--run", "transistor_10", ["--label", "extracted, tt"]),
    "noise": (noise_run, "--run", "noise_spectrum.txt", ["--enc", "89.4", "--label", "extracted, fast, 85 C"]),
    "scurve": (scurve_points, "--points", "scurve_points.txt", ["--label", "model, tt"]),
    "spectrum": (response, "--response", "response.txt", ["--enc", "80", "--label", "model, tt"]),
}


def run(command, tmp_path):
    make, option, _, extra = CASES[command]
    source = make(tmp_path)
    output = tmp_path / f"{command}.png"
    code = plots.main([command, option, str(source), *extra, "--output", str(output)])
    return code, output


# GOOD INPUT

@pytest.mark.parametrize("command", CASES)
def test_good_input_gives_a_png(command, tmp_path):
    code, output = run(command, tmp_path)
    assert code == 0
    assert output.read_bytes()[:4] == PNG_MAGIC


# REFUSED INPUT

@pytest.mark.parametrize("command", CASES)
def test_missing_file_is_refused(command, tmp_path, capsys):
    make, option, name, extra = CASES[command]
    make(tmp_path)
    (tmp_path / name).unlink()
    source = tmp_path if option == "--run" else tmp_path / name
    output = tmp_path / "out.png"
    assert plots.main([command, option, str(source), *extra, "--output", str(output)]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("command", CASES)
@pytest.mark.parametrize("damage", ["word", "header", "short_row"])
def test_garbled_file_is_refused(command, damage, tmp_path, capsys):
    make, option, name, extra = CASES[command]
    source = make(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    if damage == "word":
        lines[5] = lines[5].replace("e", "x", 1)
    elif damage == "header":
        lines[0] = "index value" + " extra" * (len(lines[0].split()) - 2)
    else:
        lines[5] = lines[5].split()[0]
    path.write_text("\n".join(lines) + "\n")
    output = tmp_path / "out.png"
    assert plots.main([command, option, str(source), *extra, "--output", str(output)]) == 1
    assert capsys.readouterr().err.startswith(f"plots {command}: ")
    assert not output.exists()


def test_pulse_run_that_stops_early_is_refused(tmp_path, capsys):
    folder = pulse_run(tmp_path)
    write_table(folder / "transistor_20", ("time", "v(out)"), (np.linspace(0, 8e-6, 401), np.full(401, 0.8)))
    assert plots.main(["pulses", "--run", str(folder), "--label", "extracted, tt",
                       "--output", str(tmp_path / "out.png")]) == 1
    assert "transistor_20" in capsys.readouterr().err


def test_label_must_name_the_source(tmp_path):
    with pytest.raises(SystemExit) as stop:
        plots.main(["scurve", "--points", str(scurve_points(tmp_path)), "--label", "tt"])
    assert stop.value.code != 0

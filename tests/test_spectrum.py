from pathlib import Path

import numpy as np
import pytest

from galdre import spectrum
from galdre.measure import MeasurementError

CASES = Path(__file__).parent / "cases"
CHARGES = np.linspace(0.25, 28.0, 112)
GAIN_V_FC = 0.05
ENC = 91.0
FWHM_KEV = 2.355 * ENC * 4.43e-3
CESIUM_FC = 661.66e3 / 4.43 * 1.602176634e-4  # 23.93 fC


def linear(gain=GAIN_V_FC, offset=0.0):
    return CHARGES, gain * CHARGES + offset


# LINES

def test_linear_response_gives_the_electronic_width_and_energy():
    result = spectrum.simulate(*linear(), ENC, fano=0.0)
    assert list(result.lines) == ["am241", "co57", "cs137"]
    for line in result.lines.values():
        assert line.fwhm_kev == pytest.approx(FWHM_KEV, rel=0.03)
        assert line.centroid_kev == pytest.approx(line.energy_kev, abs=0.03)
        assert 19000 < line.counts <= 20000


def test_width_follows_the_noise_and_not_the_gain():
    result = spectrum.simulate(*linear(gain=0.02, offset=0.8), 2 * ENC, lines={"line": 300.0}, fano=0.0)
    line = result.lines["line"]
    assert line.fwhm_kev == pytest.approx(2 * FWHM_KEV, rel=0.03)
    assert line.centroid_kev == pytest.approx(300.0, abs=0.05)
    assert result.slope_v_fc == pytest.approx(0.02)
    assert result.offset_v == pytest.approx(0.8)


@pytest.mark.parametrize("fano", [0.14, 0.3])
def test_fano_term_follows_the_closed_form(fano):
    result = spectrum.simulate(*linear(), ENC, fano=fano)
    for line in result.lines.values():
        pairs = line.energy_kev * 1e3 / 4.43
        expected = 2.355 * 4.43e-3 * np.sqrt(ENC ** 2 + fano * pairs)
        assert line.fwhm_kev == pytest.approx(expected, rel=0.03)
    # at 661.66 keV the pair statistics alone give about 1.5 keV with 0.14, more than the electronics
    cesium = result.lines["cs137"].fwhm_kev
    assert cesium > 1.5 * result.lines["am241"].fwhm_kev


def test_default_fano_factor_is_cdte():
    assert spectrum.simulate(*linear(), ENC).lines == spectrum.simulate(*linear(), ENC, fano=0.14).lines
    assert spectrum.line_sigma_kev(661.66, 0.0, 0.14) * 2.355 == pytest.approx(1.51, abs=0.01)


@pytest.mark.parametrize("fano", [-0.1, 1.5, float("nan"), "x"])
def test_bad_fano_factor_is_refused(fano):
    with pytest.raises(MeasurementError):
        spectrum.simulate(*linear(), ENC, fano=fano)


def test_line_order_does_not_change_the_results():
    forward = spectrum.simulate(*linear(), ENC, lines={"am241": 59.54, "co57": 122.06, "cs137": 661.66})
    backward = spectrum.simulate(*linear(), ENC, lines=[("cs137", 661.66), ("co57", 122.06), ("am241", 59.54)])
    assert forward.lines == backward.lines
    assert np.array_equal(forward.counts, backward.counts)


def test_compressed_response_pulls_the_cesium_line_down():
    # the gain falls by 2% at 28 fC, so 24 fC lies below the least-squares line of the response
    peaks = GAIN_V_FC * CHARGES * (1 - 0.02 * (CHARGES / 28.0) ** 2)
    result = spectrum.simulate(CHARGES, peaks, ENC)
    slope, offset = np.polyfit(CHARGES, peaks, 1)
    expected = 661.66 * (np.interp(CESIUM_FC, CHARGES, peaks) - offset) / slope / CESIUM_FC
    cesium = result.lines["cs137"]
    assert expected < 661.66 - 0.5
    assert cesium.centroid_kev == pytest.approx(expected, abs=0.05)


def test_spectrum_holds_every_event():
    result = spectrum.simulate(*linear(), ENC, events=5000)
    assert result.counts.sum() == 3 * 5000
    assert result.edges_kev.size == result.counts.size + 1


def test_same_seed_repeats_and_another_seed_differs():
    first = spectrum.simulate(*linear(), ENC, seed=4)
    assert spectrum.simulate(*linear(), ENC, seed=4).lines == first.lines
    assert spectrum.simulate(*linear(), ENC, seed=5).lines != first.lines


# REFUSED INPUT

@pytest.mark.parametrize("charges, peaks", [
    ([], []),
    (CHARGES[:4], GAIN_V_FC * CHARGES[:4]),
    (CHARGES, GAIN_V_FC * CHARGES[:-1]),
    (CHARGES[::-1], GAIN_V_FC * CHARGES),
    (CHARGES, np.where(CHARGES > 20, 1.0, GAIN_V_FC * CHARGES)),
    (CHARGES, np.where(CHARGES == CHARGES[50], np.nan, GAIN_V_FC * CHARGES)),
    (CHARGES, ["0.1 V"] * CHARGES.size),
], ids=["empty", "short", "lengths", "falling_charge", "non_monotonic", "nan", "text"])
def test_bad_response_is_refused(charges, peaks):
    with pytest.raises(MeasurementError):
        spectrum.simulate(charges, peaks, ENC)


@pytest.mark.parametrize("enc", [np.nan, 0.0, -91.0, np.inf, None, "91 e"])
def test_bad_enc_is_refused(enc):
    with pytest.raises(MeasurementError, match="ENC"):
        spectrum.simulate(*linear(), enc)


def test_line_beyond_full_scale_is_refused():
    short = CHARGES <= 23.9
    with pytest.raises(MeasurementError, match="full scale"):
        spectrum.simulate(CHARGES[short], GAIN_V_FC * CHARGES[short], ENC)
    with pytest.raises(MeasurementError, match="full scale"):
        spectrum.simulate(*linear(), ENC, lines={"high": 780.0})
    # the noise of 91 e is 0.0146 fC rms and the Fano term takes the cesium line to 0.0274 fC;
    # the margin is 5 sigma
    for fano, margin, refused in ((0.0, 0.04, True), (0.0, 0.1, False), (0.14, 0.1, True), (0.14, 0.15, False)):
        charges = np.linspace(0.25, CESIUM_FC + margin, 100)
        if refused:
            with pytest.raises(MeasurementError, match="full scale"):
                spectrum.simulate(charges, GAIN_V_FC * charges, ENC, fano=fano)
        else:
            result = spectrum.simulate(charges, GAIN_V_FC * charges, ENC, fano=fano)
            assert result.lines["cs137"].counts > 19000
    with pytest.raises(MeasurementError, match="lowest charge"):
        spectrum.simulate(*linear(), ENC, lines={"low": 5.0})


@pytest.mark.parametrize("lines", [
    {},
    {"am241": np.nan},
    {"am241": -59.54},
    {"two words": 59.54},
    [("am241", 59.54), ("am241", 122.06)],
    {"a": 300.0, "b": 301.0},
    [("am241",)],
], ids=["none", "nan", "negative", "name", "repeated", "too_close", "no_energy"])
def test_bad_lines_are_refused(lines):
    with pytest.raises(MeasurementError):
        spectrum.simulate(*linear(), ENC, lines=lines)


@pytest.mark.parametrize("events", [10, 5000.5, None])
def test_bad_event_count_is_refused(events):
    with pytest.raises(MeasurementError, match="events"):
        spectrum.simulate(*linear(), ENC, events=events)


@pytest.mark.parametrize("seed", [-1, 1.5])
def test_bad_seed_is_refused(seed):
    with pytest.raises(MeasurementError, match="seed"):
        spectrum.simulate(*linear(), ENC, seed=seed)


# COMMAND LINE

def test_command_line_prints_lines_and_draws_the_spectrum(tmp_path, capsys):
    png = tmp_path / "spectrum.png"
    assert spectrum.main(["--response", str(CASES / "response_linear.txt"), "--enc", "91",
                          "--events", "5000", "--png", str(png)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(figures) == [f"line_{name}_{figure}_kev" for name in ("am241", "co57", "cs137")
                             for figure in ("centroid", "fwhm")]
    assert float(figures["line_cs137_centroid_kev"]) == pytest.approx(661.66, abs=0.05)
    am241 = 2.355 * 4.43e-3 * np.sqrt(ENC ** 2 + 0.14 * 59.54e3 / 4.43)
    assert float(figures["line_am241_fwhm_kev"]) == pytest.approx(am241, rel=0.05)

    from matplotlib.image import imread
    assert imread(png).shape[:2] == (350, 600)


@pytest.mark.parametrize("name", ["response_falling.txt", "empty.txt", "nan_value.txt",
                                  "pulse_ok.txt", "missing.txt"])
def test_command_line_fails_on_a_bad_response(tmp_path, capsys, name):
    png = tmp_path / "spectrum.png"
    assert spectrum.main(["--response", str(CASES / name), "--enc", "91", "--png", str(png)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("spectrum: ")
    assert not png.exists()


def test_command_line_fails_on_a_nan_enc(tmp_path, capsys):
    png = tmp_path / "spectrum.png"
    assert spectrum.main(["--response", str(CASES / "response_linear.txt"), "--enc", "nan", "--png", str(png)]) == 1
    assert "ENC" in capsys.readouterr().err
    assert not png.exists()


def test_command_line_fails_when_the_picture_cannot_be_written(tmp_path, capsys):
    png = tmp_path / "missing" / "spectrum.png"
    assert spectrum.main(["--response", str(CASES / "response_linear.txt"), "--enc", "91",
                          "--events", "1000", "--png", str(png)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("spectrum: ")

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, modelfit

ROOT = Path(__file__).resolve().parent.parent
FREQ = np.logspace(1, 10, 451)  # 50 points a decade
NOISE_FREQ = np.logspace(1, 8, 141)
LEFT_ZERO = {"a0": 1400, "fp1": 40e3, "fp2": 150e6, "fz": -400e6}
RIGHT_ZERO = {"a0": 1400, "fp1": 40e3, "fp2": 120e6, "fz": 300e6}
SWAPPED = {"a0": 1400, "fp1": 40e3, "fp2": 400e6, "fz": -150e6}
MISFIT = re.compile(r"misses the response by (\S+) dB at (\S+) Hz and (\S+) deg at (\S+) Hz")


def response(a0, fp1, fp2, fz, freq=FREQ):
    s = 2j * math.pi * freq
    return a0 * (1 - s / (2 * math.pi * fz)) / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))


def noise(en, fcorner, freq=NOISE_FREQ):
    return en * np.sqrt(1 + fcorner / freq)


def write(path, scale, values):
    with open(path, "w") as out:
        for point, value in zip(scale, values):
            fields = [point, value.real, value.imag] if np.iscomplexobj(values) else [point, value]
            out.write("".join(f" {field:.12e} " for field in fields) + "\n")
    return path


def run_cli(*argv):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "measure.modelfit", *map(str, argv)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def printed(stdout):
    return {name: float(value) for name, value in (line.split(" = ") for line in stdout.splitlines())}


# RESPONSES OF KNOWN PARAMETERS

@pytest.mark.parametrize("expected", [LEFT_ZERO, RIGHT_ZERO, SWAPPED], ids=["left", "right", "swapped"])
def test_known_response(expected):
    figures = modelfit.fit_response(FREQ, response(**expected), 1e10)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01), name
    assert figures["misfit_db"] < 1e-6 and figures["misfit_deg"] < 1e-6


def test_left_and_swapped_differ():
    left = modelfit.fit_response(FREQ, response(**LEFT_ZERO), 1e10)
    swapped = modelfit.fit_response(FREQ, response(**SWAPPED), 1e10)
    assert swapped["fp2"] / left["fp2"] == pytest.approx(400 / 150, rel=0.01)
    assert swapped["fz"] / left["fz"] == pytest.approx(150 / 400, rel=0.01)


def test_zero_sign():
    left = modelfit.fit_response(FREQ, response(**{**RIGHT_ZERO, "fz": -300e6}), 1e10)
    right = modelfit.fit_response(FREQ, response(**RIGHT_ZERO), 1e10)
    assert left["fz"] == pytest.approx(-300e6, rel=0.01)
    assert right["fz"] == pytest.approx(300e6, rel=0.01)


def test_band_ends_at_fmax():
    data = response(**LEFT_ZERO)
    data[FREQ > 2e9] *= 3j
    figures = modelfit.fit_response(FREQ, data, 2e9)
    for name, value in LEFT_ZERO.items():
        assert figures[name] == pytest.approx(value, rel=0.01), name
    with pytest.raises(MeasureError):
        modelfit.fit_response(FREQ, data, 1e10)


# MISFIT
# Two points are moved from the exact response, the larger move once first and once second.

@pytest.mark.parametrize("first, second", [(1.1, 1.25), (1.25, 1.1)])
def test_worst_gain_misfit(first, second):
    data = response(**LEFT_ZERO)
    data[100] *= first
    data[300] *= second
    with pytest.raises(MeasureError) as error:
        modelfit.fit_response(FREQ, data, 1e10)
    gain_db, at, _, _ = MISFIT.search(str(error.value)).groups()
    assert float(gain_db) == pytest.approx(-20 * math.log10(1.25), abs=0.03)
    assert float(at) == pytest.approx(FREQ[100 if first > second else 300], rel=0.001)


@pytest.mark.parametrize("first, second", [(4, 7), (7, 4)])
def test_worst_phase_misfit(first, second):
    data = response(**LEFT_ZERO)
    data[100] *= np.exp(1j * math.radians(first))
    data[300] *= np.exp(1j * math.radians(second))
    with pytest.raises(MeasureError) as error:
        modelfit.fit_response(FREQ, data, 1e10)
    _, _, phase_deg, at = MISFIT.search(str(error.value)).groups()
    assert float(phase_deg) == pytest.approx(-7, abs=0.05)
    assert float(at) == pytest.approx(FREQ[100 if first > second else 300], rel=0.001)


def test_third_pole_misses():
    data = response(**LEFT_ZERO) / (1 + 1j * FREQ / 300e6)
    with pytest.raises(MeasureError, match="misses the response"):
        modelfit.fit_response(FREQ, data, 1e10)
    loose = modelfit.fit_response(FREQ, data, 1e10, tolerance_db=1, tolerance_deg=5)
    assert 0.5 < loose["misfit_db"] < 1


# REJECTED RESPONSES

def test_too_few_points():
    freq = np.logspace(1, 10, 9)
    with pytest.raises(MeasureError, match="at least 10"):
        modelfit.fit_response(freq, response(**LEFT_ZERO, freq=freq), 1e10)
    with pytest.raises(MeasureError, match="at least 10"):
        modelfit.fit_response(FREQ, response(**LEFT_ZERO), FREQ[8])


def test_complex_poles():
    s = 2j * math.pi * FREQ / (2 * math.pi * 50e6)
    with pytest.raises(MeasureError, match="complex"):
        modelfit.fit_response(FREQ, 1400 / (1 + s / 2 + s * s), 1e10)


def test_right_half_plane_pole():
    data = response(**LEFT_ZERO) * (1 + 1j * FREQ / 150e6) / (1 - 1j * FREQ / 150e6)
    with pytest.raises(MeasureError, match="right half plane"):
        modelfit.fit_response(FREQ, data, 1e10)


def test_negative_gain():
    with pytest.raises(MeasureError, match="not positive"):
        modelfit.fit_response(FREQ, -response(**LEFT_ZERO), 1e10)


def test_zero_frequency():
    freq = np.concatenate(([0.0], FREQ))
    with pytest.raises(MeasureError, match="above 0 Hz"):
        modelfit.fit_response(freq, response(**LEFT_ZERO, freq=freq), 1e10)


# NOISE OF KNOWN DENSITY

@pytest.mark.parametrize("en, fcorner", [(10e-9, 30e3), (8e-9, 100e3), (12e-9, 10e3)])
def test_known_noise(en, fcorner):
    figures = modelfit.fit_noise(NOISE_FREQ, noise(en, fcorner))
    assert figures["en"] == pytest.approx(en, rel=0.01)
    assert figures["fcorner"] == pytest.approx(fcorner, rel=0.01)


def test_white_noise():
    figures = modelfit.fit_noise(NOISE_FREQ, noise(10e-9, 0))
    assert figures["en"] == pytest.approx(10e-9, rel=0.01)
    assert figures["fcorner"] == pytest.approx(0, abs=1e-6)


def test_noise_too_few_points():
    with pytest.raises(MeasureError, match="at least 5"):
        modelfit.fit_noise(NOISE_FREQ[:4], noise(10e-9, 30e3, NOISE_FREQ[:4]))


@pytest.mark.parametrize("change", ["density", "frequency"])
def test_noise_not_positive(change):
    freq, density = NOISE_FREQ.copy(), noise(10e-9, 30e3)
    (density if change == "density" else freq)[20] = 0
    with pytest.raises(MeasureError, match="must be positive"):
        modelfit.fit_noise(freq, density)


def test_noise_negative_flicker():
    with pytest.raises(MeasureError, match="flicker term .* is negative"):
        modelfit.fit_noise(NOISE_FREQ[40:], noise(10e-9, -500, NOISE_FREQ[40:]))


def test_noise_negative_white():
    density = np.sqrt(1e-12 / NOISE_FREQ - 1e-21)
    with pytest.raises(MeasureError, match="white term .* is not positive"):
        modelfit.fit_noise(NOISE_FREQ, density)


# FILES AND COMMAND LINE

def test_response_from_file(tmp_path):
    path = write(tmp_path / "ac.txt", FREQ, response(**RIGHT_ZERO))
    result = run_cli("response", path, "--fmax", 1e10)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["a0", "fp1_khz", "fp2_mhz", "fz_mhz", "misfit_db", "misfit_deg"]
    assert figures["a0"] == pytest.approx(1400, rel=0.01)
    assert figures["fp1_khz"] == pytest.approx(40, rel=0.01)
    assert figures["fp2_mhz"] == pytest.approx(120, rel=0.01)
    assert figures["fz_mhz"] == pytest.approx(300, rel=0.01)


def test_noise_from_file(tmp_path):
    density = noise(10e-9, 30e3)
    density[NOISE_FREQ < 100] *= 3
    density[NOISE_FREQ > 1e7] *= 3
    path = write(tmp_path / "noise.txt", NOISE_FREQ, density)
    result = run_cli("noise", path, "--fmin", 100, "--fmax", 1e7)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures) == ["en_nv", "fcorner_khz"]
    assert figures["en_nv"] == pytest.approx(10, rel=0.01)
    assert figures["fcorner_khz"] == pytest.approx(30, rel=0.01)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        modelfit.read_response(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="cannot read"):
        modelfit.read_noise(tmp_path / "absent.txt")
    for argv in (["response", tmp_path / "absent.txt", "--fmax", 1e9],
                 ["noise", tmp_path / "absent.txt", "--fmin", 10, "--fmax", 1e6]):
        result = run_cli(*argv)
        assert result.returncode != 0 and "cannot read" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("text", ["", " 1e3 5 0 \n 1e4 garbled 0 \n", " 1e3 nan 0 \n", " 1e3 5 \n"])
def test_garbled_response(tmp_path, capsys, text):
    (tmp_path / "ac.txt").write_text(text)
    with pytest.raises(MeasureError):
        modelfit.read_response(tmp_path / "ac.txt")
    assert modelfit.main(["response", str(tmp_path / "ac.txt"), "--fmax", "1e9"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("text", ["", " 1e3 5e-9 \n 1e4 garbled \n", " 1e3 inf \n", " 1e3 5e-9 0 \n"])
def test_garbled_noise(tmp_path, capsys, text):
    (tmp_path / "noise.txt").write_text(text)
    with pytest.raises(MeasureError):
        modelfit.read_noise(tmp_path / "noise.txt")
    assert modelfit.main(["noise", str(tmp_path / "noise.txt"), "--fmin", "10", "--fmax", "1e6"]) == 1
    assert capsys.readouterr().out == ""


def test_too_few_points_from_file(tmp_path):
    path = write(tmp_path / "noise.txt", NOISE_FREQ, noise(10e-9, 30e3))
    result = run_cli("noise", path, "--fmin", 1e3, "--fmax", 1.5e3)
    assert result.returncode != 0 and "at least 5" in result.stderr
    assert result.stdout == ""

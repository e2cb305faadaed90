import math

import numpy as np
import pytest

from measure import MeasureError, records_csv, records_noise
from record_inputs import FREQ, write_wrdata


# TOTAL AND SPOT DENSITIES

def test_white_noise_total():
    density = np.full(FREQ.shape, 10e-9)
    assert records_noise.total(FREQ, density) == pytest.approx(10e-9 * math.sqrt(2e6 - 1e3), rel=1e-9)


def test_flicker_noise_total():
    density = 100e-9 * np.sqrt(1e3 / FREQ)
    assert records_noise.total(FREQ, density) == pytest.approx(math.sqrt(1e-14 * 1e3 * math.log(2000)), rel=1e-9)


def test_spot_densities():
    density = 10e-9 * np.sqrt(1 + 30e3 / FREQ)
    figures = dict((name, value) for name, value, _ in records_noise.noise_figures(FREQ, density, 2 * density))
    assert figures["model_1khz_nv"] == pytest.approx(10 * math.sqrt(31), rel=1e-6)
    assert figures["transistor_1mhz_nv"] == pytest.approx(20 * math.sqrt(1.03), rel=1e-6)
    assert figures["model_10mhz_nv"] == pytest.approx(10 * math.sqrt(1.003), rel=1e-6)
    assert figures["transistor_total_uv"] == pytest.approx(2 * figures["model_total_uv"], rel=1e-9)


def test_dead_channel():
    density = np.full(FREQ.shape, 10e-9)
    density[100:] = 0
    with pytest.raises(MeasureError, match="zero or negative"):
        records_noise.noise_figures(FREQ, density, density)


def test_band_outside_the_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        records_noise.total(FREQ[FREQ < 1e6], np.full(np.count_nonzero(FREQ < 1e6), 10e-9))


# RUN FOLDER FILES

def test_spectrum_files(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    write_wrdata(tmp_path / "transistor_spectrum.txt", FREQ, np.full(FREQ.shape, 12e-9))
    figures = dict((name, value) for name, value, _ in records_noise.analyse_spectrum(tmp_path))
    assert figures["model_100khz_nv"] == pytest.approx(10, rel=1e-6)
    assert figures["transistor_total_uv"] == pytest.approx(12e-3 * math.sqrt(2e6 - 1e3), rel=1e-6)
    spectrum = records_csv.read_csv(tmp_path / "spectrum.csv", records_noise.SPECTRUM_COLUMNS)
    assert np.allclose(spectrum["transistor_nv"], 12)


def test_spectra_on_other_sweeps(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    write_wrdata(tmp_path / "transistor_spectrum.txt", 2 * FREQ, np.full(FREQ.shape, 10e-9))
    with pytest.raises(MeasureError, match="sweeps differ"):
        records_noise.analyse_spectrum(tmp_path)


def test_missing_spectrum(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    with pytest.raises(MeasureError, match="cannot read"):
        records_noise.analyse_spectrum(tmp_path)

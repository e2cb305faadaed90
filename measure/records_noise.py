import math

import numpy as np

from measure import MeasureError, wrdata
from measure.records_csv import write_csv

# SPECTRUM OF benches/records_spectrum.sp
SPOT_FREQUENCIES = (1e3, 1e4, 1e5, 1e6, 1e7)  # Hz
TOTAL_BAND = (1e3, 2e6)                        # Hz
NOISE_LIMIT = 20.0                             # nV/rtHz at 1 MHz, the specification's

SPECTRUM_COLUMNS = ("frequency_hz", "model_nv", "transistor_nv")


def check_spectrum(freq, density):
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < 2 or freq.shape != density.shape:
        raise MeasureError("a spectrum needs two or more points, each with a density")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep needs rising frequencies above 0 Hz")
    if np.any(density <= 0):
        raise MeasureError("a noise density is zero or negative, as from a dead channel")
    return freq, density


def spot_density(freq, density, at):
    """Density at a frequency, interpolated in log-log."""
    freq, density = check_spectrum(freq, density)
    if not freq[0] * (1 - 1e-9) <= at <= freq[-1] * (1 + 1e-9):
        raise MeasureError(f"{at:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return math.exp(np.interp(math.log(at), np.log(freq), np.log(density)))


def total(freq, density, low=TOTAL_BAND[0], high=TOTAL_BAND[1]):
    """RMS noise from low to high, with the power density a power law between points."""
    freq, density = check_spectrum(freq, density)
    if not low < high:
        raise MeasureError(f"band {low:g} to {high:g} Hz is empty")
    inside = (freq > low) & (freq < high)
    edges = np.concatenate(([low], freq[inside], [high]))
    power = np.array([spot_density(freq, density, f) for f in edges]) ** 2

    # Each segment is S1 (f/f1)^a, integrated exactly, so white and 1/f noise come out exact.
    ratio = edges[1:] / edges[:-1]
    slope = np.log(power[1:] / power[:-1]) / np.log(ratio)
    near_flicker = np.abs(slope + 1) < 1e-9
    exponent = np.where(near_flicker, 1.0, slope + 1)
    area = np.where(near_flicker, power[:-1] * edges[:-1] * np.log(ratio),
                    power[:-1] * edges[:-1] * (ratio ** exponent - 1) / exponent)
    return math.sqrt(np.sum(area))


def frequency_label(freq):
    for unit, scale in (("mhz", 1e6), ("khz", 1e3)):
        if freq >= scale:
            return f"{freq / scale:g}{unit}"
    return f"{freq:g}hz"


def noise_figures(freq, model, transistors):
    figures = []
    for name, density in (("model", model), ("transistor", transistors)):
        figures += [(f"{name}_{frequency_label(at)}_nv", 1e9 * spot_density(freq, density, at), ".3f")
                    for at in SPOT_FREQUENCIES]
        figures.append((f"{name}_total_uv", 1e6 * total(freq, density), ".3f"))
    return figures


def analyse_spectrum(folder):
    freq, (model,) = wrdata.read(folder / "model_spectrum.txt", 1)
    transistor_freq, (transistors,) = wrdata.read(folder / "transistor_spectrum.txt", 1)
    if freq.shape != transistor_freq.shape or not np.allclose(freq, transistor_freq):
        raise MeasureError("the model and transistor sweeps differ")
    write_csv(folder / "spectrum.csv", SPECTRUM_COLUMNS, zip(freq, 1e9 * model, 1e9 * transistors))
    return noise_figures(freq, model, transistors)

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from deckrun import CASES, model_userinit
from measure import MeasureError, modelbench, records

ROOT = Path(__file__).resolve().parent.parent
CURRENTS = np.arange(-50.0, 501.0, 10.0)   # A, the 56 steps
CURRENTS_B = np.arange(-15.0, 150.5, 3.0)  # A, range B's 56 steps
TIME = np.arange(0, 112e-6 + 1e-12, 10e-9)
SHUNT = 1e-4                                 # Ohm


def staircase_wave(vod_of_current, ripple=5e-3, currents=CURRENTS):
    """Current, vshunt and vod of the deck's staircase, with rail ripple and a decaying glitch at each edge."""
    edges = records.DWELL * np.arange(1, records.STEPS)
    corners = np.stack([edges, edges + 20e-9], axis=1).ravel()
    current = np.interp(TIME, np.concatenate(([0], corners)), np.repeat(currents, 2)[:-1])
    since_edge = TIME - records.DWELL * np.floor(TIME / records.DWELL + 1e-9)
    glitch = np.where(TIME >= edges[0], 0.05 * np.exp(-since_edge / 20e-9), 0.0)  # gone well before SETTLE
    vod = vod_of_current(current) + glitch + ripple * np.sin(2 * math.pi * records.RIPPLE * TIME + 0.7)
    return current, SHUNT * current, vod


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as out:
        for i, point in enumerate(scale):
            out.write("".join(f" {point:.10e}  {vector[i]:.10e} " for vector in vectors) + "\n")
    return path


def write_staircase(folder, vod_of_current, ripple=5e-3, currents=CURRENTS):
    current, vshunt, vod = staircase_wave(vod_of_current, ripple, currents)
    write_wrdata(folder / "staircase.txt", TIME, vod, vshunt, current)


def bow(size_pct, gain=1e-3, currents=CURRENTS):
    """gain in V/A with a quadratic bow whose worst deviation from the best line is size_pct of 500 mV.

    On evenly spaced currents the line through x^2 (x from the middle) is its mean, so the
    deviation is x^2 - mean(x^2), largest at both ends.
    """
    middle = currents.mean()
    end = (currents[-1] - middle) ** 2 - np.mean((currents - middle) ** 2)
    curvature = size_pct / 100 * records.FULL_SCALE / end
    return lambda current: gain * current + curvature * (current - middle) ** 2


# SETTLED STEPS

def test_ripple_is_averaged_out():
    current, _, vod = staircase_wave(lambda current: 1e-3 * current, ripple=10e-3)
    windows = records.step_windows(TIME)
    assert len(windows) == 56
    assert all((stop - start) * records.RIPPLE == pytest.approx(1) for start, stop in windows)
    assert np.allclose(records.settled(TIME, vod, windows), 1e-3 * CURRENTS, atol=1e-7)


def test_part_of_a_ripple_period_is_not_averaged():
    # With 0.3 us to settle, 1.7 periods fit before the next edge, and only one whole one is used.
    _, _, vod = staircase_wave(lambda current: 0 * current, ripple=10e-3)
    windows = records.step_windows(TIME, settle=0.3e-6)
    assert all(stop - start == pytest.approx(1e-6) for start, stop in windows)
    assert np.max(np.abs(records.settled(TIME, vod, windows))) < 1e-7


def test_no_whole_ripple_period():
    with pytest.raises(MeasureError, match="no whole ripple period"):
        records.step_windows(TIME, settle=1.5e-6)


def test_record_too_short():
    with pytest.raises(MeasureError, match="before step 56 ends"):
        records.step_windows(TIME[TIME < 100e-6])


def test_record_with_more_steps():
    with pytest.raises(MeasureError, match="past the end of step 50"):
        records.step_windows(TIME, steps=50)


def test_steps_not_where_the_windows_are():
    current, _, _ = staircase_wave(lambda current: current)
    windows = records.step_windows(TIME[TIME <= 56e-6 + 1e-12], dwell=1e-6, settle=0)
    with pytest.raises(MeasureError, match="does not match the step timing"):
        records.check_flat(TIME[TIME <= 56e-6 + 1e-12], current[TIME <= 56e-6 + 1e-12], windows)


# LINEARITY

@pytest.mark.parametrize("size", [0.5, -0.2])
def test_bow_of_known_size(size):
    vod = bow(size)(CURRENTS)
    slope, _, deviation = records.linearity(CURRENTS, vod)
    assert slope == pytest.approx(1e-3, rel=1e-9)
    assert records.worst(deviation) == pytest.approx(size, rel=1e-9)
    assert deviation[0] == pytest.approx(size, rel=1e-9) and deviation[-1] == pytest.approx(size, rel=1e-9)


@pytest.mark.parametrize("cubic", [0.5, -0.5])
def test_worst_deviation_in_both_orders(cubic):
    # On four even points the residuals of any data are spanned by these two shapes, so the
    # line is exactly 1 mV/A and the deviations are the sum, in mV: -2.5 at the third or second point.
    current = np.array([0.0, 100.0, 200.0, 300.0])
    residual = np.array([1, -1, -1, 1]) + cubic * np.array([-1, 3, -3, 1])
    slope, intercept, deviation = records.linearity(current, 1e-3 * current + 1e-3 * residual)
    assert slope == pytest.approx(1e-3, rel=1e-9) and intercept == pytest.approx(0, abs=1e-12)
    assert np.allclose(deviation, 100 * 1e-3 * residual / 0.5)
    assert records.worst(deviation) == pytest.approx(-0.5, rel=1e-9)


def test_line_needs_spread_currents():
    with pytest.raises(MeasureError, match="same rail current"):
        records.linearity([10.0, 10.0, 10.0], [1.0, 2.0, 3.0])
    with pytest.raises(MeasureError, match="three or more"):
        records.linearity([0.0, 10.0], [0.0, 1.0])


# CALIBRATION

@pytest.mark.parametrize("reverse", [False, True])
def test_calibration_removes_a_known_offset(reverse):
    current = CURRENTS[::-1] if reverse else CURRENTS
    vshunt = SHUNT * current
    stored, before, after = records.calibration(current, 10 * vshunt + 3e-3, vshunt)
    assert stored == pytest.approx(3e-3, rel=1e-9)
    assert before == pytest.approx(0.6, rel=1e-9)
    assert after == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_calibration_leaves_the_gain_error(reverse):
    # At 500 A the 1 % gain error is -5 mV, against +0.5 mV at -50 A.
    current = CURRENTS[::-1] if reverse else CURRENTS
    vshunt = SHUNT * current
    stored, before, after = records.calibration(current, 9.9 * vshunt - 3e-3, vshunt)
    assert stored == pytest.approx(-3e-3, rel=1e-9)
    assert before == pytest.approx(1.6, rel=1e-9)
    assert after == pytest.approx(1.0, rel=1e-9)


def test_calibration_needs_a_zero_current_step():
    current = CURRENTS[CURRENTS != 0]
    with pytest.raises(MeasureError, match="no step at zero rail current"):
        records.calibration(current, 1e-3 * current, SHUNT * current)


# NOISE

FREQ = 100 * 10 ** (np.arange(251) / 50)  # 100 Hz to 10 MHz, 50 points a decade


def test_white_noise_total():
    density = np.full(FREQ.shape, 10e-9)
    assert records.total(FREQ, density) == pytest.approx(10e-9 * math.sqrt(2e6 - 1e3), rel=1e-9)


def test_flicker_noise_total():
    density = 100e-9 * np.sqrt(1e3 / FREQ)
    assert records.total(FREQ, density) == pytest.approx(math.sqrt(1e-14 * 1e3 * math.log(2000)), rel=1e-9)


def test_spot_densities():
    density = 10e-9 * np.sqrt(1 + 30e3 / FREQ)
    figures = dict((name, value) for name, value, _ in records.noise_figures(FREQ, density, 2 * density))
    assert figures["model_1khz_nv"] == pytest.approx(10 * math.sqrt(31), rel=1e-6)
    assert figures["transistor_1mhz_nv"] == pytest.approx(20 * math.sqrt(1.03), rel=1e-6)
    assert figures["model_10mhz_nv"] == pytest.approx(10 * math.sqrt(1.003), rel=1e-6)
    assert figures["transistor_total_uv"] == pytest.approx(2 * figures["model_total_uv"], rel=1e-9)


def test_dead_channel():
    density = np.full(FREQ.shape, 10e-9)
    density[100:] = 0
    with pytest.raises(MeasureError, match="zero or negative"):
        records.noise_figures(FREQ, density, density)


def test_band_outside_the_sweep():
    with pytest.raises(MeasureError, match="outside the sweep"):
        records.total(FREQ[FREQ < 1e6], np.full(np.count_nonzero(FREQ < 1e6), 10e-9))


# RUN FOLDER FILES

def test_staircase_files(tmp_path):
    write_staircase(tmp_path, bow(0.3))
    figures = dict((name, value) for name, value, _ in records.analyse_staircase(tmp_path))
    assert figures["gain_mv_per_a"] == pytest.approx(1.0, rel=1e-5)
    assert figures["linearity_pct"] == pytest.approx(0.3, rel=1e-4)

    steps = records.read_csv(tmp_path / "staircase.csv", records.STAIRCASE_COLUMNS)
    assert np.allclose(steps["current_a"], CURRENTS)
    assert np.allclose(steps["vod_mv"], 1e3 * bow(0.3)(CURRENTS), atol=1e-4)
    wave = records.read_csv(tmp_path / "staircase_wave.csv", records.WAVE_COLUMNS)
    assert wave["time_us"].size == records.WAVE_ROWS
    assert wave["time_us"][-1] == pytest.approx(112)


def test_calibration_files(tmp_path):
    write_staircase(tmp_path, lambda current: 10 * SHUNT * current - 2e-3)
    figures = dict((name, value) for name, value, _ in records.analyse_calibration(tmp_path, 4, 4, -0.2e-3))
    assert figures["stored_mv"] == pytest.approx(-2.0, abs=1e-4)
    assert figures["error_before_pct"] == pytest.approx(0.4, abs=1e-4)
    assert figures["error_after_pct"] == pytest.approx(0, abs=1e-4)
    row = records.read_csv(tmp_path / "calibration.csv", records.CALIBRATION_COLUMNS)
    assert row["sample"][0] == 4 and row["vos_uv"][0] == pytest.approx(-200)


def test_missing_staircase(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records.analyse_staircase(tmp_path)


def test_garbled_staircase(tmp_path):
    write_staircase(tmp_path, bow(0.3))
    with open(tmp_path / "staircase.txt", "a") as out:
        out.write("Error: simulation interrupted\n")
    with pytest.raises(MeasureError, match="not a row of numbers"):
        records.analyse_staircase(tmp_path)


def test_spectrum_files(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    write_wrdata(tmp_path / "transistor_spectrum.txt", FREQ, np.full(FREQ.shape, 12e-9))
    figures = dict((name, value) for name, value, _ in records.analyse_spectrum(tmp_path))
    assert figures["model_100khz_nv"] == pytest.approx(10, rel=1e-6)
    assert figures["transistor_total_uv"] == pytest.approx(12e-3 * math.sqrt(2e6 - 1e3), rel=1e-6)
    spectrum = records.read_csv(tmp_path / "spectrum.csv", records.SPECTRUM_COLUMNS)
    assert np.allclose(spectrum["transistor_nv"], 12)


def test_spectra_on_other_sweeps(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    write_wrdata(tmp_path / "transistor_spectrum.txt", 2 * FREQ, np.full(FREQ.shape, 10e-9))
    with pytest.raises(MeasureError, match="sweeps differ"):
        records.analyse_spectrum(tmp_path)


def test_missing_spectrum(tmp_path):
    write_wrdata(tmp_path / "model_spectrum.txt", FREQ, np.full(FREQ.shape, 10e-9))
    with pytest.raises(MeasureError, match="cannot read"):
        records.analyse_spectrum(tmp_path)


# RANGE B STAIRCASE

def test_range_b_currents():
    assert np.allclose(records.staircase_currents("B"), CURRENTS_B)
    assert np.allclose(records.staircase_currents("A"), CURRENTS)


@pytest.mark.parametrize("size", [0.4, -0.25])
def test_range_b_staircase_of_known_gain(tmp_path, size):
    write_staircase(tmp_path, bow(size, 3.2e-3, CURRENTS_B), currents=CURRENTS_B)
    figures = dict((name, value) for name, value, _ in records.analyse_staircase(tmp_path, "B"))
    assert figures["gain_mv_per_a"] == pytest.approx(3.2, rel=1e-5)
    assert figures["linearity_pct"] == pytest.approx(abs(size), rel=1e-4)
    steps = records.read_csv(tmp_path / "staircase.csv", records.STAIRCASE_COLUMNS)
    assert np.allclose(steps["current_a"], CURRENTS_B)


@pytest.mark.parametrize("gain", [6.4e-3, 1.6e-3, -3.2e-3, 1e-3], ids=["double", "half", "swapped", "range_a"])
def test_range_b_staircase_of_wrong_gain(tmp_path, gain):
    write_staircase(tmp_path, lambda current: gain * current, currents=CURRENTS_B)
    with pytest.raises(MeasureError, match="not within 10 % of range B's 3.2 mV/A"):
        records.analyse_staircase(tmp_path, "B")


def test_range_a_currents_in_a_range_b_record(tmp_path):
    write_staircase(tmp_path, lambda current: 3.2e-3 * current)
    with pytest.raises(MeasureError, match="step 1: the rail current is -50 A, expected -15 A in range B"):
        records.analyse_staircase(tmp_path, "B")


def test_range_b_currents_in_a_range_a_record(tmp_path):
    write_staircase(tmp_path, lambda current: 1e-3 * current, currents=CURRENTS_B)
    with pytest.raises(MeasureError, match="expected -50 A in range A"):
        records.analyse_staircase(tmp_path, "A")


@pytest.mark.parametrize("gsel, expected", [(None, "A"), ("", "A"), ("0.0", "A"), ("0", "A"), ("1.0", "B"),
                                            ("1", "B")])
def test_range_of_gsel(gsel, expected):
    assert records.range_of(gsel) == expected


@pytest.mark.parametrize("gsel, error", [("0.5", "needs gsel 0"), ("-1", "needs gsel 0"), ("high", "not a number")])
def test_range_of_bad_gsel(gsel, error):
    with pytest.raises(MeasureError, match=error):
        records.range_of(gsel)


# RUN FOLDER NAMES

@pytest.mark.parametrize("name, place, copy", [
    ("tt_vrail_0.9", ("tt", "A", "0.9", None), "tt_vrail_0.9"),
    ("ss_cold_gsel_1.0_vrail_0.75", ("ss_cold", "B", "0.75", None), "ss_cold_gsel_1_vrail_0.75"),
    ("ff_hot_gsel_1_vrail_0.9", ("ff_hot", "B", "0.9", None), "ff_hot_gsel_1_vrail_0.9"),
    ("ff_hot_gsel_0.0_vrail_0.75", ("ff_hot", "A", "0.75", None), "ff_hot_vrail_0.75"),
    ("tt_vrail_0.75_sample_3", ("tt", "A", "0.75", 3), "tt_vrail_0.75"),
])
def test_run_folder_names(name, place, copy):
    assert records.parse_place(name) == place
    assert records.copy_name(place) == copy


@pytest.mark.parametrize("name", ["tt", "tt_gsel_1.0", "vrail_0.9", "tt_vrail_", "tt_vrail_0.9_sample_x"])
def test_other_folder_names(name):
    assert records.parse_place(name) is None


def test_folder_of_an_unknown_range():
    with pytest.raises(MeasureError, match="needs gsel 0"):
        records.parse_place("tt_gsel_0.5_vrail_0.9")


def test_planned_places():
    command = ("signoff sim records/vitsa_records.toml staircase_b --corner ss_cold,tt --at vrail=0.9,0.75 "
               "--at gsel=1 -j 3")
    assert records.planned_places(command) == [("ss_cold", "B", "0.9", None), ("ss_cold", "B", "0.75", None),
                                               ("tt", "B", "0.9", None), ("tt", "B", "0.75", None)]
    samples = records.planned_places("calibration --corner tt --at vrail=0.75 --samples 2")
    assert samples == [("tt", "A", "0.75", 1), ("tt", "A", "0.75", 2)]


@pytest.mark.parametrize("command, error", [
    ("staircase --at vrail=0.9", "no --corner"),
    ("staircase --corner tt", "no --at vrail"),
    ("staircase --corner tt --at vrail=0.9 --at temp=27", "by gsel and vrail alone"),
    ("staircase --corner tt --at vrail=high", "not a list of numbers"),
    ("staircase --corner tt --at vrail=0.9 --samples", "without a value"),
    ("staircase --corner tt --at vrail=0.9 --at gsel=2", "needs gsel 0"),
])
def test_garbled_commands(command, error):
    with pytest.raises(MeasureError, match=error):
        records.planned_places(command)


# RANGE SWITCH

SWITCH_TIME = np.arange(0, 17e-6 + 1e-12, 2e-9)
SWITCH_SHUNT = 10e-3  # V, 100 A


def switch_wave(tau_up, tau_down, low=10.0, high=32.0, shunt=SWITCH_SHUNT):
    """vod of a first-order channel whose gain goes from low to high at the first edge and back at the second."""
    up_edge, down_edge = records.SWITCH_EDGES
    vod = np.full(SWITCH_TIME.shape, low * shunt)
    up = (SWITCH_TIME >= up_edge) & (SWITCH_TIME < down_edge)
    down = SWITCH_TIME >= down_edge
    vod[up] = high * shunt + (low - high) * shunt * np.exp(-(SWITCH_TIME[up] - up_edge) / tau_up)
    vod[down] = low * shunt + (high - low) * shunt * np.exp(-(SWITCH_TIME[down] - down_edge) / tau_down)
    return vod, np.full(SWITCH_TIME.shape, shunt)


def write_switch(folder, tau_up, tau_down, **changes):
    vod, vshunt = switch_wave(tau_up, tau_down, **changes)
    return write_wrdata(folder / "switch.txt", SWITCH_TIME, vod, vshunt)


def switch_time(tau):
    return tau * math.log(22 * SWITCH_SHUNT / 2.5e-3)


def test_switch_settings_are_the_signoff_benchs():
    settings = records.switch_settings()
    assert settings.gains == [10, 32]
    assert settings.band_volts == pytest.approx(2.5e-3)
    assert settings.reach == pytest.approx(0.03)
    assert settings.hold == pytest.approx(500e-9)


@pytest.mark.parametrize("tau_up, tau_down", [(200e-9, 80e-9), (80e-9, 200e-9)], ids=["up_later", "down_later"])
def test_switch_of_known_times(tmp_path, tau_up, tau_down):
    write_switch(tmp_path, tau_up, tau_down)
    figures = dict((name, value) for name, value, _ in records.analyse_switch(tmp_path))
    assert figures["up_us"] == pytest.approx(1e6 * switch_time(tau_up), rel=0.01)
    assert figures["down_us"] == pytest.approx(1e6 * switch_time(tau_down), rel=0.01)
    assert figures["switch_us"] == pytest.approx(1e6 * switch_time(max(tau_up, tau_down)), rel=0.01)
    assert figures["step_up_mv"] == pytest.approx(220, rel=1e-3)
    assert figures["step_down_mv"] == pytest.approx(-220, rel=1e-3)

    row = records.read_csv(tmp_path / "switch.csv", records.SWITCH_COLUMNS)
    assert row["vshunt_mv"][0] == pytest.approx(10) and row["step_mv"][0] == pytest.approx(220)
    assert row["switch_us"][0] == pytest.approx(figures["switch_us"])
    wave = records.read_csv(tmp_path / "switch_wave.csv", records.SWITCH_WAVE_COLUMNS)
    assert wave["time_us"][-1] == pytest.approx(17)


@pytest.mark.parametrize("changes, error", [
    ({"low": 32.0, "high": 10.0}, "expected 220.0 mV"),
    ({"high": 20.0}, "expected 220.0 mV"),
    ({"shunt": -SWITCH_SHUNT}, "expected a positive one"),
], ids=["swapped", "wrong_gain", "negative_shunt"])
def test_switch_of_the_wrong_step(tmp_path, changes, error):
    write_switch(tmp_path, 100e-9, 100e-9, **changes)
    with pytest.raises(MeasureError, match=error):
        records.analyse_switch(tmp_path)


def test_missing_switch(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records.analyse_switch(tmp_path)


def test_garbled_switch(tmp_path):
    path = write_switch(tmp_path, 100e-9, 100e-9)
    path.write_text(path.read_text() + " 1.7e-05  nan \n")
    with pytest.raises(MeasureError):
        records.analyse_switch(tmp_path)
    write_wrdata(path, SWITCH_TIME, switch_wave(100e-9, 100e-9)[0])
    with pytest.raises(MeasureError, match="2 columns, expected 4"):
        records.analyse_switch(tmp_path)


@pytest.mark.parametrize("text, error", [
    ('[[bench]]\nname = "rangeswitch"\ndeck = "benches/rangeswitch.sp"\n', "no rangeswitch bench"),
    ('[[bench]]\nname = "rangeswitch"\npost = "python3 -m measure.rangeswitch switch.txt --gains 10,32"\n',
     "not a measure.rangeswitch command"),
    ("[[bench]\n", "cannot read"),
])
def test_switch_settings_not_found(tmp_path, text, error):
    config = tmp_path / "vitsa.toml"
    config.write_text(text)
    with pytest.raises(MeasureError, match=error):
        records.switch_settings(config)


# DECKS WITH STAND-INS
# The model is compiled into a .spiceinit as signoff sets it up, and the channel around it is
# tests/cases/records_fbnet.sp, so gains and time constants follow from the resistors and the
# model card alone: the gain a0 alpha/(1 + a0 beta) with alpha = Rf/(Rin + Rf), beta = Rin/(Rin + Rf)
# and Rin taking the 1 Ohm trace, and the closed-loop time constant 1/(2 pi fp1 (1 + a0 beta)).
NETWORK = {"A": (3000.0, 30000.0), "B": (1000.0, 32000.0)}
MODEL = {"a0": 1e4, "fp1": 1e4, "fp2": 1e10, "fz": 1e12, "vos": 0, "en": 10e-9, "fcorner": 1e3}
STAND_IN_OTA = {"a0": 1e4, "fp1": 1e4, "fp2": 1e10, "fz": 1e12, "offset": 0, "noise_current": 4e-6,
                "noise_corner": 1e3, "cm_gain": 3, "sense_gain": 10, "sense_pole": 200e3, "sense_offset": 0}
TRACE = 1.0


def network_terms(range_name, a0=MODEL["a0"]):
    feed, feedback = NETWORK[range_name]
    feed += TRACE
    alpha, beta = feedback / (feed + feedback), feed / (feed + feedback)
    return alpha, beta, a0 * alpha / (1 + a0 * beta)


@pytest.fixture(scope="module")
def userinit(tmp_path_factory):
    return model_userinit(tmp_path_factory.mktemp("userinit"))


def run_record_deck(folder, userinit, monkeypatch, deck, gsel, network=NETWORK, **model):
    """Run benches/DECK.sp behind a header and netlist of the stand-ins, as a record command does."""
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(userinit))
    header = folder / "header.spice"
    header.write_text(f".temp 27\n.option reltol=1e-4\n.param vdd=1.2 vrail=0.9 gsel={gsel}\n"
                      f".include {CASES / 'ideal_kit.sp'}\n")
    values = {**STAND_IN_OTA, "input_a": network["A"][0], "feedback_a": network["A"][1],
              "input_b": network["B"][0], "feedback_b": network["B"][1]}
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".param {name}={value!r}\n" for name, value in values.items())
                       + "".join(f".include {CASES / cell}\n"
                                 for cell in ("loop_bias.sp", "loop_cmfb.sp", "model_ota.sp", "records_fbnet.sp")))
    card = {**MODEL, **model}
    (folder / "model_parameters.spice").write_text(
        ".model vitsa_ota_fit vitsa_ota_model " + " ".join(f"{name}={value!r}" for name, value in card.items()) + "\n")
    modelbench.run_deck(deck, folder, header, netlist)


@pytest.mark.parametrize("range_name", ["A", "B"])
def test_staircase_deck_of_known_gain(tmp_path, userinit, monkeypatch, range_name):
    run_record_deck(tmp_path, userinit, monkeypatch, "records_staircase", records.GSEL[range_name])
    figures = dict((name, value) for name, value, _ in records.analyse_staircase(tmp_path, range_name))
    _, _, gain = network_terms(range_name)
    assert figures["gain_mv_per_a"] == pytest.approx(1e3 * SHUNT * gain, rel=1e-4)
    assert figures["linearity_pct"] < 1e-3


def test_staircase_deck_that_stays_in_range_a(tmp_path, userinit, monkeypatch):
    run_record_deck(tmp_path, userinit, monkeypatch, "records_staircase", 1, network={"A": NETWORK["A"], "B": NETWORK["A"]})
    with pytest.raises(MeasureError, match="not within 10 %"):
        records.analyse_staircase(tmp_path, "B")


@pytest.mark.parametrize("range_name", ["A", "B"])
def test_spectrum_deck_of_known_density(tmp_path, userinit, monkeypatch, range_name):
    # Both channels refer their OTA's input noise to the shunt as en/alpha, as the legs are noiseless.
    run_record_deck(tmp_path, userinit, monkeypatch, "records_spectrum", records.GSEL[range_name])
    figures = dict((name, value) for name, value, _ in records.analyse_spectrum(tmp_path))
    alpha, _, _ = network_terms(range_name)
    diodes = 2 * 1.380649e-23 * 300.15 / 1.602176634e-19 * math.sqrt(1.602176634e-19 / 4e-6)
    flicker = math.sqrt(1 + 1e3 / 1e6)
    assert figures["model_1mhz_nv"] == pytest.approx(1e9 * MODEL["en"] * flicker / alpha, rel=0.002)
    assert figures["transistor_1mhz_nv"] == pytest.approx(1e9 * diodes * flicker / alpha, rel=0.002)


def test_spectrum_deck_that_stays_in_range_a(tmp_path, userinit, monkeypatch):
    with pytest.raises(MeasureError, match="records_spectrum: ngspice exited with 1"):
        run_record_deck(tmp_path, userinit, monkeypatch, "records_spectrum", 1,
                        network={"A": NETWORK["A"], "B": NETWORK["A"]})
    assert "error: gain at 1 MHz out of range" in (tmp_path / "records_spectrum.log").read_text()


@pytest.mark.parametrize("fp1", [2e3, 3e3])
def test_switch_deck_of_known_times(tmp_path, userinit, monkeypatch, fp1):
    # gsel crosses half of vdd 5 ns into its 10 ns edge, and the loop then settles with the new
    # range's time constant from the old output to the new one.
    run_record_deck(tmp_path, userinit, monkeypatch, "records_switch", 0, fp1=fp1)
    figures = dict((name, value) for name, value, _ in records.analyse_switch(tmp_path))
    shunt = 100 * SHUNT
    step = (network_terms("B")[2] - network_terms("A")[2]) * shunt
    assert figures["step_up_mv"] == pytest.approx(1e3 * step, rel=1e-3)
    assert figures["step_down_mv"] == pytest.approx(-1e3 * step, rel=1e-3)
    for name, range_name in (("up_us", "B"), ("down_us", "A")):
        tau = 1 / (2 * math.pi * fp1 * (1 + MODEL["a0"] * network_terms(range_name)[1]))
        assert figures[name] == pytest.approx(1e6 * (5e-9 + tau * math.log(step / 2.5e-3)), rel=0.01), name
    assert figures["switch_us"] == figures["up_us"]


# COMMAND LINE AND REPORT

def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "measure.records", *arguments], cwd=ROOT,
                          env=environment or dict(os.environ), capture_output=True, text=True)


def test_record_outside_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = run("staircase", environment=environment)
    assert result.returncode == 1 and "run under signoff" in result.stderr
    assert " = " not in result.stdout


def test_calibration_without_samples(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "tt_vrail_0.9"), SIGNOFF_HEADER="h.spice",
                       SIGNOFF_NETLIST="n.spice", SIGNOFF_SEED="")
    result = run("calibration", environment=environment)
    assert result.returncode == 1 and "--samples" in result.stderr


@pytest.mark.parametrize("record, gsel, error", [
    (["staircase", "--range", "B"], None, "give --at gsel=1 for range B"),
    (["spectrum", "--range", "b"], "0.0", "give --at gsel=1 for range B"),
    (["staircase"], "1.0", "the run is in range B"),
    (["spectrum"], "1.0", "the run is in range B"),
    (["switch"], "1.0", "the run is in range B"),
    (["calibration"], "1.0", "the run is in range B"),
    (["staircase", "--range", "B"], "0.5", "needs gsel 0"),
])
def test_record_in_the_wrong_range(record, gsel, error):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    if gsel is not None:
        environment["SIGNOFF_GSEL"] = gsel
    result = run(*record, environment=environment)
    assert result.returncode == 1 and error in result.stderr
    assert " = " not in result.stdout


def test_unknown_range():
    result = run("staircase", "--range", "C")
    assert result.returncode == 2 and "invalid choice" in result.stderr


PREFIX = "signoff sim records/vitsa_records.toml"
COMMANDS = [f"{PREFIX} staircase --corner tt --at vrail=0.9 -j 3",
            f"{PREFIX} spectrum --corner tt --at vrail=0.9 -j 3",
            f"{PREFIX} calibration --corner tt --at vrail=0.9 --samples 2 -j 3",
            f"{PREFIX} staircase_b --corner tt --at vrail=0.9 --at gsel=1 -j 3",
            f"{PREFIX} spectrum_b --corner tt --at vrail=0.9 --at gsel=1 -j 3",
            f"{PREFIX} switch --corner tt --at vrail=0.9 -j 3"]


def run_folder(runs, bench, name):
    folder = runs / f"vitsa_records.sim.{bench}" / "spec" / bench / name
    folder.mkdir(parents=True)
    return folder


def write_spectrum(folder, model, transistors):
    records.write_csv(folder / "spectrum.csv", records.SPECTRUM_COLUMNS,
                      zip(FREQ, np.full(FREQ.shape, model), np.full(FREQ.shape, transistors)))


def make_runs(folder, commands=COMMANDS):
    runs, copies = folder / "runs", folder / "copies"
    staircase = run_folder(runs, "staircase", "tt_vrail_0.9")
    write_staircase(staircase, bow(0.3))
    records.analyse_staircase(staircase)
    write_spectrum(run_folder(runs, "spectrum", "tt_vrail_0.9"), 10.0, 12.0)

    for sample, stored in ((2, -1.5), (1, 4.0)):
        calibration = run_folder(runs, "calibration", f"tt_vrail_0.9_sample_{sample}")
        records.write_csv(calibration / "calibration.csv", records.CALIBRATION_COLUMNS,
                          [(sample, sample, 100.0 * stored, stored, abs(stored) / 5, 0.1)])

    staircase = run_folder(runs, "staircase_b", "tt_gsel_1.0_vrail_0.9")
    write_staircase(staircase, bow(0.2, 3.2e-3, CURRENTS_B), currents=CURRENTS_B)
    records.analyse_staircase(staircase, "B")
    write_spectrum(run_folder(runs, "spectrum_b", "tt_gsel_1.0_vrail_0.9"), 9.0, 11.0)

    switch = run_folder(runs, "switch", "tt_vrail_0.9")
    write_switch(switch, 150e-9, 60e-9)
    records.analyse_switch(switch)

    copies.mkdir()
    (copies / "commands.txt").write_text("\n".join(commands) + "\n")
    return runs, copies


def write_report(runs, copies, output):
    return run("report", "--runs", str(runs), "--copies", str(copies), "--output", str(output))


def test_report(tmp_path):
    runs, copies = make_runs(tmp_path)
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert text.startswith(".. This page is written by")
    for command in COMMANDS:
        assert f"   {command}\n" in text
    assert "These runs gave no record" not in text and "missed" not in text

    # Gain in mV/A, line at 0 A in mV (the bow's mean), linearity in %, and the noise totals
    line = 1e3 * (bow(0.3)(CURRENTS) - 1e-3 * CURRENTS).mean()
    assert f"     - 0.9 V\n     - 1.00000\n     - {line:.3g}\n     - 0.3\n" in text
    assert "     - 10.00\n     - 14.14\n" in text and "     - 12.00\n     - 16.97\n" in text
    assert text.index("     - 4.000") < text.index("     - -1.500")  # sample 1 before sample 2

    # Range B after range A, each in its own section
    range_b = text[text.index("Staircase in range B"):]
    line = 1e3 * (bow(0.2, 3.2e-3, CURRENTS_B)(CURRENTS_B) - 3.2e-3 * CURRENTS_B).mean()
    assert f"     - 0.9 V\n     - 3.20000\n     - {line:.3g}\n     - 0.2\n" in range_b
    for density in (9.0, 11.0):
        assert f"     - {density:.2f}\n     - {1e-3 * density * math.sqrt(2e6 - 1e3):.2f}\n" in range_b
    assert "The highest density at 1 MHz is 11.00 nV/rtHz (transistor channel, tt, 0.9 V), within" in range_b

    # The range switch: expected and measured steps, both edges, the later and its status
    switch = text[text.index("Range switch"):]
    up, down = 1e6 * switch_time(150e-9), 1e6 * switch_time(60e-9)
    assert (f"     - 220.00\n     - 220.00\n     - -220.00\n     - {up:.3f}\n     - {down:.3f}\n"
            f"     - {up:.3f}\n     - met\n") in switch

    # Range A's copies where the datasheet reads them, range B's beside them
    assert (copies / "tt_vrail_0.9" / "staircase_wave.csv").exists()
    assert (copies / "tt_vrail_0.9" / "switch.csv").exists() and (copies / "tt_vrail_0.9" / "switch_wave.csv").exists()
    merged = records.read_csv(copies / "tt_vrail_0.9" / "calibration.csv", records.CALIBRATION_COLUMNS)
    assert list(merged["sample"]) == [1, 2]
    range_b = records.read_csv(copies / "tt_gsel_1_vrail_0.9" / "staircase.csv", records.STAIRCASE_COLUMNS)
    assert np.allclose(range_b["current_a"], CURRENTS_B)
    spectrum = records.read_csv(copies / "tt_gsel_1_vrail_0.9" / "spectrum.csv", records.SPECTRUM_COLUMNS)
    assert np.allclose(spectrum["model_nv"], 9)
    assert sorted(path.name for path in (copies / "tt_gsel_1_vrail_0.9").iterdir()) == \
        ["spectrum.csv", "staircase.csv", "staircase_wave.csv"]

    again = tmp_path / "again.rst"
    result = run("report", "--from-copies", "--copies", str(copies), "--output", str(again))
    assert result.returncode == 0, result.stderr
    assert again.read_text() == text


def test_report_with_failed_runs(tmp_path):
    commands = [command.replace("vrail=0.9", "vrail=0.75,0.9") if " switch " in command or "staircase_b" in command
                else command for command in COMMANDS]
    runs, copies = make_runs(tmp_path, commands)

    # A switch run that stopped, and an earlier copy of it that must not stand in for it
    failed = run_folder(runs, "switch", "tt_vrail_0.75")
    (failed / "command.log").write_text(
        f"measure.records: error: records_switch: ngspice exited with 1; see {ROOT}/build/records_switch.log\n")
    (copies / "tt_vrail_0.75").mkdir()
    records.write_csv(copies / "tt_vrail_0.75" / "switch.csv", records.SWITCH_COLUMNS, [(10.0, 220.0, 1, 1, 1, 220, -220)])

    # A switch that takes too long, and a range B run that never started
    slow = runs / "vitsa_records.sim.switch" / "spec" / "switch" / "tt_vrail_0.9"
    write_switch(slow, 600e-9, 60e-9)
    records.analyse_switch(slow)

    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    switch = text[text.index("Range switch"):]
    later = float(switch.split("     - missed, over 2 us")[0].split()[-1])
    assert later == pytest.approx(1e6 * switch_time(600e-9), rel=0.01)
    assert ("- tt, 0.75 V: ``records_switch: ngspice exited with 1; see build/records_switch.log``"
            in switch)
    staircase_b = text[text.index("Staircase in range B"):text.index("Noise spectrum in range B")]
    assert "- tt, 0.75 V: ``no run folder, so the run never started``" in staircase_b
    assert not (copies / "tt_vrail_0.75" / "switch.csv").exists()

    failures = (copies / "failures.csv").read_text().splitlines()
    assert failures[0] == ",".join(records.FAILURE_COLUMNS) and len(failures) == 3

    again = tmp_path / "again.rst"
    result = run("report", "--from-copies", "--copies", str(copies), "--output", str(again))
    assert result.returncode == 0, result.stderr
    assert again.read_text() == text


def test_report_of_a_run_without_its_file(tmp_path):
    runs, copies = make_runs(tmp_path)
    (runs / "vitsa_records.sim.spectrum_b" / "spec" / "spectrum_b" / "tt_gsel_1.0_vrail_0.9" / "spectrum.csv").unlink()
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 0, result.stderr
    spectrum_b = output.read_text().split("Noise spectrum in range B")[1].split("Range switch")[0]
    assert "No run of this record gave a result." in spectrum_b
    assert "- tt, 0.9 V: ``the run wrote no spectrum.csv``" in spectrum_b


def test_report_with_range_a_in_the_range_b_folder(tmp_path):
    runs, copies = make_runs(tmp_path)
    folder = runs / "vitsa_records.sim.staircase_b" / "spec" / "staircase_b" / "tt_gsel_1.0_vrail_0.9"
    copy_folder = runs / "vitsa_records.sim.staircase" / "spec" / "staircase" / "tt_vrail_0.9"
    (folder / "staircase.csv").write_text((copy_folder / "staircase.csv").read_text())
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 1 and "not within 10 % of range B's 3.2 mV/A" in result.stderr
    assert not output.exists()


def test_report_with_a_command_in_the_wrong_range(tmp_path):
    commands = [command.replace("--at gsel=1 ", "") for command in COMMANDS]
    runs, copies = make_runs(tmp_path, commands)
    result = write_report(runs, copies, tmp_path / "records.rst")
    assert result.returncode == 1 and "but staircase_b is a range B record" in result.stderr


def test_report_with_garbled_csv(tmp_path):
    runs, copies = make_runs(tmp_path)
    path = runs / "vitsa_records.sim.spectrum" / "spec" / "spectrum" / "tt_vrail_0.9" / "spectrum.csv"
    path.write_text(path.read_text().replace("12", "twelve", 1))
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 1 and "not a row of numbers" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("missing", ["calibration", "switch", "commands", "command"])
def test_report_with_missing_runs(tmp_path, missing):
    runs, copies = make_runs(tmp_path)
    if missing == "commands":
        (copies / "commands.txt").unlink()
    elif missing == "command":
        (copies / "commands.txt").write_text("\n".join(COMMANDS[:-1]) + "\n")
    else:
        for path in sorted((runs / f"vitsa_records.sim.{missing}").rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 1 and ("make records" in result.stderr or "no command for switch" in result.stderr)
    assert not output.exists()


@pytest.mark.parametrize("failures, error", [
    (None, "cannot read"),
    ("record,corner\n", "the header is not"),
    (",".join(records.FAILURE_COLUMNS) + "\nswitch,tt,A,0.9,,\n", "not a failure of a record"),
    (",".join(records.FAILURE_COLUMNS) + "\nstaircase_c,tt,B,0.9,,stopped\n", "not a failure of a record"),
])
def test_report_from_copies_with_garbled_failures(tmp_path, failures, error):
    runs, copies = make_runs(tmp_path)
    assert write_report(runs, copies, tmp_path / "records.rst").returncode == 0
    if failures is None:
        (copies / "failures.csv").unlink()
    else:
        (copies / "failures.csv").write_text(failures)
    output = tmp_path / "again.rst"
    result = run("report", "--from-copies", "--copies", str(copies), "--output", str(output))
    assert result.returncode == 1 and error in result.stderr
    assert not output.exists()


def test_report_from_copies_without_a_copy(tmp_path):
    runs, copies = make_runs(tmp_path)
    assert write_report(runs, copies, tmp_path / "records.rst").returncode == 0
    (copies / "tt_gsel_1_vrail_0.9" / "spectrum.csv").unlink()
    result = run("report", "--from-copies", "--copies", str(copies), "--output", str(tmp_path / "again.rst"))
    assert result.returncode == 1 and "tt_gsel_1_vrail_0.9/spectrum.csv: cannot read" in result.stderr

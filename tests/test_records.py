import math
import os

import pytest

from deckrun import CASES, model_userinit
from measure import MeasureError, modelbench, records_noise, records_ranges, records_staircase, records_switch
from record_inputs import SHUNT, run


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
    run_record_deck(tmp_path, userinit, monkeypatch, "records_staircase", records_ranges.GSEL[range_name])
    figures = dict((name, value) for name, value, _ in records_staircase.analyse_staircase(tmp_path, range_name))
    _, _, gain = network_terms(range_name)
    assert figures["gain_mv_per_a"] == pytest.approx(1e3 * SHUNT * gain, rel=1e-4)
    assert figures["linearity_pct"] < 1e-3


def test_staircase_deck_that_stays_in_range_a(tmp_path, userinit, monkeypatch):
    run_record_deck(tmp_path, userinit, monkeypatch, "records_staircase", 1, network={"A": NETWORK["A"], "B": NETWORK["A"]})
    with pytest.raises(MeasureError, match="not within 10 %"):
        records_staircase.analyse_staircase(tmp_path, "B")


@pytest.mark.parametrize("range_name", ["A", "B"])
def test_spectrum_deck_of_known_density(tmp_path, userinit, monkeypatch, range_name):
    # Both channels refer their OTA's input noise to the shunt as en/alpha, as the legs are noiseless.
    run_record_deck(tmp_path, userinit, monkeypatch, "records_spectrum", records_ranges.GSEL[range_name])
    figures = dict((name, value) for name, value, _ in records_noise.analyse_spectrum(tmp_path))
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
    figures = dict((name, value) for name, value, _ in records_switch.analyse_switch(tmp_path))
    shunt = 100 * SHUNT
    step = (network_terms("B")[2] - network_terms("A")[2]) * shunt
    assert figures["step_up_mv"] == pytest.approx(1e3 * step, rel=1e-3)
    assert figures["step_down_mv"] == pytest.approx(-1e3 * step, rel=1e-3)
    for name, range_name in (("up_us", "B"), ("down_us", "A")):
        tau = 1 / (2 * math.pi * fp1 * (1 + MODEL["a0"] * network_terms(range_name)[1]))
        assert figures[name] == pytest.approx(1e6 * (5e-9 + tau * math.log(step / 2.5e-3)), rel=0.01), name
    assert figures["switch_us"] == figures["up_us"]


# COMMAND LINE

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

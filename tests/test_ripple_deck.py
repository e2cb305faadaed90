import cmath
import math
import tomllib

import pytest

from deckrun import CASES, ROOT, run_deck, run_post

POST = next(bench["post"] for bench in tomllib.loads((ROOT / "signoff" / "vitsa.toml").read_text())["bench"]
            if bench["name"] == "ripple")
STAND_IN = {"vitsa": CASES / "ripple_channel.sp"}
FREQUENCIES = {"10khz": 10e3, "100khz": 100e3, "1mhz": 1e6}
DIVIDER = 10e3  # each resistor of the stand-in's dividers
TRACE = 1.0  # Kelvin trace
SHUNT = 0.1e-3  # in the inn lead only


def stand_in(gain_a=10, gain_b=32, imbalance=0, bypass=0, cap_p=0, **params):
    return dict(gain_a=gain_a, gain_b=gain_b, imbalance=imbalance, bypass=bypass, cap_p=cap_p, **params)


def expected_rejection(frequency, imbalance=0, bypass=0, cap_p=0):
    """Differential over common-mode gain of the stand-in in dB, from its dividers and the fixture's leads.

    The differential drive gives gain*(kp + kn) and the ripple 2*gain*(kp - kn), with k the divider
    ratio of each side seen from the rail. The rail's own 50 uOhm moves both sides alike.
    """
    omega = 2 * math.pi * frequency

    def parallel(resistance, capacitance):
        return resistance / (1 + 1j * omega * resistance * capacitance)

    def ratio(lead, top, bottom):
        return bottom / (lead + top + bottom)

    kp = ratio(TRACE, parallel(DIVIDER * (1 + imbalance), bypass), parallel(DIVIDER, bypass + cap_p))
    kn = ratio(TRACE + SHUNT, parallel(DIVIDER * (1 - imbalance), bypass), parallel(DIVIDER, bypass))
    return 20 * math.log10(abs(kp + kn) / (2 * abs(kp - kn)))


def ripple(folder, cells=STAND_IN, **params):
    """The deck on a stand-in, then its post as signoff runs it; the post's status is None when the deck failed."""
    run = run_deck(folder, "ripple", cells, params)
    (folder / "run.log").write_text(run.output)
    if run.returncode:
        return run, None, ""
    status, output = run_post(folder, POST, run)
    return run, status, output


def assert_rejection(run, **network):
    for name, frequency in FREQUENCIES.items():
        assert run.figures[f"rejection_{name}_db"] == pytest.approx(expected_rejection(frequency, **network), abs=0.01)
    worst = min(expected_rejection(frequency, **network) for frequency in FREQUENCIES.values())
    assert run.figures["rejection_db"] == pytest.approx(worst, abs=0.01)


# KNOWN IMBALANCE
# 1 % reads 40 dB, 2 % 6 dB less. At 10 % a differential drive that leaks half its amplitude
# into the common mode moves the figure by 0.4 dB, one way for each sign of the imbalance.

@pytest.mark.parametrize("imbalance", [0.01, -0.01, 0.02, 0.1, -0.1])
def test_known_resistor_imbalance(tmp_path, imbalance):
    run, status, output = ripple(tmp_path, **stand_in(imbalance=imbalance))
    assert status == 0, output
    assert_rejection(run, imbalance=imbalance)


def test_symmetric_channel_reads_the_shunt(tmp_path):
    run, status, output = ripple(tmp_path, **stand_in())
    assert status == 0, output
    assert run.figures["rejection_db"] == pytest.approx(166.02, abs=0.01)
    assert_rejection(run)


@pytest.mark.parametrize("gsel", [0, 1])
def test_both_ranges(tmp_path, gsel):
    run, status, output = ripple(tmp_path, **stand_in(imbalance=0.01, gsel=gsel))
    assert status == 0, output
    assert_rejection(run, imbalance=0.01)


# WORST OF THE THREE FREQUENCIES
# A capacitor on one tap loses the rejection at 1 MHz. Bypassed dividers keep the resistor
# imbalance at 10 kHz and lose it above their 160 kHz corner.

def test_worst_at_1mhz(tmp_path):
    run, status, output = ripple(tmp_path, **stand_in(cap_p=1e-12))
    assert status == 0, output
    assert_rejection(run, cap_p=1e-12)
    assert run.figures["rejection_db"] == run.figures["rejection_1mhz_db"] < run.figures["rejection_10khz_db"] - 30


def test_worst_at_10khz(tmp_path):
    run, status, output = ripple(tmp_path, **stand_in(imbalance=0.01, bypass=100e-12))
    assert status == 0, output
    assert_rejection(run, imbalance=0.01, bypass=100e-12)
    assert run.figures["rejection_db"] == run.figures["rejection_10khz_db"] < run.figures["rejection_1mhz_db"] - 10


# BROKEN CHANNELS

@pytest.mark.parametrize("params", [stand_in(gain_a=0), stand_in(gsel=1, gain_b=10), stand_in(gain_a=32)])
def test_wrong_gain_fails(tmp_path, params):
    run, status, _ = ripple(tmp_path, **params)
    assert run.returncode != 0 and status is None
    assert "error: differential gain out of range" in run.output
    assert not any(name.startswith("rejection") for name in run.figures)


def test_zero_common_mode_gain_fails(tmp_path):
    run, status, _ = ripple(tmp_path, cells={"vitsa": CASES / "ripple_unloaded.sp"})
    assert run.returncode != 0 and status is None
    assert "error: common-mode gain zero or unresolved" in run.output
    assert not any(name.startswith("rejection") for name in run.figures)

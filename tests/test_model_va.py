import os
import re
import subprocess

import pytest

from deckrun import CASES, compile_model
from measure import modelfit, wrdata

PRINTED = re.compile(r"^v\((\w+)\) = (\S+)$", re.M)

# BENCH PARAMETERS
INPUT_COMMON = 0.8
VOCM = 0.6
VOS = 0.3e-3
ROUT = 10.0
RLOAD = 980.0
LEFT = {"a0": 1400, "fp1": 40e3, "fp2": 150e6, "fz": -400e6}
RIGHT = {"a0": 1400, "fp1": 40e3, "fp2": 120e6, "fz": 300e6}
EN = 10e-9
FCORNER = 30e3
LOAD_DIVISION = RLOAD / (RLOAD + 2 * ROUT)


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """Compile the model, then run tests/cases/model_bench.sp once on it."""
    folder = tmp_path_factory.mktemp("model")
    osdi = compile_model(folder)

    # RUN
    values = {"input_common": INPUT_COMMON, "vocm": VOCM, "vos": VOS, "rout": ROUT, "rload": RLOAD,
              "a0": LEFT["a0"], "fp1": LEFT["fp1"], "fp2": LEFT["fp2"], "fz_left": LEFT["fz"],
              "fp2_right": RIGHT["fp2"], "fz_right": RIGHT["fz"], "en": EN, "fcorner": FCORNER}
    lines = (CASES / "model_bench.sp").read_text().splitlines()
    params = [f".param {name}={value!r}" for name, value in values.items()]
    (folder / "bench.sp").write_text("\n".join(lines[:1] + params + lines[1:]) + "\n")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi '{osdi}'\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    assert result.returncode == 0, output
    assert not [line for line in output.splitlines() if line.lower().startswith("error")], output
    return folder, output


def check(figures, expected):
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=0.01), name


# OPEN-LOOP RESPONSE

def test_response_left_zero(bench):
    folder, _ = bench
    freq, (left, _) = wrdata.read(folder / "ac.txt", 2, "complex")
    figures = modelfit.fit_response(freq, left, 10e9)
    check(figures, LEFT)
    assert figures["misfit_db"] < 0.01 and figures["misfit_deg"] < 0.1


def test_response_right_zero(bench):
    folder, _ = bench
    freq, (_, right) = wrdata.read(folder / "ac.txt", 2, "complex")
    figures = modelfit.fit_response(freq, right, 10e9)
    check(figures, {**RIGHT, "a0": RIGHT["a0"] * LOAD_DIVISION})
    assert figures["misfit_db"] < 0.01 and figures["misfit_deg"] < 0.1


# INPUT NOISE

def test_input_noise(bench):
    folder, _ = bench
    freq, density = modelfit.read_noise(folder / "noise.txt")
    figures = modelfit.fit_noise(freq, density)
    assert figures["en"] == pytest.approx(EN, rel=0.01)
    assert figures["fcorner"] == pytest.approx(FCORNER, rel=0.01)


# OPERATING POINT WITH THE INPUTS SHORTED

def test_operating_point(bench):
    _, output = bench
    volts = {name: float(value) for name, value in PRINTED.findall(output)}
    assert volts["outp"] + volts["outn"] == pytest.approx(2 * VOCM, abs=1e-6)
    assert volts["outp"] - volts["outn"] == pytest.approx(LEFT["a0"] * VOS, rel=1e-4)
    assert volts["loadp"] + volts["loadn"] == pytest.approx(2 * VOCM, abs=1e-6)
    assert volts["loadp"] - volts["loadn"] == pytest.approx(RIGHT["a0"] * VOS * LOAD_DIVISION, rel=1e-4)

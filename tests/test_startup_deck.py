import math
import re
import subprocess
import sys

import pytest

from deckrun import CASES, KIT, KIT_LIBRARIES, KIT_OSDI, ROOT, command_environment

STAND_IN = CASES / "startup_reference.sp"
RAMP_US = 10  # supply ramp of the benches
STEP_US = 0.05  # largest time step of the benches
BAND = 0.02
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

# Each bench with the instance path of vitsa_bias in it. The start-up deck's own channel is
# dropped, so the stand-in's channel takes its place.
BENCHES = {"startup": "xdut.xbias", "biasstart": "xdut"}


def reference(ibranch=10e-6, knee=1.2, tau=1e-6, drift=0, inject_ramp=0.05, inject_held=0.05):
    return dict(ibranch=ibranch, knee=knee, tau=tau, drift=drift,
                inject_ramp=inject_ramp, inject_held=inject_held)


class BenchRun:
    def __init__(self, result, log):
        self.returncode = result.returncode
        self.output = result.stdout + result.stderr
        self.figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
        self.log = log.read_text() if log.exists() else ""


def run_bench(folder, bench, netlist_text, **options):
    """The bench's command as signoff runs it, on a netlist of the stand-in at tt."""
    deck = folder / f"{bench}.sp"
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck.write_text("\n".join(line for line in lines if line.strip() != ".include circuits/vitsa.sp") + "\n")

    settings = {"vdd": 1.2, "vrail": 0.9, **reference(**options)}
    header = ("".join(f".lib {KIT / 'models' / library} {section}\n" for library, section in KIT_LIBRARIES)
              + ".temp 27\n.option reltol=1e-4 method=gear\n"
              + "".join(f".param {name}={value!r}\n" for name, value in settings.items()))
    (folder / ".spiceinit").write_text("set num_threads=1\n"
                                       + "".join(f"osdi '{KIT / 'osdi' / name}'\n" for name in KIT_OSDI)
                                       + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    environment = command_environment(folder, header, netlist_text, folder)
    result = subprocess.run([sys.executable, "-m", "measure.startbench", str(deck), "--bias", BENCHES[bench]],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    return BenchRun(result, folder / "run" / f"{bench}.log")


def startup(folder, bench, **options):
    return run_bench(folder, bench, STAND_IN.read_text(), **options)


def states(run):
    found = re.findall(r"^state (\d): ready after (\S+) us, start-up device at (\S+) %", run.log, re.M)
    return {int(state): (float(ready), float(injection)) for state, ready, injection in found}


# KNOWN ANSWERS

@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("knee, tau", [(1.2, 1e-6), (0.6, 3e-6)], ids=["ramp_later", "held_later"])
def test_ready_is_the_later_run(tmp_path, bench, knee, tau):
    ramp_us = RAMP_US * (1 - BAND) * knee / 1.2
    held_us = 1e6 * tau * math.log(1 / BAND)
    run = startup(tmp_path, bench, knee=knee, tau=tau)
    assert run.returncode == 0, run.output

    # The deck reports the last sample outside the band, up to one step before the crossing.
    ready = states(run)
    assert ramp_us - STEP_US <= ready[0][0] <= ramp_us + 0.01
    assert held_us - STEP_US <= ready[1][0] <= held_us + 0.01
    assert run.figures["ready_us"] == pytest.approx(max(ready[0][0], ready[1][0]), rel=1e-5)


# Both pieces of each device are summed, so a bench that took one piece of the reference would
# read twice the injection, and one that lost the sign of a swapped piece would read a dead branch.
@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("inject_ramp, inject_held", [(0.05, 0.10), (0.08, 0.03)])
def test_injection_is_the_larger_run(tmp_path, bench, inject_ramp, inject_held):
    run = startup(tmp_path, bench, inject_ramp=inject_ramp, inject_held=inject_held)
    assert run.returncode == 0, run.output
    injection = states(run)
    assert injection[0][1] == pytest.approx(100 * inject_ramp, rel=1e-3)
    assert injection[1][1] == pytest.approx(100 * inject_held, rel=1e-3)
    assert run.figures["injection_pct"] == pytest.approx(100 * max(inject_ramp, inject_held), rel=1e-3)


@pytest.mark.parametrize("ibranch", [7e-6, 12e-6])
def test_branch_current_is_summed(tmp_path, ibranch):
    run = startup(tmp_path, "startup", ibranch=ibranch)
    assert run.returncode == 0, run.output
    current = float(re.search(r"reference branch at the operating point: (\S+) A", run.log).group(1))
    assert current == pytest.approx(ibranch, rel=1e-3)


# FAILURES

@pytest.mark.parametrize("bench", BENCHES)
def test_dead_reference(tmp_path, bench):
    run = startup(tmp_path, bench, ibranch=0.5e-6)
    assert "reference branch dead at the operating point" in run.log
    assert run.figures["ready_us"] == 1000
    assert run.figures["injection_pct"] == 100


@pytest.mark.parametrize("drift", [0.05, -0.05])
def test_branch_that_ends_off_its_operating_point(tmp_path, drift):
    run = startup(tmp_path, "startup", drift=drift)
    assert states(run)[0][0] < RAMP_US
    assert states(run)[1][0] == 1000
    assert run.figures["ready_us"] == 1000


def without(*pieces):
    return "\n".join(line for line in STAND_IN.read_text().splitlines() if not line.startswith(pieces))


def test_missing_reference_gives_no_figure(tmp_path):
    run = run_bench(tmp_path, "startup", without("X4 ", "X9 "))
    assert run.returncode != 0
    assert "no reference branch in vitsa_bias" in run.output
    assert not run.figures


# Without a start-up device the reference is still timed, and the start-up device's own row
# gets no figure, so it fails.
def test_missing_start_up_device_gives_no_injection(tmp_path):
    text = without("X2 ", "X7 ").replace(".ends vitsa_bias", "rstart pgate vss 1meg\n.ends vitsa_bias")
    run = run_bench(tmp_path, "startup", text)
    assert run.returncode == 0, run.output
    assert "no start-up device in vitsa_bias" in run.output
    assert "no start-up device in the netlist" in run.log
    assert set(run.figures) == {"ready_us"}

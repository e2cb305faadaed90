import numpy as np
import pytest

from measure import powerup

RAMP = 10e-6
STOP = 30e-6
TIME = np.linspace(0, STOP, 301)  # 100 ns steps


def settling(start, end):
    """A current in A from start down to end, settled by the end of the ramp."""
    return end + (start - end) * np.exp(-TIME / 1e-6)


def pulse(current, at, height):
    """current with a 100 ns point raised to height, A, at time at."""
    raised = current.copy()
    raised[np.argmin(abs(TIME - at))] = height
    return raised


def write(folder, positive, negative, time=TIME):
    path = folder / "kelvin.txt"
    path.write_text("".join(f" {t:.10e}  {p:.10e}  {t:.10e}  {n:.10e} \n"
                            for t, p, n in zip(time, positive, negative)))
    return path


def run(folder, positive, negative, time=TIME, floor=1e-6):
    path = write(folder, positive, negative, time)
    return powerup.main([str(path), "--ramp", str(RAMP), "--stop", str(STOP), "--floor", str(floor)])


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


STEADY = settling(30e-6, 13.4e-6)


# KNOWN ANSWERS

def test_ramp_and_after_on_each_side(tmp_path, capsys):
    positive = pulse(STEADY, 4e-6, 45e-6)
    negative = pulse(settling(28e-6, 13.4e-6), 15e-6, 40e-6)
    assert run(tmp_path, positive, negative) == 0
    found = figures(capsys.readouterr().out)
    assert found["ramp_p_ua"] == pytest.approx(45.0, abs=1e-3)
    assert found["after_p_ua"] == pytest.approx(13.4, abs=1e-2)
    assert found["ramp_n_ua"] == pytest.approx(28.0, abs=1e-3)
    assert found["after_n_ua"] == pytest.approx(40.0, abs=1e-3)
    assert found["kelvin_ua"] == pytest.approx(45.0, abs=1e-3)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_the_two_inputs(tmp_path, capsys, order):
    currents = [pulse(STEADY, 12e-6, 310e-6), pulse(STEADY, 12e-6, 35e-6)]
    assert run(tmp_path, currents[order[0]], currents[order[1]]) == 0
    found = figures(capsys.readouterr().out)
    assert found["kelvin_ua"] == pytest.approx(310.0, abs=1e-3)
    side = "pn"[order.index(0)]
    assert found[f"after_{side}_ua"] == pytest.approx(310.0, abs=1e-3)


def test_peak_after_the_ramp_is_not_in_the_ramp(tmp_path, capsys):
    assert run(tmp_path, pulse(STEADY, 10.1e-6, 48e-6), STEADY) == 0
    found = figures(capsys.readouterr().out)
    assert found["ramp_p_ua"] == pytest.approx(30.0, abs=1e-3)
    assert found["after_p_ua"] == pytest.approx(48.0, abs=1e-3)


# BROKEN INPUTS

@pytest.mark.parametrize("positive, negative", [
    (np.zeros_like(TIME), STEADY),   # dead trace
    (STEADY, np.zeros_like(TIME)),
    (-STEADY, STEADY),               # sign turned
    (STEADY, 0.5e-6 + 0 * TIME),     # under the floor
])
def test_open_input_fails(tmp_path, capsys, positive, negative):
    assert run(tmp_path, positive, negative) == 1
    assert "trace carries" in capsys.readouterr().err


def test_short_record_fails(tmp_path, capsys):
    short = TIME < 20e-6
    assert run(tmp_path, STEADY[short], STEADY[short], TIME[short]) == 1
    assert "not inside the record" in capsys.readouterr().err


def test_missing_and_garbled_records_fail(tmp_path):
    assert powerup.main([str(tmp_path / "none.txt"), "--ramp", "1e-5", "--stop", "3e-5", "--floor", "1e-6"]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time current\n0 1e-5\n")
    assert powerup.main([str(garbled), "--ramp", "1e-5", "--stop", "3e-5", "--floor", "1e-6"]) == 1
    one = tmp_path / "one.txt"
    one.write_text("".join(f" {t:.6e}  {c:.6e} \n" for t, c in zip(TIME, STEADY)))
    assert powerup.main([str(one), "--ramp", "1e-5", "--stop", "3e-5", "--floor", "1e-6"]) == 1

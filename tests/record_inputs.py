import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure.records_calibration import CALIBRATION_COLUMNS
from measure.records_csv import write_csv
from measure.records_noise import SPECTRUM_COLUMNS
from measure.records_staircase import DWELL, FULL_SCALE, RIPPLE, STEPS, analyse_staircase
from measure.records_switch import SWITCH_EDGES, analyse_switch

ROOT = Path(__file__).resolve().parent.parent
CURRENTS = np.arange(-50.0, 501.0, 10.0)   # A, the 56 steps
CURRENTS_B = np.arange(-15.0, 150.5, 3.0)  # A, range B's 56 steps
TIME = np.arange(0, 112e-6 + 1e-12, 10e-9)
SHUNT = 1e-4                                 # Ohm


def staircase_wave(vod_of_current, ripple=5e-3, currents=CURRENTS):
    """Current, vshunt and vod of the deck's staircase, with rail ripple and a decaying glitch at each edge."""
    edges = DWELL * np.arange(1, STEPS)
    corners = np.stack([edges, edges + 20e-9], axis=1).ravel()
    current = np.interp(TIME, np.concatenate(([0], corners)), np.repeat(currents, 2)[:-1])
    since_edge = TIME - DWELL * np.floor(TIME / DWELL + 1e-9)
    glitch = np.where(TIME >= edges[0], 0.05 * np.exp(-since_edge / 20e-9), 0.0)  # gone well before SETTLE
    vod = vod_of_current(current) + glitch + ripple * np.sin(2 * math.pi * RIPPLE * TIME + 0.7)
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
    curvature = size_pct / 100 * FULL_SCALE / end
    return lambda current: gain * current + curvature * (current - middle) ** 2


# SPECTRA

FREQ = 100 * 10 ** (np.arange(251) / 50)  # 100 Hz to 10 MHz, 50 points a decade


# RANGE SWITCH

SWITCH_TIME = np.arange(0, 17e-6 + 1e-12, 2e-9)
SWITCH_SHUNT = 10e-3  # V, 100 A


def switch_wave(tau_up, tau_down, low=10.0, high=32.0, shunt=SWITCH_SHUNT):
    """vod of a first-order channel whose gain goes from low to high at the first edge and back at the second."""
    up_edge, down_edge = SWITCH_EDGES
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


# COMMAND LINE AND RUN FOLDERS

def run(*arguments, environment=None):
    return subprocess.run([sys.executable, "-m", "measure.records", *arguments], cwd=ROOT,
                          env=environment or dict(os.environ), capture_output=True, text=True)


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
    write_csv(folder / "spectrum.csv", SPECTRUM_COLUMNS,
              zip(FREQ, np.full(FREQ.shape, model), np.full(FREQ.shape, transistors)))


def make_runs(folder, commands=COMMANDS):
    runs, copies = folder / "runs", folder / "copies"
    staircase = run_folder(runs, "staircase", "tt_vrail_0.9")
    write_staircase(staircase, bow(0.3))
    analyse_staircase(staircase)
    write_spectrum(run_folder(runs, "spectrum", "tt_vrail_0.9"), 10.0, 12.0)

    for sample, stored in ((2, -1.5), (1, 4.0)):
        calibration = run_folder(runs, "calibration", f"tt_vrail_0.9_sample_{sample}")
        write_csv(calibration / "calibration.csv", CALIBRATION_COLUMNS,
                  [(sample, sample, 100.0 * stored, stored, abs(stored) / 5, 0.1)])

    staircase = run_folder(runs, "staircase_b", "tt_gsel_1.0_vrail_0.9")
    write_staircase(staircase, bow(0.2, 3.2e-3, CURRENTS_B), currents=CURRENTS_B)
    analyse_staircase(staircase, "B")
    write_spectrum(run_folder(runs, "spectrum_b", "tt_gsel_1.0_vrail_0.9"), 9.0, 11.0)

    switch = run_folder(runs, "switch", "tt_vrail_0.9")
    write_switch(switch, 150e-9, 60e-9)
    analyse_switch(switch)

    copies.mkdir()
    (copies / "commands.txt").write_text("\n".join(commands) + "\n")
    return runs, copies


def write_report(runs, copies, output):
    return run("report", "--runs", str(runs), "--copies", str(copies), "--output", str(output))


def rewrite_report(copies, output):
    return run("report", "--from-copies", "--copies", str(copies), "--output", str(output))


def rewritten(copies, folder):
    """The page written again from the copies alone."""
    again = folder / "again.rst"
    result = rewrite_report(copies, again)
    assert result.returncode == 0, result.stderr
    return again.read_text()

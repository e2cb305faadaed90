import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, cli, modelfit, spicerun, wrdata
from measure.spicerun import signoff_run

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# FIT BANDS
RESPONSE_SPAN = 4.0        # the gain is fitted up to this multiple of the channel's bandwidth
NOISE_BAND = (100.0, 1e6)  # Hz, below the second stage's noise and the falling gain
FLAT_DB = 0.1              # most change between the first two points of a closed-loop sweep


def bandwidth(freq, h):
    """-3 dB frequency of |h| against its value at the lowest frequency, interpolated in log frequency."""
    freq, gain = np.asarray(freq, float), np.abs(np.asarray(h, complex))
    if freq.size < 2 or np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise MeasureError("the sweep needs two or more rising frequencies above 0 Hz")
    if not gain[0] > 0:
        raise MeasureError(f"no gain at {freq[0]:g} Hz")
    # The reference is the first point, so the sweep must start where the gain is flat.
    if not gain[1] > 0 or abs(20 * math.log10(gain[1] / gain[0])) > FLAT_DB:
        raise MeasureError(f"the gain is not flat at the start of the sweep ({freq[0]:g} to {freq[1]:g} Hz)")
    level_db = 20 * np.log10(gain / gain[0]) + 10 * math.log10(2)
    below = np.flatnonzero(level_db < 0)
    if not below.size:
        raise MeasureError(f"the gain stays within 3 dB of its low-frequency value up to {freq[-1]:g} Hz")
    i = below[0]
    fraction = level_db[i - 1] / (level_db[i - 1] - level_db[i])
    log_freq = np.log10(freq)
    return 10 ** (log_freq[i - 1] + fraction * (log_freq[i] - log_freq[i - 1]))


def error_pct(model, transistors):
    """Signed difference of the model's figure from the transistors', in % of the transistors'."""
    if not transistors > 0 or not model > 0:
        raise MeasureError(f"bandwidths must be positive (model {model:g}, transistors {transistors:g})")
    return 100 * (model - transistors) / transistors


def input_offset(vod, vid, a0):
    """Offset vos of an amplifier giving vod = a0 (vid + vos)."""
    if not a0 > 0:
        raise MeasureError(f"gain {a0:g} is not positive")
    return vod / a0 - vid


def model_card(name, figures):
    """A .model line of vitsa_ota_model. Every frequency is written in Hz, as the model reads it."""
    keys = ("a0", "fp1", "fp2", "fz", "vos", "en", "fcorner")
    missing = [key for key in keys if key not in figures]
    if missing:
        raise MeasureError(f"no fitted {', '.join(missing)}")
    values = " ".join(f"{key}={figures[key]:.6g}" for key in keys)
    return f".model {name} vitsa_ota_model {values}\n"


# RUNS

def run_deck(name, folder, header, netlist):
    """Run benches/NAME.sp in FOLDER behind the corner's header and netlist, and check its log."""
    spicerun.run((BENCHES / f"{name}.sp").read_text().splitlines(), name, folder, header, netlist)


def fit_model(folder, header, netlist):
    """Fit the model to block runs of the transistor channel in FOLDER, and write its .model card there.

    Returns the fitted parameters and the transistor channel's closed-loop response (freq, h).
    """
    # TRANSISTOR BLOCK RUNS
    run_deck("model_blocks", folder, header, netlist)
    run_deck("model_noise", folder, header, netlist)
    _, ((vod,), (vid,)) = wrdata.read(folder / "op.txt", 2)
    freq, (ota,) = wrdata.read(folder / "ota.txt", 1, "complex")
    closed_freq, (closed,) = wrdata.read(folder / "closed.txt", 1, "complex")
    noise_freq, (noise,) = wrdata.read(folder / "noise.txt", 1)

    # FIT
    span = RESPONSE_SPAN * bandwidth(closed_freq, closed)
    fitted = modelfit.fit_response(freq, ota, span)
    band = (noise_freq >= NOISE_BAND[0]) & (noise_freq <= NOISE_BAND[1])
    fitted.update(modelfit.fit_noise(noise_freq[band], noise[band]))
    fitted["vos"] = input_offset(vod, vid, fitted["a0"])
    (folder / "model_parameters.spice").write_text(model_card("vitsa_ota_fit", fitted))
    return fitted, (closed_freq, closed)


def measure(folder, header, netlist):
    fitted, (closed_freq, closed) = fit_model(folder, header, netlist)
    bw_transistor = bandwidth(closed_freq, closed)

    # MODEL IN THE CHANNEL
    run_deck("model_channel", folder, header, netlist)
    model_freq, (model,) = wrdata.read(folder / "model_closed.txt", 1, "complex")
    bw_model = bandwidth(model_freq, model)
    write_curves(folder / "closed_loop.csv", closed_freq, closed, model_freq, model)

    return [("bw_error_pct", error_pct(bw_model, bw_transistor), 2),
            ("bw_transistor_mhz", bw_transistor / 1e6, 4),
            ("bw_model_mhz", bw_model / 1e6, 4),
            ("a0", fitted["a0"], 1),
            ("fp1_khz", fitted["fp1"] / 1e3, 3),
            ("fp2_mhz", fitted["fp2"] / 1e6, 2),
            ("fz_mhz", fitted["fz"] / 1e6, 2),
            ("misfit_db", fitted["misfit_db"], 3),
            ("misfit_deg", fitted["misfit_deg"], 2),
            ("vos_uv", fitted["vos"] * 1e6, 2),
            ("en_nv", fitted["en"] * 1e9, 3),
            ("fcorner_khz", fitted["fcorner"] / 1e3, 2)]


def write_curves(path, transistor_freq, transistors, model_freq, model):
    """Closed-loop gain of both channels on the transistors' frequencies, in dB."""
    if transistor_freq.shape != model_freq.shape or not np.allclose(transistor_freq, model_freq):
        raise MeasureError("the transistor and model sweeps differ")
    rows = np.stack([transistor_freq, 20 * np.log10(np.abs(transistors)), 20 * np.log10(np.abs(model))], axis=1)
    np.savetxt(path, rows, delimiter=",", header="frequency_hz,transistor_db,model_db", comments="", fmt="%.6g")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="measure.modelbench",
        description="Fit vitsa_ota_model to block runs of the channel at the sign-off corner and "
                    "compare its closed-loop bandwidth with the transistors'.")
    return cli.run(parser, lambda args: measure(*signoff_run()), argv, logs=False)


if __name__ == "__main__":
    sys.exit(main())

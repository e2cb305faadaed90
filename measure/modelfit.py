import argparse
import math
import sys

import numpy as np

from measure import MeasureError, cli, wrdata

MINIMUM_RESPONSE_POINTS = 10
MINIMUM_NOISE_POINTS = 5
REWEIGHTINGS = 8
TOLERANCE_DB = 0.5    # worst gain misfit in the band
TOLERANCE_DEG = 3.0   # worst phase misfit in the band


def evaluate(freq, a0, fp1, fp2, fz):
    """a0 (1 - s/wz) / ((1 + s/w1)(1 + s/w2)) at freq, all in Hz."""
    s = 2j * math.pi * np.asarray(freq)
    zero = 1 - s / (2 * math.pi * fz) if math.isfinite(fz) else 1
    return a0 * zero / ((1 + s / (2 * math.pi * fp1)) * (1 + s / (2 * math.pi * fp2)))


def levy(x, h, weight):
    """Coefficients b0, b1, a1, a2 of h (1 + a1 x + a2 x^2) = b0 + b1 x, weighted, in the least-squares sense."""
    columns = np.stack([np.ones_like(x), x, -h * x, -h * x * x], axis=1) * weight[:, None]
    target = h * weight
    matrix = np.concatenate([columns.real, columns.imag])
    rhs = np.concatenate([target.real, target.imag])

    # Columns span many decades, so equalise them before the solve.
    norms = np.linalg.norm(matrix, axis=0)
    if not np.all(norms > 0):
        raise MeasureError("the response gives no information on one of its coefficients")
    solution, *_ = np.linalg.lstsq(matrix / norms, rhs, rcond=None)
    return solution / norms


def fit_response(freq, h, fmax, tolerance_db=TOLERANCE_DB, tolerance_deg=TOLERANCE_DEG):
    """Gain a0, poles fp1 < fp2 and signed zero fz (Hz, positive in the right half plane) of h up to fmax."""
    freq, h = np.asarray(freq, float), np.asarray(h, complex)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(h))):
        raise MeasureError("NaN or infinite value in the response")
    if np.any(freq <= 0):
        raise MeasureError("the sweep must start above 0 Hz")
    band = freq <= fmax
    if np.count_nonzero(band) < MINIMUM_RESPONSE_POINTS:
        raise MeasureError(f"{np.count_nonzero(band)} points up to {fmax:g} Hz, "
                           f"at least {MINIMUM_RESPONSE_POINTS} needed")
    freq, h = freq[band], h[band]
    if np.any(h == 0):
        raise MeasureError("the response is zero at some frequency")

    # SANATHANAN-KOERNER ITERATIONS
    # Each pass divides by the last denominator, so the residual tends to the relative misfit of h.
    reference = 2 * math.pi * math.sqrt(freq[0] * freq[-1])
    x = 2j * math.pi * freq / reference
    denominator = np.ones_like(x)
    for _ in range(REWEIGHTINGS):
        b0, b1, a1, a2 = levy(x, h, 1 / np.abs(h * denominator))
        denominator = 1 + a1 * x + a2 * x * x

    # POLES AND ZERO
    if b0 <= 0:
        raise MeasureError(f"DC gain {b0:.4g} is not positive")
    discriminant = a1 * a1 - 4 * a2
    if discriminant < 0:
        natural = reference / math.sqrt(a2) / (2 * math.pi)
        raise MeasureError(f"the poles are complex, a pair at {natural:.4g} Hz "
                           f"with Q {math.sqrt(a2) / a1:.3g}")
    if a1 <= 0 or a2 <= 0:
        raise MeasureError(f"a pole lies in the right half plane (a1 {a1:.4g}, a2 {a2:.4g} "
                           f"at a reference of {reference / (2 * math.pi):.4g} Hz)")
    # Each root is taken from the larger term, so the near pole keeps its accuracy when the
    # two are many decades apart.
    q = float(a1 + math.sqrt(discriminant)) / 2
    fp1 = reference / q / (2 * math.pi)
    fp2 = reference * q / a2 / (2 * math.pi)
    fz = -reference * b0 / b1 / (2 * math.pi) if b1 else math.inf
    figures = {"a0": float(b0), "fp1": fp1, "fp2": fp2, "fz": float(fz)}

    # MISFIT
    ratio = evaluate(freq, **figures) / h
    misfit_db = 20 * np.log10(np.abs(ratio))
    misfit_deg = np.degrees(np.angle(ratio))
    worst_db, worst_deg = np.argmax(np.abs(misfit_db)), np.argmax(np.abs(misfit_deg))
    figures["misfit_db"] = float(abs(misfit_db[worst_db]))
    figures["misfit_deg"] = float(abs(misfit_deg[worst_deg]))
    if figures["misfit_db"] > tolerance_db or figures["misfit_deg"] > tolerance_deg:
        raise MeasureError(f"the fit misses the response by {misfit_db[worst_db]:+.3f} dB at "
                           f"{freq[worst_db]:.4g} Hz and {misfit_deg[worst_deg]:+.2f} deg at "
                           f"{freq[worst_deg]:.4g} Hz (limits {tolerance_db:g} dB, {tolerance_deg:g} deg)")
    return figures


def fit_noise(freq, density):
    """White density en (V/rtHz) and flicker corner fcorner (Hz) of density^2 = en^2 (1 + fcorner/f)."""
    freq, density = np.asarray(freq, float), np.asarray(density, float)
    if freq.size < MINIMUM_NOISE_POINTS:
        raise MeasureError(f"{freq.size} noise points, at least {MINIMUM_NOISE_POINTS} needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise MeasureError("NaN or infinite value in the noise")
    if np.any(freq <= 0) or np.any(density <= 0):
        raise MeasureError("frequency and density must be positive")

    # Rows are divided by the measured power, so every point counts by its relative error.
    power = density ** 2
    matrix = np.stack([np.ones_like(freq), 1 / freq], axis=1) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(matrix, np.ones_like(freq), rcond=None)
    if white <= 0:
        raise MeasureError(f"white term {white:.4g} V^2/Hz is not positive")

    # A flicker term below 1e-9 of the white power at the lowest frequency is rounding, so
    # a white spectrum reads a zero corner rather than failing.
    if flicker < -1e-9 * white * freq.min():
        raise MeasureError(f"flicker term {flicker:.4g} V^2 is negative")
    flicker = max(flicker, 0.0)
    return {"en": math.sqrt(white), "fcorner": float(flicker / white)}


def read_response(path):
    freq, (h,) = wrdata.read(path, 1, "complex")
    return freq, h


def read_noise(path):
    freq, (density,) = wrdata.read(path, 1, "real")
    return freq, density


# COMMAND LINE

def parser():
    result = argparse.ArgumentParser(
        prog="measure.modelfit",
        description="Parameters of vitsa_ota_model from an ngspice run of the amplifier.")
    commands = result.add_subparsers(dest="command", required=True)

    response = commands.add_parser(
        "response", help="a0, fp1, fp2 and fz from the open-loop differential gain "
                         "(wrdata columns: freq re im)")
    response.add_argument("file", metavar="FILE", help="wrdata file, relative to SIGNOFF_DIR if set")
    response.add_argument("--fmax", type=float, required=True, help="highest frequency fitted, Hz")
    response.add_argument("--tolerance-db", type=float, default=TOLERANCE_DB)
    response.add_argument("--tolerance-deg", type=float, default=TOLERANCE_DEG)
    cli.add_log_option(response)

    noise = commands.add_parser(
        "noise", help="en and fcorner from the input-referred noise density (wrdata columns: freq value)")
    noise.add_argument("file", metavar="FILE", help="wrdata file, relative to SIGNOFF_DIR if set")
    noise.add_argument("--fmin", type=float, required=True, help="lowest frequency fitted, Hz")
    noise.add_argument("--fmax", type=float, required=True, help="highest frequency fitted, Hz")
    cli.add_log_option(noise)
    return result


def measure(args):
    if args.command == "response":
        freq, h = read_response(cli.data_path(args.file))
        figures = fit_response(freq, h, args.fmax, args.tolerance_db, args.tolerance_deg)
        return [("a0", figures["a0"], 2),
                ("fp1_khz", figures["fp1"] / 1e3, 4),
                ("fp2_mhz", figures["fp2"] / 1e6, 4),
                ("fz_mhz", figures["fz"] / 1e6, 4),
                ("misfit_db", figures["misfit_db"], 4),
                ("misfit_deg", figures["misfit_deg"], 3)]

    freq, density = read_noise(cli.data_path(args.file))
    band = (freq >= args.fmin) & (freq <= args.fmax)
    figures = fit_noise(freq[band], density[band])
    return [("en_nv", figures["en"] * 1e9, 4),
            ("fcorner_khz", figures["fcorner"] / 1e3, 4)]


def main(argv=None):
    return cli.run(parser(), measure, argv)


if __name__ == "__main__":
    sys.exit(main())

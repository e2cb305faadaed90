from pathlib import Path

from measure.records_calibration import IDEAL_GAIN
from measure.records_collect import CONFIG, outcomes, read_failures
from measure.records_noise import NOISE_LIMIT, SPOT_FREQUENCIES, TOTAL_BAND, frequency_label, noise_figures
from measure.records_ranges import CURRENT_SCALE, GAINS, SHUNT
from measure.records_staircase import (DWELL, FULL_SCALE, GAIN_WINDOW, SETTLE, check_gain, linearity,
                                       ripple_periods, staircase_currents, worst)
from measure.records_switch import SWITCH_EDGES, SWITCH_LIMIT, switch_settings

STAIRCASE_HEADER = ["Corner", "Rail", "Gain, mV/A", "Line at 0 A, mV", "Linearity, % of 500 mV"]
CALIBRATION_HEADER = ["Corner", "Rail", "Sample", "Seed", "vos, uV", "Stored, mV", "Error before, %",
                      "Error after, %"]
SWITCH_HEADER = ["Corner", "Rail", "Expected step", "Step to B", "Step to A", "To B", "To A", "Later", "Status"]


# TABLES

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   {'*' if i == 0 else ' '} - {cell}" for i, cell in enumerate(row)]
    return lines + [""]


def place_text(place):
    corner, _, vrail, sample = place
    return f"{corner}, {vrail} V" + ("" if sample is None else f", sample {sample}")


def results(header, rows, missed):
    """The table of the runs that gave a record, and a plain list of those that did not."""
    lines = table(header, rows) if rows else ["No run of this record gave a result.", ""]
    if missed:
        lines += ["These runs gave no record:", ""]
        lines += [f"- {place_text(place)}: ``{reason}``" for place, reason in missed]
        lines.append("")
    return lines


def command_block(command):
    return ["Command::", "", f"   {command}", ""]


def title(text, underline):
    return [text, underline * len(text), ""]


# ROWS OF EACH RECORD

def staircase_rows(done, range_name):
    rows = []
    for (corner, _, vrail, _), data in done:
        slope, intercept, deviation = linearity(data["current_a"], 1e-3 * data["vod_mv"])
        check_gain(slope, range_name)
        rows.append([corner, f"{vrail} V", f"{1e3 * slope:.5f}", f"{1e3 * intercept:.3g}",
                     f"{abs(worst(deviation)):.2g}"])
    return rows


def spectrum_rows(done):
    """Rows of the model and transistor tables, and the density at 1 MHz of every row."""
    rows, at_spot = {"model": [], "transistor": []}, []
    spot = frequency_label(1e6)
    for (corner, _, vrail, _), data in done:
        figures = dict((name, value) for name, value, _ in
                       noise_figures(data["frequency_hz"], 1e-9 * data["model_nv"], 1e-9 * data["transistor_nv"]))
        for name in rows:
            rows[name].append([corner, f"{vrail} V",
                               *[f"{figures[f'{name}_{frequency_label(at)}_nv']:.2f}" for at in SPOT_FREQUENCIES],
                               f"{figures[f'{name}_total_uv']:.2f}"])
            at_spot.append((figures[f"{name}_{spot}_nv"], name, corner, vrail))
    return rows, at_spot


def calibration_rows(done):
    return [[corner, f"{vrail} V", f"{data['sample'][0]:.0f}", f"{data['seed'][0]:.0f}",
             f"{data['vos_uv'][0]:.1f}", f"{data['stored_mv'][0]:.3f}",
             f"{data['error_before_pct'][0]:.3f}", f"{data['error_after_pct'][0]:.3f}"]
            for (corner, _, vrail, _), data in done]


def switch_rows(done):
    rows = []
    for (corner, _, vrail, _), data in done:
        later = data["switch_us"][0]
        status = "met" if later <= 1e6 * SWITCH_LIMIT else f"missed, over {1e6 * SWITCH_LIMIT:g} us"
        rows.append([corner, f"{vrail} V", f"{data['step_mv'][0]:.2f}", f"{data['step_up_mv'][0]:.2f}",
                     f"{data['step_down_mv'][0]:.2f}", f"{data['up_us'][0]:.3f}", f"{data['down_us'][0]:.3f}",
                     f"{later:.3f}", status])
    return rows


# SECTIONS

def introduction():
    return [
        ".. This page is written by ``python3 -m measure.records report`` after the runs of ``make records``.",
        ".. Edit measure/records_page.py or the benches, not this page.",
        "",
        *title("Model records", "="),
        "The records run the fitted OTA model (model/vitsa_ota.va) in the channel, with the feedback "
        "network vitsa_fbnet and the 2 pF ADC load, for runs that are too long for CI.",
        "Each run first fits the model to block runs of the transistor channel at its own corner, rail end "
        "and range (measure.modelbench), so no fit is shared between runs.",
        "The transistor runs use the sign-off netlists, with every block extracted from its layout.",
        f"The records are defined in {CONFIG}, which includes signoff/vitsa.toml and lies outside signoff/, "
        "so CI does not run them.",
        "``make records`` runs the commands given under each record and then writes this page, also when a "
        "run fails, and exits with an error after it if one did.",
        "A run that gave no record is listed under its table with the error that stopped it.",
        "The data of every table is kept as CSV files in build/records/CORNER_vrail_V/ for range A and the "
        "range switch, and in build/records/CORNER_gsel_1_vrail_V/ for range B, under the same file names.",
        "",
    ]


def staircase_section(done, missed):
    currents = staircase_currents("A")
    periods = ripple_periods()
    span = "one whole ripple period" if periods == 1 else f"{periods} whole ripple periods"
    return [
        *title("Staircase", "-"),
        f"The rail current steps from {currents[0]:g} to +{currents[-1]:g} A in "
        f"{currents[1] - currents[0]:g} A steps of {DWELL * 1e6:g} us with 20 ns edges, "
        "and the rail carries 20 mVpp of ripple at 1 MHz (benches/records_staircase.sp).",
        f"The settled output of each step is its mean over {span} from {SETTLE * 1e6:g} us after the edge.",
        "We fit a least-squares line to the settled output against the rail current.",
        f"The linearity is the largest deviation from that line, in % of the {FULL_SCALE * 1e3:g} mV full scale.",
        f"The gain of an ideal channel is {1e3 * GAINS['A'] * SHUNT:g} mV/A, {GAINS['A']:g} V/V on the "
        "0.1 mOhm shunt.",
        "The model has no nonlinearity and no output limit of its own, so this record does not cover the "
        "swing limits of the transistor channel, which the sign-off's channel and margins benches judge.",
        "",
        *results(STAIRCASE_HEADER, staircase_rows(done, "A"), missed),
    ]


def spectrum_tables(done, missed):
    """The model and transistor tables, and the highest density at 1 MHz against the specification."""
    rows, at_spot = spectrum_rows(done)
    header = ["Corner", "Rail", *[frequency_label(at).replace("khz", " kHz").replace("mhz", " MHz")
                                  for at in SPOT_FREQUENCIES], "Total, uVrms"]
    lines = [
        "Model channel:",
        "",
        *results(header, rows["model"], []),
        "Transistor channel:",
        "",
        *results(header, rows["transistor"], missed),
    ]
    if at_spot:
        density, name, corner, vrail = max(at_spot)
        verdict = "within" if density <= NOISE_LIMIT else "above"
        lines += [f"The highest density at 1 MHz is {density:.2f} nV/rtHz ({name} channel, {corner}, {vrail} V), "
                  f"{verdict} the specification's {NOISE_LIMIT:g} nV/rtHz.", ""]
    return lines


def spectrum_section(done, missed):
    return [
        *title("Noise spectrum", "-"),
        "The input-referred noise density is taken at a source in the rail-side Kelvin lead, as in "
        "benches/noise.sp, from 100 Hz to 10 MHz at 50 points a decade.",
        "The same deck (benches/records_spectrum.sp) holds the transistor channel and the model channel, "
        "so both sweeps share their points.",
        f"The total is integrated from {TOTAL_BAND[0] / 1e3:g} kHz to {TOTAL_BAND[1] / 1e6:g} MHz, "
        "with the power density taken as a power law between points.",
        "Densities are in nV/rtHz.",
        "",
        *spectrum_tables(done, missed),
    ]


def calibration_section(done, missed):
    return [
        *title("Calibration", "-"),
        "The system stores the channel's output at zero rail current and subtracts it from later samples.",
        "For each of signoff's fixed-seed mismatch samples named in the table, the model is fitted to that "
        "sample's transistor runs, so its offset vos is the sample's own, and then run through the staircase above.",
        "The stored output is the settled output of the 0 A step.",
        f"The errors are the worst settled difference from {IDEAL_GAIN:g} times the shunt voltage over "
        f"the staircase, before and after the stored output is subtracted, in % of {FULL_SCALE * 1e3:g} mV.",
        "Note that the feedback network of the model channel takes its mismatch from the same seed but "
        "in another device order than the transistor run, so it is not the same draw.",
        "",
        *results(CALIBRATION_HEADER, calibration_rows(done), missed),
    ]


def staircase_b_section(done, missed):
    currents = staircase_currents("B")
    return [
        *title("Staircase in range B", "-"),
        f"With gsel at 1 the same deck steps the rail current through {CURRENT_SCALE['B']:g} times range A's "
        f"currents, from {currents[0]:g} to +{currents[-1]:g} A in "
        f"{currents[1] - currents[0]:g} A steps of {DWELL * 1e6:g} us with 20 ns edges, "
        "with the same ripple on the rail.",
        "The model is fitted in range B, and the settled outputs, the line and the linearity are taken as in "
        "range A.",
        f"The gain of an ideal channel is {1e3 * GAINS['B'] * SHUNT:g} mV/A, {GAINS['B']:g} V/V on the "
        "0.1 mOhm shunt.",
        f"A run whose gain is not within {100 * GAIN_WINDOW:g} % of that fails, because it ran in the wrong "
        "range or with a dead or swapped output.",
        "",
        *results(STAIRCASE_HEADER, staircase_rows(done, "B"), missed),
    ]


def spectrum_b_section(done, missed):
    return [
        *title("Noise spectrum in range B", "-"),
        "The spectrum record runs again with gsel at 1, with the model fitted in range B.",
        f"Both channels must first show a gain at 1 MHz within a factor of two of {GAINS['B']:g}.",
        "Densities are in nV/rtHz.",
        "",
        *spectrum_tables(done, missed),
    ]


def switch_section(done, missed, settings):
    low, high = settings.gains
    return [
        *title("Range switch", "-"),
        "gsel switches the model channel to range B and back at a steady rail current of 100 A "
        "(benches/records_switch.sp), as the sign-off bench rangeswitch does with the transistor channel.",
        f"gsel is driven through 1 kOhm with 10 ns edges at {1e6 * SWITCH_EDGES[0]:g} and "
        f"{1e6 * SWITCH_EDGES[1]:g} us, and the run ends {1e6 * (SWITCH_EDGES[1] - SWITCH_EDGES[0]):g} us "
        "after the second edge.",
        "The rail keeps its 20 mVpp of ripple at 1 MHz, because the switch moves the common mode of the OTA "
        "inputs and any ripple that the new tap ratio turns differential falls into the band.",
        "The model is fitted in range A, where the run starts from its operating point, and keeps that fit "
        "in range B.",
        f"Each edge is measured by measure.rangeswitch with the sign-off bench's settings: the output must step "
        f"by ({high:g} - {low:g}) times the shunt voltage within {100 * settings.reach:g} %, and the switch "
        f"time is when it last enters a band of {1e3 * settings.band_volts:g} mV "
        f"({100 * settings.band_volts / FULL_SCALE:g} % of {1e3 * FULL_SCALE:g} mV) around "
        f"its final value, the mean of the last {1e9 * settings.hold:g} ns before the next edge or the end.",
        f"The later edge is held to the {1e6 * SWITCH_LIMIT:g} us of the sign-off row range_switch.",
        "Steps are in mV and times in us.",
        "",
        *results(SWITCH_HEADER, switch_rows(done), missed),
    ]


# PAGE

def report(copies, commands):
    """doc/records.rst from the copies, the failures and the commands that ran them."""
    copies = Path(copies)
    failures = read_failures(copies)
    settings = switch_settings()
    sections = {
        "staircase": staircase_section,
        "spectrum": spectrum_section,
        "calibration": calibration_section,
        "staircase_b": staircase_b_section,
        "spectrum_b": spectrum_b_section,
        "switch": lambda done, missed: switch_section(done, missed, settings),
    }
    text = introduction()
    for record, section in sections.items():
        done, missed = outcomes(copies, record, commands[record], failures)
        text += section(done, missed) + command_block(commands[record])
    return "\n".join(text).rstrip("\n") + "\n"

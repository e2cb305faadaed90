import math

import numpy as np

from measure import records_calibration, records_csv, records_noise, records_staircase
from record_inputs import COMMANDS, CURRENTS, CURRENTS_B, bow, make_runs, rewritten, switch_time, write_report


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
    merged = records_csv.read_csv(copies / "tt_vrail_0.9" / "calibration.csv", records_calibration.CALIBRATION_COLUMNS)
    assert list(merged["sample"]) == [1, 2]
    range_b = records_csv.read_csv(copies / "tt_gsel_1_vrail_0.9" / "staircase.csv",
                                   records_staircase.STAIRCASE_COLUMNS)
    assert np.allclose(range_b["current_a"], CURRENTS_B)
    spectrum = records_csv.read_csv(copies / "tt_gsel_1_vrail_0.9" / "spectrum.csv", records_noise.SPECTRUM_COLUMNS)
    assert np.allclose(spectrum["model_nv"], 9)
    assert sorted(path.name for path in (copies / "tt_gsel_1_vrail_0.9").iterdir()) == \
        ["spectrum.csv", "staircase.csv", "staircase_wave.csv"]

    assert rewritten(copies, tmp_path) == text


def test_report_with_range_a_in_the_range_b_folder(tmp_path):
    runs, copies = make_runs(tmp_path)
    folder = runs / "vitsa_records.sim.staircase_b" / "spec" / "staircase_b" / "tt_gsel_1.0_vrail_0.9"
    copy_folder = runs / "vitsa_records.sim.staircase" / "spec" / "staircase" / "tt_vrail_0.9"
    (folder / "staircase.csv").write_text((copy_folder / "staircase.csv").read_text())
    output = tmp_path / "records.rst"
    result = write_report(runs, copies, output)
    assert result.returncode == 1 and "not within 10 % of range B's 3.2 mV/A" in result.stderr
    assert not output.exists()

import pytest

from measure import MeasureError, records_csv, records_switch
from record_inputs import SWITCH_SHUNT, SWITCH_TIME, switch_time, switch_wave, write_switch, write_wrdata


def test_switch_settings_are_the_signoff_benchs():
    settings = records_switch.switch_settings()
    assert settings.gains == [10, 32]
    assert settings.band_volts == pytest.approx(2.5e-3)
    assert settings.reach == pytest.approx(0.03)
    assert settings.hold == pytest.approx(500e-9)


@pytest.mark.parametrize("tau_up, tau_down", [(200e-9, 80e-9), (80e-9, 200e-9)], ids=["up_later", "down_later"])
def test_switch_of_known_times(tmp_path, tau_up, tau_down):
    write_switch(tmp_path, tau_up, tau_down)
    figures = dict((name, value) for name, value, _ in records_switch.analyse_switch(tmp_path))
    assert figures["up_us"] == pytest.approx(1e6 * switch_time(tau_up), rel=0.01)
    assert figures["down_us"] == pytest.approx(1e6 * switch_time(tau_down), rel=0.01)
    assert figures["switch_us"] == pytest.approx(1e6 * switch_time(max(tau_up, tau_down)), rel=0.01)
    assert figures["step_up_mv"] == pytest.approx(220, rel=1e-3)
    assert figures["step_down_mv"] == pytest.approx(-220, rel=1e-3)

    row = records_csv.read_csv(tmp_path / "switch.csv", records_switch.SWITCH_COLUMNS)
    assert row["vshunt_mv"][0] == pytest.approx(10) and row["step_mv"][0] == pytest.approx(220)
    assert row["switch_us"][0] == pytest.approx(figures["switch_us"])
    wave = records_csv.read_csv(tmp_path / "switch_wave.csv", records_switch.SWITCH_WAVE_COLUMNS)
    assert wave["time_us"][-1] == pytest.approx(17)


@pytest.mark.parametrize("changes, error", [
    ({"low": 32.0, "high": 10.0}, "expected 220.0 mV"),
    ({"high": 20.0}, "expected 220.0 mV"),
    ({"shunt": -SWITCH_SHUNT}, "expected a positive one"),
], ids=["swapped", "wrong_gain", "negative_shunt"])
def test_switch_of_the_wrong_step(tmp_path, changes, error):
    write_switch(tmp_path, 100e-9, 100e-9, **changes)
    with pytest.raises(MeasureError, match=error):
        records_switch.analyse_switch(tmp_path)


def test_missing_switch(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        records_switch.analyse_switch(tmp_path)


def test_garbled_switch(tmp_path):
    path = write_switch(tmp_path, 100e-9, 100e-9)
    path.write_text(path.read_text() + " 1.7e-05  nan \n")
    with pytest.raises(MeasureError):
        records_switch.analyse_switch(tmp_path)
    write_wrdata(path, SWITCH_TIME, switch_wave(100e-9, 100e-9)[0])
    with pytest.raises(MeasureError, match="2 columns, expected 4"):
        records_switch.analyse_switch(tmp_path)


@pytest.mark.parametrize("text, error", [
    ('[[bench]]\nname = "rangeswitch"\ndeck = "benches/rangeswitch.sp"\n', "no rangeswitch bench"),
    ('[[bench]]\nname = "rangeswitch"\npost = "python3 -m measure.rangeswitch switch.txt --gains 10,32"\n',
     "not a measure.rangeswitch command"),
    ("[[bench]\n", "cannot read"),
])
def test_switch_settings_not_found(tmp_path, text, error):
    config = tmp_path / "vitsa.toml"
    config.write_text(text)
    with pytest.raises(MeasureError, match=error):
        records_switch.switch_settings(config)

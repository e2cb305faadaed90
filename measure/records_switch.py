import shlex
import tomllib
from pathlib import Path

from measure import MeasureError, rangeswitch, wrdata
from measure.records_csv import resample, write_csv

ROOT = Path(__file__).resolve().parent.parent

# RANGE SWITCH OF benches/records_switch.sp
# The band, gains, hold and reach are the sign-off bench's, read from its post line, and only
# the edges follow this deck, which starts from its operating point rather than a supply ramp.
SWITCH_EDGES = (5e-6, 11e-6)   # s, gsel to range B and back
SWITCH_LIMIT = 2e-6            # s, the range_switch row's
SIGNOFF_CONFIG = ROOT / "signoff" / "vitsa.toml"
SWITCH_BENCH = "rangeswitch"

SWITCH_COLUMNS = ("vshunt_mv", "step_mv", "up_us", "down_us", "switch_us", "step_up_mv", "step_down_mv")
SWITCH_WAVE_COLUMNS = ("time_us", "vod_mv")


def switch_settings(config=SIGNOFF_CONFIG, bench=SWITCH_BENCH):
    """The measure.rangeswitch options of the sign-off bench, so the record is judged as sign-off judges."""
    config = Path(config)
    try:
        benches = tomllib.loads(config.read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{config}: cannot read ({error})") from None
    posts = [entry.get("post", "") for entry in benches if entry.get("name") == bench]
    words = shlex.split(posts[0]) if len(posts) == 1 else []
    if "measure.rangeswitch" not in words:
        raise MeasureError(f"{config}: no {bench} bench whose post runs measure.rangeswitch")
    try:
        settings = rangeswitch.parser().parse_args(words[words.index("measure.rangeswitch") + 1:])
    except SystemExit:
        raise MeasureError(f"{config}: the post of {bench} is not a measure.rangeswitch command") from None
    if len(settings.gains) != 2:
        raise MeasureError(f"{config}: the post of {bench} gives {len(settings.gains)} gains, not two")
    return settings


def analyse_switch(folder, settings=None):
    settings = settings or switch_settings()
    time, (vod, vshunt) = wrdata.read(folder / "switch.txt", 2)
    results, step = rangeswitch.switch_times(time, vod, vshunt, SWITCH_EDGES, settings.gains, settings.reach,
                                             settings.band_volts, settings.hold, settings.before)
    (up, step_up), (down, step_down) = results
    shunt = step / (settings.gains[1] - settings.gains[0])
    write_csv(folder / "switch.csv", SWITCH_COLUMNS,
              [(1e3 * shunt, 1e3 * step, 1e6 * up, 1e6 * down, 1e6 * max(up, down), 1e3 * step_up,
                1e3 * step_down)])
    grid, wave_vod = resample(time, vod)
    write_csv(folder / "switch_wave.csv", SWITCH_WAVE_COLUMNS, zip(1e6 * grid, 1e3 * wave_vod))
    return [("up_us", 1e6 * up, ".3f"),
            ("down_us", 1e6 * down, ".3f"),
            ("switch_us", 1e6 * max(up, down), ".3f"),
            ("step_up_mv", 1e3 * step_up, ".2f"),
            ("step_down_mv", 1e3 * step_down, ".2f")]

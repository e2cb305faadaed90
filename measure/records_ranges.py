import os

from measure import MeasureError

SHUNT = 1e-4                    # Ohm, the fixture's shunt
GAINS = {"A": 10.0, "B": 32.0}  # V/V, shunt to output
GSEL = {"A": 0.0, "B": 1.0}
CURRENT_SCALE = {"A": 1.0, "B": 0.3}


def range_of(gsel):
    """Range A or B from the value of gsel that a run was given, None meaning not given."""
    try:
        value = 0.0 if gsel is None or str(gsel).strip() == "" else float(gsel)
    except ValueError:
        raise MeasureError(f"gsel is {gsel!r}, not a number") from None
    for name, level in GSEL.items():
        if value == level:
            return name
    raise MeasureError(f"gsel is {value:g}; a range needs gsel 0 (A) or 1 (B)")


def check_run_range(wanted):
    """The header's gsel must select the range that the record was asked for."""
    found = range_of(os.environ.get("SIGNOFF_GSEL"))
    if found != wanted:
        raise MeasureError(f"the run is in range {found} (gsel {GSEL[found]:g}), but the record asks for "
                           f"range {wanted}; give --at gsel={GSEL[wanted]:g} for range {wanted}")

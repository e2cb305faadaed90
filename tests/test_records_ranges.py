import pytest

from measure import MeasureError, records_ranges


@pytest.mark.parametrize("gsel, expected", [(None, "A"), ("", "A"), ("0.0", "A"), ("0", "A"), ("1.0", "B"),
                                            ("1", "B")])
def test_range_of_gsel(gsel, expected):
    assert records_ranges.range_of(gsel) == expected


@pytest.mark.parametrize("gsel, error", [("0.5", "needs gsel 0"), ("-1", "needs gsel 0"), ("high", "not a number")])
def test_range_of_bad_gsel(gsel, error):
    with pytest.raises(MeasureError, match=error):
        records_ranges.range_of(gsel)

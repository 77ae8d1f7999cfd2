# ----------------------------------------------------------------------------
# test_units.py    SPICE-style values
# ----------------------------------------------------------------------------

import pytest

from fumsizer.units import format_value, parse_value


@pytest.mark.parametrize("text, value", [
    ("100p", 100e-12), ("1meg", 1e6), ("1MEG", 1e6), ("1m", 1e-3), ("2.5e-3", 2.5e-3),
    (".5k", 500.0), ("50u", 50e-6), ("3f", 3e-15), ("7", 7.0), ("-2n", -2e-9), ("1.2g", 1.2e9)])
def test_parse(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "p", "1x", "100pF", "1 meg", "1e400", "nan", "1..2"])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        parse_value(text)


# ----------------------------------------------------------------------------
# Prefix choice either side of a boundary
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, text", [
    (6.396e-6, "6.396 uA"), (0.99949e-6, "999.5 nA"), (0.99951e-6, "0.9995 uA"), (28030.0, "28.03 kA"), (0.0, "0 A")])
def test_format(value, text):
    assert format_value(value, "A") == text

import pytest

from tellen import limits


def test_corners_in_the_order_of_the_limits_file():
    assert limits.CORNERS[0] == "tt" and set(limits.CORNERS) >= {"ss_hot", "ss_cold", "ff_cold"}


def test_corner_fills_the_nominal_resistor_and_capacitor():
    assert limits.corner("tt")[3:] == ("nom", "nom")
    assert limits.corner("ss_hot") == ("ss", 1.71, 105, "high", "high")


def test_unknown_names_fail():
    with pytest.raises(KeyError):
        limits.corner("ss_warm")
    with pytest.raises(KeyError):
        limits.row("no_such_row")

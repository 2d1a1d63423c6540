# ----------------------------------------------------------------------------
# test_units.py    SI strings and grid lengths
# ----------------------------------------------------------------------------

import math

import pytest

from chukar.units import has_prefix, is_number, nm_to_spice, parse_si, si_to_nm, um_to_nm


@pytest.mark.parametrize(
    "text, value",
    [("0.15u", 0.15e-6), ("1.5m", 1.5e-3), ("33.3pH", 33.3e-12), ("2meg", 2e6), ("40e-18", 40e-18), (3, 3.0)],
)
def test_values(text, value):
    assert parse_si(text) == pytest.approx(value, abs=0)


@pytest.mark.parametrize("text", ["3x", "", "u", "1.5 uu", None, True, "1,5u"])
def test_garbled_values(text):
    with pytest.raises(ValueError):
        parse_si(text)


def test_grid():
    assert um_to_nm(2.805) == 2805
    assert si_to_nm("0.13u") == 130
    with pytest.raises(ValueError, match="grid"):
        um_to_nm(2.803)
    with pytest.raises(ValueError, match="grid"):
        si_to_nm("0.1234u")


def test_spice_lengths():
    assert nm_to_spice(4900) == "4.9u"
    assert nm_to_spice(130) == "0.13u"


@pytest.mark.parametrize("text", [float("nan"), float("inf"), -float("inf"), "1e400", "-1e400u", "1e400meg"])
def test_non_finite_values(text):
    with pytest.raises(ValueError, match="finite"):
        parse_si(text)


def test_negative_length_is_refused():
    assert si_to_nm("0u") == 0
    with pytest.raises(ValueError, match="negative"):
        si_to_nm("-0.13u")
    with pytest.raises(ValueError, match="negative"):
        um_to_nm(-0.005)


@pytest.mark.parametrize("value", [float("inf"), float("nan"), "1", None, True])
def test_garbled_lengths(value):
    with pytest.raises(ValueError, match="not a length"):
        um_to_nm(value)


def test_prefix_is_told_apart_from_a_plain_number():
    assert has_prefix("0.15u") and has_prefix("1m") and has_prefix("3pH")
    assert not has_prefix("1.14") and not has_prefix(1.14) and not has_prefix("u")


@pytest.mark.parametrize(
    "value, expected",
    [(1, True), (-2.5, True), (0.0, True), (True, False), ("1", False), (None, False), (math.nan, False), (-math.inf, False)],
)
def test_is_number(value, expected):
    assert is_number(value) is expected

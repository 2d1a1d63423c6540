# ----------------------------------------------------------------------------
# test_units.py    SI strings and grid lengths
# ----------------------------------------------------------------------------

import pytest

from chukar.units import nm_to_spice, parse_si, si_to_nm, um_to_nm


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

# ----------------------------------------------------------------------------
# test_sizing_inductor.py    octagonal spiral inductance
# ----------------------------------------------------------------------------

import pytest

from chukar.sizing.inductor import (
    INDUCTANCE_RANGE_H,
    TARGET_INDUCTANCE_H,
    Spiral,
    choose_spiral,
    provisional_spiral,
)

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# w = 10 um, s = 3 um, d = 100 um, 2 turns. The PCell draws the gap 10 nm
# wider than s:
#   d_out = 100 + 2 * 2 * 10 + 2 * 1 * 3.01 = 146.02 um
#   d_avg = (146.02 + 100) / 2             = 123.01 um
#   rho   = 46.02 / 246.02                 = 0.187058
# Current sheet, c1 = 1.07, c2 = 2.29, c4 = 0.19:
#   mu0 n^2 d_avg c1 / 2 = 1.256637e-6 * 4 * 123.01e-6 * 0.535 = 3.30799e-10 H
#   ln(2.29 / 0.187058) + 0.19 * 0.187058^2 = 2.504889 + 0.006648 = 2.511537
#   L = 8.30814e-10 H
# Modified Wheeler, K1 = 2.25, K2 = 3.55:
#   K1 mu0 n^2 d_avg = 1.391210e-9 H, 1 + K2 rho = 1.664056
#   L = 8.36036e-10 H


@pytest.fixture
def hand_spiral():
    return Spiral(width_nm=10_000, spacing_nm=3_000, inner_diameter_nm=100_000, turns=2)


def test_outer_diameter(hand_spiral):
    assert hand_spiral.outer_diameter_nm == 146_020
    assert hand_spiral.average_diameter_m == pytest.approx(123.01e-6, rel=1e-9)
    assert hand_spiral.fill_ratio == pytest.approx(0.187058, rel=1e-5)


def test_one_turn_has_no_gap():
    spiral = Spiral(width_nm=10_000, spacing_nm=3_000, inner_diameter_nm=200_000, turns=1)
    assert spiral.outer_diameter_nm == 220_000


def test_current_sheet(hand_spiral):
    assert hand_spiral.current_sheet_h() == pytest.approx(8.30814e-10, rel=1e-5)


def test_wheeler(hand_spiral):
    assert hand_spiral.wheeler_h() == pytest.approx(8.36036e-10, rel=1e-5)


@pytest.mark.parametrize(
    "width_nm, spacing_nm, inner_diameter_nm, turns",
    [
        (10_000, 3_000, 127_770, 2),
        (8_000, 2_500, 120_000, 2),
        (6_000, 2_100, 80_000, 3),
        (10_000, 3_000, 200_000, 3),
    ],
)
def test_expressions_agree_for_typical_octagons(width_nm, spacing_nm, inner_diameter_nm, turns):
    # each expression is quoted at about 2 to 3 % error, so they stay within 3 %
    spiral = Spiral(width_nm, spacing_nm, inner_diameter_nm, turns)
    assert spiral.wheeler_h() == pytest.approx(spiral.current_sheet_h(), rel=0.03)


def test_pcell_params(hand_spiral):
    assert hand_spiral.pcell_params() == {"w": "10u", "s": "3u", "d": "100u", "nr_r": 2}


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------


@pytest.mark.parametrize(
    "fields, message",
    [
        ({"width_nm": -10_000}, "width_nm = -10000 nm must be positive"),
        ({"width_nm": 0}, "width_nm = 0 nm must be positive"),
        ({"width_nm": 10_000.0}, "width_nm must be an integer number of nm"),
        ({"width_nm": "3x"}, "width_nm must be an integer number of nm, not '3x'"),
        ({"width_nm": True}, "width_nm must be an integer number of nm"),
        ({"width_nm": 10_003}, "grid: width_nm = 10003 nm is off the 5 nm grid"),
        ({"width_nm": 10_005}, "inductor2: width_nm = 10005 nm is not a multiple of 10 nm"),
        ({"inner_diameter_nm": 100_005}, "inductor2: inner_diameter_nm = 100005 nm is not a multiple of 10 nm"),
        ({"spacing_nm": 3_002}, "grid: spacing_nm = 3002 nm is off the 5 nm grid"),
        ({"spacing_nm": None}, "spacing_nm must be an integer number of nm"),
        ({"width_nm": 1_500}, "TM2_a: width_nm = 1500"),
        ({"spacing_nm": 1_500}, "TM2_b: spacing_nm = 1500"),
        ({"turns": 0}, "turns = 0 must be at least 1"),
        ({"turns": 2.0}, "turns must be an integer, not 2.0"),
        ({"turns": "2"}, "turns must be an integer"),
    ],
)
def test_garbled_spiral_is_refused(fields, message):
    values = {"width_nm": 10_000, "spacing_nm": 3_000, "inner_diameter_nm": 100_000, "turns": 2} | fields
    with pytest.raises(ValueError, match=message):
        Spiral(**values)


def test_spiral_is_frozen(hand_spiral):
    with pytest.raises(AttributeError):
        hand_spiral.turns = 3


# ----------------------------------------------------------------------------
# PCell limits
# ----------------------------------------------------------------------------


def test_provisional_spiral_passes_pcell(hand_spiral):
    provisional_spiral().check_pcell()
    hand_spiral.check_pcell()


def test_spacing_below_pcell_minimum():
    # 2.05 um passes TM2_b (2 um) but not the PCell's Smin (2.1 um)
    with pytest.raises(ValueError, match="inductor2 Smin"):
        Spiral(10_000, 2_050, 120_000, 2).check_pcell()


def test_diameter_below_pcell_minimum():
    # for w = 10 um, s = 3 um and 2 turns the PCell would enlarge d to 95.755 um
    Spiral(10_000, 3_000, 95_760, 2).check_pcell()
    with pytest.raises(ValueError, match="inductor2 minimum diameter"):
        Spiral(10_000, 3_000, 95_740, 2).check_pcell()


# ----------------------------------------------------------------------------
# Choice for a target
# ----------------------------------------------------------------------------


def test_provisional_spiral():
    spiral = provisional_spiral()
    assert (spiral.width_nm, spiral.spacing_nm, spiral.turns) == (10_000, 3_000, 2)
    assert spiral.inner_diameter_nm % 10 == 0
    least, most = INDUCTANCE_RANGE_H
    assert least <= spiral.current_sheet_h() <= most
    assert least <= spiral.wheeler_h() <= most

    # one 10 nm step of d moves L by about 0.1 pH
    assert spiral.current_sheet_h() == pytest.approx(TARGET_INDUCTANCE_H, abs=0.05e-12)


def test_choice_is_the_nearest_diameter():
    spiral = choose_spiral(1.25e-9)
    error = abs(spiral.current_sheet_h() - 1.25e-9)
    for step in (-10, 10):
        neighbour = Spiral(spiral.width_nm, spiral.spacing_nm, spiral.inner_diameter_nm + step, spiral.turns)
        assert abs(neighbour.current_sheet_h() - 1.25e-9) >= error


@pytest.mark.parametrize("target", [0.9e-9, 1.4e-9, -1.1e-9, "1.1n", None])
def test_target_outside_range_is_refused(target):
    with pytest.raises(ValueError, match="outside 1 to 1.3 nH"):
        choose_spiral(target)


def test_target_below_smallest_spiral_is_refused():
    with pytest.raises(ValueError, match="no inner diameter reaches"):
        choose_spiral(1.0e-9, width_nm=10_000, spacing_nm=3_000, turns=6)

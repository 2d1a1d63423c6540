# ----------------------------------------------------------------------------
# test_sizing_inductor.py    spiral inductance, loss, parasitics and tank choice
# ----------------------------------------------------------------------------

import math
import shutil

import pytest

from chukar.kit import MAGIC_EXTRACT_FILE, Kit, KitError, default_kit, pdk_root
from chukar.sizing.inductor import (
    INDUCTANCE_RANGE_H,
    TANK_TURNS,
    TANK_WIDTHS_NM,
    TARGET_INDUCTANCE_H,
    Spiral,
    choose_spiral,
    highest_q,
    provisional_spiral,
    sidewall_cap_per_m,
    tank_candidates,
    tank_spiral,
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
    assert hand_spiral.average_diameter_m == pytest.approx(123.01e-6, rel=1e-9, abs=0)
    assert hand_spiral.fill_ratio == pytest.approx(0.187058, rel=1e-5)


def test_one_turn_has_no_gap():
    spiral = Spiral(width_nm=10_000, spacing_nm=3_000, inner_diameter_nm=200_000, turns=1)
    assert spiral.outer_diameter_nm == 220_000


def test_current_sheet(hand_spiral):
    assert hand_spiral.current_sheet_h() == pytest.approx(8.30814e-10, rel=1e-5, abs=0)


def test_wheeler(hand_spiral):
    assert hand_spiral.wheeler_h() == pytest.approx(8.36036e-10, rel=1e-5, abs=0)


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


# ----------------------------------------------------------------------------
# Lengths, hand calculation
# ----------------------------------------------------------------------------
# The same spiral, w = 10 um, s = 3 um, d = 100 um, 2 turns, lengths in um.
# Octagon perimeter over diameter 8 tan(22.5 deg) = 3.313708.
#   turn 0   3.313708 * (100 + 10)               = 364.5079
#   turn 1   3.313708 * (110 + 2 * 13.01)        = 450.7306
# Crossover at x_via = 10 / sqrt(2) + 0.9143 * 3 + 0.02 = 9.833968:
#   span     2 * 9.833968 + 10                   = 29.66794
#   jog      (sqrt(2) - 1) * 13                  = 5.384776
# Lead opening 2 * (10 + 3) / 2 = 13.
#   TopMetal2   815.2385 - 13 + 5.384776 - 29.66794   = 777.9554
#   underpass   29.66794 + 5.384776                    = 35.05272
#   leads       2 * (30 + 13 + 5)                      = 96, TopMetal1


def test_lengths(hand_spiral):
    assert hand_spiral.turn_perimeter_m(0) == pytest.approx(364.5079e-6, rel=1e-6, abs=0)
    assert hand_spiral.turn_perimeter_m(1) == pytest.approx(450.7306e-6, rel=1e-6, abs=0)
    assert hand_spiral.wire_length_m() == pytest.approx(777.9554e-6, rel=1e-6, abs=0)
    assert hand_spiral.underpass_length_m() == pytest.approx(35.05272e-6, rel=1e-6, abs=0)
    assert hand_spiral.lead_length_m() == pytest.approx(96e-6, rel=1e-9, abs=0)
    assert hand_spiral.lead_metal.name == "TopMetal1"


def test_one_turn_has_topmetal2_leads_and_no_underpass():
    # w = 10, s = 3, d = 200: 3.313708 * 210 - 13 + 2 * (30 + 5) = 752.8787 um
    spiral = Spiral(10_000, 3_000, 200_000, 1)
    assert spiral.lead_metal.name == "TopMetal2"
    assert spiral.underpass_length_m() == 0
    assert spiral.wire_length_m() == pytest.approx(752.8787e-6, rel=1e-6, abs=0)


def test_three_turns_move_the_leads_out():
    # w = 10, s = 3, d = 200: the lead vias sit at x_via + 1.5 w + s = 27.83397
    #   turns       3.313708 * (3 * 210 + 13.01 * 3 * 2) = 2346.302
    #   TopMetal2   2346.302 - 2 * 27.83397 + 2 * (5.384776 - 29.66794) = 2242.068
    #   leads       2 * (30 + 2 * 13 + 5)                = 122
    spiral = Spiral(10_000, 3_000, 200_000, 3)
    assert spiral.wire_length_m() == pytest.approx(2242.068e-6, rel=1e-6, abs=0)
    assert spiral.lead_length_m() == pytest.approx(122e-6, rel=1e-9, abs=0)
    assert spiral.underpass_length_m() == pytest.approx(2 * 35.05272e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("turn", [-1, 2, 1.0, True, None])
def test_turn_outside_the_spiral_is_refused(hand_spiral, turn):
    with pytest.raises(ValueError, match="is not one of the 2 turns"):
        hand_spiral.turn_perimeter_m(turn)


# ----------------------------------------------------------------------------
# Resistance, hand calculation
# ----------------------------------------------------------------------------
# DC at 27 C, sheet resistance times squares:
#   TopMetal2   0.011 * 777.9554 / 10             = 0.8557509 ohm
#   TopMetal1   0.018 * (35.05272 + 96) / 10      = 0.2358949 ohm
#   total                                         = 1.091646 ohm
# At 125 C each moves by its own tc1 over 98 K:
#   0.8557509 * (1 + 3.8e-3 * 98) = 0.8557509 * 1.3724 = 1.174432
#   0.2358949 * (1 + 3.7e-3 * 98) = 0.2358949 * 1.3626 = 0.3214304
#   total                                              = 1.495862 ohm
# Skin depth at 5 GHz, pi f mu0 = pi * 5e9 * 4e-7 pi = 19739.21:
#   TopMetal2  rho = 0.011 * 3e-6 = 3.3e-8 ohm m
#              delta = sqrt(3.3e-8 / 19739.21) = 1.292981 um, t / delta = 2.320220
#              factor = 2.320220 / (1 - exp(-2.320220)) = 2.320220 / 0.9017480 = 2.573025
#   TopMetal1  rho = 0.018 * 2e-6 = 3.6e-8 ohm m
#              delta = 1.350474 um, t / delta = 1.480961
#              factor = 1.480961 / (1 - 0.2274190) = 1.916901
# Series R at 5 GHz, 27 C:
#   0.8557509 * 2.573025 + 0.2358949 * 1.916901 = 2.201869 + 0.4521873 = 2.654056 ohm


def test_dc_resistance(hand_spiral):
    assert hand_spiral.dc_resistance_ohm() == pytest.approx(1.091646, rel=1e-6, abs=0)
    assert hand_spiral.dc_resistance_ohm(125.0) == pytest.approx(1.495862, rel=1e-6, abs=0)


def test_skin_factor(hand_spiral):
    assert hand_spiral.skin_factor(5e9) == pytest.approx(2.573025, rel=1e-6, abs=0)


def test_series_resistance(hand_spiral):
    assert hand_spiral.series_resistance_ohm(5e9, 27.0) == pytest.approx(2.654056, rel=1e-6, abs=0)

    # the skin factors are held at their 27 C values
    #   2.201869 * 1.3724 + 0.4521873 * 1.3626 = 3.021845 + 0.6161504 = 3.637995 ohm
    assert hand_spiral.series_resistance_ohm(5e9, 125.0) == pytest.approx(3.637995, rel=1e-6, abs=0)


def test_skin_factor_falls_to_one_at_low_frequency(hand_spiral):
    # At 1 kHz delta = 1.292981 um * sqrt(5e9 / 1e3) = 2.891193 mm, so
    # t / delta = 1.037623e-3. The one-sided expression tends to
    # 1 + t / (2 delta) = 1.000519, not to exactly 1.
    assert hand_spiral.skin_factor(1e3) == pytest.approx(1.000519, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Capacitance and substrate, hand calculation
# ----------------------------------------------------------------------------
# Oxide, Magic's TopMetal2 figures 3.233 aF/um2 and 31.175 aF/um:
#   area        777.9554 * 10      = 7779.554 um2 * 3.233  = 25151.30 aF
#   perimeter   2 * 777.9554       = 1555.911 um  * 31.175 = 48505.52 aF
#   per port    (25151.30 + 48505.52) / 2                  = 36.82841 fF
# Substrate, D_out = 146.02 um, rho = 0.5 ohm m:
#   spiral      0.5 / (2 * 146.02e-6)                      = 1712.094 ohm
#   per port    2 * 1712.094                               = 3424.188 ohm
#   C           8.854188e-12 * 11.9 * 0.5 / 3424.188       = 15.38537 fF
# Interturn, one gap of 3.01 um along turn 0:
#   per um      227.323 / (3.01 + 1.893)                   = 46.36406 aF/um
#   gap         46.36406 * 364.5079                        = 16900.07 aF
#   ports       16900.07 / 2^2                             = 4.225017 fF
# Parallel C, oxide in series with substrate C, the two ports in series:
#   branch      36.82841 * 15.38537 / (36.82841 + 15.38537) = 10.85190 fF
#   total       4.225017 + 10.85190 / 2                      = 9.650967 fF


def test_port_oxide_cap(hand_spiral):
    assert hand_spiral.port_oxide_cap_f() == pytest.approx(36.82841e-15, rel=1e-6, abs=0)


def test_substrate(hand_spiral):
    assert hand_spiral.substrate_ohm() == pytest.approx(3424.188, rel=1e-6, abs=0)
    assert hand_spiral.substrate_cap_f() == pytest.approx(15.38537e-15, rel=1e-6, abs=0)


def test_interturn_cap(hand_spiral):
    assert sidewall_cap_per_m(3.01e-6) == pytest.approx(46.36406e-12, rel=1e-6, abs=0)
    assert hand_spiral.interturn_cap_f() == pytest.approx(4.225017e-15, rel=1e-6, abs=0)


def test_one_turn_has_no_interturn_cap():
    assert Spiral(10_000, 3_000, 200_000, 1).interturn_cap_f() == 0


def test_parallel_cap(hand_spiral):
    assert hand_spiral.parallel_cap_f() == pytest.approx(9.650967e-15, rel=1e-6, abs=0)


# ----------------------------------------------------------------------------
# Network, hand calculation
# ----------------------------------------------------------------------------
# At 5 GHz, omega = 3.141593e10, 27 C, L = 8.308136e-10 H from above.
# Core R 2.201869 + 0.018 * 35.05272 / 10 * 1.916901 = 2.322815 ohm, and the
# leads 0.018 * 96 / 10 * 1.916901 = 0.3312404 ohm.
#   core          2.322815 + j 26.10078              Y = 3.382841e-3 - j 3.801198e-2
#   + interturn   j omega 4.225017e-15 = j 1.327328e-4, Y = 3.382841e-3 - j 3.787925e-2
#   substrate     1 / (2.920400e-4 + j 4.833457e-4)  = 915.7432 - j 1515.616
#   oxide         -j / (omega 36.82841e-15)          = -j 864.3053
#   two shunts    2 * (915.7432 - j 2379.921)        Y = 7.041351e-5 + j 1.829974e-4
#   ports         1 / (3.453255e-3 - j 3.769625e-2)  = 2.409922 + j 26.30707
#   with leads    2.741162 + j 26.30707, Q = 26.30707 / 2.741162 = 9.597051
# At 125 C the core R is 2.201869 * 1.3724 + 0.1209464 * 1.3626 = 3.186646 ohm
# and the leads 0.3312404 * 1.3626 = 0.4513476 ohm:
#   with leads    3.739153 + j 26.30228


def test_impedance(hand_spiral):
    z = hand_spiral.impedance(5e9, 27.0)
    assert z.real == pytest.approx(2.741162, rel=1e-5, abs=0)
    assert z.imag == pytest.approx(26.30707, rel=1e-5, abs=0)
    assert hand_spiral.q(5e9, 27.0) == pytest.approx(9.597051, rel=1e-5, abs=0)

    hot = hand_spiral.impedance(5e9, 125.0)
    assert hot.real == pytest.approx(3.739153, rel=1e-5, abs=0)
    assert hot.imag == pytest.approx(26.30228, rel=1e-5, abs=0)


def test_routes_add_in_series(hand_spiral):
    # 35 pH and 0.18 ohm at 27 C, the resistance moved by TC1RSTM1 at 125 C:
    #   27 C    2.741162 + 0.18 + j (26.30707 + 3.141593e10 * 35e-12 = 1.099557)
    #   125 C   3.739153 + 0.18 * 1.3626 = 3.984421
    z = hand_spiral.impedance(5e9, 27.0, route_h=35e-12, route_ohm=0.18)
    assert z.real == pytest.approx(2.921162, rel=1e-5, abs=0)
    assert z.imag == pytest.approx(27.40663, rel=1e-5, abs=0)
    assert hand_spiral.impedance(5e9, 125.0, 35e-12, 0.18).real == pytest.approx(3.984421, rel=1e-5, abs=0)


def test_spice_instance(hand_spiral):
    line = hand_spiral.spice("L1", "outp", "outn", "0")
    assert line == "XL1 outp outn 0 inductor2 w=10u s=3u d=100u nr_r=2"


# ----------------------------------------------------------------------------
# Garbled figures
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("frequency", [0, 0.0, -5e9, math.nan, math.inf, "5e9", None, True])
def test_garbled_frequency_is_refused(hand_spiral, frequency):
    for call in (
        hand_spiral.skin_factor,
        hand_spiral.series_resistance_ohm,
        hand_spiral.impedance,
        hand_spiral.q,
    ):
        with pytest.raises(ValueError, match="frequency_hz"):
            call(frequency)


def test_frequency_just_above_zero_is_taken(hand_spiral):
    assert hand_spiral.q(1.0) > 0


@pytest.mark.parametrize("temp", [125.001, -40.001, math.nan, "27", None, False])
def test_garbled_temperature_is_refused(hand_spiral, temp):
    for call in (
        hand_spiral.dc_resistance_ohm,
        lambda value: hand_spiral.series_resistance_ohm(5e9, value),
        lambda value: hand_spiral.impedance(5e9, value),
        lambda value: hand_spiral.q(5e9, value),
    ):
        with pytest.raises(ValueError, match="temp_c"):
            call(temp)


def test_temperature_limits_are_taken(hand_spiral):
    # -40 C: 0.8557509 * (1 - 3.8e-3 * 67) + 0.2358949 * (1 - 3.7e-3 * 67)
    #      = 0.8557509 * 0.7454 + 0.2358949 * 0.7521
    #      = 0.6378767 + 0.1774166 = 0.8152933 ohm
    assert hand_spiral.dc_resistance_ohm(-40.0) == pytest.approx(0.8152933, rel=1e-6, abs=0)
    assert hand_spiral.dc_resistance_ohm(125.0) > hand_spiral.dc_resistance_ohm(27.0)


@pytest.mark.parametrize(
    "routes, name",
    [
        ({"route_h": -1e-15}, "route_h"),
        ({"route_ohm": -1e-9}, "route_ohm"),
        ({"route_ohm": math.nan}, "route_ohm"),
        ({"route_h": "35p"}, "route_h"),
    ],
)
def test_garbled_routes_are_refused(hand_spiral, routes, name):
    with pytest.raises(ValueError, match=name):
        hand_spiral.impedance(5e9, 27.0, **routes)


@pytest.mark.parametrize("separation", [0, -3e-6, math.nan, "3u"])
def test_garbled_separation_is_refused(separation):
    with pytest.raises(ValueError, match="separation_m"):
        sidewall_cap_per_m(separation)


def test_wrong_kit_name_is_refused():
    with pytest.raises(KitError, match="nokit"):
        Spiral(10_000, 3_000, 100_000, 2, Kit(pdk_root(), name="nokit"))


# ----------------------------------------------------------------------------
# Magic's table in a kit of its own
# ----------------------------------------------------------------------------


@pytest.fixture
def own_kit(tmp_path):
    """A kit root holding a copy of the technology file and Magic's table."""
    kit = default_kit()
    own = Kit(tmp_path)
    own.tech_file.parent.mkdir(parents=True)
    shutil.copy(kit.tech_file, own.tech_file)
    table = own.base.joinpath(*MAGIC_EXTRACT_FILE)
    table.parent.mkdir(parents=True)
    shutil.copy(kit.base.joinpath(*MAGIC_EXTRACT_FILE), table)
    return own


SIDEWALL = "defaultsidewall    allm7 metal7 227.323"


def edit_table(kit: Kit, old: str, new: str) -> None:
    table = kit.base.joinpath(*MAGIC_EXTRACT_FILE)
    text = table.read_text()
    assert old in text
    table.write_text(text.replace(old, new, 1))


def test_copied_table_gives_the_same_figures(own_kit, hand_spiral):
    spiral = Spiral(10_000, 3_000, 100_000, 2, own_kit)
    assert spiral.port_oxide_cap_f() == hand_spiral.port_oxide_cap_f()
    assert spiral.interturn_cap_f() == hand_spiral.interturn_cap_f()


def test_edited_table_moves_the_figures(own_kit):
    # area figure 3.233 -> 6.466 adds 25151.30 aF / 2 = 12.57565 fF per port,
    # offset 1.893 -> 0.997 gives 227.323 / 4.007 * 364.5079 / 4 = 5.169767 fF
    edit_table(own_kit, "defaultareacap     allm7 metal7 3.233", "defaultareacap     allm7 metal7 6.466")
    edit_table(own_kit, f"{SIDEWALL} 1.893", f"{SIDEWALL} 0.997")
    spiral = Spiral(10_000, 3_000, 100_000, 2, own_kit)
    assert spiral.port_oxide_cap_f() == pytest.approx((36.82841 + 12.57565) * 1e-15, rel=1e-6, abs=0)
    assert spiral.interturn_cap_f() == pytest.approx(5.169767e-15, rel=1e-6, abs=0)


def test_missing_table_is_refused(own_kit):
    own_kit.base.joinpath(*MAGIC_EXTRACT_FILE).unlink()
    spiral = Spiral(10_000, 3_000, 100_000, 2, own_kit)
    for figure in (spiral.port_oxide_cap_f, spiral.interturn_cap_f, spiral.parallel_cap_f, lambda: spiral.q()):
        with pytest.raises(KitError, match="kit file missing"):
            figure()


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("defaultareacap     allm7 metal7 3.233", "", "defaultareacap allm7 metal7 is not in the nominal"),
        ("defaultperimeter   allm7 metal7 31.175", "defaultperimeter allm7 metal7 31.1x5", "reads"),
        ("defaultperimeter   allm7 metal7 31.175", "defaultperimeter allm7 metal7 -31.175", "reads"),
        ("defaultsidewall    allm7 metal7 227.323 1.893", "defaultsidewall allm7 metal7 227.323", "reads"),
        ("defaultsidewall    allm7 metal7 227.323 1.893", "defaultsidewall allm7 metal7 nan 1.893", "reads"),
        (
            "defaultareacap     allm7 metal7 3.233",
            "defaultareacap allm7 metal7 3.233\n defaultareacap allm7 metal7 3.3",
            "given 2 times",
        ),
        ("variants ()\n# Nominal", "variants (x)\n# Nominal", "no nominal 'variants \\(\\)' section"),
    ],
)
def test_edited_table_is_refused(own_kit, old, new, message):
    edit_table(own_kit, old, new)
    spiral = Spiral(10_000, 3_000, 100_000, 2, own_kit)
    with pytest.raises(KitError, match=message):
        spiral.port_oxide_cap_f()


def test_sidewall_offset_without_a_law_is_refused(own_kit):
    # 3.01 um - 3.02 um leaves a negative separation in B / (s + c)
    edit_table(own_kit, f"{SIDEWALL} 1.893", f"{SIDEWALL} -3.02")
    with pytest.raises(KitError, match="no coupling law"):
        Spiral(10_000, 3_000, 100_000, 2, own_kit).interturn_cap_f()


def test_other_styles_are_not_read(own_kit, hand_spiral):
    # the high-capacitance style holds 3.543 for the same line, and a change
    # there must leave the nominal figures alone
    edit_table(own_kit, "defaultareacap     allm7 metal7 3.543", "defaultareacap     allm7 metal7 9.999")
    assert Spiral(10_000, 3_000, 100_000, 2, own_kit).port_oxide_cap_f() == hand_spiral.port_oxide_cap_f()


# ----------------------------------------------------------------------------
# Tank spiral
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def tank():
    return tank_spiral()


def test_tank_spiral(tank):
    # Q rises with the width at 1.1 nH, and the widest that the PCell draws
    # with two turns is 14 um, three turns needing a larger diameter
    assert (tank.width_nm, tank.spacing_nm, tank.inner_diameter_nm, tank.turns) == (14_000, 3_000, 132_670, 2)
    assert tank.current_sheet_h() == pytest.approx(1.1e-9, abs=0.05e-12)
    assert tank.q(5e9, 27.0) >= 12
    tank.check_pcell()


def test_tank_candidates_pass_the_pcell():
    candidates = tank_candidates()
    drawn = [(spiral.width_nm, spiral.turns) for spiral in candidates]
    assert drawn == [(width, 2) for width in range(6_000, 14_001, 1_000)]
    for spiral in candidates:
        assert spiral.width_nm in TANK_WIDTHS_NM and spiral.turns in TANK_TURNS
        spiral.check_pcell()


def test_highest_q_in_both_orders():
    narrow = choose_spiral(1.1e-9, 10_000, 3_000, 2)
    wide = choose_spiral(1.1e-9, 14_000, 3_000, 2)
    assert wide.q() > narrow.q()
    assert highest_q([narrow, wide]) == wide
    assert highest_q([wide, narrow]) == wide


def test_highest_q_of_nothing_is_refused():
    with pytest.raises(ValueError, match="no spiral"):
        highest_q([])


def test_q_just_past_the_least_is_refused(tank):
    best = tank.q(5e9, 27.0)
    assert tank_spiral(least_q=best) == tank
    with pytest.raises(ValueError, match="below"):
        tank_spiral(least_q=math.nextafter(best, math.inf))


@pytest.mark.parametrize("target", [0.999e-9, 1.301e-9, math.nan, "1.1n", None])
def test_tank_target_outside_range_is_refused(target):
    with pytest.raises(ValueError, match="outside 1 to 1.3 nH"):
        tank_spiral(target)

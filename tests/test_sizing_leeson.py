# ----------------------------------------------------------------------------
# test_sizing_leeson.py    Leeson phase noise against hand figures
# ----------------------------------------------------------------------------

import math

import pytest

from chukar.sizing.leeson import inductor_q, leeson_dbc_hz, loaded_q, tank_power_w

TYPICAL = dict(offset_hz=1e6, f0_hz=5e9, q_loaded=10.0, power_w=1e-3, noise_factor=2.0, temp_k=300.0)


# ----------------------------------------------------------------------------
# Phase noise
# ----------------------------------------------------------------------------


def test_phase_noise_by_hand():
    # kT = 1.380649e-23 x 300 = 4.141947e-21 J, x F = 2 gives 8.283894e-21,
    # / (2 x 1 mW) = 4.141947e-18; (5e9 / (10 x 1e6))^2 = 500^2 = 2.5e5;
    # product 1.035487e-12, 10 log10 = -120 + 0.15144 = -119.849 dBc/Hz
    assert leeson_dbc_hz(**TYPICAL) == pytest.approx(-119.849, abs=0.01)


def test_default_temperature_is_300_k():
    arguments = {key: value for key, value in TYPICAL.items() if key != "temp_k"}
    assert leeson_dbc_hz(**arguments) == pytest.approx(leeson_dbc_hz(**TYPICAL), abs=1e-12)


@pytest.mark.parametrize(
    "key, factor, change_db",
    [
        ("power_w", 2.0, -3.0103),
        ("power_w", 0.5, 3.0103),
        ("q_loaded", 2.0, -6.0206),
        ("q_loaded", 0.5, 6.0206),
        ("offset_hz", 2.0, -6.0206),
        ("f0_hz", 2.0, 6.0206),
        ("noise_factor", 2.0, 3.0103),
        ("temp_k", 2.0, 3.0103),
    ],
)
def test_sense_of_each_term(key, factor, change_db):
    changed = dict(TYPICAL, **{key: TYPICAL[key] * factor})
    assert leeson_dbc_hz(**changed) - leeson_dbc_hz(**TYPICAL) == pytest.approx(change_db, abs=1e-3)


def test_noise_factor_of_one_is_accepted():
    # F = 1 is 3.0103 dB below F = 2
    assert leeson_dbc_hz(**dict(TYPICAL, noise_factor=1.0)) == pytest.approx(-119.849 - 3.010, abs=0.01)


BAD_VALUES = [0, -1.0, math.nan, math.inf, -math.inf, True, False, "1e6", None]


@pytest.mark.parametrize("key", list(TYPICAL))
@pytest.mark.parametrize("value", BAD_VALUES)
def test_phase_noise_refuses_garbled_input(key, value):
    with pytest.raises(ValueError):
        leeson_dbc_hz(**dict(TYPICAL, **{key: value}))


def test_noise_factor_below_one_raises():
    with pytest.raises(ValueError, match="below 1"):
        leeson_dbc_hz(**dict(TYPICAL, noise_factor=0.99))


# ----------------------------------------------------------------------------
# Loaded Q
# ----------------------------------------------------------------------------


def test_loaded_q_without_parasitic_is_parallel_combination():
    # 10 x 40 / (10 + 40) = 8, in either order
    assert loaded_q(10.0, 40.0, 1e-12, 0.0) == pytest.approx(8.0, rel=1e-12)
    assert loaded_q(40.0, 10.0, 1e-12, 0.0) == pytest.approx(8.0, rel=1e-12)


def test_parasitic_dilutes_capacitor_loss_only():
    # Cp = C halves the capacitor's share: 1 / (1/10 + 0.5/40) = 1 / 0.1125 = 8.8889,
    # while with the Qs swapped 1 / (1/40 + 0.5/10) = 1 / 0.075 = 13.333
    assert loaded_q(10.0, 40.0, 1e-12, 1e-12) == pytest.approx(8.8889, rel=1e-4)
    assert loaded_q(40.0, 10.0, 1e-12, 1e-12) == pytest.approx(13.3333, rel=1e-4)


def test_loaded_q_tends_to_inductor_q():
    # a parasitic 1000 times C leaves 1 / (1/10 + 1/40 / 1001)
    assert loaded_q(10.0, 40.0, 1e-12, 1e-9) == pytest.approx(1 / (0.1 + 0.025 / 1001), rel=1e-12)


@pytest.mark.parametrize("index", range(3))
@pytest.mark.parametrize("value", BAD_VALUES)
def test_loaded_q_refuses_garbled_input(index, value):
    arguments = [10.0, 40.0, 1e-12, 0.0]
    arguments[index] = value
    with pytest.raises(ValueError):
        loaded_q(*arguments)


@pytest.mark.parametrize("value", [-1e-15, math.nan, math.inf, True, "0", None])
def test_parasitic_refuses_garbled_input(value):
    with pytest.raises(ValueError):
        loaded_q(10.0, 40.0, 1e-12, value)


# ----------------------------------------------------------------------------
# Inductor Q and tank power
# ----------------------------------------------------------------------------


def test_inductor_q_by_hand():
    # omega L at 5 GHz and 1.1 nH = 2 pi x 5e9 x 1.1e-9 = 34.5575 ohm, / 2.88 ohm = 11.999
    assert inductor_q(5e9, 1.1e-9, 2.88) == pytest.approx(11.999, abs=1e-3)


def test_inductor_q_falls_with_series_resistance():
    # 1.8 ohm of routing more: 34.5575 / 4.68 = 7.384
    assert inductor_q(5e9, 1.1e-9, 4.68) == pytest.approx(7.384, abs=1e-3)


def test_tank_power_by_hand():
    # 0.6 V peak across 300 ohm: 0.36 / 600 = 0.6 mW (an rms reading would give 1.2 mW)
    assert tank_power_w(0.6, 300.0) == pytest.approx(0.6e-3, rel=1e-12, abs=0)


def test_tank_power_scales():
    assert tank_power_w(1.2, 300.0) == pytest.approx(4 * tank_power_w(0.6, 300.0), rel=1e-12, abs=0)
    assert tank_power_w(0.6, 600.0) == pytest.approx(tank_power_w(0.6, 300.0) / 2, rel=1e-12, abs=0)


@pytest.mark.parametrize("function, arguments", [(tank_power_w, [0.6, 300.0]), (inductor_q, [5e9, 1.1e-9, 2.88])])
@pytest.mark.parametrize("value", BAD_VALUES)
def test_refuses_garbled_input(function, arguments, value):
    for index in range(len(arguments)):
        changed = list(arguments)
        changed[index] = value
        with pytest.raises(ValueError):
            function(*changed)

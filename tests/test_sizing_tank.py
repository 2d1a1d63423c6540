# ----------------------------------------------------------------------------
# test_sizing_tank.py    tank frequency and capacitance
# ----------------------------------------------------------------------------

import math

import pytest

from chukar.sizing.tank import Tank, tank_capacitance, tank_frequency


def test_frequency_of_1nh_1pf():
    # 1 / (2 pi sqrt(1e-9 * 1e-12)) = 1 / (2 pi * 3.16228e-11 s)
    assert tank_frequency(1e-9, 1e-12) == pytest.approx(5.03292e9, rel=1e-5)


def test_capacitance_for_top_frequency():
    # omega = 2 pi 5.55 GHz = 3.48717e10 rad/s, omega^2 L = 1.21603e21 * 1.1e-9
    # = 1.33764e12, C = 1 / 1.33764e12
    assert tank_capacitance(5.55e9, 1.1e-9) == pytest.approx(747.587e-15, rel=1e-5, abs=0)


def test_capacitance_for_bottom_frequency():
    # omega = 2 pi 4.62 GHz = 2.90283e10 rad/s, omega^2 = 8.42643e20
    assert tank_capacitance(4.62e9, 1.1e-9) == pytest.approx(1078.856e-15, rel=1e-5, abs=0)


def test_frequency_scales_with_inverse_root_of_capacitance():
    assert tank_frequency(1e-9, 4e-12) == pytest.approx(5.03292e9 / 2, rel=1e-5)


def test_round_trip():
    capacitance = tank_capacitance(5.0e9, 1.2e-9)
    assert tank_frequency(1.2e-9, capacitance) == pytest.approx(5.0e9, rel=1e-12)


def test_tank_figures():
    by_capacitance = Tank.from_capacitance(1e-9, 1e-12)
    assert by_capacitance.frequency_hz == pytest.approx(5.03292e9, rel=1e-5)

    by_frequency = Tank.from_frequency(1.1e-9, 5.55e9)
    assert by_frequency.capacitance_f == pytest.approx(747.587e-15, rel=1e-5, abs=0)
    assert by_frequency.inductance_h == 1.1e-9

    with pytest.raises(AttributeError):
        by_frequency.capacitance_f = 1e-12


@pytest.mark.parametrize("value", [-1e-12, 0, 0.0, math.nan, math.inf, "1p", "3x", None, True])
def test_garbled_capacitance_is_refused(value):
    with pytest.raises(ValueError, match="capacitance_f"):
        tank_frequency(1e-9, value)


@pytest.mark.parametrize("value", [-5e9, 0, math.nan, "5.5G"])
def test_garbled_frequency_is_refused(value):
    with pytest.raises(ValueError, match="frequency_hz"):
        tank_capacitance(value, 1e-9)


def test_garbled_inductance_is_refused():
    with pytest.raises(ValueError, match="inductance_h"):
        tank_capacitance(5e9, -1e-9)

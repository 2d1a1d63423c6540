# ----------------------------------------------------------------------------
# test_measure_sc_unit.py    unit bench against closed forms
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from chukar import spice
from chukar.measure import sc_unit

CASES = Path(__file__).parent / "cases"
TYPICAL = spice.Corner("tt", "tt", 1.2, 27.0)
OMEGA = 2 * math.pi * 5e9


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return sc_unit.measure("sc_ideal", CASES / "sc_ideal.spice", TYPICAL, tmp_path_factory.mktemp("ideal"))


def test_on_state_by_hand(ideal):
    # two 10 fF capacitors in series through 100 ohm
    impedance = 2 / (1j * OMEGA * 10e-15) + 100
    admittance = 1 / impedance
    assert ideal.on_cap_f == pytest.approx(admittance.imag / OMEGA, rel=0.01, abs=0)
    assert ideal.on_cap_f == pytest.approx(5e-15, rel=0.01, abs=0)
    assert ideal.on_q == pytest.approx(2 / (OMEGA * 10e-15 * 100), rel=0.02)


def test_off_state_by_hand(ideal):
    # each side: 10 fF to the terminal, which holds 2 fF and 1 Mohm to ground
    terminal = 1 / (1 / 1e6 + 1j * OMEGA * 2e-15)
    side = 1 / (1j * OMEGA * 10e-15) + terminal
    admittance = 1 / (2 * side)
    assert ideal.off_cap_f == pytest.approx(admittance.imag / OMEGA, rel=0.01, abs=0)
    assert ideal.off_q == pytest.approx(admittance.imag / admittance.real, rel=0.02)
    assert ideal.step_cap_f == pytest.approx(ideal.on_cap_f - ideal.off_cap_f, abs=0)


def test_rise_and_fall_are_not_swapped(ideal):
    # 12 fF on each terminal: 1 Mohm up, 500 kohm down
    assert ideal.rise_s == pytest.approx(12e-9, rel=0.03)
    assert ideal.fall_s == pytest.approx(6e-9, rel=0.03)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        sc_unit.measure("sc_ideal", tmp_path / "absent.spice", TYPICAL, tmp_path / "run")


def test_missing_probe_node_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        sc_unit.measure("sc_ideal", CASES / "sc_ideal_no_tp.spice", TYPICAL, tmp_path / "run")


def test_wrong_cell_name_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        sc_unit.measure("sc_absent", CASES / "sc_ideal.spice", TYPICAL, tmp_path / "run")

# ----------------------------------------------------------------------------
# test_measure_sc_unit.py    unit bench against closed forms
# ----------------------------------------------------------------------------

import math
import subprocess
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


# ----------------------------------------------------------------------------
# Deck and arguments
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vdd, half, rise63, fall63", [(1.2, "0.6", "0.7585", "0.4415"), (1.08, "0.54", "0.6827", "0.3973")])
def test_deck_thresholds(vdd, half, rise63, fall63):
    corner = spice.Corner("tt", "tt", vdd, 27.0)
    text = sc_unit.deck("sc_ideal", CASES / "sc_ideal.spice", corner)
    assert f"trig v(b) val={half} fall=1 targ v(xu.tp) val={rise63} rise=1" in text
    assert f"trig v(b) val={half} rise=1 targ v(xu.tp) val={fall63} fall=1" in text
    assert "XU P N B VDD VSS sc_ideal" in text
    assert f".include {(CASES / 'sc_ideal.spice').resolve()}" in text


def test_swapped_cell_and_netlist_fail(tmp_path):
    with pytest.raises(sc_unit.CharacterisationError, match="not a subcircuit name"):
        sc_unit.measure(CASES / "sc_ideal.spice", "sc_ideal", TYPICAL, tmp_path / "run")
    with pytest.raises(sc_unit.CharacterisationError, match="not a path"):
        sc_unit.measure("sc_ideal", str(CASES / "sc_ideal.spice"), TYPICAL, tmp_path / "run")


@pytest.mark.parametrize(
    "code, output, message",
    [(0, "", "wrote no build/extracted/sc_unit.spice"), (1, "no such cell", "signoff extract failed: no such cell")],
    ids=["nothing written", "failed"],
)
def test_extract_without_a_netlist_fails(tmp_path, monkeypatch, code, output, message):
    monkeypatch.chdir(tmp_path)
    result = subprocess.CompletedProcess(["signoff"], code, stdout=output, stderr="")
    monkeypatch.setattr(sc_unit.subprocess, "run", lambda *args, **kwargs: result)
    with pytest.raises(sc_unit.CharacterisationError, match=message):
        sc_unit.extract(["sc_unit"], Path("signoff/dco.toml"))


def test_rows_keep_cell_netlist_and_sizing_apart(tmp_path, monkeypatch):
    # the sizing code's figures come from a stand-in here, so that the row
    # layout is checked on the fast ideal netlist
    class Sized:
        on_cap_f, off_cap_f, step_cap_f = 7e-15, 3e-15, 4e-15
        on_q, off_q = 40.0, 60.0
        bias_time_constant_s, bias_rise_63_s = 1e-9, 2e-9

    calls = []
    monkeypatch.setattr(sc_unit.unit, "unit_figures", lambda sizes, corner, kit, folder: calls.append(sizes) or Sized())
    rows = sc_unit.characterise({"sc_ideal": CASES / "sc_ideal.spice"}, {"sc_ideal": "sizes"}, [TYPICAL], tmp_path)
    assert len(rows) == 1 and calls == ["sizes"]
    row = rows[0]
    assert (row["cell"], row["corner"], row["netlist"]) == ("sc_ideal", "tt", str(CASES / "sc_ideal.spice"))
    assert row["on_cap_f"] == pytest.approx(5e-15, rel=0.01, abs=0)
    assert (row["sized_on_cap_f"], row["sized_off_q"], row["sized_rise_63_s"]) == (7e-15, 60.0, 2e-9)
    with pytest.raises(sc_unit.CharacterisationError, match="no sizes"):
        sc_unit.characterise({"sc_ideal": CASES / "sc_ideal.spice"}, {}, [TYPICAL], tmp_path)

# ----------------------------------------------------------------------------
# test_measure_sc_unit.py    unit bench against closed forms
# ----------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import pytest

from chukar import spice
from chukar.measure import sc_unit
from chukar.sizing import unit

CASES = Path(__file__).parent / "cases"
TYPICAL = spice.Corner("tt", "tt", 1.2, 27.0)
OMEGA = 2 * math.pi * 5e9


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    return sc_unit.measure("sc_ideal", CASES / "sc_ideal.spice", TYPICAL, tmp_path_factory.mktemp("ideal"), 0.6)


def shunt(resistance_ohm):
    return 1 / (1j * OMEGA * 2e-15 + 1 / resistance_ohm)


def test_on_state_by_hand(ideal):
    # two 10 fF capacitors in series through 100 ohm, each terminal shunted
    # by 1 Mohm to BN and 500 kohm to VSS, both AC ground
    middle = 1 / (1 / 100 + 1 / (2 * shunt(1e6 * 500e3 / 1.5e6)))
    admittance = 1 / (2 / (1j * OMEGA * 10e-15) + middle)
    assert ideal.on_cap_f == pytest.approx(admittance.imag / OMEGA, rel=0.01, abs=0)
    assert ideal.on_cap_f == pytest.approx(5e-15, rel=0.01, abs=0)
    assert ideal.on_q == pytest.approx(admittance.imag / admittance.real, rel=0.02)


def test_off_state_by_hand(ideal):
    # each side: 10 fF to the terminal, which holds 2 fF and 1 Mohm to BN
    side = 1 / (1j * OMEGA * 10e-15) + shunt(1e6)
    admittance = 1 / (2 * side)
    assert ideal.off_cap_f == pytest.approx(admittance.imag / OMEGA, rel=0.01, abs=0)
    assert ideal.off_q == pytest.approx(admittance.imag / admittance.real, rel=0.02)
    assert ideal.step_cap_f == pytest.approx(ideal.on_cap_f - ideal.off_cap_f, abs=0)


def test_turn_on_fall_and_rise_are_not_swapped(ideal):
    # 12 fF on each terminal: 333 kohm down once the bit rises (tau 4 ns),
    # so TP reaches the 0.6 V conduct level in 4 ln 2 ns; 1 Mohm up after
    assert ideal.turn_on_s == pytest.approx(4e-9 * math.log(2), rel=0.03)
    assert ideal.fall_s == pytest.approx(4e-9, rel=0.03)
    assert ideal.rise_s == pytest.approx(12e-9, rel=0.03)
    assert ideal.conduct_v == 0.6 and ideal.kind == "extracted"


def test_conduct_level_moves_the_turn_on(tmp_path, ideal):
    lower = sc_unit.measure("sc_ideal", CASES / "sc_ideal.spice", TYPICAL, tmp_path, 0.3)
    assert lower.turn_on_s == pytest.approx(4e-9 * math.log(4), rel=0.03)
    assert lower.fall_s == pytest.approx(ideal.fall_s, rel=1e-3)


def test_rf_kinds_take_no_transient(tmp_path, ideal):
    measured = sc_unit.measure("sc_ideal", CASES / "sc_ideal.spice", TYPICAL, tmp_path, 0.6, kind="rf_switch")
    assert (measured.turn_on_s, measured.fall_s, measured.rise_s) == (None, None, None)
    assert measured.off_q == pytest.approx(ideal.off_q, rel=1e-6)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        sc_unit.measure("sc_ideal", tmp_path / "absent.spice", TYPICAL, tmp_path / "run", 0.6)


def test_missing_probe_node_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        sc_unit.measure("sc_ideal", CASES / "sc_ideal_no_tp.spice", TYPICAL, tmp_path / "run", 0.6)


def test_wrong_cell_name_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        sc_unit.measure("sc_absent", CASES / "sc_ideal.spice", TYPICAL, tmp_path / "run", 0.6)


# ----------------------------------------------------------------------------
# Deck and arguments
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("vdd, half, rise63, fall63", [(1.2, "0.6", "0.7585", "0.4415"), (1.08, "0.54", "0.6827", "0.3973")])
def test_deck_thresholds(vdd, half, rise63, fall63):
    corner = spice.Corner("tt", "tt", vdd, 27.0)
    text = sc_unit.deck("sc_ideal", CASES / "sc_ideal.spice", corner, 0.5)
    assert f"trig v(b) val={half} rise=1 targ v(xu.tp) val=0.5000 fall=1" in text
    assert f"trig v(b) val={half} rise=1 targ v(xu.tp) val={fall63} fall=1" in text
    assert f"trig v(b) val={half} fall=1 targ v(xu.tp) val={rise63} rise=1" in text
    assert "XU P N B BN VSS sc_ideal" in text
    assert f"VBN BN 0 DC {vdd:g} PULSE({vdd:g} 0 1n" in text
    assert f".include {(CASES / 'sc_ideal.spice').resolve()}" in text
    assert "$" not in text


@pytest.mark.parametrize("level", [0.0, 1.2, -0.1, math.nan, True, "0.6"])
def test_conduct_level_outside_the_supply_fails(level):
    with pytest.raises(sc_unit.CharacterisationError, match="conduct level"):
        sc_unit.deck("sc_ideal", CASES / "sc_ideal.spice", TYPICAL, level)
    sc_unit.deck("sc_ideal", CASES / "sc_ideal.spice", TYPICAL, 1.1999)
    sc_unit.deck("sc_ideal", CASES / "sc_ideal.spice", TYPICAL, 0.0001)


def test_swapped_cell_and_netlist_fail(tmp_path):
    with pytest.raises(sc_unit.CharacterisationError, match="not a subcircuit name"):
        sc_unit.measure(CASES / "sc_ideal.spice", "sc_ideal", TYPICAL, tmp_path / "run", 0.6)
    with pytest.raises(sc_unit.CharacterisationError, match="not a path"):
        sc_unit.measure("sc_ideal", str(CASES / "sc_ideal.spice"), TYPICAL, tmp_path / "run", 0.6)


# ----------------------------------------------------------------------------
# Netlist variants
# ----------------------------------------------------------------------------

EXTRACTED = """* sc_test, extracted
.subckt sc_test P N B BN VSS
X0 tp B VSS VSS sg13_lv_nmos w=0.15u l=1u pre_layout=0
X1 BN tn VSS rhigh l=5u w=0.5u b=3 ps=0.18u
X2 tn B tp VSS sg13_lv_nmos w=1.95u l=0.13u pre_layout=0
X3 tp BN VSS rhigh l=5u w=0.5u b=3 ps=0.18u
Cw0 tp tn 1e-16
.ends sc_test
"""


def test_rf_switch_marks_the_switch_alone():
    text = sc_unit.rf_switch(EXTRACTED)
    assert "X2 tn B tp VSS sg13_lv_nmos w=1.95u l=0.13u pre_layout=0 rfmode=1" in text
    assert text.count("rfmode") == 1
    assert sc_unit.rf_switch(text) == text


@pytest.mark.parametrize(
    "text, count",
    [
        (EXTRACTED.replace("X2 tn B tp", "X2 tn B tq"), 0),
        (EXTRACTED.replace("X0 tp B VSS", "X0 tp B tn"), 2),
        ("", 0),
    ],
    ids=["no switch", "two switches", "empty"],
)
def test_rf_switch_needs_exactly_one_switch(text, count):
    with pytest.raises(sc_unit.CharacterisationError, match=f"holds {count} MOS"):
        sc_unit.rf_switch(text)


def test_segmented_replaces_both_resistors():
    text = sc_unit.segmented(EXTRACTED, "sc_test", 70e3, 2.2e-15)
    assert "rhigh" not in text
    assert "X1 BN tn VSS sc_test_line" in text and "X3 tp BN VSS sc_test_line" in text
    assert text.index(".subckt sc_test_line ") < text.index(".subckt sc_test ")
    assert "X2 tn B tp VSS sg13_lv_nmos" in text


@pytest.mark.parametrize(
    "text", [EXTRACTED.replace("X3 tp BN VSS rhigh", "X3 tp BN VSS rppd"), EXTRACTED + "X9 a b VSS rhigh w=1u l=1u\n"]
)
def test_segmented_needs_two_resistors(text):
    with pytest.raises(sc_unit.CharacterisationError, match="rhigh resistors, not 2"):
        sc_unit.segmented(text, "sc_test", 70e3, 2.2e-15)


def test_segmented_refuses_a_garbled_resistance():
    with pytest.raises(unit.SizingError):
        sc_unit.segmented(EXTRACTED, "sc_test", math.nan, 2.2e-15)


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
    # layout is checked on the fast ideal netlist; its variants are the
    # ideal netlist itself, which holds no MOS or rhigh
    class Sized:
        on_cap_f, off_cap_f, on_q, off_q = 7e-15, 3e-15, 40.0, 60.0
        off_cap_kit_f, off_q_kit = 2.9e-15, 50.0
        off_cap_segmented_f, off_q_segmented = 2.8e-15, 20.0
        bias_time_constant_s = 1e-9

    calls = []
    monkeypatch.setattr(sc_unit.unit, "unit_figures", lambda sizes, corner, kit, folder: calls.append(sizes) or Sized())
    monkeypatch.setattr(sc_unit.unit, "switch_conduct_v", lambda sizes, corner, kit, folder: 0.6)
    monkeypatch.setattr(
        sc_unit, "variants", lambda cell, netlist, figures, folder: {kind: netlist for kind in sc_unit.KINDS}
    )
    rows = sc_unit.characterise({"sc_ideal": CASES / "sc_ideal.spice"}, {"sc_ideal": "sizes"}, [TYPICAL], tmp_path)
    assert [row["kind"] for row in rows] == list(sc_unit.KINDS) and calls == ["sizes"]
    first, _, last = rows
    assert (first["cell"], first["corner"], first["netlist"]) == ("sc_ideal", "tt", str(CASES / "sc_ideal.spice"))
    assert first["on_cap_f"] == pytest.approx(5e-15, rel=0.01, abs=0)
    assert (first["sized_off_cap_f"], first["sized_off_q"], first["sized_time_constant_s"]) == (3e-15, 60.0, 1e-9)
    assert (last["sized_off_cap_f"], last["sized_off_q"]) == (2.8e-15, 20.0)
    assert first["turn_on_s"] > 0 and last["turn_on_s"] is None
    with pytest.raises(sc_unit.CharacterisationError, match="no sizes"):
        sc_unit.characterise({"sc_ideal": CASES / "sc_ideal.spice"}, {}, [TYPICAL], tmp_path)

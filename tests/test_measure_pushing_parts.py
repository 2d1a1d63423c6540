# ----------------------------------------------------------------------------
# test_measure_pushing_parts.py    pushing parts: decks and arithmetic
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from chukar.measure import pushing_parts
from chukar.measure.pushing_parts import Figures, Probe, ProbeError
from chukar.sizing.window import COARSE_UNITS, FINE_UNITS
from chukar.spice import TYPICAL


def figures(frequency_hz, amplitude_v=1.0) -> Figures:
    return Figures(frequency_hz, amplitude_v, 0.0, 2e-3, 0.9, 0.3, 0.8, None)


def startup_text() -> str:
    lines = ["* startup_cells stand-in", "VDD VDD 0 1.2", "IREF 0 IREF 50u", "VEN EN 0 PULSE(0 1.2 1n 0.1n 0.1n 1 2)"]
    lines += [f"XSC_UNIT_{index} OUTP OUTN CB CBN 0 sc_unit" for index in range(COARSE_UNITS)]
    lines += [f"XSC_FINE_{index} OUTP OUTN FB FBN 0 sc_fine" for index in range(FINE_UNITS)]
    lines += ["VFBN FBN 0 0", "IKICK OUTN OUTP PULSE(0 6.4e-06 1e-09 1p 1p 10p 1)", ".control", "wrdata tank.dat v(outp)", ".endc", ".end"]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Probe bounds
# ----------------------------------------------------------------------------


def test_probe_takes_the_supply_range_edges():
    assert Probe("tt", 1.08).vdd_v == 1.08
    assert Probe("tt", 1.32).vdd_v == 1.32


@pytest.mark.parametrize(
    "changes",
    [
        {"vdd_v": 1.07},
        {"vdd_v": 1.33},
        {"vdd_v": "1.2"},
        {"iref_a": 4.9e-6},
        {"iref_a": 100.1e-6},
        {"iref_a": math.nan},
        {"off_bias_v": -0.01},
        {"off_bias_v": 1.51},
        {"vbn_v": True},
        {"schematic": ("inductor",)},
        {"coarse_code": COARSE_UNITS + 1},
        {"fine_code": -1},
        {"fine_code": 4.0},
        {"stop_s": 10.9e-9},
        {"stop_s": 100.1e-9},
    ],
)
def test_probe_refuses_values_past_its_bounds(changes):
    with pytest.raises(ProbeError):
        Probe(**{"corner": "tt", "vdd_v": 1.2, **changes})


def test_probe_takes_the_stop_time_edges():
    assert Probe("tt", 1.2, stop_s=11e-9).name.endswith("_11ns")
    assert Probe("tt", 1.2, stop_s=100e-9).name.endswith("_100ns")


def test_probe_names_differ_for_each_change():
    names = {
        Probe("tt", 1.2).name,
        Probe("tt", 1.2, iref_a=45e-6).name,
        Probe("tt", 1.2, off_bias_v=1.17).name,
        Probe("tt", 1.2, vbn_v=0.87).name,
        Probe("tt", 1.2, schematic=("sc_unit",)).name,
        Probe("tt", 1.2, start=True).name,
    }
    assert len(names) == 6


# ----------------------------------------------------------------------------
# Deck edits
# ----------------------------------------------------------------------------


def test_deck_edit_splits_the_banks_and_holds_the_levels():
    deck = pushing_parts.edit_deck(startup_text(), Probe("tt", 1.23, iref_a=32e-6, off_bias_v=1.17, vbn_v=0.87))
    assert deck.count("OUTP OUTN CB CBN 0 sc_unit") == 32
    assert deck.count("OUTP OUTN CBOFF CBNOFF 0 sc_unit") == COARSE_UNITS - 32
    assert deck.count("OUTP OUTN FB FBN 0 sc_fine") == 4
    assert deck.count("OUTP OUTN FBOFF FBNOFF 0 sc_fine") == FINE_UNITS - 4
    assert "VCBNOFF CBNOFF 0 1.17" in deck and "VFBNOFF FBNOFF 0 1.17" in deck
    assert "VCBOFF CBOFF 0 0" in deck
    assert "VVBN VBN 0 0.87" in deck
    assert "IREF 0 IREF 3.2e-05" in deck
    assert "VEN EN 0 1.23" in deck
    assert f"IKICK OUTN OUTP {pushing_parts.KICK}" in deck
    assert "wrdata probe.dat v(outp) v(outn) vdd#branch v(vbn) v(tail)" in deck


def test_off_units_follow_the_supply_unless_held():
    deck = pushing_parts.edit_deck(startup_text(), Probe("tt", 1.23))
    assert "VCBNOFF CBNOFF 0 1.23" in deck
    assert "VVBN" not in deck


def test_start_probe_keeps_the_start_up_enable_and_impulse():
    deck = pushing_parts.edit_deck(startup_text(), Probe("tt", 1.2, coarse_code=COARSE_UNITS, fine_code=FINE_UNITS, start=True))
    assert "VEN EN 0 PULSE(0 1.2 1n" in deck
    assert "IKICK OUTN OUTP PULSE(0 6.4e-06" in deck
    assert "CBOFF" in deck and "OFF 0 sc_unit" not in deck


@pytest.mark.parametrize(
    "garble",
    [
        lambda text: text.replace("IREF 0 IREF 50u\n", ""),
        lambda text: text.replace("VFBN FBN 0 0", "VFBN FBN 0 0\nVFBN FBN 0 0"),
        lambda text: text.replace("XSC_UNIT_40 ", "XSC_UNIT_X "),
        lambda text: text.replace("XSC_FINE_2 OUTP OUTN FB FBN", "XSC_FINE_2 OUTN OUTP FB FBN"),
        lambda text: text.replace("wrdata", "write"),
    ],
)
def test_garbled_deck_fails(garble):
    with pytest.raises(ProbeError):
        pushing_parts.edit_deck(garble(startup_text()), Probe("tt", 1.2))


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------


def test_pushing_against_a_hand_figure():
    # 5.000 to 4.997 GHz over 1.08 to 1.14 V is -3 MHz in 60 mV
    assert pushing_parts.pushing(figures(5.000e9), figures(4.997e9), 1.08, 1.14) == pytest.approx(-50.0)


def test_pushing_refuses_falling_supplies_and_dead_windows():
    with pytest.raises(ProbeError, match="rising order"):
        pushing_parts.pushing(figures(5e9), figures(5e9), 1.14, 1.08)
    with pytest.raises(ProbeError, match="dead"):
        pushing_parts.pushing(figures(5e9), figures(None), 1.08, 1.14)


def test_amplitude_part_and_remainder_by_hand():
    # df/dA = -2 MHz / 20 mV = -100 MHz/V; the high run gains 30 mV of
    # amplitude, so -3 MHz of its -4.5 MHz come from the amplitude
    low, step = figures(5.000e9, 1.00), figures(5.002e9, 0.98)
    high = figures(4.9955e9, 1.03)
    per_amp = pushing_parts.amplitude_slope(step, low)
    assert per_amp == pytest.approx(-100.0)
    assert pushing_parts.held_pushing(low, high, 1.08, 1.14, per_amp) == pytest.approx(-75.0 + 50.0)


def test_amplitude_slope_refuses_equal_amplitudes():
    with pytest.raises(ProbeError, match="too small"):
        pushing_parts.amplitude_slope(figures(5e9, 1.0), figures(5.001e9, 1.0))


def test_trim_by_hand_and_its_bounds():
    # 0.1 V above the target on 2 V per mA of IREF is 50 uA less
    assert pushing_parts.trimmed_iref_a(100e-6, 0.95, 0.85, 2000.0) == pytest.approx(50e-6)
    with pytest.raises(ProbeError, match="outside"):
        pushing_parts.trimmed_iref_a(99e-6, 0.85, 0.8521, 2000.0)
    with pytest.raises(ProbeError, match="outside"):
        pushing_parts.trimmed_iref_a(10e-6, 0.85, 0.8399, 2000.0)
    with pytest.raises(ProbeError, match="not positive"):
        pushing_parts.trimmed_iref_a(50e-6, 0.9, 0.85, -1.0)
    with pytest.raises(ProbeError, match="positive number"):
        pushing_parts.trimmed_iref_a(50e-6, "0.9", 0.85, 2000.0)


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------


def test_figures_of_a_steady_tone(tmp_path):
    # 5 GHz at 0.8 V peak on a 0.9 V common level, 2 mA from VDD
    time_s = np.linspace(0, 60e-9, 30001)
    half = 0.4 * np.sin(2 * np.pi * 5e9 * time_s)
    columns = {
        "v(outp)": 0.9 + half,
        "v(outn)": 0.9 - half,
        "vdd#branch": np.full_like(time_s, -2e-3),
        "v(vbn)": np.full_like(time_s, 0.87),
        "v(tail)": np.full_like(time_s, 0.3),
    }
    rows = np.column_stack([item for values in columns.values() for item in (time_s, values)])
    np.savetxt(tmp_path / "probe.dat", rows)
    found = pushing_parts.figures_of(tmp_path / "probe.dat")
    assert found.dead_reason is None
    assert found.frequency_hz == pytest.approx(5e9, rel=1e-5)
    assert found.amplitude_v == pytest.approx(0.8, rel=1e-3)
    assert found.current_a == pytest.approx(2e-3)
    assert found.common_v == pytest.approx(0.9)
    assert found.vbn_v == pytest.approx(0.87)


# ----------------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------------


def test_frequency_change_by_hand():
    # 1 fF more on 1 pF at 5 GHz lowers the frequency by 0.05 %, 2.5 MHz
    assert pushing_parts.frequency_change_mhz(1e-15, 1e-12, 5e9) == pytest.approx(-2.5)
    with pytest.raises(ProbeError):
        pushing_parts.frequency_change_mhz(1e-15, 0.0, 5e9)
    with pytest.raises(ProbeError):
        pushing_parts.frequency_change_mhz(None, 1e-12, 5e9)


def test_unit_bench_drives_the_off_unit_differentially(tmp_path):
    # 10 fF from P to N and 4 fF from each node to ground: 1 V across the
    # nodes draws the current of 10 + 4 / 2 = 12 fF
    netlist = "\n".join([".subckt sc_unit P N B BN VSS", "C1 P N 10f", "C2 P VSS 4f", "C3 N VSS 4f", "R1 B BN 1k", ".ends sc_unit"])
    printed = pushing_parts.spice.run(pushing_parts.unit_deck(netlist, "sc_unit", TYPICAL, 1.2, 0.8, 5e9), tmp_path, expect=("unit_cap",))
    assert printed["unit_cap"] == pytest.approx(12e-15, rel=1e-6)

# ----------------------------------------------------------------------------
# test_sizing_driver.py    bit driver settling against its bound
# ----------------------------------------------------------------------------

import dataclasses
import math

import numpy as np
import pytest

from chukar.kit import default_kit
from chukar.sizing import driver, unit
from chukar.sizing.driver import BitLoad, DriverFigures, DriverSizes
from chukar.sizing.unit import SizingError
from chukar.spice import SpiceError

BAND = 0.012


@pytest.fixture(scope="module")
def coarse(tmp_path_factory):
    return driver.coarse_unit(tmp_path_factory.mktemp("coarse"))


@pytest.fixture(scope="module")
def figures(tmp_path_factory, coarse):
    folder = tmp_path_factory.mktemp("driver")
    return {item.corner: item for item in driver.all_figures(driver.design(), BitLoad(coarse), folder)}


@pytest.fixture(scope="module")
def drawn():
    """sc_unit's sizes without a sizing run, for the checks that simulate nothing."""
    return unit.provisional(default_kit(), 3090, 5820)


def made(corner="tt", fall=1.05, rise=1.05, **changes):
    """Figures whose terminal settling is the ideal one times fall and rise."""
    parts = dict(
        corner=corner,
        rout_high_ohm=60.0,
        rout_low_ohm=55.0,
        resistor_ohm=71.66e3,
        resistor_cap_f=2.2e-15,
        terminal_cap_f=5.55e-15,
        resistors=64,
        bn_fall_s=0.7e-9,
        bn_rise_s=0.7e-9,
        far_fall_s=2.5e-9 * fall,
        far_rise_s=2.5e-9 * rise,
        ideal_fall_s=2.5e-9,
        ideal_rise_s=2.5e-9,
    )
    parts.update(changes)
    return DriverFigures(**parts)


# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------


def test_elmore_share_at_one_point():
    # 100 ohm into 64 x 1.1 fF near ends and 64 x (1.1 + 5.55) fF far ends,
    # against 71.66 kohm x 6.65 fF: 100 x 496 fF / 476.539 fs = 0.10408
    share = driver.elmore_share(100.0, 71.66e3, 2.2e-15, 5.55e-15, 64)
    assert share == pytest.approx(100 * 496e-15 / (71.66e3 * 6.65e-15), rel=1e-12)
    assert share == pytest.approx(0.10408, abs=1e-5)


def test_settling_of_one_pole_is_tau_ln_100():
    tau = 0.5e-9
    time = np.linspace(0, 10e-9, 20001)
    value = 1.2 * np.exp(-time / tau)
    assert driver.settling_time_s(time, value, 0.0, 10e-9, 0.0, 0.012) == pytest.approx(tau * math.log(100), rel=1e-4)

    # from a later start, the same edge
    assert driver.settling_time_s(time, value, 1e-9, 10e-9, 0.0, 0.012) == pytest.approx(tau * math.log(100) - 1e-9, rel=1e-4)


def test_resistors_alone_settle_as_their_far_end_pole(figures):
    # the ideal step reaches the far end through R alone, and the kit's
    # model puts half of the 2.2 fF body there
    typical = figures["tt"]
    assert typical.resistor_cap_f == pytest.approx(2.2e-15, rel=0.01)
    tau = typical.resistor_ohm * typical.far_cap_f
    assert typical.ideal_fall_s == pytest.approx(tau * math.log(100), rel=0.03)
    assert typical.ideal_rise_s == pytest.approx(typical.ideal_fall_s, rel=0.01)


def test_driver_share_near_its_elmore_estimate(figures):
    # the bench adds the inverter's own delay and drain capacitance
    for item in figures.values():
        rout = max(item.rout_high_ohm, item.rout_low_ohm)
        estimate = driver.elmore_share(rout, item.resistor_ohm, item.resistor_cap_f, item.terminal_cap_f, 64)
        assert estimate * 0.8 < item.worst_share < estimate * 1.6, item.corner


# ----------------------------------------------------------------------------
# Load from the unit
# ----------------------------------------------------------------------------


def test_far_end_is_the_unit_terminal_less_the_resistor_end(figures, coarse, tmp_path):
    typical = figures["tt"]
    terminal = unit.unit_figures(coarse, driver.corners(("tt",))[0], folder=tmp_path)
    assert typical.terminal_cap_f == pytest.approx(terminal.terminal_cap_f - coarse.resistor.capacitance_f / 2, rel=1e-9)
    assert typical.far_cap_f == pytest.approx(terminal.terminal_cap_f, rel=1e-9)

    # the two benches hold the resistor at different levels
    assert typical.resistor_ohm == pytest.approx(terminal.resistor_ohm, rel=1e-4)


def test_bench_draws_the_unit_resistor(coarse):
    assert (coarse.resistor_w_nm, coarse.resistor_l_nm, coarse.resistor_bends) == (500, 5000, 3)
    text = driver.deck(driver.design(), BitLoad(coarse), driver.corners(("tt",))[0], 5.55e-15)
    assert "XR BN T 0 rhigh w=0.5u l=5u b=3" in text
    assert "XRM RM 0 0 rhigh w=0.5u l=5u b=3" in text
    assert "CT T 0 5.55e-15" in text


def test_terminal_override_skips_the_unit(drawn, tmp_path):
    assert BitLoad(drawn, terminal_cap_f=18e-15).far_cap_f(driver.corners(("tt",))[0], tmp_path) == 18e-15
    assert not any(tmp_path.iterdir())


# ----------------------------------------------------------------------------
# The design at its corners
# ----------------------------------------------------------------------------


def test_design_meets_the_share_at_every_corner(figures):
    assert set(figures) == set(driver.CORNERS)
    driver.check_figures(list(figures.values()))

    # size_driver stops on its first round from these sizes
    assert all(item.worst_share <= driver.SHARE_TARGET for item in figures.values())


def test_output_resistance_well_below_the_load(figures):
    for item in figures.values():
        assert max(item.rout_high_ohm, item.rout_low_ohm) < 0.06 * item.load_ohm, item.corner
        assert item.bn_fall_s < item.far_fall_s and item.bn_rise_s < item.far_rise_s


def test_load_resistance_follows_the_corner(figures):
    assert figures["tt"].load_ohm == pytest.approx(71.66e3 / 64, rel=0.03)
    assert figures["ss_m40_1v08"].load_ohm > figures["tt"].load_ohm > figures["ss_m40_1v08_bcs"].load_ohm


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------


def test_share_just_past_the_limit_fails():
    driver.check_figures([made(fall=1.0999)])
    with pytest.raises(SizingError, match="tt: the driver adds 10.0% to the terminal settling"):
        driver.check_figures([made(fall=1.1001)])
    with pytest.raises(SizingError, match="above 10%"):
        driver.check_figures([made(rise=1.1001)])


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_is_named_in_either_order(order):
    pair = [made("tt", fall=1.12), made("ss", rise=1.15)][::order]
    with pytest.raises(SizingError, match="^ss: the driver adds 15.0%"):
        driver.check_figures(pair)


@pytest.mark.parametrize("fall, rise", [(1.05, 1.09), (1.09, 1.05)])
def test_worst_share_takes_either_edge(fall, rise):
    assert made(fall=fall, rise=rise).worst_share == pytest.approx(0.09)


def test_no_figures_to_check_fails():
    with pytest.raises(SizingError, match="no driver figures"):
        driver.check_figures([])


def test_waveform_just_outside_the_band_at_the_end_is_a_miss():
    time = np.array([0.0, 1e-9, 2e-9])
    assert math.isnan(driver.settling_time_s(time, np.array([1.2, 0.5, BAND + 1e-6]), 0.0, 2e-9, 0.0, BAND))
    settled = driver.settling_time_s(time, np.array([1.2, 0.5, BAND - 1e-6]), 0.0, 2e-9, 0.0, BAND)
    assert settled == pytest.approx(2e-9, rel=1e-3)


def test_waveform_inside_the_band_throughout_settles_at_once():
    time = np.array([0.0, 1e-9, 2e-9])
    assert driver.settling_time_s(time, np.array([0.0, 0.001, 0.0]), 0.0, 2e-9, 0.0, BAND) == 0.0


def test_unsettled_figure_is_refused():
    with pytest.raises(SizingError, match="far_rise_s = nan"):
        made(far_rise_s=math.nan)
    with pytest.raises(SizingError, match="rout_low_ohm = -1"):
        made(rout_low_ohm=-1.0)


@pytest.mark.parametrize(
    "time, value, message",
    [
        ([0.0, 1e-9, 2e-9], [1.0, math.nan, 0.0], "not a number"),
        ([0.0, 1e-9], [1.0, 0.5, 0.0], "equal time and value"),
        ([0.0, 2e-9, 1e-9], [1.0, 0.5, 0.0], "go backwards"),
        ([0.0, 1e-9, 1.5e-9], [1.0, 0.5, 0.0], "does not cover"),
    ],
    ids=["nan", "lengths", "backwards", "short"],
)
def test_garbled_waveform_is_refused(time, value, message):
    with pytest.raises(SizingError, match=message):
        driver.settling_time_s(np.array(time), np.array(value), 0.0, 2e-9, 0.0, BAND)


def test_garbled_waveform_file_is_refused(tmp_path):
    path = tmp_path / "waveforms.dat"
    path.write_text("0 1 0 1 0 1 0 1\n1e-9 1 1e-9 1 1e-9 1 1e-9 1\n2e-9 1 2e-9 1 2e-9 1 2e-9 1\n")
    with pytest.raises(SpiceError, match="10 finite columns"):
        driver.read_waveforms(path)
    with pytest.raises(SpiceError, match="no sweep file"):
        driver.read_waveforms(tmp_path / "missing.dat")


def test_load_and_sizes_are_checked(tmp_path, drawn):
    with pytest.raises(SizingError, match="terminal_cap_f"):
        BitLoad(drawn, terminal_cap_f=-1e-15)
    with pytest.raises(SizingError, match="terminal_cap_f"):
        BitLoad(drawn, terminal_cap_f=math.nan)
    with pytest.raises(SizingError, match="terminal_cap_f"):
        BitLoad(drawn, terminal_cap_f="5e-15")
    with pytest.raises(SizingError, match="unit's sizes"):
        BitLoad(None)
    with pytest.raises(SizingError, match="unit's sizes"):
        BitLoad(drawn.resistor)
    with pytest.raises(ValueError, match="bit_units"):
        BitLoad(drawn, units=0)
    with pytest.raises(ValueError, match="grid"):
        drawn.replace(resistor_l_nm=5_002)
    with pytest.raises(SizingError, match="terminal_cap_f"):
        driver.deck(driver.design(), BitLoad(drawn), driver.corners(("tt",))[0], 0.0)
    with pytest.raises(ValueError, match="leave a drain"):
        dataclasses.replace(driver.design(), nmos_w_nm=11_000, pmos_w_nm=33_000, fingers=11)
    with pytest.raises(SizingError, match="not in"):
        driver.corners(("tt", "nowhere"))


def test_terminal_cap_just_past_its_bound(drawn):
    assert BitLoad(drawn, units=1024, terminal_cap_f=0.9999e-12).terminal_cap_f == 0.9999e-12
    with pytest.raises(SizingError, match="terminal_cap_f"):
        BitLoad(drawn, terminal_cap_f=1.0001e-12)
    with pytest.raises(ValueError, match="bit_units"):
        BitLoad(drawn, units=1025)


def test_finger_count_just_past_the_widest_finger():
    assert driver.finger_count(1000, 2 * driver.FINGER_MOST_NM) == 2
    assert driver.finger_count(1000, 2 * driver.FINGER_MOST_NM + 10) == 4
    assert driver.finger_count(2 * driver.FINGER_MOST_NM + 10, 1000) == 4
    assert driver.on_fingers(12_001, 12) == 12_120
    assert driver.on_fingers(12_000, 12) == 12_000


def test_width_grows_only_past_the_target():
    assert driver.widened(10_000, driver.SHARE_TARGET, driver.SHARE_TARGET) == 10_000
    assert driver.widened(10_000, 2 * driver.SHARE_TARGET, driver.SHARE_TARGET) == pytest.approx(20_000)
    assert driver.widened(10_000, 0.5 * driver.SHARE_TARGET, driver.SHARE_TARGET) == 10_000


def test_elmore_share_refuses_a_resistor_without_settling():
    with pytest.raises(SizingError, match="no settling of its own"):
        driver.elmore_share(100.0, 0.0, 3.5e-15, 3e-15, 64)
    with pytest.raises(SizingError, match="rout_ohm"):
        driver.elmore_share(math.nan, 117e3, 3.5e-15, 3e-15, 64)


# ----------------------------------------------------------------------------
# Extracted driver
# ----------------------------------------------------------------------------


def test_extracted_driver_replaces_the_schematic(tmp_path, drawn):
    path = tmp_path / "bit_driver.spice"
    path.write_text(".subckt bit_driver B BN VDD VSS\nX0 BN B VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    text = driver.extracted_driver(path)
    deck = driver.deck(driver.design(), BitLoad(drawn), driver.corners(("tt",))[0], 5.55e-15, driver_text=text)
    assert "X0 BN B VSS VSS sg13_lv_nmos w=1u l=0.13u" in deck
    assert "XMN " not in deck


@pytest.mark.parametrize(
    "text",
    [
        ".subckt bit_driver B BN VSS VDD\n.ends\n",
        ".subckt other B BN VDD VSS\n.ends\n",
        ".subckt bit_driver B BN VDD VSS\nX0 BN B VSS VSS sg13_lv_nmos w=1u l=0.13u\n",
        "",
    ],
    ids=["port order", "name", "no end", "empty"],
)
def test_garbled_extracted_driver_is_refused(tmp_path, text):
    path = tmp_path / "bit_driver.spice"
    path.write_text(text)
    with pytest.raises(SizingError):
        driver.extracted_driver(path)
    with pytest.raises(SizingError, match="missing"):
        driver.extracted_driver(tmp_path / "absent.spice")

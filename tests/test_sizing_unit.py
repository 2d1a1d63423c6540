# ----------------------------------------------------------------------------
# test_sizing_unit.py    switched-capacitor unit figures against hand sums
# ----------------------------------------------------------------------------

import functools
import math

import numpy as np
import pytest

from chukar.kit import default_kit
from chukar.sizing import unit
from chukar.sizing.unit import SizingError, UnitSizes
from chukar.spice import TYPICAL, Corner

# The hand figures below were worked out for these sizes, the first drawing
# of the units with 10 um bias devices, so they are fixed here rather than
# taken from the product's starting points. They are built on first use.


@functools.cache
def coarse() -> UnitSizes:
    return UnitSizes(2800, 4900, 130, 150, 10_000, 300, 10_000)


@functools.cache
def fine() -> UnitSizes:
    return UnitSizes(1400, 1220, 130, 150, 10_000, 300, 10_000)

OMEGA = 2 * math.pi * 5e9
VDD = 1.2
EPSILON_OX = 3.9 * 8.854e-12

# ----------------------------------------------------------------------------
# Kit lv devices at tt, 27 C
# ----------------------------------------------------------------------------
# k' and Vt are taken at full gate drive from the linear region of the kit's
# model, where mobility degradation already lowers k'. Oxide, overlap and
# junction figures are those of sg13g2_moslv_parm.lib.

NMOS_K       = 300e-6     # A/V2, L 0.13 um
NMOS_VT      = 0.51       # V
NMOS_LONG_K  = 330e-6     # A/V2, L 10 um
NMOS_LONG_VT = 0.20
PMOS_LONG_K  = 110e-6
PMOS_LONG_VT = 0.35

NMOS_TOX     = 2.2404e-9  # m, channel and overlap
NMOS_LOV     = 29.423e-9  # m
PMOS_TOX     = 1.9704e-9
PMOS_LOV     = 25.254e-9
DRAIN_Z1     = 0.34       # um, drain length of a one-finger device

# bottom (F/um2), STI side (F/um) and gate edge (F/um): zero-bias C, Vbi, grading
NMOS_JUNCTION = ((0.97636e-15, 0.70829, 0.31309), (25.279e-18, 0.79368, 0.27362), (30e-18, 2.0, 0.5424))
PMOS_JUNCTION = ((0.86306e-15, 0.7686, 0.3618), (31.915e-18, 1.7036, 0.2548), (27.474e-18, 1.399, 0.6475))

# Inversion layer and poly depletion add about 0.5 nm to the electrical oxide
INVERSION_FACTOR = 1.97 / (1.97 + 0.5)

MIM_AREA_F_UM2  = 1.5e-15
MIM_EDGE_F_UM   = 40e-18
METAL5_AREA_AF  = 7.136   # aF/um2 to substrate
METAL5_EDGE_AF  = 27.527  # aF/um
MIM_ENCLOSURE   = 0.6     # um, Mim_c
DROP_WIRING_F   = 0.2e-15


# ----------------------------------------------------------------------------
# Hand sums
# ----------------------------------------------------------------------------


def triode_ohm(k, vt, w_um, l_um, drive_v=VDD):
    return l_um / (k * w_um * (drive_v - vt))


def junction_f(constants, w_um, reverse_v):
    """Drain junction of a one-finger device, perimeter without the gate edge."""
    area = w_um * DRAIN_Z1
    side = 2 * (w_um + DRAIN_Z1) - w_um
    total = 0.0
    for size, (zero_bias, built_in, grading) in zip((area, side, w_um), constants):
        total += size * zero_bias * (1 + reverse_v / built_in) ** -grading
    return total


def overlap_f(tox, lov, w_um):
    return EPSILON_OX / tox * lov * w_um * 1e-6


def mim_f(side_um):
    return MIM_AREA_F_UM2 * side_um**2 + MIM_EDGE_F_UM * 4 * side_um


def wiring_f(side_um):
    plate = side_um + 2 * MIM_ENCLOSURE
    return (METAL5_AREA_AF * plate**2 + METAL5_EDGE_AF * 4 * plate) * 1e-18 + DROP_WIRING_F


def terminal_f(switch_w_um, mim_side_um):
    """TP to ground with the bit low: switch and pull-down drains reverse biased
    by VDD, pull-up inverted with no drain-source voltage. Ward-Dutton puts a
    third of the pull-up's channel capacitance on its drain there."""
    switch = junction_f(NMOS_JUNCTION, switch_w_um, VDD) + overlap_f(NMOS_TOX, NMOS_LOV, switch_w_um)
    pull_down = junction_f(NMOS_JUNCTION, 0.15, VDD) + overlap_f(NMOS_TOX, NMOS_LOV, 0.15)
    channel = INVERSION_FACTOR * EPSILON_OX / PMOS_TOX * 0.3e-6 * 10e-6 / 3
    pull_up = channel + junction_f(PMOS_JUNCTION, 0.3, 0.0) + overlap_f(PMOS_TOX, PMOS_LOV, 0.3)
    return switch + pull_down + pull_up + wiring_f(mim_side_um)


def series_q(capacitor_f, shunt_f, shunt_ohm):
    impedance = 1 / (1j * OMEGA * capacitor_f) + 1 / (1j * OMEGA * shunt_f + 1 / shunt_ohm)
    return -impedance.imag / impedance.real


def pull_up_current_a(terminal_v):
    """Square-law pull-up, gate at 0 V, source at VDD."""
    drive = VDD - PMOS_LONG_VT
    gain = PMOS_LONG_K * 0.3 / 10
    source_drain = VDD - terminal_v
    saturated = gain * drive**2 / 2
    triode = gain * (drive * source_drain - source_drain**2 / 2)
    return np.where(source_drain >= drive, saturated, triode)


HAND = {}
for name, switch_w_um, side_um in (("coarse", 4.9, 2.8), ("fine", 1.22, 1.4)):
    mim = mim_f(side_um)
    terminal = terminal_f(switch_w_um, side_um)
    switch_ohm = triode_ohm(NMOS_K, NMOS_VT, switch_w_um, 0.13)
    pull_up_ohm = triode_ohm(PMOS_LONG_K, PMOS_LONG_VT, 0.3, 10)
    on = mim / 2
    off = mim * terminal / (mim + terminal) / 2
    voltage = np.linspace(0, VDD * (1 - math.exp(-1)), 2001)
    HAND[name] = {
        "switch_on_ohm": switch_ohm,
        "pull_down_ohm": triode_ohm(NMOS_LONG_K, NMOS_LONG_VT, 0.15, 10),
        "pull_up_ohm": pull_up_ohm,
        "mim_cap_f": mim,
        "wiring_cap_f": wiring_f(side_um),
        "terminal_cap_f": terminal,
        "on_cap_f": on,
        "off_cap_f": off,
        "step_cap_f": on - off,
        "on_q": 1 / (OMEGA * switch_ohm * on),
        "off_q": series_q(mim, terminal, pull_up_ohm),
        "bias_time_constant_s": pull_up_ohm * (terminal + mim),
        "bias_rise_63_s": (terminal + mim) * np.trapezoid(1 / pull_up_current_a(voltage), voltage),
    }

# relative tolerances, each well inside a factor of 2
TOLERANCE = {
    "switch_on_ohm": 0.15,
    "pull_down_ohm": 0.15,
    "pull_up_ohm": 0.15,
    "mim_cap_f": 0.01,
    "wiring_cap_f": 0.01,
    "terminal_cap_f": 0.12,
    "on_cap_f": 0.03,
    "off_cap_f": 0.08,
    "step_cap_f": 0.10,
    "on_q": 0.15,
    "off_q": 0.30,
    "bias_time_constant_s": 0.10,
    "bias_rise_63_s": 0.20,
}


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------


@pytest.fixture(scope="module")
def kit():
    return default_kit()


@pytest.fixture(scope="module")
def figures(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("unit")
    return {
        "coarse": unit.unit_figures(coarse(), TYPICAL, kit, folder / "coarse"),
        "fine": unit.unit_figures(fine(), TYPICAL, kit, folder / "fine"),
    }


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------


def test_provisional_sizes(kit):
    start_coarse, start_fine = unit.start_sizes("sc_unit", kit), unit.start_sizes("sc_fine", kit)
    assert (start_coarse.mim_side_nm, start_coarse.switch_w_nm, start_coarse.switch_l_nm) == (2800, 4900, 130)
    assert (start_fine.mim_side_nm, start_fine.switch_w_nm) == (1400, 1220)
    assert (start_coarse.pull_down_w_nm, start_coarse.pull_down_l_nm) == (150, 1000)
    assert (start_coarse.pull_up_w_nm, start_coarse.pull_up_l_nm) == (150, 3000)
    with pytest.raises(unit.SizingError, match="no starting sizes"):
        unit.start_sizes("sc_other", kit)
    assert coarse().mim.cap_f == pytest.approx(12.2e-15, rel=0.01, abs=0)


def test_sizes_follow_the_kit_rules(kit):
    with pytest.raises(ValueError, match="grid"):
        coarse().replace(mim_side_nm=2802)
    with pytest.raises(ValueError, match="integer"):
        coarse().replace(switch_w_nm=4900.0)
    with pytest.raises(ValueError, match="pmos_maxL"):
        coarse().replace(pull_up_l_nm=kit.length_nm("pmos_maxL") + 5)
    with pytest.raises(ValueError, match="Mim_"):
        coarse().replace(mim_side_nm=1000)
    with pytest.raises(ValueError, match="Mim_g"):
        coarse().replace(mim_side_nm=80_000)


def test_netlist_names_the_unit_devices():
    text = unit.unit_netlist(coarse())
    assert text.splitlines()[1] == ".subckt sc_unit P N B VDD VSS"
    assert "XSW TP B TN VSS sg13_lv_nmos w=4.9u l=0.13u ng=1" in text
    assert "XUP TP B VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1" in text
    assert "XCP P TP cap_cmim w=2.8u l=2.8u" in text
    assert "rfmode" not in text
    assert unit.unit_netlist(coarse(), "nqs", nqs=True).count("rfmode=1") == 5


@pytest.mark.parametrize("nqs", [False, True])
def test_netlist_is_the_cell_with_its_wiring(nqs):
    # the benches' unit and the drawn cell share their device lines
    cell = coarse().cell("sc_unit")
    body = unit.unit_netlist(coarse(), "sc_unit", nqs=nqs).splitlines()[2:-1]
    assert body[:-2] == cell.device_lines(rfmode=nqs)
    assert [line.split()[:3] for line in body[-2:]] == [["CWP", "TP", "VSS"], ["CWN", "TN", "VSS"]]


# ----------------------------------------------------------------------------
# Pure figures
# ----------------------------------------------------------------------------


def test_bottom_plate_estimate():
    # 4.0 um plate: 16 um2 at 7.136 aF/um2 and 16 um of edge at 27.527 aF/um
    assert unit.bottom_plate_cap_f(coarse()) == pytest.approx(554.6e-18, rel=1e-3, abs=0)
    assert unit.wiring_cap_f(coarse()) == pytest.approx(HAND["coarse"]["wiring_cap_f"], rel=1e-3, abs=0)


def test_rise_time_of_a_resistor():
    # a resistor to VDD reaches 63 % in exactly R C
    voltage = np.linspace(0, VDD, 121)
    current = (VDD - voltage) / 100e3
    rise = unit.rise_time_s(voltage, current, 10e-15, VDD * (1 - math.exp(-1)))
    assert rise == pytest.approx(1e-9, rel=2e-3)


def test_rise_time_of_a_current_source():
    voltage = np.linspace(0, VDD, 13)
    rise = unit.rise_time_s(voltage, np.full(13, 1e-6), 30e-15, 0.75)
    assert rise == pytest.approx(30e-15 * 0.75 / 1e-6, rel=1e-9, abs=0)


def test_rise_time_refuses_a_short_sweep():
    voltage = np.linspace(0, 0.5, 11)
    with pytest.raises(SizingError, match="does not cover"):
        unit.rise_time_s(voltage, np.full(11, 1e-6), 30e-15, 0.75)
    with pytest.raises(SizingError, match="not positive"):
        unit.rise_time_s(voltage, np.zeros(11), 30e-15, 0.4)


def test_series_step_and_its_inverse():
    # 12.2 fF MIMs on 18 fF terminals: 6.1 fF on, 12.2 * 18 / 30.2 / 2 = 3.636 fF off
    assert unit.series_step_f(12.2e-15, 18e-15) == pytest.approx(2.464e-15, rel=1e-3, abs=0)
    mim = unit.mim_for_step_f(5.1e-15, 18e-15)
    assert unit.series_step_f(mim, 18e-15) == pytest.approx(5.1e-15, rel=1e-9, abs=0)


def test_side_for_cap_inverts_the_mim(kit):
    for side in (1400, 2800, 3640):
        assert unit.side_for_cap_nm(unit.MimDevice(side, side, kit=kit).cap_f, kit) == side


# ----------------------------------------------------------------------------
# Figures from ngspice against the hand sums
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("cell", ["coarse", "fine"])
@pytest.mark.parametrize("name", list(TOLERANCE))
def test_figure_against_hand_sum(figures, cell, name):
    measured = getattr(figures[cell], name)
    assert measured == pytest.approx(HAND[cell][name], rel=TOLERANCE[name], abs=0), f"{cell} {name}"


@pytest.mark.parametrize("cell", ["coarse", "fine"])
def test_figures_agree_with_the_series_model(figures, cell):
    unit_cell = figures[cell]
    mim, terminal = unit_cell.mim_cap_f, unit_cell.terminal_cap_f
    assert unit_cell.on_cap_f == pytest.approx(mim / 2, rel=0.01, abs=0)
    assert unit_cell.off_cap_f == pytest.approx(mim * terminal / (mim + terminal) / 2, rel=0.01, abs=0)
    assert unit_cell.step_cap_f == pytest.approx(unit_cell.on_cap_f - unit_cell.off_cap_f, rel=1e-12, abs=0)
    assert unit_cell.on_q == pytest.approx(1 / (OMEGA * unit_cell.switch_on_ohm * mim / 2), rel=0.03)
    assert unit_cell.off_q == pytest.approx(series_q(mim, terminal, unit_cell.pull_up_ohm), rel=0.15)
    assert unit_cell.bias_time_constant_s == pytest.approx(unit_cell.pull_up_ohm * (terminal + mim), rel=1e-12, abs=0)


def test_pull_up_loses_q_in_the_nqs_model(figures):
    # the inverted 10 um channel is a distributed RC line at 5 GHz
    for unit_cell in figures.values():
        assert unit_cell.off_q_nqs < unit_cell.off_q / 5
        assert unit_cell.off_cap_nqs_f < unit_cell.off_cap_f


def test_hot_corner_resistances(tmp_path, kit, figures):
    # gate tunnelling at 125 C rivals the 1 mV channel current of the long devices
    hot = Corner("ff_125_1v32", "ff", 1.32, 125, "bcs", "bcs")
    unit_hot = unit.unit_figures(coarse(), hot, kit, tmp_path)
    for name in ("switch_on_ohm", "pull_down_ohm", "pull_up_ohm"):
        assert 0.8 < getattr(unit_hot, name) / getattr(figures["coarse"], name) < 2


def test_figures_need_a_folder():
    with pytest.raises(SizingError, match="folder"):
        unit.unit_figures(coarse(), TYPICAL)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("target", [5.1e-15, 1.27e-15])
def test_size_unit_meets_the_step(tmp_path, kit, target):
    sizes, sized = unit.size_unit(target, TYPICAL, kit, tmp_path)
    assert sized.step_cap_f == pytest.approx(target, rel=0.02, abs=0)
    assert sized.on_q == pytest.approx(40, rel=0.1)
    assert sizes.mim_side_nm % kit.grid_nm == 0
    assert sizes.switch_w_nm % 10 == 0
    assert isinstance(sizes, UnitSizes)


def test_size_unit_refuses_a_mim_below_the_rules(tmp_path, kit):
    with pytest.raises(ValueError, match="Mim_"):
        unit.size_unit(0.05e-15, TYPICAL, kit, tmp_path)


def test_size_unit_refuses_a_mim_above_the_rules(tmp_path, kit):
    with pytest.raises(ValueError, match="Mim_g"):
        unit.size_unit(10e-12, TYPICAL, kit, tmp_path)


# ----------------------------------------------------------------------------
# Pull-up sweep
# ----------------------------------------------------------------------------


def test_pull_up_sweep_changes_only_the_pull_up(tmp_path, kit, figures):
    hot = Corner("ff_125_1v32", "ff", 1.32, 125, "bcs", "bcs")
    swept = unit.pull_up_sweep(coarse(), [10_000, 5_000], tmp_path, hot)
    assert [length for length, _ in swept] == [10_000, 5_000]
    assert all(result.corner == "ff_125_1v32" for _, result in swept)

    # at 1 mV the long pull-up is a resistor close to L / W, so half the
    # length gives about half the resistance; the switch does not move
    longer, shorter = swept[0][1], swept[1][1]
    assert 0.4 < shorter.pull_up_ohm / longer.pull_up_ohm < 0.65
    assert shorter.switch_on_ohm == pytest.approx(longer.switch_on_ohm, rel=1e-6, abs=0)

    # the sweep at the sizes' own length repeats unit_figures at that corner
    same = unit.unit_figures(coarse(), hot, kit, tmp_path / "same")
    assert longer.pull_up_ohm == pytest.approx(same.pull_up_ohm, rel=1e-9, abs=0)


def test_pull_up_sweep_with_swapped_arguments_fails(tmp_path):
    with pytest.raises(SizingError, match="sizes first"):
        unit.pull_up_sweep([1000, 3000], coarse(), tmp_path)
    with pytest.raises(ValueError, match="integer"):
        unit.pull_up_sweep(coarse(), [tmp_path], 1000)
    with pytest.raises(SizingError, match="at least one"):
        unit.pull_up_sweep(coarse(), [], tmp_path)

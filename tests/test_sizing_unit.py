# ----------------------------------------------------------------------------
# test_sizing_unit.py    switched-capacitor unit figures against hand sums
# ----------------------------------------------------------------------------

import dataclasses
import functools
import math

import numpy as np
import pytest

from chukar import spice
from chukar.kit import default_kit
from chukar.sizing import unit
from chukar.sizing.unit import SizingError, UnitSizes
from chukar.spice import TYPICAL, Corner

# The hand figures below were worked out for these sizes, which are fixed
# here rather than taken from the product's starting points. They are built
# on first use.


@functools.cache
def coarse() -> UnitSizes:
    return UnitSizes(2800, 4900, 130, 500, 5000, 3)


@functools.cache
def fine() -> UnitSizes:
    return UnitSizes(1400, 1220, 130, 500, 5000, 3, 150, 1000)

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
NMOS_TOX     = 2.2404e-9  # m, channel and overlap
NMOS_LOV     = 29.423e-9  # m
DRAIN_Z1     = 0.34       # um, drain length of a one-finger device

# bottom (F/um2), STI side (F/um) and gate edge (F/um): zero-bias C, Vbi, grading
NMOS_JUNCTION = ((0.97636e-15, 0.70829, 0.31309), (25.279e-18, 0.79368, 0.27362), (30e-18, 2.0, 0.5424))

# rhigh of resistors_mod.lib: sheet, width lost by the subcircuit and by the
# r3_cmc model (xw), contact figure, head length, area and perimeter C
RHIGH_SHEET_OHM   = 1360
RHIGH_WIDTH_LOSS  = 0.08     # um
RHIGH_CONTACT     = 80e-6    # ohm m
RHIGH_HEAD_UM     = 0.86
RHIGH_AREA_F_UM2  = 90e-18
RHIGH_EDGE_F_UM   = 25e-18
RHIGH_KAPPA       = 1.85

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


def rhigh_length_um(w_um=0.5, l_um=5.0, bends=3):
    """Body length as the kit's model counts it, with its narrowed width in the bends."""
    return (bends + 1) * l_um + (2 / RHIGH_KAPPA * (w_um - 0.04) + 0.18) * bends


def rhigh_ohm(w_um=0.5):
    return RHIGH_SHEET_OHM * rhigh_length_um() / (w_um - RHIGH_WIDTH_LOSS) + 2 * RHIGH_CONTACT / (w_um * 1e-6)


def rhigh_f(w_um=0.5):
    """The whole resistor to the substrate; the kit's model puts half at each end."""
    length = rhigh_length_um() + RHIGH_HEAD_UM
    return RHIGH_AREA_F_UM2 * length * w_um + RHIGH_EDGE_F_UM * 2 * (length + w_um)


def terminal_f(switch_w_um, mim_side_um, pull_down_w_um=None):
    """TP to ground with the bit low and BN at VDD: switch and pull-down
    drains reverse biased by VDD, and the resistor's end."""
    switch = junction_f(NMOS_JUNCTION, switch_w_um, VDD) + overlap_f(NMOS_TOX, NMOS_LOV, switch_w_um)
    pull_down = 0.0
    if pull_down_w_um:
        pull_down = junction_f(NMOS_JUNCTION, pull_down_w_um, VDD) + overlap_f(NMOS_TOX, NMOS_LOV, pull_down_w_um)
    return switch + pull_down + rhigh_f() / 2 + wiring_f(mim_side_um)


def series_q(capacitor_f, shunt_f, shunt_ohm=None, shunt_s=None):
    """Q of two series capacitors, the second shunted by a resistance or an admittance."""
    admittance = 1j * OMEGA * shunt_f + (1 / shunt_ohm if shunt_ohm else shunt_s)
    impedance = 1 / (1j * OMEGA * capacitor_f) + 1 / admittance
    return -impedance.imag / impedance.real


def line_s(resistance_ohm, capacitance_f):
    """Input admittance of a uniform RC line whose far end is grounded."""
    theta = np.sqrt(1j * OMEGA * resistance_ohm * capacitance_f)
    return theta / np.tanh(theta) / resistance_ohm


HAND = {}
for name, switch_w_um, side_um, pull_down_w_um in (("coarse", 4.9, 2.8, None), ("fine", 1.22, 1.4, 0.15)):
    mim = mim_f(side_um)
    terminal = terminal_f(switch_w_um, side_um, pull_down_w_um)
    switch_ohm = triode_ohm(NMOS_K, NMOS_VT, switch_w_um, 0.13)
    resistor_ohm = rhigh_ohm()
    on = mim / 2
    off = mim * terminal / (mim + terminal) / 2
    HAND[name] = {
        "switch_on_ohm": switch_ohm,
        "resistor_ohm": resistor_ohm,
        "resistor_cap_f": rhigh_f(),
        "mim_cap_f": mim,
        "wiring_cap_f": wiring_f(side_um),
        "terminal_cap_f": terminal,
        "on_cap_f": on,
        "off_cap_f": off,
        "step_cap_f": on - off,
        "on_q": 1 / (OMEGA * switch_ohm * on),
        "off_q": series_q(mim, terminal, resistor_ohm),
        "off_q_segmented": series_q(mim, terminal - rhigh_f() / 2, shunt_s=line_s(resistor_ohm, rhigh_f())),
        "bias_time_constant_s": resistor_ohm * (terminal + mim),
    }

# relative tolerances, each well inside a factor of 2
TOLERANCE = {
    "switch_on_ohm": 0.15,
    "resistor_ohm": 0.001,
    "resistor_cap_f": 0.01,
    "mim_cap_f": 0.01,
    "wiring_cap_f": 0.01,
    "terminal_cap_f": 0.12,
    "on_cap_f": 0.03,
    "off_cap_f": 0.08,
    "step_cap_f": 0.10,
    "on_q": 0.15,
    "off_q": 0.30,
    "off_q_segmented": 0.30,
    "bias_time_constant_s": 0.10,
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
    assert (start_coarse.switch_l_nm, start_coarse.resistor_w_nm) == (130, kit.length_nm("rhigh_minW"))
    assert (start_coarse.resistor_l_nm, start_coarse.resistor_bends) == (unit.RESISTOR_L_NM, unit.RESISTOR_BENDS)
    assert start_coarse.pull_down is None
    assert (start_fine.pull_down_w_nm, start_fine.pull_down_l_nm) == (150, 1000)
    with pytest.raises(unit.SizingError, match="no starting sizes"):
        unit.start_sizes("sc_other", kit)
    assert coarse().mim.cap_f == pytest.approx(12.2e-15, rel=0.01, abs=0)


def test_sizes_follow_the_kit_rules(kit):
    with pytest.raises(ValueError, match="grid"):
        coarse().replace(mim_side_nm=2802)
    with pytest.raises(ValueError, match="integer"):
        coarse().replace(switch_w_nm=4900.0)
    with pytest.raises(ValueError, match="rhigh_minW"):
        coarse().replace(resistor_w_nm=kit.length_nm("rhigh_minW") - 5)
    with pytest.raises(ValueError, match="rhigh_maxB"):
        coarse().replace(resistor_bends=101)
    with pytest.raises(ValueError, match="Mim_"):
        coarse().replace(mim_side_nm=1000)
    with pytest.raises(ValueError, match="Mim_g"):
        coarse().replace(mim_side_nm=80_000)
    with pytest.raises(SizingError, match="width and its length"):
        coarse().replace(pull_down_w_nm=150)


def test_netlist_names_the_unit_devices():
    text = unit.unit_netlist(coarse())
    assert text.splitlines()[1] == ".subckt sc_unit P N B BN VSS"
    assert "XSW TP B TN VSS sg13_lv_nmos w=4.9u l=0.13u ng=1" in text
    assert "XRP TP BN VSS rhigh w=0.5u l=5u b=3" in text
    assert "XCP P TP cap_cmim w=2.8u l=2.8u" in text
    assert "rfmode" not in text
    assert unit.unit_netlist(fine(), "rf", rfmode=True).count("rfmode=1") == 1


@pytest.mark.parametrize("rfmode", [False, True])
def test_netlist_is_the_cell_with_its_wiring(rfmode):
    # the benches' unit and the drawn cell share their device lines
    cell = coarse().cell("sc_unit")
    body = unit.unit_netlist(coarse(), "sc_unit", rfmode=rfmode).splitlines()[2:-1]
    assert body[:-2] == cell.device_lines(rfmode=rfmode)
    assert [line.split()[:3] for line in body[-2:]] == [["CWP", "TP", "VSS"], ["CWN", "TN", "VSS"]]


def test_segmented_netlist_replaces_only_the_resistors():
    text = unit.unit_netlist(fine(), "seg", rfmode=True, resistance_ohm=70e3, segments=10)
    assert "rhigh" not in text
    assert "XRP TP BN VSS seg_line" in text and "XRN TN BN VSS seg_line" in text
    assert "XDP TP B VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1" in text
    assert text.index(".subckt seg_line ") < text.index(".subckt seg ")


# ----------------------------------------------------------------------------
# Segmented resistor
# ----------------------------------------------------------------------------


def ladder_parts(text):
    resistors = [float(line.split()[3]) for line in text.splitlines() if line.startswith("R")]
    capacitors = [float(line.split()[3]) for line in text.splitlines() if line.startswith("C")]
    return resistors, capacitors


@pytest.mark.parametrize("segments", [1, 10, 20])
def test_ladder_keeps_the_totals(segments):
    resistors, capacitors = ladder_parts(unit.ladder("line", 70e3, 2.2e-15, segments))
    assert len(resistors) == segments and len(capacitors) == segments + 1
    assert sum(resistors) == pytest.approx(70e3, rel=1e-5)
    assert sum(capacitors) == pytest.approx(2.2e-15, rel=1e-5)
    # half a part at each end, as the kit's model puts the whole at the ends for one segment
    assert capacitors[0] == pytest.approx(capacitors[-1], rel=1e-9)
    assert capacitors[0] == pytest.approx(1.1e-15 / segments, rel=1e-5)


@pytest.mark.parametrize(
    "arguments", [(70e3, 2.2e-15, 0), (70e3, 2.2e-15, 2.0), (70e3, 2.2e-15, True), (-70e3, 2.2e-15, 10), (70e3, math.nan, 10)]
)
def test_ladder_refuses_garbled_parts(arguments):
    with pytest.raises(SizingError):
        unit.ladder("line", *arguments)


def test_ladder_against_the_line(tmp_path):
    # 20 segments of a 70 kohm, 2.2 fF line at 5 GHz (omega R C = 4.8) come
    # within 1 % of the uniform line's input admittance; 1 segment does not
    deck = "\n".join(
        [
            "* ladder against the uniform line",
            unit.ladder("line20", 70e3, 2.2e-15, 20),
            unit.ladder("line1", 70e3, 2.2e-15, 1),
            "VA a 0 DC 0 AC 1",
            "VB b 0 DC 0 AC 1",
            "XA a 0 0 line20",
            "XB b 0 0 line1",
            ".control",
            "ac lin 1 5e9 5e9",
            "let ga = real(-i(va))",
            "let gb = real(-i(vb))",
            "print ga gb",
            ".endc",
            ".end",
        ]
    )
    printed = spice.run(deck, tmp_path, expect=("ga", "gb"))
    assert printed["ga"] == pytest.approx(line_s(70e3, 2.2e-15).real, rel=0.01)
    assert abs(printed["gb"] / line_s(70e3, 2.2e-15).real - 1) > 0.2


def test_bottom_plate_estimate():
    # 4.0 um plate: 16 um2 at 7.136 aF/um2 and 16 um of edge at 27.527 aF/um
    assert unit.bottom_plate_cap_f(coarse()) == pytest.approx(554.6e-18, rel=1e-3, abs=0)
    assert unit.wiring_cap_f(coarse()) == pytest.approx(HAND["coarse"]["wiring_cap_f"], rel=1e-3, abs=0)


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
    # off: each MIM in series with its terminal, which the resistor shunts
    side = 1 / (1j * OMEGA * mim) + 1 / (1j * OMEGA * terminal + 1 / unit_cell.resistor_ohm)
    assert unit_cell.off_cap_f == pytest.approx(-1 / (OMEGA * (2 * side).imag), rel=0.01, abs=0)
    assert unit_cell.off_q == pytest.approx(-side.imag / side.real, rel=0.05)
    assert unit_cell.step_cap_f == pytest.approx(unit_cell.on_cap_f - unit_cell.off_cap_f, rel=1e-12, abs=0)
    assert unit_cell.on_q == pytest.approx(1 / (OMEGA * unit_cell.switch_on_ohm * mim / 2), rel=0.03)
    assert unit_cell.bias_time_constant_s == pytest.approx(unit_cell.resistor_ohm * (terminal + mim), rel=1e-12, abs=0)


@pytest.mark.parametrize("cell", ["coarse", "fine"])
def test_segmented_resistor_loses_more(figures, cell):
    # the kit's model holds the resistor's C at its ends; spread along it the
    # same R and C pass more current to the substrate at 5 GHz
    unit_cell = figures[cell]
    assert unit_cell.off_q_segmented < unit_cell.off_q_kit < unit_cell.off_q
    assert unit_cell.off_cap_segmented_f == pytest.approx(unit_cell.off_cap_f, rel=0.1)


def test_pull_down_only_in_the_fine_unit(figures):
    assert figures["coarse"].pull_down_ohm is None
    # W / L of 0.15 / 1 um at full drive: some tens of kohm
    assert 5e3 < figures["fine"].pull_down_ohm < 100e3


def test_resistor_corners(tmp_path, kit, figures):
    # rhigh falls with temperature (tc1 -2300 ppm/K) and with its bcs sheet of 1020 ohm
    hot = unit.unit_figures(coarse(), unit.HOT_CORNER, kit, tmp_path / "hot")
    cold = unit.unit_figures(coarse(), unit.COLD_CORNER, kit, tmp_path / "cold")
    typical = figures["coarse"]
    assert hot.resistor_ohm < 0.75 * typical.resistor_ohm
    assert cold.resistor_ohm > 1.25 * typical.resistor_ohm
    assert cold.bias_time_constant_s > typical.bias_time_constant_s
    assert hot.off_q_segmented < typical.off_q_segmented


def test_figures_need_a_folder():
    with pytest.raises(SizingError, match="folder"):
        unit.unit_figures(coarse(), TYPICAL)


def test_figure_that_is_no_number_is_refused(figures):
    for value in (math.nan, -1e-15, 0.0, None):
        with pytest.raises(SizingError, match="off_q_segmented"):
            dataclasses.replace(figures["coarse"], off_q_segmented=value)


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
# Resistor sweep
# ----------------------------------------------------------------------------


def test_resistor_sweep_changes_only_the_resistor(tmp_path, kit, figures):
    swept = unit.resistor_sweep(coarse(), [5000, 2500], tmp_path)
    assert [length for length, _ in swept] == [5000, 2500]
    assert all(set(result) == {"tt", "ff_125_1v32", "ss_m40_1v08"} for _, result in swept)

    # half the segment length gives a little more than half the resistance,
    # because the bends and contacts stay; the switch does not move
    longer, shorter = swept[0][1]["tt"], swept[1][1]["tt"]
    assert 0.5 < shorter.resistor_ohm / longer.resistor_ohm < 0.6
    assert shorter.switch_on_ohm == pytest.approx(longer.switch_on_ohm, rel=1e-6, abs=0)
    assert longer.resistor_ohm == pytest.approx(figures["coarse"].resistor_ohm, rel=1e-9, abs=0)


def test_resistor_sweep_with_swapped_arguments_fails(tmp_path):
    with pytest.raises(SizingError, match="sizes first"):
        unit.resistor_sweep([1000, 3000], coarse(), tmp_path)
    with pytest.raises(ValueError, match="integer"):
        unit.resistor_sweep(coarse(), [tmp_path], 1000)
    with pytest.raises(SizingError, match="at least one"):
        unit.resistor_sweep(coarse(), [], tmp_path)


# ----------------------------------------------------------------------------
# Conduct level of the switch
# ----------------------------------------------------------------------------


def test_conduct_level_interpolates():
    # 10 uA at 0 V falling by 1 uA per 0.1 V crosses 4.5 uA at 0.55 V
    source = [0.1 * index for index in range(11)]
    current = [10e-6 - 1e-6 * index for index in range(11)]
    assert unit.conduct_level_v(source, current, 4.5e-6) == pytest.approx(0.55, rel=1e-9)
    assert unit.conduct_level_v(source, current, 10e-6) == pytest.approx(0.0, abs=1e-12)


def test_conduct_level_just_past_the_sweep():
    source, current = [0.0, 0.5, 1.0], [3e-6, 2e-6, 1e-6]
    assert unit.conduct_level_v(source, current, 1.0001e-6) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(SizingError, match="never falls through"):
        unit.conduct_level_v(source, current, 0.9999e-6)
    with pytest.raises(SizingError, match="never falls through"):
        unit.conduct_level_v(source, current, 3.0001e-6)


def test_conduct_level_refuses_a_rising_or_garbled_sweep():
    with pytest.raises(SizingError, match="never falls through"):
        unit.conduct_level_v([0.0, 0.5, 1.0], [1e-6, 2e-6, 3e-6], 1.5e-6)
    with pytest.raises(SizingError, match="two or more"):
        unit.conduct_level_v([0.0, 0.5], [1e-6], 1e-6)
    with pytest.raises(SizingError, match="two or more"):
        unit.conduct_level_v([], [], 1e-6)


def test_switch_conducts_below_vdd_less_a_threshold(tmp_path, kit):
    # the gate at VDD with the body at VSS: a body-affected threshold of
    # 0.4 to 0.7 V below VDD at TT; a hot corner conducts higher up
    level = unit.switch_conduct_v(coarse(), TYPICAL, kit, tmp_path / "tt")
    assert 0.5 < level < 0.8
    hot = unit.switch_conduct_v(coarse(), unit.HOT_CORNER, kit, tmp_path / "hot")
    assert hot > level
    with pytest.raises(SizingError, match="folder"):
        unit.switch_conduct_v(coarse(), TYPICAL, kit)

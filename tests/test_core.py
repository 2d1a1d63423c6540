# ----------------------------------------------------------------------------
# test_core.py    core description, netlist and rppd resistor
# ----------------------------------------------------------------------------

import pytest

from chukar.kit import default_kit
from chukar.primitives.core import PORTS, CoreSizes, core_netlist
from chukar.primitives.devices import Resistor
from chukar.sizing.core import design


@pytest.fixture(scope="module")
def sizes():
    return design()


def device_lines(text: str) -> dict[str, list[str]]:
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    return {words[0]: words for words in lines}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def test_ports_in_order(sizes):
    head = next(line for line in core_netlist(sizes).splitlines() if line.startswith(".subckt"))
    assert head.split()[1:] == ["dco_core", *PORTS]


def test_pairs_cross_coupled(sizes):
    devices = device_lines(core_netlist(sizes))
    # drain, gate, source, body
    assert devices["XMP1"][1:5] == ["OUTP", "OUTN", "VDD", "VDD"]
    assert devices["XMP2"][1:5] == ["OUTN", "OUTP", "VDD", "VDD"]
    assert devices["XMN1"][1:5] == ["OUTP", "GP", "TAIL", "VSS"]
    assert devices["XMN2"][1:5] == ["OUTN", "GN", "TAIL", "VSS"]


def test_nmos_gates_coupled_from_the_opposite_node(sizes):
    devices = device_lines(core_netlist(sizes))
    # MN1 drains OUTP, so its gate must follow OUTN
    assert devices["XCCP"][1:4] == ["OUTN", "GP", "cap_cmim"]
    assert devices["XCCN"][1:4] == ["OUTP", "GN", "cap_cmim"]
    assert devices["XRBP"][1:5] == ["GP", "VBN", "VSS", "rppd"]
    assert devices["XRBN"][1:5] == ["GN", "VBN", "VSS", "rppd"]


def test_mirror_and_enable(sizes):
    devices = device_lines(core_netlist(sizes))
    assert devices["XMREF"][1:5] == ["IREF", "IREF", "VSS", "VSS"]
    assert devices["XMTAIL"][1:5] == ["TAIL", "IREF", "VSS", "VSS"]
    assert devices["XMOFF"][1:5] == ["IREF", "ENB", "VSS", "VSS"]
    assert devices["XMENP"][1:5] == ["ENB", "EN", "VDD", "VDD"]
    assert devices["XMENN"][1:5] == ["ENB", "EN", "VSS", "VSS"]


def test_tail_ratio_is_unit_count(sizes):
    assert sizes.tail.w_nm == sizes.tail_units * sizes.reference.w_nm
    assert sizes.tail.fingers == sizes.tail_units
    assert sizes.tail.l_nm == sizes.reference.l_nm


def test_only_pairs_carry_rf_models(sizes):
    devices = device_lines(core_netlist(sizes))
    marked = sorted(name for name, words in devices.items() if "rfmode=1" in words)
    assert marked == ["XMN1", "XMN2", "XMP1", "XMP2"]


def test_no_multiplier(sizes):
    for words in device_lines(core_netlist(sizes)).values():
        assert not any(word.startswith("m=") for word in words)


# ----------------------------------------------------------------------------
# Sizes refused
# ----------------------------------------------------------------------------


@pytest.mark.parametrize(
    "change, message",
    [
        ({"tail_units": 0}, "tail ratio"),
        ({"tail_units": 201}, "tail ratio"),
        ({"tail_units": 2.0}, "tail_units must be an integer"),
        ({"pmos_w_nm": 150_003}, "grid"),
        ({"pmos_fingers": 7}, "does not split"),
        ({"nmos_l_nm": 120}, "Gat_a"),
        ({"coupling_side_nm": 1000}, "Mim_a"),
        ({"bias_w_nm": 400}, "rppd_minW"),
        ({"enable_w_nm": -500}, "must be positive"),
    ],
)
def test_bad_sizes_refused(sizes, change, message):
    with pytest.raises(ValueError, match=message):
        sizes.replace(**change)


# ----------------------------------------------------------------------------
# Resistor
# ----------------------------------------------------------------------------


def test_resistor_limits():
    kit = default_kit()
    Resistor(500, 500, kit)
    with pytest.raises(ValueError, match="rppd_minW"):
        Resistor(495, 500, kit)
    with pytest.raises(ValueError, match="rppd_minL"):
        Resistor(500, 495, kit)


def test_resistor_value_and_line():
    # 260 ohm per square times 40 um over 0.5 um is 20.8 kohm
    resistor = Resistor(500, 40_000)
    assert resistor.resistance_ohm == pytest.approx(20_800, rel=1e-9)
    assert resistor.spice("RB", "a", "b", "sub") == "XRB a b sub rppd w=0.5u l=40u"


@pytest.mark.parametrize("length", [0, 40_000.0, "40u", True, 40_002])
def test_garbled_resistor(length):
    with pytest.raises(ValueError):
        Resistor(500, length)


def test_core_sizes_need_every_field():
    with pytest.raises(TypeError):
        CoreSizes(150_000, 130, 30)

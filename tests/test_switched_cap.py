# ----------------------------------------------------------------------------
# test_switched_cap.py    views of the switched-capacitor unit
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from chukar.kit import default_kit
from chukar.primitives.devices import MimDevice, MosDevice, Resistor
from chukar.primitives.switched_cap import PORTS, SwitchedCapUnit
from chukar.views.netlist import subcircuit


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def unit(rules, **changes):
    parts = dict(
        name="sc_test",
        mim=MimDevice(2800, 2800, rules),
        switch=MosDevice("nmos", 4900, 130, 1, rules),
        resistor=Resistor(500, 5000, rules, "rhigh", 3),
        pull_down=None,
        kit=rules,
    )
    parts.update(changes)
    return SwitchedCapUnit(**parts)


def fine(rules, **changes):
    return unit(rules, pull_down=MosDevice("nmos", 150, 1000, 1, rules), **changes)


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------


def test_pull_down_must_be_nmos(kit):
    with pytest.raises(ValueError, match="pull_down must be nmos"):
        unit(kit, pull_down=MosDevice("pmos", 150, 1000, 1, kit))


def test_switch_with_two_fingers_is_refused(kit):
    with pytest.raises(ValueError, match="one finger"):
        unit(kit, switch=MosDevice("nmos", 4900, 130, 2, kit))


def test_bad_cell_name(kit):
    with pytest.raises(ValueError, match="identifier"):
        unit(kit, name="sc unit")


@pytest.mark.parametrize("role", ["mim", "switch", "resistor"])
def test_missing_device_is_refused(kit, role):
    with pytest.raises(ValueError, match=f"the {role} must be a"):
        unit(kit, **{role: None})


def test_rppd_in_place_of_rhigh_is_refused(kit):
    with pytest.raises(ValueError, match="must be an rhigh Resistor"):
        unit(kit, resistor=Resistor(500, 5000, kit, "rppd", 3))


@pytest.mark.parametrize("bends", [0, 2])
def test_even_bends_are_refused(kit, bends):
    # an even count puts the resistor's heads at opposite ends
    with pytest.raises(ValueError, match="odd count of bends"):
        unit(kit, resistor=Resistor(500, 5000, kit, "rhigh", bends))


def test_mim_in_place_of_a_switch_is_refused(kit):
    with pytest.raises(ValueError, match="switch must be a MosDevice"):
        unit(kit, switch=MimDevice(2800, 2800, kit))


def test_missing_kit_is_refused(kit):
    with pytest.raises(ValueError, match="kit must be a Kit"):
        unit(kit, kit=None)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def test_netlist_devices_and_ports(kit):
    text = unit(kit).spice()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert text.splitlines()[1] == ".subckt sc_test P N B BN VSS"
    assert [port.name for port in PORTS] == ["P", "N", "B", "BN", "VSS"]
    assert len(lines) == 5
    assert "XCP P TP cap_cmim w=2.8u l=2.8u" in lines
    assert "XSW TP B TN VSS sg13_lv_nmos w=4.9u l=0.13u ng=1" in lines
    assert "XRP TP BN VSS rhigh w=0.5u l=5u b=3" in lines
    assert "XRN TN BN VSS rhigh w=0.5u l=5u b=3" in lines
    assert " m=" not in text and "VDD" not in text and "rfmode" not in text


def test_fine_netlist_keeps_its_pull_downs(kit):
    lines = fine(kit).device_lines()
    assert len(lines) == 7
    assert "XDP TP B VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1" in lines
    assert "XDN TN B VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1" in lines


def test_rf_device_lines(kit):
    # the RF model goes on the switch alone; the pull-downs are off when it matters
    lines = fine(kit).device_lines(rfmode=True)
    marked = [line for line in lines if line.endswith(" rfmode=1")]
    assert len(marked) == 1 and marked[0].startswith("XSW ")


def test_subcircuit_refuses_m_and_repeated_names():
    with pytest.raises(ValueError, match="m="):
        subcircuit("x", ("A",), ["XU A B cell m=2"])
    with pytest.raises(ValueError, match="used twice"):
        subcircuit("x", ("A",), ["XU A B cell", "xu A C cell"])


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("make", [unit, fine], ids=["coarse", "fine"])
def test_layout_is_mirror_symmetric(kit, make):
    canvas = make(kit).layout()
    box = canvas.bbox()
    for layer in ("Metal1", "Metal2", "Metal5", "TopMetal1", "MIM", "GatPoly", "PolyRes"):
        region = canvas.region(layer).merged()
        mirrored = region.transformed(db.Trans(2, True, box.width, 0)).merged()
        assert (region ^ mirrored).is_empty(), layer


def test_devices_and_their_placement(kit):
    # the pull-downs stand with their sources on the ground rail
    canvas = fine(kit).layout()
    rows = {}
    for instance in canvas.cell.each_inst():
        rows.setdefault(instance.cell.basic_name(), []).append(instance.trans.rot)
    assert sorted(rows["nmos"]) == [1, 1, 2]
    assert len(rows["rhigh"]) == 2
    assert "pmos" not in rows and "ntap1" not in rows


def test_bias_line_spans_the_cell(kit):
    cell = unit(kit)
    canvas = cell.layout()
    (layer, line), = canvas.pins["BN"]
    assert layer == "Metal2"
    assert line.width == canvas.bbox().width

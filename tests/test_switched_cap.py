# ----------------------------------------------------------------------------
# test_switched_cap.py    views of the switched-capacitor unit
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from chukar.kit import default_kit
from chukar.primitives.devices import MimDevice, MosDevice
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
        pull_down=MosDevice("nmos", 150, 1000, 1, rules),
        pull_up=MosDevice("pmos", 150, 3000, 1, rules),
        kit=rules,
    )
    parts.update(changes)
    return SwitchedCapUnit(**parts)


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------


def test_pull_up_must_be_pmos(kit):
    with pytest.raises(ValueError, match="pull_up must be pmos"):
        unit(kit, pull_up=MosDevice("nmos", 150, 3000, 1, kit))


def test_switch_with_two_fingers_is_refused(kit):
    with pytest.raises(ValueError, match="one finger"):
        unit(kit, switch=MosDevice("nmos", 4900, 130, 2, kit))


def test_bad_cell_name(kit):
    with pytest.raises(ValueError, match="identifier"):
        unit(kit, name="sc unit")


@pytest.mark.parametrize("role", ["mim", "switch", "pull_down", "pull_up"])
def test_missing_device_is_refused(kit, role):
    with pytest.raises(ValueError, match=f"the {role} must be a"):
        unit(kit, **{role: None})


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
    assert text.splitlines()[1] == ".subckt sc_test P N B VDD VSS"
    assert [port.name for port in PORTS] == ["P", "N", "B", "VDD", "VSS"]
    assert len(lines) == 7
    assert "XCP P TP cap_cmim w=2.8u l=2.8u" in lines
    assert "XSW TP B TN VSS sg13_lv_nmos w=4.9u l=0.13u ng=1" in lines
    assert "XUP TP B VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1" in lines
    assert "XDN TN B VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1" in lines
    assert " m=" not in text


def test_rf_device_lines(kit):
    lines = unit(kit).device_lines(rfmode=True)
    assert sum(line.endswith(" rfmode=1") for line in lines) == 5
    assert not any("rfmode" in line for line in lines if "cap_cmim" in line)


def test_subcircuit_refuses_m_and_repeated_names():
    with pytest.raises(ValueError, match="m="):
        subcircuit("x", ("A",), ["XU A B cell m=2"])
    with pytest.raises(ValueError, match="used twice"):
        subcircuit("x", ("A",), ["XU A B cell", "xu A C cell"])


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------


def test_layout_is_mirror_symmetric(kit):
    canvas = unit(kit).layout()
    box = canvas.bbox()
    for layer in ("Metal1", "Metal5", "TopMetal1", "MIM", "GatPoly"):
        region = canvas.region(layer).merged()
        mirrored = region.transformed(db.Trans(2, True, box.width, 0)).merged()
        assert (region ^ mirrored).is_empty(), layer


def test_pull_up_sources_face_the_supply_rail(kit):
    # the long devices are placed by their terminal names, so the source of
    # each pull-up must be its upper strip and that of each pull-down its lower
    cell = unit(kit)
    canvas = cell.layout()
    rows = {}
    for instance in canvas.cell.each_inst():
        name = instance.cell.basic_name()
        if name in ("nmos", "pmos"):
            rows.setdefault(name, []).append(instance.trans.rot)
    assert sorted(rows["pmos"]) == [3, 3]
    assert sorted(rows["nmos"]) == [1, 1, 2]

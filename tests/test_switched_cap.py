# ----------------------------------------------------------------------------
# test_switched_cap.py    views of the switched-capacitor unit
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from chukar import build
from chukar.kit import default_kit
from chukar.primitives.devices import MimDevice, MosDevice
from chukar.primitives.switched_cap import PORTS, SwitchedCapUnit
from chukar.views.netlist import subcircuit


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def unit(kit, **changes):
    parts = dict(
        name="sc_test",
        mim=MimDevice(2800, 2800, kit),
        switch=MosDevice("nmos", 4900, 130, 1, kit),
        pull_down=MosDevice("nmos", 150, 1000, 1, kit),
        pull_up=MosDevice("pmos", 150, 3000, 1, kit),
        kit=kit,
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


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def test_netlist_devices_and_ports(kit):
    text = unit(kit).spice()
    lines = [line for line in text.splitlines() if line.startswith("X")]
    assert text.splitlines()[1] == ".subckt sc_test " + " ".join(PORTS)
    assert len(lines) == 7
    assert "XCP P TP cap_cmim w=2.8u l=2.8u" in lines
    assert "XSW TP B TN VSS sg13_lv_nmos w=4.9u l=0.13u ng=1" in lines
    assert "XUP TP B VDD VDD sg13_lv_pmos w=0.15u l=3u ng=1" in lines
    assert "XDN TN B VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1" in lines
    assert " m=" not in text


def test_subcircuit_refuses_m_and_repeated_names():
    with pytest.raises(ValueError, match="m="):
        subcircuit("x", ("A",), ["XU A B cell m=2"])
    with pytest.raises(ValueError, match="used twice"):
        subcircuit("x", ("A",), ["XU A B cell", "xu A C cell"])


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------


def test_layout_ports_on_metal(kit):
    canvas = unit(kit).layout()
    layers = {name: {layer for layer, _ in shapes} for name, shapes in canvas.pins.items()}
    assert layers == {"P": {"TopMetal1"}, "N": {"TopMetal1"}, "B": {"Metal3"}, "VDD": {"Metal1"}, "VSS": {"Metal1"}}
    box = canvas.bbox()
    assert (box.x1, box.y1) == (0, 0)


def test_layout_is_mirror_symmetric(kit):
    canvas = unit(kit).layout()
    box = canvas.bbox()
    for layer in ("Metal1", "Metal5", "TopMetal1", "MIM", "GatPoly"):
        region = canvas.region(layer).merged()
        mirrored = region.transformed(db.Trans(2, True, box.width, 0)).merged()
        assert (region ^ mirrored).is_empty(), layer


def test_lef_names_every_port(kit):
    cell = unit(kit)
    text = cell.lef(cell.layout())
    for port in PORTS:
        assert f"    PIN {port}\n" in text
    assert "written by chukar/build.py" in text.splitlines()[0]


# ----------------------------------------------------------------------------
# Builds
# ----------------------------------------------------------------------------


def test_two_builds_are_identical(tmp_path):
    first = build.build(tmp_path / "first")
    second = build.build(tmp_path / "second")
    assert [path.name for path in first] == [path.name for path in second]
    for one, other in zip(first, second):
        assert one.read_bytes() == other.read_bytes(), one.name

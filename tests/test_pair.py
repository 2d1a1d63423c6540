# ----------------------------------------------------------------------------
# test_pair.py    views of the cross-coupled pairs
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from chukar.kit import default_kit
from chukar.primitives import pair as pair_module
from chukar.primitives.devices import MimDevice, MosDevice, Resistor
from chukar.primitives.pair import PORTS, CrossCoupledPair, row_sides
from chukar.sizing import core
from chukar.views.layout import MATCHED_ATTRIBUTE, Rect


@pytest.fixture(scope="module")
def kit():
    return default_kit()


@pytest.fixture(scope="module")
def sizes(kit):
    return core.design(kit)


@pytest.fixture(scope="module")
def cells(sizes):
    return {cell.name: cell for cell in core.pair_cells(sizes)}


@pytest.fixture(scope="module")
def drawn(cells):
    return {name: cell.layout() for name, cell in cells.items()}


def nmos_pair(sizes, **changes):
    parts = dict(name="xpair_test", device=sizes.nmos, coupling=sizes.coupling, bias=sizes.bias, kit=sizes.kit)
    parts.update(changes)
    return CrossCoupledPair(**parts)


# ----------------------------------------------------------------------------
# Description
# ----------------------------------------------------------------------------


@pytest.mark.parametrize(
    "fingers, width_nm",
    [(30, 150_000), (12, 75_000), (4, 25_000), (6, 37_500)],
    ids=["not four pieces", "odd pieces", "one finger a piece", "six fingers"],
)
def test_fingers_that_do_not_split_are_refused(sizes, kit, fingers, width_nm):
    with pytest.raises(ValueError, match="even number of fingers"):
        nmos_pair(sizes, device=MosDevice("nmos", width_nm, 130, fingers, kit))


def test_sixteen_fingers_are_accepted(sizes, kit):
    cell = nmos_pair(sizes, device=MosDevice("nmos", 100_000, 130, 16, kit))
    assert cell.piece == MosDevice("nmos", 25_000, 130, 4, kit)
    assert cell.dummy == MosDevice("nmos", 6_250, 130, 1, kit)


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"coupling": None}, "needs a MimDevice"),
        ({"bias": None}, "needs a Resistor"),
        ({"coupling": Resistor(500, 10_000)}, "needs a MimDevice"),
        ({"bias": MimDevice(14_000, 14_000)}, "needs a Resistor"),
        ({"device": MimDevice(14_000, 14_000)}, "must be a MosDevice"),
        ({"device": None}, "must be a MosDevice"),
        ({"name": "xpair n"}, "identifier"),
        ({"kit": None}, "kit must be a Kit"),
    ],
    ids=["no MIM", "no resistor", "resistor for MIM", "MIM for resistor", "MIM for device", "no device", "name", "kit"],
)
def test_nmos_refusals(sizes, changes, message):
    with pytest.raises(ValueError, match=message):
        nmos_pair(sizes, **changes)


@pytest.mark.parametrize("part", ["coupling", "bias"])
def test_pmos_pair_takes_no_coupling(sizes, part):
    parts = dict(name="xpair_test", device=sizes.pmos, coupling=None, bias=None, kit=sizes.kit)
    parts[part] = sizes.coupling if part == "coupling" else sizes.bias
    with pytest.raises(ValueError, match="coupled directly"):
        CrossCoupledPair(**parts)


def test_rows_are_one_row_and_its_exchange():
    upright, turned = row_sides(False), row_sides(True)
    assert "".join(upright[index] for index in range(1, 5)) == pair_module.ROWS[0]
    assert all(upright[index] != turned[index] for index in range(1, 5))


def test_common_centroid(cells):
    """Each side's pieces have their centre of area at the array centre."""
    for cell in cells.values():
        slots = cell.slots()
        middle_y = (cell.row_bottom_nm + cell.row_top_nm) / 2
        sums = {"A": [0.0, 0.0, 0], "B": [0.0, 0.0, 0]}
        for turned in (False, True):
            sign = -1 if turned else 1
            for index, side in row_sides(turned).items():
                slot = slots[index]
                sums[side][0] += sign * (slot.x_nm + slot.width_nm / 2)
                sums[side][1] += sign * middle_y
                sums[side][2] += 1
        for side, (x, y, count) in sums.items():
            assert count == 4, (cell.name, side)
            assert (x, y) == (0.0, 0.0), (cell.name, side)


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------


def device_lines(cell):
    return [line for line in cell.spice().splitlines() if line.startswith("X")]


def test_pmos_netlist(cells):
    cell = cells["xpair_p"]
    lines = device_lines(cell)
    assert f".subckt xpair_p {' '.join(port.name for port in PORTS['pmos'])}" in cell.spice()
    assert cell.port_names == ("OUTP", "OUTN", "VDD")
    assert len(lines) == 12
    for letter in "ABCD":
        assert f"XMP1{letter} OUTP OUTN VDD VDD sg13_lv_pmos w=37.5u l=0.13u ng=6 rfmode=1" in lines
        assert f"XMP2{letter} OUTN OUTP VDD VDD sg13_lv_pmos w=37.5u l=0.13u ng=6 rfmode=1" in lines
    for number in range(1, 5):
        assert f"XDUM{number} VDD VDD VDD VDD sg13_lv_pmos w=6.25u l=0.13u ng=1" in lines
    assert " m=" not in cell.spice()


def test_nmos_netlist(cells):
    cell = cells["xpair_n"]
    lines = device_lines(cell)
    assert cell.port_names == ("OUTP", "OUTN", "TAIL", "VBN", "VSS")
    assert len(lines) == 16
    for letter in "ABCD":
        assert f"XMN1{letter} OUTP GP TAIL VSS sg13_lv_nmos w=12.5u l=0.13u ng=2 rfmode=1" in lines
        assert f"XMN2{letter} OUTN GN TAIL VSS sg13_lv_nmos w=12.5u l=0.13u ng=2 rfmode=1" in lines
    for number in range(1, 5):
        assert f"XDUM{number} VSS VSS VSS VSS sg13_lv_nmos w=6.25u l=0.13u ng=1" in lines
    assert "XCCP OUTN GP cap_cmim w=14u l=14u" in lines
    assert "XCCN OUTP GN cap_cmim w=14u l=14u" in lines
    assert "XRBP GP VBN VSS rppd w=0.5u l=10u" in lines
    assert "XRBN GN VBN VSS rppd w=0.5u l=10u" in lines


def test_only_the_pieces_carry_rf_models(cells):
    for cell in cells.values():
        lines = device_lines(cell)
        marked = [line for line in lines if line.endswith(" rfmode=1")]
        assert len(marked) == 8, cell.name
        assert all("DUM" not in line.split()[0] for line in marked)
        assert sum("rfmode" in line for line in lines) == 8


def test_pieces_add_up_to_the_sized_device(cells, sizes):
    for cell, device in ((cells["xpair_p"], sizes.pmos), (cells["xpair_n"], sizes.nmos)):
        assert cell.piece.w_nm * 4 == device.w_nm
        assert cell.piece.fingers * 4 == device.fingers
        assert cell.piece.finger_nm == cell.dummy.finger_nm == device.finger_nm


# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------


def test_pins_follow_the_port_table(cells, drawn):
    for name, cell in cells.items():
        canvas = drawn[name]
        assert set(canvas.pins) == set(cell.port_names)
        for port in cell.PORTS:
            assert {layer for layer, _ in canvas.pins[port.name]} == {port.layer}, (name, port.name)


def test_every_transistor_is_marked_as_the_pair(drawn):
    for name, canvas in drawn.items():
        marks = []
        for instance in canvas.cell.each_inst():
            if instance.cell.basic_name() in ("nmos", "pmos"):
                marks.append(instance.property(MATCHED_ATTRIBUTE))
        assert marks == ["pair"] * 12, name


def test_matched_structure_names_its_tap(cells):
    assert cells["xpair_p"].MATCHED == {"pair": "ntap"}
    assert cells["xpair_n"].MATCHED == {"pair": "ptap"}


def shift_of(canvas, cell):
    """How far the drawing was moved to the origin, read from the OUTP pin."""
    (_, pin), = canvas.pins["OUTP"]
    trunk = cell.trunks()[0]
    return db.Vector(pin.x1 - trunk.x1, pin.y1 - trunk.y1)


def test_marked_devices_sit_inside_the_ring(cells, drawn):
    for name, cell in cells.items():
        canvas = drawn[name]
        hole = cell.ring().inner.box().moved(shift_of(canvas, cell))
        activ = canvas.layer("Activ")
        count = 0
        for instance in canvas.cell.each_inst():
            if instance.property(MATCHED_ATTRIBUTE) != "pair":
                continue
            box = instance.cell.bbox_per_layer(activ).transformed(instance.trans)
            assert hole.contains(box.p1) and hole.contains(box.p2), name
            count += 1
        assert count == 12, name


LAYERS = (
    "Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2",
    "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1",
)


def turned_about(region, centre):
    return region.transformed(db.Trans(2, False, 2 * centre.x, 2 * centre.y))


@pytest.mark.parametrize("name", ["xpair_p", "xpair_n"])
def test_array_is_its_own_image_turned_half_a_turn(cells, drawn, name):
    """Inside the ring and the joiners, every shape has an image of the other side."""
    cell, canvas = cells[name], drawn[name]
    shift = shift_of(canvas, cell)
    ring = cell.ring()
    window = ring.outer
    if cell.kind == "nmos":
        reach = cell.joiner_x_nm(ring) + pair_module.JOINER_NM // 2
        window = Rect(-reach, window.y1, reach, window.y2)
    window = db.Region(window.box().moved(shift))
    centre = db.Point(shift.x, shift.y)
    for layer in LAYERS:
        region = (canvas.region(layer).merged() & window).merged()
        assert not region.is_empty(), (name, layer)
        assert (region ^ turned_about(region, centre)).is_empty(), (name, layer)


def test_nmos_coupling_is_mirror_placed(cells, drawn):
    cell, canvas = cells["xpair_n"], drawn["xpair_n"]
    shift = shift_of(canvas, cell)
    outside = db.Region(canvas.bbox().box()) - db.Region(cell.ring().outer.box().moved(shift))
    axis = shift.x
    for layer in ("MIM", "Vmim", "Metal5", "PolyRes", "TopMetal1"):
        region = (canvas.region(layer).merged() & outside).merged()
        assert not region.is_empty(), layer
        mirrored = region.transformed(db.Trans(2, True, 2 * axis, 0))
        assert (region ^ mirrored).is_empty(), layer


def test_tank_pins_are_mirror_images(cells, drawn):
    for name, cell in cells.items():
        canvas = drawn[name]
        shift = shift_of(canvas, cell)
        (_, outp), = canvas.pins["OUTP"]
        (_, outn), = canvas.pins["OUTN"]
        assert outp.moved(-shift.x, -shift.y).mirrored_x() == outn.moved(-shift.x, -shift.y), name

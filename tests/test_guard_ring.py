# ----------------------------------------------------------------------------
# test_guard_ring.py    guard ring primitive and its cell
# ----------------------------------------------------------------------------

import klayout.db as db
import pytest

from chukar.kit import default_kit
from chukar.primitives.guard_ring import GuardRing, GuardRingCell, clearance_nm, least_inner_nm
from chukar.views.layout import Canvas, Rect


@pytest.fixture(scope="module")
def kit():
    return default_kit()


def drawn(ring, kit):
    canvas = Canvas(kit, "ring")
    box = ring.draw(canvas)
    return canvas, box


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------


@pytest.mark.parametrize(
    "kind, inner, message",
    [
        ("nmos", Rect(0, 0, 2000, 2000), "neither ptap nor ntap"),
        (1, Rect(0, 0, 2000, 2000), "neither ptap nor ntap"),
        (None, Rect(0, 0, 2000, 2000), "neither ptap nor ntap"),
        ("ptap", (0, 0, 2000, 2000), "must be a Rect"),
        ("ptap", Rect(0, 0, 2002, 2000), "grid"),
        ("ptap", Rect(3, 0, 2000, 2000), "grid"),
        ("ptap", Rect(0, 0, 2000, 500), "ptap1_minLW"),
        ("ntap", Rect(0, 0, 1000, 2000), "NBL_a"),
    ],
    ids=["wrong kind", "number kind", "no kind", "tuple inner", "x2 off grid", "x1 off grid", "short ptap", "narrow ntap"],
)
def test_refusals(kit, kind, inner, message):
    with pytest.raises(ValueError, match=message):
        GuardRing(kind, inner, kit)


@pytest.mark.parametrize("kind", ["ptap", "ntap"])
def test_least_inner_is_accepted_and_one_step_less_is_not(kit, kind):
    least, rule = least_inner_nm(kind, kit)
    GuardRing(kind, Rect(0, 0, least, least), kit)
    with pytest.raises(ValueError, match=rule):
        GuardRing(kind, Rect(0, 0, least, least - kit.grid_nm), kit)


def test_around_refuses_a_wrong_kind(kit):
    with pytest.raises(ValueError, match="neither ptap nor ntap"):
        GuardRing.around("pwell", Rect(0, 0, 1000, 1000), kit)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

# heights where the butted ntap contacts come too close, and where they do not
SHAPES = [
    ("ptap", Rect(0, 0, 5000, 3000)),
    ("ptap", Rect(-1000, 500, 1320, 2500)),
    ("ptap", Rect(0, 0, 860, 860)),
    ("ntap", Rect(0, 0, 3000, 1320)),
    ("ntap", Rect(0, 0, 3000, 2000)),
    ("ntap", Rect(0, 0, 3000, 2170)),
    ("ntap", Rect(0, 0, 1080, 1080)),
]


@pytest.mark.parametrize("kind, inner", SHAPES)
def test_activ_is_one_loop_around_inner(kit, kind, inner):
    ring = GuardRing(kind, inner, kit)
    canvas, _ = drawn(ring, kit)
    activ = canvas.region("Activ").merged()
    assert activ.count() == 1
    polygon = next(activ.each())
    assert polygon.holes() == 1
    hole = db.Region(db.Polygon(list(polygon.each_point_hole(0))))
    assert (db.Region(inner.box()) - hole).is_empty()
    assert hole.bbox() == inner.box()
    assert activ.bbox() == ring.activ.box()


def test_bridges_are_drawn_only_where_a_joint_needs_them(kit):
    assert GuardRing("ptap", Rect(0, 0, 3000, 2000), kit).bridges() == []
    ring = GuardRing("ntap", Rect(0, 0, 3000, 1320), kit)
    assert ring.bridge_nm > 0 and len(ring.bridges()) == 4
    assert GuardRing("ntap", Rect(0, 0, 3000, 2170), kit).bridges() == []


@pytest.mark.parametrize("kind, inner", SHAPES)
def test_metal_covers_the_ring(kit, kind, inner):
    ring = GuardRing(kind, inner, kit)
    canvas, box = drawn(ring, kit)
    activ, metal = canvas.region("Activ").merged(), canvas.region("Metal1").merged()
    assert (activ - metal).is_empty()
    assert box == ring.activ == Rect.of(metal.bbox())
    sides = db.Region()
    for side in ring.metal():
        sides.insert(side.box())
    assert (sides.merged() ^ activ).is_empty()


@pytest.mark.parametrize("kind, inner", SHAPES)
def test_contacts_on_every_side(kit, kind, inner):
    ring = GuardRing(kind, inner, kit)
    canvas, _ = drawn(ring, kit)
    contacts = canvas.region("Cont")
    for side in ring.metal():
        assert not (contacts & db.Region(side.box())).is_empty(), side


@pytest.mark.parametrize("kind, inner", SHAPES)
def test_outer_holds_every_shape(kit, kind, inner):
    ring = GuardRing(kind, inner, kit)
    canvas, _ = drawn(ring, kit)
    assert canvas.bbox() == ring.outer


@pytest.mark.parametrize("inner", [inner for kind, inner in SHAPES if kind == "ntap"])
def test_ntap_well_covers_the_outer_box(kit, inner):
    ring = GuardRing("ntap", inner, kit)
    canvas, _ = drawn(ring, kit)
    well = canvas.region("NWell").merged()
    assert well.count() == 1 and next(well.each()).holes() == 0
    assert (db.Region(ring.outer.box()) - well).is_empty()
    assert ring.outer.x1 <= ring.activ.x1 - kit.rule_nm("NW_e")
    assert canvas.region("pSD").is_empty()


def test_ptap_ring_draws_no_well(kit):
    canvas, _ = drawn(GuardRing("ptap", Rect(0, 0, 3000, 2000), kit), kit)
    assert canvas.region("NWell").is_empty()
    assert (canvas.region("Activ") - canvas.region("pSD")).is_empty()


@pytest.mark.parametrize("kind, device", [("ptap", "nmos"), ("ntap", "pmos")])
def test_around_leaves_the_structure_inside_the_hole(kit, kind, device):
    canvas = Canvas(kit, "ringed")
    placed = canvas.device(device, {"w": "2u", "l": "0.13u", "ng": 2}, 300, -700, matched="pair")
    structure = placed.shapes("Activ")[0]
    for poly in placed.shapes("GatPoly"):
        structure = structure.joined(poly)
    ring = GuardRing.around(kind, structure, kit)
    clearance = clearance_nm(kind, kit)
    assert ring.inner.x1 <= structure.x1 - clearance and ring.inner.x2 >= structure.x2 + clearance
    assert ring.inner.y1 <= structure.y1 - clearance and ring.inner.y2 >= structure.y2 + clearance

    ring.draw(canvas)
    activ = next((canvas.region("Activ") - db.Region(ring.inner.box())).merged().each())
    hole = db.Region(db.Polygon(list(activ.each_point_hole(0))))
    assert (db.Region(structure.box()) - hole).is_empty()


def test_around_grows_a_small_structure_to_the_least_ring(kit):
    least, _ = least_inner_nm("ntap", kit)
    ring = GuardRing.around("ntap", Rect(0, 0, 100, 100), kit)
    assert ring.inner.width >= least and ring.inner.height >= least
    assert ring.inner.x1 < 0 < 100 < ring.inner.x2


@pytest.mark.parametrize("kind, width", [("ptap", "ptap1_minLW"), ("ntap", "NBL_a")])
def test_width_is_the_least_tap(kit, kind, width):
    ring = GuardRing(kind, Rect(0, 0, 3000, 3000), kit)
    expected = kit.length_nm(width) if width.endswith("minLW") else kit.rule_nm(width)
    assert ring.width_nm == expected
    assert ring.activ == ring.inner.grown(expected)


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("kind, port, use", [("ptap", "VSS", "GROUND"), ("ntap", "VDD", "POWER")])
def test_cell_port_is_one_whole_side(kit, kind, port, use):
    ring = GuardRing(kind, Rect(0, 0, 3000, 2000), kit)
    cell = GuardRingCell("ring_cell", ring, kit)
    assert [(item.name, item.layer, item.direction, item.use) for item in cell.PORTS] == [(port, "Metal1", "INOUT", use)]
    assert cell.lines() == []
    assert cell.spice().splitlines()[1:] == [f".subckt ring_cell {port}", ".ends ring_cell"]

    canvas = cell.layout()
    ((layer, pin),) = canvas.pins[port]
    assert layer == "Metal1"

    # the drawing is moved to the origin from the ring's outer corner
    assert pin == ring.metal()[0].moved(-ring.outer.x1, -ring.outer.y1)


def test_cell_refuses_a_missing_ring(kit):
    with pytest.raises(ValueError, match="must be a GuardRing"):
        GuardRingCell("ring_cell", None, kit)

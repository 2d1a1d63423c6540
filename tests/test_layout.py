# ----------------------------------------------------------------------------
# test_layout.py    kit device terminals and the layout digest
# ----------------------------------------------------------------------------

import pytest

from chukar.kit import default_kit
from chukar.views import digest, lef
from chukar.views.layout import Canvas, Rect


@pytest.fixture(scope="module")
def kit():
    return default_kit()


# ----------------------------------------------------------------------------
# Terminals
# ----------------------------------------------------------------------------

THREE_FINGERS = {"w": "3u", "l": "0.13u", "ng": 3}


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_terminals_of_three_fingers(kit, kind):
    placed = Canvas(kit, "t").device(kind, THREE_FINGERS, 0, 0)

    # contact strips 0.51 um apart: S, D, S, D from the left
    source, drain, gate = placed.terminal("S"), placed.terminal("D"), placed.terminal("G")
    assert [rect.x1 for rect in source] == [70, 1090]
    assert [rect.x1 for rect in drain] == [580, 1600]
    assert len(gate) == 3
    assert all(one.x2 < other.x1 for one, other in zip(sorted(source + drain, key=lambda r: r.x1), gate))


def test_terminals_follow_rotation(kit):
    canvas = Canvas(kit, "t")
    upright = canvas.device("nmos", THREE_FINGERS, 0, 0)
    turned = canvas.device("nmos", THREE_FINGERS, 0, 0, rotation=2)

    # a half turn puts the first source strip at the far right, which the
    # order of the drawn Metal1 shapes would call the last drain
    assert turned.terminal("S")[0] == Rect(-230, -1000, -70, 0)
    assert turned.shapes("Metal1")[-1] == turned.terminal("S")[0]
    assert upright.shapes("Metal1")[0] == upright.terminal("S")[0]


def test_long_pmos_terminals(kit):
    placed = Canvas(kit, "t").device("pmos", {"w": "0.15u", "l": "3u", "ng": 1}, 0, 0)
    source, drain = placed.terminal("S"), placed.terminal("D")
    assert len(source) == len(drain) == 1
    assert source[0].x2 < placed.terminal("G")[0].x1 < placed.terminal("G")[0].x2 < drain[0].x1


def test_tap_terminal(kit):
    placed = Canvas(kit, "t").device("ptap1", {"w": "1u", "l": "0.78u"}, 0, 0)
    assert placed.terminal("TIE") == [Rect(80, 140, 920, 640)]


@pytest.mark.parametrize("pcell, name", [("nmos", "B"), ("nmos", "TIE"), ("ptap1", "S"), ("cmim", "PLUS")])
def test_unknown_terminal_is_refused(kit, pcell, name):
    params = {"w": "2.8u", "l": "2.8u"} if pcell == "cmim" else ({"w": "1u", "l": "0.78u"} if pcell == "ptap1" else THREE_FINGERS)
    placed = Canvas(kit, "t").device(pcell, params, 0, 0)
    with pytest.raises(ValueError, match="has no terminal"):
        placed.terminal(name)


def test_canvas_in_a_shared_layout_needs_its_library(kit):
    canvas = Canvas(kit, "t")
    with pytest.raises(ValueError, match="library"):
        Canvas(kit, "child", canvas.layout)
    with pytest.raises(ValueError, match="already holds"):
        Canvas(kit, "t", canvas.layout, canvas.library)
    with pytest.raises(ValueError, match="without its layout"):
        Canvas(kit, "child", library=canvas.library)


# ----------------------------------------------------------------------------
# Digest
# ----------------------------------------------------------------------------


def write_cell(kit, path, boxes):
    canvas = Canvas(kit, path.stem)
    for layer, rect in boxes:
        canvas.rect(layer, rect)
    canvas.write(path)
    return path


def test_digest_by_hand(kit, tmp_path):
    path = write_cell(kit, tmp_path / "demo.gds", [("Metal1", Rect(0, 0, 1000, 500)), ("Metal1", Rect(500, 0, 1500, 500))])
    table = digest.cell_digest(path, kit)
    count, area, _ = table["Metal1.drawing"]

    # the two boxes overlap by 500 x 500 and merge into one polygon
    assert (count, area) == (1, 1500 * 500)
    assert set(table) == {"Metal1.drawing"}


def test_moved_shape_names_its_layer(kit, tmp_path):
    boxes = [("Metal1", Rect(0, 0, 1000, 500)), ("Metal2", Rect(0, 0, 1000, 500))]
    for folder in ("before", "after"):
        (tmp_path / folder).mkdir()
    before = digest.digest_text([write_cell(kit, tmp_path / "before" / "demo.gds", boxes)], kit)
    boxes[1] = ("Metal2", Rect(5, 0, 1005, 500))
    after = digest.digest_text([write_cell(kit, tmp_path / "after" / "demo.gds", boxes)], kit)
    found = digest.differences(before, after)
    assert len(found) == 1 and found[0].startswith("demo Metal2.drawing")


def test_cells_missing_either_way_are_named(kit, tmp_path):
    one = digest.digest_text([write_cell(kit, tmp_path / "one.gds", [("Metal1", Rect(0, 0, 500, 500))])], kit)
    two = digest.digest_text([write_cell(kit, tmp_path / "two.gds", [("Metal1", Rect(0, 0, 500, 500))])], kit)
    assert digest.differences(one, two) == ["one: in the digest but not built", "two: built but not in the digest"]
    assert digest.differences(two, one) == ["one: built but not in the digest", "two: in the digest but not built"]


def test_missing_gds_fails(kit, tmp_path):
    with pytest.raises(digest.DigestError, match="missing"):
        digest.cell_digest(tmp_path / "absent.gds", kit)


def test_gds_without_its_cell_fails(kit, tmp_path):
    path = write_cell(kit, tmp_path / "demo.gds", [("Metal1", Rect(0, 0, 500, 500))])
    path.rename(tmp_path / "other.gds")
    with pytest.raises(digest.DigestError, match="no cell named other"):
        digest.cell_digest(tmp_path / "other.gds", kit)


def test_garbled_gds_fails(kit, tmp_path):
    path = tmp_path / "demo.gds"
    path.write_bytes(b"not a layout")
    with pytest.raises(digest.DigestError):
        digest.cell_digest(path, kit)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "no cell"),
        ("# only a comment\n", "no cell"),
        ("demo Metal1.drawing 1 500 abc\n", "line 1"),
        ("demo Metal1.drawing one 500 " + "0" * 64 + "\n", "line 1"),
        ("demo Metal1.drawing 1 500 " + "0" * 64 + "\n" + "demo Metal1.drawing 1 500 " + "1" * 64 + "\n", "twice"),
    ],
)
def test_garbled_digest_fails(text, message):
    with pytest.raises(digest.DigestError, match=message):
        digest.read_digest(text)


def test_empty_cell_fails(kit, tmp_path):
    canvas = Canvas(kit, "empty")
    canvas.write(tmp_path / "empty.gds")
    with pytest.raises(digest.DigestError, match="empty"):
        digest.cell_digest(tmp_path / "empty.gds", kit)


def test_digest_reads_back_what_it_writes(kit, tmp_path):
    path = write_cell(kit, tmp_path / "demo.gds", [("Metal1", Rect(0, 0, 500, 500)), ("Via1", Rect(100, 100, 290, 290))])
    text = digest.digest_text([path], kit)
    assert digest.read_digest(text)["demo"]["Via1.drawing"][:2] == (1, 190 * 190)


def test_lef_needs_every_port_in_the_table(kit):
    canvas = Canvas(kit, "demo")
    canvas.pin("VDD", "Metal1", Rect(0, 0, 500, 500))
    with pytest.raises(ValueError, match="no direction for port VDD"):
        lef.macro(canvas, {})
    assert "USE POWER ;" in lef.macro(canvas, {"VDD": ("INOUT", "POWER")})

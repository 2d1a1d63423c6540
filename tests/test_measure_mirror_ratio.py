# ----------------------------------------------------------------------------
# test_measure_mirror_ratio.py    mirror ratio split into its causes
# ----------------------------------------------------------------------------

import pytest

from chukar.kit import default_kit
from chukar.measure import mirror_ratio
from chukar.measure.mirror_ratio import FORMER, RatioError, Shape
from chukar.sizing.core import design
from chukar.spice import TYPICAL

MODELS = """\
.model sg13g2_lv_nmos_psp psp103va             type          =  +1
+ cfl           =  8.9001e-08                  cflexp        =  3.9688
+ axl           =  1.0186                      alpl          =  0.0088345
.model sg13g2_lv_pmos_psp psp103va             type          =  -1
+ cfl           =  0.00011247                  cflexp        =  3.0355
+ axl           =  0.58095                     alpl          =  0.0047346
"""


def test_switched_off_touches_the_nmos_model_only():
    text = mirror_ratio.switched_off(MODELS, ("alpl", "cfl"))
    nmos, pmos = text.split(".model sg13g2_lv_pmos_psp")
    assert "alpl          =  0.0\n" in nmos
    assert "cfl           =  0.0 " in nmos
    assert "cflexp        =  3.9688" in nmos
    assert "alpl          =  0.0047346" in pmos
    assert "cfl           =  0.00011247" in pmos


def test_switched_off_refuses_a_missing_parameter():
    with pytest.raises(RatioError, match="alp1l1 found 0 times"):
        mirror_ratio.switched_off(MODELS, ("alp1l1",))
    with pytest.raises(RatioError, match="no model sg13g2_lv_nmos_psp"):
        mirror_ratio.switched_off(MODELS.replace("nmos", "xmos"), ("alpl",))


def test_drawn_ratio():
    assert FORMER.drawn_ratio == 70
    assert mirror_ratio.present_shape(design()).drawn_ratio == pytest.approx(160 / 3.45)


@pytest.fixture(scope="module")
def splits(tmp_path_factory):
    kit = default_kit()
    folder = tmp_path_factory.mktemp("ratio")
    copies = mirror_ratio.model_copies(kit, folder)
    shape = mirror_ratio.present_shape(design(kit))
    return {
        model: mirror_ratio.split(shape, TYPICAL, kit, 0.24, model, copies[model], folder / model.replace(" ", "_"))
        for model in mirror_ratio.SWITCHED_OFF
    }


def test_width_and_drain_factors_make_the_ratio(splits):
    # two halves of 8 fingers against one finger, at equal bias
    kit = splits["kit"]
    assert kit.shape.drawn_ratio * kit.width_factor == pytest.approx(kit.equal_ratio, rel=0.005)
    assert kit.equal_ratio * kit.drain_factor == pytest.approx(kit.ratio, rel=1e-9)
    assert kit.width_factor > 1
    assert kit.drain_factor < 1


def test_channel_length_modulation_sets_the_drain_factor(splits):
    assert splits["no CLM"].drain_factor > splits["kit"].drain_factor + 0.1
    assert splits["no DIBL"].drain_factor == pytest.approx(splits["kit"].drain_factor, rel=0.01)


def test_equal_shapes_give_the_drawn_ratio(tmp_path):
    shape = Shape("equal", 6_000, 6_000, 4, 200)
    figures = mirror_ratio.split(shape, TYPICAL, default_kit(), 0.3, "kit", None, tmp_path)
    assert figures.width_factor == pytest.approx(1, rel=1e-6)
    assert figures.equal_ratio == pytest.approx(4, rel=0.005)

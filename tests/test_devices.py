# ----------------------------------------------------------------------------
# test_devices.py    kit rules of the device primitives
# ----------------------------------------------------------------------------

import pytest

from chukar.kit import Kit, KitError, default_kit, pdk_root
from chukar.primitives.devices import MimDevice, MosDevice, Tap


@pytest.fixture(scope="module")
def kit():
    return default_kit()


# ----------------------------------------------------------------------------
# MOS
# ----------------------------------------------------------------------------


def test_gate_length_at_and_below_gat_a(kit):
    assert MosDevice("nmos", 1000, 130, 1, kit).l_nm == 130
    with pytest.raises(ValueError, match="Gat_a"):
        MosDevice("nmos", 1000, 125, 1, kit)


def test_gate_length_at_and_above_max_l(kit):
    MosDevice("pmos", 1000, 10000, 1, kit)
    with pytest.raises(ValueError, match="pmos_maxL"):
        MosDevice("pmos", 1000, 10005, 1, kit)


def test_finger_width_at_and_below_act_a(kit):
    MosDevice("nmos", 150, 130, 1, kit)
    with pytest.raises(ValueError, match="Act_a"):
        MosDevice("nmos", 280, 130, 2, kit)


def test_finger_width_at_and_above_max_w(kit):
    MosDevice("nmos", 10000, 130, 1, kit)
    with pytest.raises(ValueError, match="nmos_maxW"):
        MosDevice("nmos", 10010, 130, 1, kit)


def test_finger_count_at_and_above_max_ng(kit):
    MosDevice("nmos", 15000, 130, 100, kit)
    with pytest.raises(ValueError, match="nmos_maxNG"):
        MosDevice("nmos", 15150, 130, 101, kit)


def test_finger_off_ten_nanometres_has_no_contacts(kit):
    with pytest.raises(ValueError, match="multiple of 10"):
        MosDevice("nmos", 155, 130, 1, kit)


@pytest.mark.parametrize("width", [-1000, 0, 1000.0, "1u", "3x", True, 1003])
def test_garbled_width(kit, width):
    with pytest.raises(ValueError):
        MosDevice("nmos", width, 130, 1, kit)


def test_unknown_kind(kit):
    with pytest.raises(ValueError, match="neither nmos nor pmos"):
        MosDevice("nfet", 1000, 130, 1, kit)


def test_mos_netlist_line(kit):
    line = MosDevice("nmos", 4900, 130, 1, kit).spice("SW", "TP", "B", "TN", "VSS")
    assert line == "XSW TP B TN VSS sg13_lv_nmos w=4.9u l=0.13u ng=1"


# ----------------------------------------------------------------------------
# MIM
# ----------------------------------------------------------------------------


def test_mim_width_at_and_below_mim_a(kit):
    MimDevice(1140, 1145, kit)
    with pytest.raises(ValueError, match="Mim_a"):
        MimDevice(1135, 2000, kit)


def test_mim_area_at_and_below_mim_f(kit):
    # 1.14 x 1.14 um is 1.2996 um2, just under the 1.3 um2 minimum
    with pytest.raises(ValueError, match="Mim_f"):
        MimDevice(1140, 1140, kit)
    assert MimDevice(1140, 1145, kit).w_nm * MimDevice(1140, 1145, kit).l_nm >= 1_300_000


def test_mim_capacitance_by_hand(kit):
    # 1.5 fF/um2 x 7.84 um2 + 0.04 fF/um x 11.2 um
    assert MimDevice(2800, 2800, kit).cap_f == pytest.approx(12.208e-15, rel=1e-3, abs=0)
    assert MimDevice(2800, 2800, kit).area_cap_f == pytest.approx(11.76e-15, rel=1e-3, abs=0)


def test_mim_off_grid(kit):
    with pytest.raises(ValueError, match="grid"):
        MimDevice(2802, 2800, kit)


# ----------------------------------------------------------------------------
# Taps
# ----------------------------------------------------------------------------


def test_ptap_at_and_below_min_lw(kit):
    Tap("ptap", 780, 780, kit)
    with pytest.raises(ValueError, match="ptap1_minLW"):
        Tap("ptap", 775, 780, kit)


def test_ntap_at_and_below_nbl_a(kit):
    Tap("ntap", 1000, 1000, kit)
    with pytest.raises(ValueError, match="NBL_a"):
        Tap("ntap", 995, 1000, kit)


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------


def test_missing_technology_file(tmp_path):
    with pytest.raises(KitError, match="kit file missing"):
        Kit(tmp_path).params


def test_wrong_kit_name():
    with pytest.raises(KitError, match="nokit"):
        Kit(pdk_root(), name="nokit").params


def test_missing_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        pdk_root()


def test_rules_come_from_the_technology_file(kit):
    assert kit.rule_nm("Mim_a") == 1140
    assert kit.rule_nm("TM1_a") == 1640
    with pytest.raises(KitError, match="not in"):
        kit.rule_nm("No_such_rule")

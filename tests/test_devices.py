# ----------------------------------------------------------------------------
# test_devices.py    kit rules of the device primitives
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

import pytest

from chukar.kit import Kit, KitError, default_kit, pdk_root
from chukar.primitives.devices import MimDevice, MosDevice, Resistor, Tap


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
# Resistors
# ----------------------------------------------------------------------------


def test_rppd_keeps_its_rules_and_line(kit):
    resistor = Resistor(500, 10_000, kit)
    assert resistor.kind == "rppd" and resistor.bends == 0
    assert resistor.spice("R", "A", "B", "VSS") == "XR A B VSS rppd w=0.5u l=10u"
    assert resistor.resistance_ohm == pytest.approx(260 * 20, rel=1e-9)
    assert Resistor(500, 10_000, kit, "rppd", 1).body_length_nm == pytest.approx(20_000 + 2 / 1.85 * 506 + 180, rel=1e-9)
    with pytest.raises(ValueError, match="rppd_minL"):
        Resistor(500, 495, kit)


def test_rhigh_length_at_and_below_min_l(kit):
    # rhigh_minL is 0.96 um, rppd_minL 0.5 um
    Resistor(500, 960, kit, "rhigh")
    with pytest.raises(ValueError, match="rhigh_minL"):
        Resistor(500, 955, kit, "rhigh")


def test_rhigh_width_at_and_below_min_w(kit):
    Resistor(500, 5000, kit, "rhigh")
    with pytest.raises(ValueError, match="rhigh_minW"):
        Resistor(495, 5000, kit, "rhigh")


def test_bends_at_and_above_max_b(kit):
    Resistor(500, 5000, kit, "rhigh", 100)
    with pytest.raises(ValueError, match="rhigh_maxB"):
        Resistor(500, 5000, kit, "rhigh", 101)
    for bends in (-1, 1.0, True, "3"):
        with pytest.raises(ValueError, match="bends"):
            Resistor(500, 5000, kit, "rhigh", bends)


@pytest.mark.parametrize("kind", ["rhi", "RHIGH", "", None, ["rhigh"]])
def test_unknown_resistor_kind(kit, kind):
    with pytest.raises(ValueError, match="resistor kind"):
        Resistor(500, 5000, kit, kind)


def test_folded_rhigh_line_and_figures(kit):
    resistor = Resistor(500, 5000, kit, "rhigh", 3)
    assert resistor.spice("RP", "TP", "BN", "VSS") == "XRP TP BN VSS rhigh w=0.5u l=5u b=3"
    assert resistor.pcell_params() == {"w": "0.5u", "l": "5u", "b": 3}

    # four segments of 5 um and three bends of 2 / 1.85 x 0.46 + 0.18 um,
    # the model's width being 0.04 um less than the drawn one
    assert resistor.body_length_nm == pytest.approx(22_031.9, abs=0.1)
    assert resistor.resistance_ohm == pytest.approx(1360 * 22.0319 / 0.5, rel=1e-6)

    # 90 aF/um2 and 25 aF/um over the body and 0.86 um of heads
    length = 22.0319 + 0.86
    assert resistor.capacitance_f == pytest.approx((90 * length * 0.5 + 25 * 2 * (length + 0.5)) * 1e-18, rel=1e-6)


def test_model_parameter_that_is_an_expression(kit):
    assert kit.model_value("resistors_mod.lib", "rhigh", "cax") == pytest.approx(90e-18)
    with pytest.raises(KitError, match="expression"):
        kit.model_value("resistors_mod.lib", "rhigh", "leff")
    with pytest.raises(KitError, match="no parameter"):
        kit.model_value("resistors_mod.lib", "rhigh", "cay")
    with pytest.raises(KitError, match="not in"):
        kit.model_parameters("resistors_mod.lib", "rhighest")


def test_model_library_missing(tmp_path):
    with pytest.raises(KitError, match="kit file missing"):
        Kit(tmp_path).model_parameters("resistors_mod.lib", "rhigh")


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


def test_plain_rule_is_not_read_as_a_length(kit):
    # Mim_a is 1.14 um, which read as metres would be 1.14e9 nm
    with pytest.raises(KitError, match="no SI prefix"):
        kit.length_nm("Mim_a")
    assert kit.length_nm("nmos_maxL") == 10_000
    assert kit.length_nm("ptap1_minLW") == 780


def test_prefixed_value_is_not_read_as_a_rule(kit):
    with pytest.raises(KitError, match="plain number"):
        kit.rule_nm("nmos_maxL")


def test_root_given_as_a_string():
    kit = Kit(str(pdk_root()))
    assert kit.root == pdk_root()
    assert kit.rule_nm("Mim_a") == 1140


@pytest.mark.parametrize("root", [None, 3, ""])
def test_garbled_root(root):
    with pytest.raises(KitError, match="root"):
        Kit(root)


def test_wrong_kit_has_no_devices_after_the_library_is_loaded(kit):
    kit.device_library()
    with pytest.raises(KitError, match="nokit"):
        Kit(pdk_root(), "nokit").device_library()


@pytest.mark.parametrize(
    "build",
    [
        lambda: MosDevice("nmos", 1000, 130, 1, None),
        lambda: MimDevice(2800, 2800, None),
        lambda: Tap("ptap", 780, 780, None),
        lambda: Resistor(500, 10_000, None),
        lambda: MosDevice("nmos", 1000, 130, 1, "ihp-sg13g2"),
    ],
    ids=["mos", "mim", "tap", "resistor", "kit name"],
)
def test_missing_kit_is_a_clear_error(build):
    with pytest.raises(ValueError, match="kit must be a Kit"):
        build()


@pytest.mark.parametrize("kind", ["xtap", "PTAP", "", None, ["ptap"]])
def test_unknown_tap_kind(kit, kind):
    with pytest.raises(ValueError, match="neither ptap nor ntap"):
        Tap(kind, 1000, 1000, kit)


def test_unhashable_mos_kind(kit):
    with pytest.raises(ValueError, match="neither nmos nor pmos"):
        MosDevice(["nmos"], 1000, 130, 1, kit)


def test_device_library_loads_in_parallel_processes(tmp_path):
    # the kit's loader used fixed file names in the shared temporary folder
    code = "from chukar.kit import default_kit\ndefault_kit().device_library()\nprint('loaded')\n"
    environment = {**os.environ, "TMPDIR": str(tmp_path)}
    runs = [
        subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, env=environment)
        for _ in range(6)
    ]
    results = [run.communicate() + (run.returncode,) for run in runs]
    assert [result[2] for result in results] == [0] * 6, [result[1][-300:] for result in results]
    assert all(result[0].strip() == "loaded" for result in results)
    assert not list(tmp_path.glob("*_pre.py"))


def fake_kit(tmp_path, params: dict) -> Kit:
    kit = Kit(tmp_path)
    kit.tech_file.parent.mkdir(parents=True)
    kit.tech_file.write_text(json.dumps({"techParams": params}))
    return kit


def test_kit_on_another_grid_is_refused(tmp_path):
    with pytest.raises(KitError, match="grid 10 nm is not the 5 nm"):
        fake_kit(tmp_path, {"grid": 0.01, "Mim_a": 1.14}).params


@pytest.mark.parametrize("params", [{"Mim_a": 1.14}, {"grid": "fine"}], ids=["no grid", "garbled grid"])
def test_kit_without_a_grid_is_refused(tmp_path, params):
    with pytest.raises(KitError, match="unreadable technology file"):
        fake_kit(tmp_path, params).params


def test_rule_off_a_whole_nanometre_is_refused(tmp_path):
    kit = fake_kit(tmp_path, {"grid": 0.005, "Odd_a": 0.0013, "Neg_a": -0.1, "Odd_maxL": "1.0005u"})
    with pytest.raises(KitError, match="rule Odd_a"):
        kit.rule_nm("Odd_a")
    with pytest.raises(KitError, match="rule Neg_a"):
        kit.rule_nm("Neg_a")
    with pytest.raises(KitError, match="Odd_maxL"):
        kit.length_nm("Odd_maxL")

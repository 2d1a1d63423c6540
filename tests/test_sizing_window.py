# ----------------------------------------------------------------------------
# test_sizing_window.py    tuning window and MIM corners
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from chukar.sizing.window import SpecLimits, spec_limits, tuning_window

LIMITS_FILE = Path(__file__).resolve().parents[1] / "signoff" / "dco.limits.toml"
LIMITS = SpecLimits(f_top_min_hz=5.3e9, f_bottom_max_hz=4.9e9)

# ----------------------------------------------------------------------------
# Hand calculation, L = 1.1 nH
# ----------------------------------------------------------------------------
# C_top    = 1 / ((2 pi 5.55 GHz)^2 1.1 nH) = 747.587 fF
# C_bottom = 1 / ((2 pi 4.62 GHz)^2 1.1 nH) = 1078.856 fF
# ratio    = (5.55 / 4.62)^2                = 1.443119
# 63 coarse units and 8 fine cells of a quarter unit are 65 coarse steps:
#   coarse = (1078.856 - 747.587) / 65 = 5.09645 fF, fine = 1.27411 fF
# The frequency step per unit is f dC / (2 C), and the mean over the window
# is (5.55 - 4.62) GHz / 65. With r = 5.55 / 4.62 = 1.201299:
#   top    = r (r + 1) / 2     = 1.322209
#   bottom = (r + 1) / (2 r^2) = 0.762688
#   top / bottom = r^3 = 1.733616


@pytest.fixture
def window():
    return tuning_window(1.1e-9, 0.8, LIMITS)


def test_capacitances(window):
    assert window.capacitance_top_f == pytest.approx(747.587e-15, rel=1e-5, abs=0)
    assert window.capacitance_bottom_f == pytest.approx(1078.856e-15, rel=1e-5, abs=0)
    assert window.capacitance_ratio == pytest.approx(1.443119, rel=1e-5)


def test_steps(window):
    assert window.coarse_step_f == pytest.approx(5.09645e-15, rel=1e-5, abs=0)
    assert window.fine_step_f == pytest.approx(1.27411e-15, rel=1e-5, abs=0)


def test_highest_code_reaches_bottom(window):
    highest = window.capacitance_top_f + 63 * window.coarse_step_f + 8 * window.fine_step_f
    assert highest == pytest.approx(window.capacitance_bottom_f, rel=1e-12, abs=0)


def test_step_ratios_at_window_ends(window):
    assert window.coarse_step_top_ratio == pytest.approx(1.322209, rel=1e-5)
    assert window.coarse_step_bottom_ratio == pytest.approx(0.762688, rel=1e-5)


def test_step_ratios_follow_f_cubed(window):
    top, bottom = window.coarse_step_top_ratio, window.coarse_step_bottom_ratio
    assert top / bottom == pytest.approx(1.733616, rel=1e-5)
    assert bottom / top == pytest.approx(1 / 1.733616, rel=1e-5)


def test_sweep_step_ratios(window):
    # At fine 0, coarse k gives f_k = 5.55 GHz / sqrt(1 + k x) with
    # x = (1.443119 - 1) / 65 = 0.00681721:
    #   f_1 = 5.531178, f_62 = 4.653089, f_63 = 4.641980 GHz
    #   mean = (5.55 - 4.641980) / 63 = 14.41301 MHz
    #   first = 18.8216 / 14.41301 = 1.305874
    #   last  = 11.1086 / 14.41301 = 0.770731
    assert window.sweep_step_first_ratio == pytest.approx(1.305874, rel=1e-5)
    assert window.sweep_step_last_ratio == pytest.approx(0.770731, rel=1e-5)
    assert window.sweep_step_last_ratio < 1 < window.sweep_step_first_ratio


def test_ratios_do_not_depend_on_inductance(window):
    other = tuning_window(1.3e-9, 0.8, LIMITS)
    assert other.capacitance_top_f * 1.3 == pytest.approx(window.capacitance_top_f * 1.1, rel=1e-12, abs=0)
    assert other.capacitance_ratio == pytest.approx(window.capacitance_ratio, rel=1e-12)
    assert other.coarse_step_top_ratio == pytest.approx(window.coarse_step_top_ratio, rel=1e-12)
    assert other.sweep_step_first_ratio == pytest.approx(window.sweep_step_first_ratio, rel=1e-9)


# ----------------------------------------------------------------------------
# MIM corners
# ----------------------------------------------------------------------------


def test_mim_corners(window):
    # 80 % of C_top is MIM area. wcs adds 8 % to C_top:
    #   f_top = 5.55 / sqrt(1.08) = 5.340490 GHz
    # The bank adds C_bottom - C_top, all taken as MIM, so bcs leaves
    #   C = C_bottom - 0.1 (C_bottom - 0.2 C_top) = C_bottom (0.9 + 0.02 / 1.443119)
    #   f_bottom = 4.62 / sqrt(0.913859) = 4.832840 GHz
    assert window.f_top_wcs_hz == pytest.approx(5.340490e9, rel=1e-6)
    assert window.f_bottom_bcs_hz == pytest.approx(4.832840e9, rel=1e-6)
    assert window.f_top_margin_hz == pytest.approx(40.490e6, rel=1e-4)
    assert window.f_bottom_margin_hz == pytest.approx(67.160e6, rel=1e-4)


def test_largest_mim_share():
    # ((5.55 / 5.3)^2 - 1) / 0.1 = 0.965646
    bound = tuning_window(1.1e-9, 0.965646, LIMITS)
    assert bound.mim_fraction_most == pytest.approx(0.965646, rel=1e-5)
    assert bound.f_top_wcs_hz == pytest.approx(5.3e9, rel=1e-6)


def test_all_mim_misses_top_limit():
    # 5.55 / sqrt(1.1) = 5.291719 GHz, below 5.3 GHz
    bound = tuning_window(1.1e-9, 1.0, LIMITS)
    assert bound.f_top_wcs_hz == pytest.approx(5.291719e9, rel=1e-6)
    assert bound.f_top_margin_hz < 0


def test_no_mim_leaves_top_alone():
    window = tuning_window(1.1e-9, 0.0, LIMITS)
    assert window.f_top_wcs_hz == pytest.approx(5.55e9, rel=1e-12)


# ----------------------------------------------------------------------------
# Garbled input
# ----------------------------------------------------------------------------


def test_swapped_targets_are_refused():
    with pytest.raises(ValueError, match="must lie above f_bottom_hz"):
        tuning_window(1.1e-9, 0.8, LIMITS, f_top_hz=4.62e9, f_bottom_hz=5.55e9)


@pytest.mark.parametrize("fraction", [-0.1, 1.5, "0.8", None, True])
def test_garbled_mim_fraction_is_refused(fraction):
    with pytest.raises(ValueError, match="mim_fraction"):
        tuning_window(1.1e-9, fraction, LIMITS)


def test_garbled_inductance_is_refused():
    with pytest.raises(ValueError, match="inductance_h"):
        tuning_window("1.1n", 0.8, LIMITS)


# ----------------------------------------------------------------------------
# Specification limits
# ----------------------------------------------------------------------------


def test_limits_from_signoff():
    assert spec_limits(LIMITS_FILE) == SpecLimits(f_top_min_hz=5.3e9, f_bottom_max_hz=4.9e9)


def test_missing_limits_file(tmp_path):
    with pytest.raises(FileNotFoundError, match="limits file missing: .*absent.toml"):
        spec_limits(tmp_path / "absent.toml")


def write_limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


F_TOP_ROW = '[[spec]]\nname = "f_top"\nmin = 5.3\nunit = "GHz"\n'
F_BOTTOM_ROW = '[[spec]]\nname = "f_bottom"\nmax = 4900\nunit = "MHz"\n'


def test_limits_in_other_unit(tmp_path):
    limits = spec_limits(write_limits(tmp_path, F_TOP_ROW + F_BOTTOM_ROW))
    assert limits.f_bottom_max_hz == pytest.approx(4.9e9, rel=1e-12)


def test_missing_row(tmp_path):
    with pytest.raises(ValueError, match="expected one \\[\\[spec\\]\\] row 'f_bottom', found 0"):
        spec_limits(write_limits(tmp_path, F_TOP_ROW))


def test_repeated_row(tmp_path):
    with pytest.raises(ValueError, match="row 'f_top', found 2"):
        spec_limits(write_limits(tmp_path, F_TOP_ROW + F_TOP_ROW + F_BOTTOM_ROW))


def test_row_without_bound(tmp_path):
    with pytest.raises(ValueError, match="row 'f_top' has no min limit"):
        spec_limits(write_limits(tmp_path, F_TOP_ROW.replace("min", "max") + F_BOTTOM_ROW))


def test_row_with_unknown_unit(tmp_path):
    with pytest.raises(ValueError, match="row 'f_top' has unit 'V'"):
        spec_limits(write_limits(tmp_path, F_TOP_ROW.replace("GHz", "V") + F_BOTTOM_ROW))


def test_unreadable_limits(tmp_path):
    with pytest.raises(ValueError, match="unreadable TOML"):
        spec_limits(write_limits(tmp_path, "[[spec]\n"))

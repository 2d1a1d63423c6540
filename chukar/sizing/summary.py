# ----------------------------------------------------------------------------
# summary.py    table of the sizing figures
# ----------------------------------------------------------------------------

from pathlib import Path

from chukar.sizing.inductor import provisional_spiral
from chukar.sizing.window import spec_limits, tuning_window

LIMITS_FILE = Path(__file__).resolve().parents[2] / "signoff" / "dco.limits.toml"

# Until the capacitance budget gives the real MIM share, the whole tank is
# taken as MIM area, which bounds both corner frequencies.
MIM_FRACTION_BOUND = 1.0


def rows() -> list[tuple[str, float, str]]:
    spiral = provisional_spiral()
    inductance_h = spiral.current_sheet_h()
    window = tuning_window(inductance_h, MIM_FRACTION_BOUND, spec_limits(LIMITS_FILE))

    return [
        # inductor
        ("spiral width", spiral.width_nm / 1000, "um"),
        ("spiral spacing", spiral.spacing_nm / 1000, "um"),
        ("spiral inner diameter", spiral.inner_diameter_nm / 1000, "um"),
        ("spiral outer diameter", spiral.outer_diameter_nm / 1000, "um"),
        ("spiral turns", spiral.turns, ""),
        ("L, current sheet", inductance_h * 1e9, "nH"),
        ("L, modified Wheeler", spiral.wheeler_h() * 1e9, "nH"),
        # window
        ("f_top target", window.f_top_hz * 1e-9, "GHz"),
        ("f_bottom target", window.f_bottom_hz * 1e-9, "GHz"),
        ("C_top", window.capacitance_top_f * 1e15, "fF"),
        ("C_bottom", window.capacitance_bottom_f * 1e15, "fF"),
        ("C_bottom / C_top", window.capacitance_ratio, ""),
        ("coarse step", window.coarse_step_f * 1e15, "fF"),
        ("fine step", window.fine_step_f * 1e15, "fF"),
        ("top step / window mean", window.coarse_step_top_ratio, ""),
        ("bottom step / window mean", window.coarse_step_bottom_ratio, ""),
        ("sweep first step / mean", window.sweep_step_first_ratio, ""),
        ("sweep last step / mean", window.sweep_step_last_ratio, ""),
        # MIM corners
        ("MIM share of C_top", window.mim_fraction, ""),
        ("f_top, MIM wcs", window.f_top_wcs_hz * 1e-9, "GHz"),
        ("f_top limit, min", window.f_top_min_hz * 1e-9, "GHz"),
        ("f_bottom, MIM bcs", window.f_bottom_bcs_hz * 1e-9, "GHz"),
        ("f_bottom limit, max", window.f_bottom_max_hz * 1e-9, "GHz"),
        ("largest MIM share for f_top", window.mim_fraction_most, ""),
    ]


def main() -> None:
    table = rows()
    width = max(len(label) for label, _, _ in table)
    for label, value, unit in table:
        number = f"{value:>10d}" if isinstance(value, int) else f"{value:>10.4f}"
        print(f"{label:<{width}}  {number}  {unit}".rstrip())


if __name__ == "__main__":
    main()

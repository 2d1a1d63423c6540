# ----------------------------------------------------------------------------
# summary.py    table of the sizing figures
# ----------------------------------------------------------------------------

import tempfile
from pathlib import Path

from chukar.sizing import unit
from chukar.sizing.inductor import provisional_spiral
from chukar.sizing.window import spec_limits, tuning_window

LIMITS_FILE = Path(__file__).resolve().parents[2] / "signoff" / "dco.limits.toml"

# Until the capacitance budget gives the real MIM share, the whole tank is
# taken as MIM area, which bounds both corner frequencies.
MIM_FRACTION_BOUND = 1.0


def window():
    inductance_h = provisional_spiral().current_sheet_h()
    return tuning_window(inductance_h, MIM_FRACTION_BOUND, spec_limits(LIMITS_FILE))


def unit_steps_f() -> dict[str, float]:
    """Differential step of each switched-capacitor cell."""
    sized = window()
    return {"sc_unit": sized.coarse_step_f, "sc_fine": sized.fine_step_f}


def unit_rows(folder) -> list[tuple[str, float, str]]:
    table = []
    for name, (sizes, figures) in unit.sized_units(unit_steps_f(), folder).items():
        table += [
            (f"{name} MIM side", sizes.mim_side_nm / 1000, "um"),
            (f"{name} switch W", sizes.switch_w_nm / 1000, "um"),
            (f"{name} pull-down W / L", f"{sizes.pull_down_w_nm / 1000:g} / {sizes.pull_down_l_nm / 1000:g}", "um"),
            (f"{name} pull-up W / L", f"{sizes.pull_up_w_nm / 1000:g} / {sizes.pull_up_l_nm / 1000:g}", "um"),
            (f"{name} switch on-resistance", figures.switch_on_ohm, "ohm"),
            (f"{name} terminal capacitance", figures.terminal_cap_f * 1e15, "fF"),
            (f"{name} on capacitance", figures.on_cap_f * 1e15, "fF"),
            (f"{name} off capacitance", figures.off_cap_f * 1e15, "fF"),
            (f"{name} step", figures.step_cap_f * 1e15, "fF"),
            (f"{name} on-state Q at 5 GHz", figures.on_q, ""),
            (f"{name} off-state Q at 5 GHz", figures.off_q, ""),
            (f"{name} off-state Q, NQS models", figures.off_q_nqs, ""),
            (f"{name} bias time constant", figures.bias_time_constant_s * 1e9, "ns"),
            (f"{name} bias rise to 63 %", figures.bias_rise_63_s * 1e9, "ns"),
        ]
    return table


def rows() -> list[tuple[str, float, str]]:
    spiral = provisional_spiral()
    inductance_h = spiral.current_sheet_h()
    sized = window()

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
        ("f_top target", sized.f_top_hz * 1e-9, "GHz"),
        ("f_bottom target", sized.f_bottom_hz * 1e-9, "GHz"),
        ("C_top", sized.capacitance_top_f * 1e15, "fF"),
        ("C_bottom", sized.capacitance_bottom_f * 1e15, "fF"),
        ("C_bottom / C_top", sized.capacitance_ratio, ""),
        ("coarse step", sized.coarse_step_f * 1e15, "fF"),
        ("fine step", sized.fine_step_f * 1e15, "fF"),
        ("top step / window mean", sized.coarse_step_top_ratio, ""),
        ("bottom step / window mean", sized.coarse_step_bottom_ratio, ""),
        ("sweep first step / mean", sized.sweep_step_first_ratio, ""),
        ("sweep last step / mean", sized.sweep_step_last_ratio, ""),
        # MIM corners
        ("MIM share of C_top", sized.mim_fraction, ""),
        ("f_top, MIM wcs", sized.f_top_wcs_hz * 1e-9, "GHz"),
        ("f_top limit, min", sized.f_top_min_hz * 1e-9, "GHz"),
        ("f_bottom, MIM bcs", sized.f_bottom_bcs_hz * 1e-9, "GHz"),
        ("f_bottom limit, max", sized.f_bottom_max_hz * 1e-9, "GHz"),
        ("largest MIM share for f_top", sized.mim_fraction_most, ""),
    ]


def main() -> None:
    with tempfile.TemporaryDirectory() as folder:
        table = rows() + unit_rows(folder)
    width = max(len(label) for label, _, _ in table)
    for label, value, units in table:
        if isinstance(value, str):
            number = f"{value:>10}"
        elif isinstance(value, int):
            number = f"{value:>10d}"
        else:
            number = f"{value:>10.4f}"
        print(f"{label:<{width}}  {number}  {units}".rstrip())


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# window.py    tuning window of the coarse and fine banks
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass
from pathlib import Path

from chukar.sizing.inductor import tank_spiral
from chukar.sizing.tank import check_positive, tank_capacitance, tank_frequency

LIMITS_FILE = Path(__file__).resolve().parents[2] / "signoff" / "dco.limits.toml"

# ----------------------------------------------------------------------------
# Targets at TT, 27 C, 1.2 V
# ----------------------------------------------------------------------------

F_TOP_HZ = 5.55e9
F_BOTTOM_HZ = 4.62e9

COARSE_UNITS = 63
FINE_UNITS = 8
FINE_SHARE = 0.25
MIM_SPREAD = 0.10

# the highest code adds every coarse unit and every fine cell
WINDOW_STEPS = COARSE_UNITS + FINE_UNITS * FINE_SHARE

FREQUENCY_UNITS = {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9}

# The window takes the whole tank as MIM area, a bound. The range at the
# MIM corners is held by the budget's corner frequencies instead.
MIM_FRACTION_BOUND = 1.0


# ----------------------------------------------------------------------------
# Specification limits
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class SpecLimits:
    f_top_min_hz: float
    f_bottom_max_hz: float


def spec_limit_hz(rows: list, name: str, bound: str, path: Path) -> float:
    matches = [row for row in rows if row.get("name") == name]
    if len(matches) != 1:
        raise ValueError(f"{path}: expected one [[spec]] row {name!r}, found {len(matches)}")
    row = matches[0]
    if bound not in row:
        raise ValueError(f"{path}: row {name!r} has no {bound} limit")
    unit = row.get("unit")
    if unit not in FREQUENCY_UNITS:
        raise ValueError(f"{path}: row {name!r} has unit {unit!r}, not one of {', '.join(FREQUENCY_UNITS)}")
    return check_positive(f"{name}.{bound}", row[bound]) * FREQUENCY_UNITS[unit]


def spec_limits(path) -> SpecLimits:
    """The f_top minimum and f_bottom maximum of a limits file, in Hz."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"limits file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: unreadable TOML: {error}") from error
    rows = table.get("spec", [])
    return SpecLimits(
        f_top_min_hz=spec_limit_hz(rows, "f_top", "min", path),
        f_bottom_max_hz=spec_limit_hz(rows, "f_bottom", "max", path),
    )


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Window:
    inductance_h: float
    f_top_hz: float
    f_bottom_hz: float

    # tank capacitance at the lowest and highest code
    capacitance_top_f: float
    capacitance_bottom_f: float
    capacitance_ratio: float
    coarse_step_f: float
    fine_step_f: float

    # frequency step per coarse unit at each end over the mean of the window
    coarse_step_top_ratio: float
    coarse_step_bottom_ratio: float

    # first and last step of the coarse sweep at fine 0 over its own mean
    sweep_step_first_ratio: float
    sweep_step_last_ratio: float

    # every MIM moved by MIM_SPREAD
    mim_fraction: float
    f_top_wcs_hz: float
    f_bottom_bcs_hz: float
    f_top_min_hz: float
    f_bottom_max_hz: float
    f_top_margin_hz: float
    f_bottom_margin_hz: float
    mim_fraction_most: float


def tuning_window(
    inductance_h: float,
    mim_fraction: float,
    limits: SpecLimits,
    f_top_hz: float = F_TOP_HZ,
    f_bottom_hz: float = F_BOTTOM_HZ,
) -> Window:
    """The bank steps and the MIM corners for one inductance.

    mim_fraction is the share of the tank capacitance at the lowest code that
    is MIM area capacitance. mim_fraction_most is the largest share that keeps
    f_top at MIM wcs on its limit.
    """
    inductance_h = check_positive("inductance_h", inductance_h)
    f_top_hz = check_positive("f_top_hz", f_top_hz)
    f_bottom_hz = check_positive("f_bottom_hz", f_bottom_hz)
    if f_top_hz <= f_bottom_hz:
        raise ValueError(f"f_top_hz = {f_top_hz:g} must lie above f_bottom_hz = {f_bottom_hz:g}")
    if isinstance(mim_fraction, bool) or not isinstance(mim_fraction, (int, float)) or not 0 <= mim_fraction <= 1:
        raise ValueError(f"mim_fraction = {mim_fraction!r} must lie in 0 to 1")

    # steps
    capacitance_top = tank_capacitance(f_top_hz, inductance_h)
    capacitance_bottom = tank_capacitance(f_bottom_hz, inductance_h)
    coarse_step = (capacitance_bottom - capacitance_top) / WINDOW_STEPS

    # step ratios at the ends of the window
    window_mean_hz = (f_top_hz - f_bottom_hz) / WINDOW_STEPS
    top_step_hz = f_top_hz * coarse_step / (2 * capacitance_top)
    bottom_step_hz = f_bottom_hz * coarse_step / (2 * capacitance_bottom)

    # coarse sweep at fine 0
    codes = range(COARSE_UNITS + 1)
    sweep = [tank_frequency(inductance_h, capacitance_top + code * coarse_step) for code in codes]
    sweep_mean_hz = (sweep[0] - sweep[-1]) / COARSE_UNITS

    # MIM corners
    # The bank capacitance added at the highest code is counted as MIM area
    # in full. That overstates the bcs shift of f_bottom, which is the safe side.
    mim_top = mim_fraction * capacitance_top
    mim_bottom = mim_top + capacitance_bottom - capacitance_top
    f_top_wcs = tank_frequency(inductance_h, capacitance_top + MIM_SPREAD * mim_top)
    f_bottom_bcs = tank_frequency(inductance_h, capacitance_bottom - MIM_SPREAD * mim_bottom)
    mim_fraction_most = ((f_top_hz / limits.f_top_min_hz) ** 2 - 1) / MIM_SPREAD

    return Window(
        inductance_h=inductance_h,
        f_top_hz=f_top_hz,
        f_bottom_hz=f_bottom_hz,
        capacitance_top_f=capacitance_top,
        capacitance_bottom_f=capacitance_bottom,
        capacitance_ratio=capacitance_bottom / capacitance_top,
        coarse_step_f=coarse_step,
        fine_step_f=coarse_step * FINE_SHARE,
        coarse_step_top_ratio=top_step_hz / window_mean_hz,
        coarse_step_bottom_ratio=bottom_step_hz / window_mean_hz,
        sweep_step_first_ratio=(sweep[0] - sweep[1]) / sweep_mean_hz,
        sweep_step_last_ratio=(sweep[-2] - sweep[-1]) / sweep_mean_hz,
        mim_fraction=float(mim_fraction),
        f_top_wcs_hz=f_top_wcs,
        f_bottom_bcs_hz=f_bottom_bcs,
        f_top_min_hz=limits.f_top_min_hz,
        f_bottom_max_hz=limits.f_bottom_max_hz,
        f_top_margin_hz=f_top_wcs - limits.f_top_min_hz,
        f_bottom_margin_hz=limits.f_bottom_max_hz - f_bottom_bcs,
        mim_fraction_most=mim_fraction_most,
    )


# ----------------------------------------------------------------------------
# The design's window
# ----------------------------------------------------------------------------


def design_window() -> Window:
    """The window of the tank spiral against the limits file."""
    return tuning_window(tank_spiral().current_sheet_h(), MIM_FRACTION_BOUND, spec_limits(LIMITS_FILE))


def unit_steps_f() -> dict[str, float]:
    """Differential step of each switched-capacitor cell."""
    sized = design_window()
    return {"sc_unit": sized.coarse_step_f, "sc_fine": sized.fine_step_f}

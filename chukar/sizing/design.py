# ----------------------------------------------------------------------------
# design.py    the sized tank, core and units together
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from chukar.primitives.core import CoreSizes
from chukar.sizing import budget, core, unit
from chukar.sizing.inductor import Spiral, tank_spiral
from chukar.sizing.window import F_TOP_HZ, LIMITS_FILE, Window, design_window
from chukar.spice import corners_from_limits

# corners at which the DC point must hold saturation
DC_CORNERS = ("ss_m40_1v08", "ff_125_1v32")
TYPICAL = "tt"


@dataclass(frozen=True)
class Design:
    spiral: Spiral
    window: Window
    core: CoreSizes
    units: dict
    corners: dict
    fixed_cap_f: float

    def tank(self, corner: str, coarse_code: int, fine_code: int) -> budget.Tank:
        return budget.tank_at(self.corners[corner], self.spiral, coarse_code, fine_code, self.fixed_cap_f)

    @property
    def typical(self) -> budget.CornerFigures:
        return self.corners[TYPICAL]


def sized_design(folder) -> Design:
    """Size the units, solve the core at every corner of the limits file and
    fill the tank with the fixed MIM."""
    folder = Path(folder)
    chosen = tank_spiral()
    units = unit.design_units(folder / "units")
    sizes = core.design()
    corners = corners_from_limits(LIMITS_FILE)
    figures = budget.all_corner_figures(corners, sizes, {name: pair[0] for name, pair in units.items()}, folder / "corners")
    fixed = budget.fixed_cap_f(figures[TYPICAL], chosen, F_TOP_HZ)
    return Design(chosen, design_window(), sizes, units, figures, fixed)



# ----------------------------------------------------------------------------
# Choice of L
# ----------------------------------------------------------------------------

INDUCTANCE_CHOICES_H = (1.0e-9, 1.1e-9, 1.2e-9, 1.3e-9)


@dataclass(frozen=True)
class Choice:
    inductance_h: float
    spiral: Spiral | None
    q: float | None
    fixed_cap_f: float | None


def inductance_choices(design: Design) -> list[Choice]:
    """The fixed MIM that each L would leave at TT, the lowest code.

    The banks are scaled from the sized ones by the inverse of L, as their
    steps follow the window's capacitance. The core, routes and loads stay.
    An estimate, because the units are not sized again for each L.
    """
    typical = design.tank(TYPICAL, 0, 0)
    banks = sum(item.capacitance_f for item in typical.items if item.name.startswith("sc_"))
    others = sum(item.capacitance_f for item in typical.items if not item.name.startswith(("sc_", "fixed")))
    reference_h = design.spiral.current_sheet_h()
    choices = []
    for inductance in INDUCTANCE_CHOICES_H:
        try:
            chosen = tank_spiral(inductance)
        except ValueError:
            choices.append(Choice(inductance, None, None, None))
            continue
        needed = budget.needed_cap_f(chosen, F_TOP_HZ, typical.temp_c, typical.route_ohm, typical.route_h)
        fixed = needed - others - banks * reference_h / chosen.current_sheet_h()
        choices.append(Choice(inductance, chosen, chosen.q(5e9, 27.0), fixed))
    return choices

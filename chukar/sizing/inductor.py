# ----------------------------------------------------------------------------
# inductor.py    inductance of the octagonal inductor2 spiral
# ----------------------------------------------------------------------------
# L follows S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee,
# "Simple accurate expressions for planar spiral inductances", IEEE JSSC,
# 1999, Section II. Diameters are measured across the flats of the octagon,
# as inductor2 draws them.

import math
from dataclasses import dataclass, field

from chukar.kit import Kit, KitError, default_kit
from chukar.primitives.devices import check_length
from chukar.units import nm_to_spice, parse_si

# ----------------------------------------------------------------------------
# Provisional choice
# ----------------------------------------------------------------------------
# The final L is chosen with the capacitance budget of a later issue. Until
# then the tuning window is sized around 1.1 nH on this two-turn spiral.

TARGET_INDUCTANCE_H = 1.1e-9
INDUCTANCE_RANGE_H = (1.0e-9, 1.3e-9)
WIDTH_NM = 10_000
SPACING_NM = 3_000
TURNS = 2

# ----------------------------------------------------------------------------
# Octagon coefficients
# ----------------------------------------------------------------------------

MU_0 = 4e-7 * math.pi

CURRENT_SHEET_C1 = 1.07
CURRENT_SHEET_C2 = 2.29
CURRENT_SHEET_C3 = 0.0
CURRENT_SHEET_C4 = 0.19

WHEELER_K1 = 2.25
WHEELER_K2 = 3.55

# inductor2 works on its own 0.01 um step and moves each turn out by
# s + w + 0.01 um, so every gap is drawn 10 nm wider than s.
PCELL_STEP_NM = 10


# ----------------------------------------------------------------------------
# Spiral
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Spiral:
    width_nm: int
    spacing_nm: int
    inner_diameter_nm: int
    turns: int
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        for name in ("width_nm", "spacing_nm", "inner_diameter_nm"):
            check_length(self.kit, name, getattr(self, name))
        if isinstance(self.turns, bool) or not isinstance(self.turns, int):
            raise ValueError(f"turns must be an integer, not {self.turns!r}")
        if self.turns < 1:
            raise ValueError(f"turns = {self.turns} must be at least 1")

        # The PCell snaps half the width and half the diameter to the grid,
        # so an odd number of grid steps would be drawn one step smaller.
        pair = 2 * self.kit.grid_nm
        for name in ("width_nm", "inner_diameter_nm"):
            value = getattr(self, name)
            if value % pair:
                raise ValueError(f"inductor2: {name} = {value} nm is not a multiple of {pair} nm")

        width_least = self.kit.rule_nm("TM2_a")
        if self.width_nm < width_least:
            raise ValueError(f"TM2_a: width_nm = {self.width_nm} is below the TopMetal2 width {width_least} nm")
        spacing_least = self.kit.rule_nm("TM2_b")
        if self.spacing_nm < spacing_least:
            raise ValueError(
                f"TM2_b: spacing_nm = {self.spacing_nm} is below the TopMetal2 space {spacing_least} nm"
            )

    # ------------------------------------------------------------------------
    # Geometry
    # ------------------------------------------------------------------------

    @property
    def outer_diameter_nm(self) -> int:
        gap = self.spacing_nm + PCELL_STEP_NM
        return self.inner_diameter_nm + 2 * self.turns * self.width_nm + 2 * (self.turns - 1) * gap

    @property
    def average_diameter_m(self) -> float:
        return (self.outer_diameter_nm + self.inner_diameter_nm) / 2 * 1e-9

    @property
    def fill_ratio(self) -> float:
        outer, inner = self.outer_diameter_nm, self.inner_diameter_nm
        return (outer - inner) / (outer + inner)

    # ------------------------------------------------------------------------
    # Inductance
    # ------------------------------------------------------------------------

    def current_sheet_h(self) -> float:
        rho = self.fill_ratio
        shape = math.log(CURRENT_SHEET_C2 / rho) + CURRENT_SHEET_C3 * rho + CURRENT_SHEET_C4 * rho**2
        return MU_0 * self.turns**2 * self.average_diameter_m * CURRENT_SHEET_C1 / 2 * shape

    def wheeler_h(self) -> float:
        return WHEELER_K1 * MU_0 * self.turns**2 * self.average_diameter_m / (1 + WHEELER_K2 * self.fill_ratio)

    # ------------------------------------------------------------------------
    # PCell
    # ------------------------------------------------------------------------

    def pcell_params(self) -> dict:
        return {
            "w": nm_to_spice(self.width_nm),
            "s": nm_to_spice(self.spacing_nm),
            "d": nm_to_spice(self.inner_diameter_nm),
            "nr_r": self.turns,
        }

    def check_pcell(self) -> None:
        """Check against the limits that inductor2 itself declares.

        The technology file does not hold these limits, so they are read from
        the loaded PCell, which needs klayout. The PCell enlarges a diameter
        below its minimum without notice, which would change L, so that
        minimum is computed by the PCell's own function.
        """
        library = self.kit.device_library()
        declaration = library.layout().pcell_declaration("inductor2")
        if declaration is None:
            raise KitError("SG13_dev has no inductor2 PCell")
        defaults = {parameter.name: parameter.default for parameter in declaration.get_parameters()}
        try:
            width_least = round(parse_si(defaults["Wmin"]) * 1e9)
            spacing_least = round(parse_si(defaults["Smin"]) * 1e9)
            turns_least = int(defaults["minNr_t"])
        except KeyError as missing:
            raise KitError(f"inductor2 declares no {missing}") from None

        from sg13g2_pycell_lib.ihp.utility_functions import inductor_minD

        diameter_least = round(
            inductor_minD(self.width_nm / 1000, self.spacing_nm / 1000, self.turns, PCELL_STEP_NM / 1000) * 1000
        )

        if self.width_nm < width_least:
            raise ValueError(f"inductor2 Wmin: width_nm = {self.width_nm} is below {width_least} nm")
        if self.spacing_nm < spacing_least:
            raise ValueError(f"inductor2 Smin: spacing_nm = {self.spacing_nm} is below {spacing_least} nm")
        if self.turns < turns_least:
            raise ValueError(f"inductor2 minNr_t: turns = {self.turns} is below {turns_least}")
        if self.inner_diameter_nm < diameter_least:
            raise ValueError(
                f"inductor2 minimum diameter: inner_diameter_nm = {self.inner_diameter_nm} is below "
                f"{diameter_least} nm for this width, spacing and turns"
            )


# ----------------------------------------------------------------------------
# Choice for a target inductance
# ----------------------------------------------------------------------------


def choose_spiral(
    target_h: float = TARGET_INDUCTANCE_H,
    width_nm: int = WIDTH_NM,
    spacing_nm: int = SPACING_NM,
    turns: int = TURNS,
    kit: Kit | None = None,
) -> Spiral:
    """The inner diameter whose current-sheet L lies closest to the target.

    Width, spacing and turns are held, and the diameter is searched on the
    steps the PCell can draw. L rises with the diameter, so a bisection finds
    the two neighbours of the target.
    """
    least, most = INDUCTANCE_RANGE_H
    if isinstance(target_h, bool) or not isinstance(target_h, (int, float)) or not least <= target_h <= most:
        raise ValueError(f"target_h = {target_h!r} lies outside {least * 1e9:g} to {most * 1e9:g} nH")
    kit = kit or default_kit()
    step_nm = 2 * kit.grid_nm

    def spiral(index: int) -> Spiral:
        return Spiral(width_nm, spacing_nm, index * step_nm, turns, kit)

    if spiral(1).current_sheet_h() >= target_h:
        raise ValueError(f"no inner diameter reaches {target_h * 1e9:g} nH, the width and turns alone exceed it")

    lower, upper = 1, 2
    while spiral(upper).current_sheet_h() < target_h:
        lower, upper = upper, upper * 2
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if spiral(middle).current_sheet_h() < target_h:
            lower = middle
        else:
            upper = middle

    below, above = spiral(lower), spiral(upper)
    if target_h - below.current_sheet_h() <= above.current_sheet_h() - target_h:
        return below
    return above


def provisional_spiral(kit: Kit | None = None) -> Spiral:
    return choose_spiral(kit=kit)

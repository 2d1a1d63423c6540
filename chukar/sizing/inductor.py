# ----------------------------------------------------------------------------
# inductor.py    inductance and loss of the octagonal inductor2 spiral
# ----------------------------------------------------------------------------
# L follows S. S. Mohan, M. del Mar Hershenson, S. P. Boyd and T. H. Lee,
# "Simple accurate expressions for planar spiral inductances", IEEE JSSC,
# 1999, Section II. Diameters are measured across the flats of the octagon,
# as inductor2 draws them.
#
# The loss and parasitics form the single-pi network of C. P. Yue and
# S. S. Wong, "Physical modeling of spiral inductors on silicon", IEEE Trans.
# Electron Devices, 2000. The same network is written by hand for ngspice in
# models/inductor2.lib, and the two must be changed together.

import math
from dataclasses import dataclass, field

from chukar.kit import Kit, KitError, default_kit
from chukar.primitives.devices import check_length
from chukar.units import nm_to_spice, parse_si

# ----------------------------------------------------------------------------
# Tank inductance
# ----------------------------------------------------------------------------
# 1.1 nH leaves about 173 fF of fixed MIM in the capacitance budget, which
# is kept as the reserve for the core's wiring until it is extracted. The
# first drawing's spiral stays as provisional_spiral for its tests.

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

# perimeter of an octagon over its diameter across the flats
OCTAGON_PERIMETER = 8 * math.tan(math.pi / 8)

# ----------------------------------------------------------------------------
# PCell leads and crossovers
# ----------------------------------------------------------------------------
# Read from the inductor2 PCell code of the kit. The outer turn is drawn
# 30 um above the pin centres, and both leads run straight up to TopVia2
# fields on the ends of the innermost turn. The leads are TopMetal2 for one
# turn and TopMetal1 otherwise. Between turns the path crosses over at a
# 45 degree jog, once in TopMetal2 and once in a TopMetal1 underpass, and
# the PCell places the jog at x_via = w / sqrt(2) + s / 2 + 0.4143 s + 20 nm.

LEAD_RISE_M     = 30e-6
CROSSOVER_SLOPE = 0.4143
CROSSOVER_ADD_M = 20e-9

# ----------------------------------------------------------------------------
# Metals and substrate
# ----------------------------------------------------------------------------
# SG13G2 Process Specification Rev. 1.2. Sheet resistances and temperature
# coefficients (typical) are from Section 2.13, thicknesses from Section
# 2.16. The bulk resistivity is the 50 ohm cm of Section 1.1 (Fig. 1.1.1) and
# of RSBLK in Section 2.13, and its permittivity that of Fig. 1.1.1. The
# 3.75 um epi layer of Fig. 1.1.1 is left out of the substrate.


@dataclass(frozen=True)
class Metal:
    name: str
    sheet_ohm: float
    tc1_per_k: float
    thickness_m: float


TOPMETAL2 = Metal("TopMetal2", 11e-3, 3800e-6, 3000e-9)
TOPMETAL1 = Metal("TopMetal1", 18e-3, 3700e-6, 2000e-9)

SUBSTRATE_OHM_M       = 0.5
SILICON_PERMITTIVITY  = 11.9
EPSILON_0             = 8.8541878128e-12

# Section 1.2 gives the temperature coefficients for -40 C < T < 125 C
REFERENCE_TEMP_C = 27.0
TEMP_RANGE_C     = (-40.0, 125.0)

# the ngspice model holds the resistance at this frequency
MODEL_FREQUENCY_HZ = 5e9

# ----------------------------------------------------------------------------
# Tank choice
# ----------------------------------------------------------------------------
# The PCell's least space of 2.1 um would let a 15 um width reach 1.1 nH above
# the PCell's minimum diameter, for Q 13.9 against 13.2. The model leaves out
# the current crowding between turns, which grows as they close up, so that
# gain is not trusted and the space stays at 3 um.

TANK_SPACING_NM = 3_000
TANK_TURNS      = (2, 3)
TANK_WIDTHS_NM  = tuple(range(6_000, 20_001, 1_000))
TANK_Q_LEAST    = 12.0

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------


def check_number(name: str, value, positive: bool = False, least: float | None = None) -> float:
    """A finite real number, refusing strings, booleans and None."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} must be finite")
    if positive and value <= 0:
        raise ValueError(f"{name} = {value!r} must be positive")
    if least is not None and value < least:
        raise ValueError(f"{name} = {value!r} must be at least {least:g}")
    return float(value)


def check_frequency(frequency_hz) -> float:
    return check_number("frequency_hz", frequency_hz, positive=True)


def check_temperature(temp_c) -> float:
    temp_c = check_number("temp_c", temp_c)
    least, most = TEMP_RANGE_C
    if not least <= temp_c <= most:
        raise ValueError(
            f"temp_c = {temp_c:g} C lies outside {least:g} to {most:g} C, where the process "
            "specification gives the temperature coefficients"
        )
    return temp_c


def check_target(target_h) -> float:
    least, most = INDUCTANCE_RANGE_H
    if isinstance(target_h, bool) or not isinstance(target_h, (int, float)) or not least <= target_h <= most:
        raise ValueError(f"target_h = {target_h!r} lies outside {least * 1e9:g} to {most * 1e9:g} nH")
    return float(target_h)


# ----------------------------------------------------------------------------
# Magic's extraction table
# ----------------------------------------------------------------------------
# TopMetal2 is metal7 in Magic. Units are aF/um2 for area and aF/um for the
# perimeter. The two numbers of defaultsidewall are B in aF and an offset
# c in um, and the coupling per unit length at an edge separation s is
# B / (s + c). Magic Maintainer's Manual #2: The Technology File, Extract
# section, makes parallel-wire coupling inversely proportional to the edge
# separation. The table's section is marked as generated by capiche, whose
# coefficient script fits the coupling of two wires to B / (s + c).
#
# The same manual says the value of the older sidewall keyword is half the
# coupling, which would double C. Magic 8.3.629 was run on two parallel
# TopMetal2 wires 10 um wide and 200 um long with this table and extracted
# 9.278 fF at 3.01 um and 6.599 fF at 5 um apart. That is B L / (s + 1.89 um),
# the full value with the offset rounded to 0.01 um, so B is used as it
# stands.

MAGIC_METAL   = "allm7 metal7"
MAGIC_FIGURES = {"defaultareacap": 1, "defaultperimeter": 1, "defaultsidewall": 2}


def magic_topmetal2(kit: Kit) -> dict:
    """TopMetal2 figures of the nominal style, as lists of floats."""
    return {key: kit.magic_figures(key, MAGIC_METAL, count) for key, count in MAGIC_FIGURES.items()}


def sidewall_cap_per_m(separation_m: float, kit: Kit | None = None) -> float:
    """Coupling of two parallel TopMetal2 edges, F per m of length."""
    separation_m = check_number("separation_m", separation_m, positive=True)
    scale_aF, offset_um = magic_topmetal2(kit or default_kit())["defaultsidewall"]
    denominator_um = separation_m * 1e6 + offset_um
    if denominator_um <= 0:
        raise KitError(f"defaultsidewall offset {offset_um} um leaves no coupling law at {separation_m * 1e6:g} um")
    return scale_aF * 1e-18 / denominator_um * 1e6


# ----------------------------------------------------------------------------
# Skin effect and temperature
# ----------------------------------------------------------------------------


def skin_factor_of(metal: Metal, frequency_hz: float) -> float:
    """AC over DC resistance of a strip carrying current on one side.

    C. P. Yue and S. S. Wong, 2000: the current falls off as exp(-z / delta)
    from one face, so R_ac / R_dc = t / (delta (1 - exp(-t / delta))). The
    crowding of the current across the width by the neighbouring turns is
    left out, so the loss at 5 GHz is somewhat low.
    """
    frequency_hz = check_frequency(frequency_hz)
    resistivity = metal.sheet_ohm * metal.thickness_m
    depth = math.sqrt(resistivity / (math.pi * frequency_hz * MU_0))
    ratio = metal.thickness_m / depth
    return ratio / -math.expm1(-ratio)


def temperature_factor(metal: Metal, temp_c: float) -> float:
    return 1 + metal.tc1_per_k * (check_temperature(temp_c) - REFERENCE_TEMP_C)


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

    @property
    def _width_m(self) -> float:
        return self.width_nm * 1e-9

    @property
    def _spacing_m(self) -> float:
        return self.spacing_nm * 1e-9

    @property
    def _gap_m(self) -> float:
        return (self.spacing_nm + PCELL_STEP_NM) * 1e-9

    def turn_perimeter_m(self, turn: int) -> float:
        """Centreline perimeter of one turn, counted from the innermost (0)."""
        if isinstance(turn, bool) or not isinstance(turn, int) or not 0 <= turn < self.turns:
            raise ValueError(f"turn = {turn!r} is not one of the {self.turns} turns")
        diameter = self.inner_diameter_nm * 1e-9 + self._width_m + 2 * turn * (self._width_m + self._gap_m)
        return OCTAGON_PERIMETER * diameter

    @property
    def _crossover_x_m(self) -> float:
        return self._width_m / math.sqrt(2) + (0.5 + CROSSOVER_SLOPE) * self._spacing_m + CROSSOVER_ADD_M

    @property
    def _crossover_span_m(self) -> float:
        """Horizontal run of one crossover between its via centres."""
        return 2 * self._crossover_x_m + self._width_m

    @property
    def _crossover_jog_m(self) -> float:
        """What the 45 degree jog over one turn pitch adds to the run."""
        return (math.sqrt(2) - 1) * (self._width_m + self._spacing_m)

    @property
    def _lead_x_m(self) -> float:
        """Half the opening of the innermost turn, out to the lead vias."""
        if self.turns <= 2:
            return (self._width_m + self._spacing_m) / 2
        return self._crossover_x_m + 1.5 * self._width_m + self._spacing_m

    @property
    def lead_metal(self) -> Metal:
        return TOPMETAL2 if self.turns == 1 else TOPMETAL1

    def lead_length_m(self) -> float:
        """Both PCell leads, from the pin centres to the innermost turn."""
        one = LEAD_RISE_M + (self.turns - 1) * (self._width_m + self._spacing_m) + self._width_m / 2
        return 2 * one

    def underpass_length_m(self) -> float:
        """TopMetal1 of the crossovers, between their via centres."""
        return (self.turns - 1) * (self._crossover_span_m + self._crossover_jog_m)

    def _turn_length_m(self) -> float:
        """TopMetal2 of the turns in series, without the leads."""
        perimeters = sum(self.turn_perimeter_m(turn) for turn in range(self.turns))
        crossovers = (self.turns - 1) * (self._crossover_jog_m - self._crossover_span_m)
        return perimeters - 2 * self._lead_x_m + crossovers

    def wire_length_m(self) -> float:
        """TopMetal2 centreline length that carries the current.

        The turns as octagons, less the opening at the innermost turn and
        the part of each crossover taken by the underpass, plus the leads of
        a one-turn spiral. Via landings beyond the via centres carry no
        current and are not counted.
        """
        length = self._turn_length_m()
        if self.lead_metal is TOPMETAL2:
            length += self.lead_length_m()
        return length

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
    # Resistance
    # ------------------------------------------------------------------------

    def _conductors(self) -> list[tuple[str, Metal, float]]:
        """(place, metal, length) of every piece in series, both leads as one."""
        return [
            ("core", TOPMETAL2, self._turn_length_m()),
            ("core", TOPMETAL1, self.underpass_length_m()),
            ("leads", self.lead_metal, self.lead_length_m()),
        ]

    def _resistance_ohm(self, place: str, frequency_hz: float | None, temp_c: float) -> float:
        total = 0.0
        for where, metal, length in self._conductors():
            if place in (where, "all"):
                ohm = metal.sheet_ohm * length / self._width_m * temperature_factor(metal, temp_c)
                if frequency_hz is not None:
                    ohm *= skin_factor_of(metal, frequency_hz)
                total += ohm
        return total

    def dc_resistance_ohm(self, temp_c: float = 27.0) -> float:
        """Pin to pin, the turns, underpasses and leads each on its own metal."""
        return self._resistance_ohm("all", None, temp_c)

    def skin_factor(self, frequency_hz: float = 5e9) -> float:
        """AC over DC resistance of the TopMetal2 turns."""
        return skin_factor_of(TOPMETAL2, frequency_hz)

    def series_resistance_ohm(self, frequency_hz: float = 5e9, temp_c: float = 27.0) -> float:
        """Each piece's DC resistance times the skin factor of its metal.

        The skin factor is taken at 27 C and not moved with temperature.
        """
        return self._resistance_ohm("all", check_frequency(frequency_hz), temp_c)

    # ------------------------------------------------------------------------
    # Capacitance and substrate
    # ------------------------------------------------------------------------

    def port_oxide_cap_f(self) -> float:
        """Half the TopMetal2 capacitance to substrate, by Magic's figures.

        Area and perimeter are those of the current-carrying TopMetal2. The
        via landings, the TopMetal1 leads and the shielding of the facing
        edges of adjacent turns are left out.
        """
        figures = magic_topmetal2(self.kit)
        length_um = self.wire_length_m() * 1e6
        area_um2 = length_um * self.width_nm / 1000
        perimeter_um = 2 * length_um
        total_aF = figures["defaultareacap"][0] * area_um2 + figures["defaultperimeter"][0] * perimeter_um
        return total_aF * 1e-18 / 2

    def substrate_ohm(self) -> float:
        """Substrate resistance under one port.

        The spiral is taken as a disc of its outer diameter on a half space,
        rho / (2 D), and each port spreads into half of it.
        """
        return 2 * SUBSTRATE_OHM_M / (2 * self.outer_diameter_nm * 1e-9)

    def substrate_cap_f(self) -> float:
        """In parallel with substrate_ohm, from the same spreading geometry."""
        return EPSILON_0 * SILICON_PERMITTIVITY * SUBSTRATE_OHM_M / self.substrate_ohm()

    def interturn_cap_f(self) -> float:
        """Port to port, from the sidewall coupling of adjacent turns.

        Each gap couples along the perimeter of its inner turn and sees V / n
        of the port voltage, so it counts C_gap / n^2.
        """
        per_m = sidewall_cap_per_m(self._gap_m, self.kit)
        gaps = sum(per_m * self.turn_perimeter_m(turn) for turn in range(self.turns - 1))
        return gaps / self.turns**2

    def parallel_cap_f(self) -> float:
        """Interturn C plus the two port branches in series, for the budget.

        Each port branch is taken as the oxide C in series with the substrate
        C, the substrate resistance being left out as open. The frequency
        dependence of the branches and any route capacitance are left out.
        """
        oxide, substrate = self.port_oxide_cap_f(), self.substrate_cap_f()
        branch = oxide * substrate / (oxide + substrate)
        return self.interturn_cap_f() + branch / 2

    # ------------------------------------------------------------------------
    # Network
    # ------------------------------------------------------------------------

    def impedance(
        self, frequency_hz: float, temp_c: float = 27.0, route_h: float = 0.0, route_ohm: float = 0.0
    ) -> complex:
        """Differential impedance of models/inductor2.lib with sub grounded.

        The resistances are those at 5 GHz whatever the frequency, as in the
        model. route_h and route_ohm are the model's lroute and rroute, the
        series loop of both routes, rroute at 27 C.
        """
        omega = 2 * math.pi * check_frequency(frequency_hz)
        temp_c = check_temperature(temp_c)
        route_h = check_number("route_h", route_h, least=0.0)
        route_ohm = check_number("route_ohm", route_ohm, least=0.0)

        core = complex(self._resistance_ohm("core", MODEL_FREQUENCY_HZ, temp_c), omega * self.current_sheet_h())
        core = 1 / (1 / core + 1j * omega * self.interturn_cap_f())
        substrate = 1 / (1 / self.substrate_ohm() + 1j * omega * self.substrate_cap_f())
        shunt = 1 / (1j * omega * self.port_oxide_cap_f()) + substrate
        spiral = 1 / (1 / core + 1 / (2 * shunt))

        leads = self._resistance_ohm("leads", MODEL_FREQUENCY_HZ, temp_c)
        routes = route_ohm * temperature_factor(TOPMETAL1, temp_c)
        return spiral + complex(leads + routes, omega * route_h)

    def q(self, frequency_hz: float = 5e9, temp_c: float = 27.0) -> float:
        z = self.impedance(frequency_hz, temp_c)
        return z.imag / z.real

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

    def spice(self, name: str, p: str, m: str, sub: str) -> str:
        """Instance of the inductor2 subcircuit of models/inductor2.lib."""
        values = " ".join(f"{key}={value}" for key, value in self.pcell_params().items())
        return f"X{name} {p} {m} {sub} inductor2 {values}"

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
    target_h = check_target(target_h)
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


# ----------------------------------------------------------------------------
# Tank spiral
# ----------------------------------------------------------------------------


def tank_candidates(target_h: float = TARGET_INDUCTANCE_H, kit: Kit | None = None) -> list[Spiral]:
    """Every width and turn count of the tank search that the PCell draws.

    A width and turn count whose L overshoots the target at the smallest
    diameter, or whose diameter lies below the PCell's minimum, drops out.
    """
    target_h = check_target(target_h)
    kit = kit or default_kit()
    candidates = []
    for turns in TANK_TURNS:
        for width_nm in TANK_WIDTHS_NM:
            try:
                spiral = choose_spiral(target_h, width_nm, TANK_SPACING_NM, turns, kit)
                spiral.check_pcell()
            except ValueError:
                continue
            candidates.append(spiral)
    return candidates


def highest_q(spirals, frequency_hz: float = 5e9, temp_c: float = 27.0) -> Spiral:
    spirals = list(spirals)
    if not spirals:
        raise ValueError("no spiral to choose from")
    return max(spirals, key=lambda spiral: spiral.q(frequency_hz, temp_c))


def tank_spiral(target_h: float = TARGET_INDUCTANCE_H, kit: Kit | None = None, least_q: float = TANK_Q_LEAST) -> Spiral:
    """The tank search's spiral of highest Q at 5 GHz and 27 C."""
    target_h = check_target(target_h)
    least_q = check_number("least_q", least_q, positive=True)
    candidates = tank_candidates(target_h, kit)
    if not candidates:
        raise ValueError(f"no width or turn count of the tank search draws {target_h * 1e9:g} nH")

    best = highest_q(candidates, MODEL_FREQUENCY_HZ, REFERENCE_TEMP_C)
    best_q = best.q(MODEL_FREQUENCY_HZ, REFERENCE_TEMP_C)
    if best_q < least_q:
        raise ValueError(
            f"the best tank spiral (w {best.width_nm} nm, {best.turns} turns) reaches Q {best_q:.3f} at "
            f"5 GHz and 27 C, below {least_q:g}"
        )
    return best

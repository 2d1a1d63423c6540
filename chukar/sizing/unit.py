# ----------------------------------------------------------------------------
# unit.py    switched-capacitor unit sizes and figures
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

from chukar import spice
from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MimDevice, MosDevice, Resistor, check_kit, check_length
from chukar.primitives.switched_cap import SwitchedCapUnit
from chukar.sizing.window import unit_steps_f
from chukar.spice import TYPICAL, Corner
from chukar.views.netlist import subcircuit

FREQUENCY_HZ  = 5e9
OMEGA         = 2 * math.pi * FREQUENCY_HZ
PROBE_V       = 1e-3
SWEEP_STEP_V  = 0.005

# Via stack from the Metal5 bottom plate down to the switch terminal, and
# the short Metal1 strap to the resistor head. An estimate until the cell
# is extracted.
DROP_WIRING_F = 0.2e-15

# The kit's model puts the resistor's capacitance at its two ends, which at
# 5 GHz misses that the resistor is a distributed RC line. The segmented
# model spreads the same capacitance over this many sections.
SEGMENTS = 20


class SizingError(RuntimeError):
    """Sizing that did not reach its target."""


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class UnitSizes:
    mim_side_nm: int
    switch_w_nm: int
    switch_l_nm: int
    resistor_w_nm: int
    resistor_l_nm: int
    resistor_bends: int
    pull_down_w_nm: int | None = None
    pull_down_l_nm: int | None = None
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        check_kit(self.kit)
        optional = ("pull_down_w_nm", "pull_down_l_nm")
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if item.name in ("kit", "resistor_bends") or (item.name in optional and value is None):
                continue
            check_length(self.kit, item.name, value)
        if (self.pull_down_w_nm is None) != (self.pull_down_l_nm is None):
            raise SizingError("a pull-down needs both its width and its length, or neither")

        # build every device once so the kit's rules apply here
        for device in ("mim", "switch", "resistor", "pull_down"):
            getattr(self, device)

    @property
    def mim(self) -> MimDevice:
        return MimDevice(self.mim_side_nm, self.mim_side_nm, kit=self.kit)

    @property
    def switch(self) -> MosDevice:
        return MosDevice("nmos", self.switch_w_nm, self.switch_l_nm, kit=self.kit)

    @property
    def resistor(self) -> Resistor:
        return Resistor(self.resistor_w_nm, self.resistor_l_nm, kit=self.kit, kind="rhigh", bends=self.resistor_bends)

    @property
    def pull_down(self) -> MosDevice | None:
        if self.pull_down_w_nm is None:
            return None
        return MosDevice("nmos", self.pull_down_w_nm, self.pull_down_l_nm, kit=self.kit)

    def replace(self, **changes) -> "UnitSizes":
        return dataclasses.replace(self, **changes)

    def cell(self, name: str) -> SwitchedCapUnit:
        return SwitchedCapUnit(name, self.mim, self.switch, self.resistor, self.pull_down, self.kit)


# Bias resistor at the kit's narrowest rhigh, because the loss of a long
# distributed line goes as its width. Three bends keep it about as tall as
# the coarse switch. The fine unit's pull-down is kept short so that a
# dithered cell gets its terminals to VSS within a fraction of a nanosecond.
RESISTOR_L_NM      = 5000
RESISTOR_BENDS     = 3
PULL_DOWN_W_NM     = 150
PULL_DOWN_L_NM     = 1000


def provisional(kit: Kit, mim_side_nm: int, switch_w_nm: int, pull_down: bool = False) -> UnitSizes:
    return UnitSizes(
        mim_side_nm=mim_side_nm,
        switch_w_nm=switch_w_nm,
        switch_l_nm=130,
        resistor_w_nm=kit.length_nm("rhigh_minW"),
        resistor_l_nm=RESISTOR_L_NM,
        resistor_bends=RESISTOR_BENDS,
        pull_down_w_nm=PULL_DOWN_W_NM if pull_down else None,
        pull_down_l_nm=PULL_DOWN_L_NM if pull_down else None,
        kit=kit,
    )


# starting MIM side and switch width of the sizing loop, nm, and whether
# the cell has pull-downs
STARTS = {"sc_unit": (3140, 5820, False), "sc_fine": (1740, 1950, True)}

# steps above this start from the coarse unit
COARSE_STEP_LEAST_F = 2.5e-15


def start_sizes(name: str, kit: Kit) -> UnitSizes:
    if name not in STARTS:
        raise SizingError(f"no starting sizes for cell {name}")
    return provisional(kit, *STARTS[name])


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------


def bottom_plate_cap_f(sizes: UnitSizes) -> float:
    """Metal5 bottom plate to substrate, plate enclosing the MIM by Mim_c."""
    kit = sizes.kit
    figures = {key: kit.magic_figures(key, "allm5 metal5")[0] for key in ("defaultareacap", "defaultperimeter")}

    # Magic's table holds aF/um2 and aF/um
    side_um = (sizes.mim_side_nm + 2 * kit.rule_nm("Mim_c")) / 1000
    area_af = figures["defaultareacap"] * side_um**2
    fringe_af = figures["defaultperimeter"] * 4 * side_um
    return (area_af + fringe_af) * 1e-18


def wiring_cap_f(sizes: UnitSizes) -> float:
    """Estimated wiring on one switch terminal, plate and via drop."""
    return bottom_plate_cap_f(sizes) + DROP_WIRING_F


def ladder(name: str, resistance_ohm: float, capacitance_f: float, segments: int = SEGMENTS) -> str:
    """A resistor from A to B as segments of R / n, its capacitance to SUB
    spread in n equal parts, half a part at each end."""
    if isinstance(segments, bool) or not isinstance(segments, int) or segments < 1:
        raise SizingError(f"{segments!r} is no count of segments")
    for label, value in (("resistance", resistance_ohm), ("capacitance", capacitance_f)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise SizingError(f"ladder {name}: {label} {value!r} is not a positive number")
    nodes = ["A", *(f"s{index}" for index in range(1, segments)), "B"]
    part = capacitance_f / segments
    lines = [f"R{index} {nodes[index]} {nodes[index + 1]} {resistance_ohm / segments:.6g}" for index in range(segments)]
    for index, node in enumerate(nodes):
        share = part / 2 if index in (0, segments) else part
        lines.append(f"C{index} {node} SUB {share:.6g}")
    return subcircuit(name, ("A", "B", "SUB"), lines, title=f"resistor as {segments} RC segments")


def unit_netlist(
    sizes: UnitSizes, name: str = "sc_unit", rfmode: bool = False, resistance_ohm: float | None = None, segments: int = SEGMENTS
) -> str:
    """The cell's own devices with estimated terminal wiring, for the benches here.

    rfmode selects the kit's RF model, which is non-quasi-static, for the
    switch. With resistance_ohm each resistor is a segmented line of that
    resistance and the kit's capacitance in place of the kit's model.
    """
    cell = sizes.cell(name)
    wiring = f"{wiring_cap_f(sizes):.6g}"
    lines = cell.device_lines(rfmode=rfmode)
    parts = []
    if resistance_ohm is not None:
        line = f"{name}_line"
        parts.append(ladder(line, resistance_ohm, sizes.resistor.capacitance_f, segments))
        lines = [
            f"X{words[0][1:]} {words[1]} {words[2]} {words[3]} {line}" if words[4] == "rhigh" else " ".join(words)
            for words in (text.split() for text in lines)
        ]
    lines += [f"CWP TP VSS {wiring}", f"CWN TN VSS {wiring}"]
    parts.append(subcircuit(name, cell.port_names, lines, title="switched-capacitor unit with estimated terminal wiring"))
    return "\n".join(parts)


def bias_deck(sizes: UnitSizes, corner: Corner, kit: Kit) -> str:
    vdd = corner.vdd_v
    half = PROBE_V / 2
    lines = [
        f"* unit bias devices at {corner.name}",
        *spice.header(corner, kit),
        "",
        "* supplies",
        f"VON on 0 {vdd:g}",
        "",
        "* switch on, both terminals near VSS",
        f"VSA sa 0 {half:g}",
        f"VSB sb 0 {-half:g}",
        sizes.switch.spice("SW", "sa", "on", "sb", "0"),
        "",
        "* resistor at the terminal level of the off state",
        f"VRA ra 0 {vdd + half:g}",
        f"VRB rb 0 {vdd - half:g}",
        sizes.resistor.spice("RB", "ra", "rb", "0"),
    ]
    measures = [
        f"let switch_on_ohm = {PROBE_V:g} / ((i(vsb) - i(vsa)) / 2)",
        f"let resistor_ohm = {PROBE_V:g} / i(vrb)",
    ]
    if sizes.pull_down is not None:
        lines += [
            "",
            "* pull-downs on, drains either side of VSS",
            f"VPDA pda 0 {half:g}",
            f"VPDB pdb 0 {-half:g}",
            sizes.pull_down.spice("DPA", "pda", "on", "0", "0"),
            sizes.pull_down.spice("DPB", "pdb", "on", "0", "0"),
        ]
        # Gate tunnelling at 125 C is comparable with the channel current
        # of the pull-down at 1 mV, so its resistance is taken from the
        # difference of two drain currents, in which it cancels.
        measures.append(f"let pull_down_ohm = {PROBE_V:g} / (i(vpdb) - i(vpda))")
    names = " ".join(measure.split()[1] for measure in measures)
    return "\n".join(lines + ["", ".control", "op", *measures, f"print {names}", ".endc", ".end"])


def terminal_deck(sizes: UnitSizes, corner: Corner, kit: Kit) -> str:
    vdd = corner.vdd_v
    lines = [
        f"* unit terminal capacitance at {corner.name}, bit low",
        *spice.header(corner, kit),
        "",
        "VB b 0 0",
        f"VBN bn 0 {vdd:g}",
        "",
        "* TP driven, TN held",
        f"VTP tp 0 DC {vdd:g} AC 1",
        f"VTN tn 0 DC {vdd:g} AC 0",
        sizes.switch.spice("SW", "tp", "b", "tn", "0"),
        sizes.resistor.spice("RP", "tp", "bn", "0"),
    ]
    if sizes.pull_down is not None:
        lines.append(sizes.pull_down.spice("DP", "tp", "b", "0", "0"))
    lines += [
        "",
        "* MIM alone",
        "VM m 0 DC 0 AC 1",
        sizes.mim.spice("CM", "m", "0"),
        "",
        ".control",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let omega = {OMEGA:.10g}",
        "let device_cap_f = -imag(i(vtp)) / omega",
        "let mim_cap_f = -imag(i(vm)) / omega",
        "print device_cap_f mim_cap_f",
        ".endc",
        ".end",
    ]
    return "\n".join(lines)


# copies of the unit in the impedance deck: state, bit, subcircuit
UNIT_STATES = (
    ("on", "bon", "unit_kit"),
    ("off", "boff", "unit_kit"),
    ("off_kit", "boff", "unit_kit_rf"),
    ("off_segmented", "boff", "unit_segmented_rf"),
)


def unit_deck(sizes: UnitSizes, corner: Corner, kit: Kit, resistance_ohm: float) -> str:
    """Differential impedance at 5 GHz, the switch on and off, the off state
    also with the switch's RF model on the kit's resistor and on the
    segmented one."""
    vdd = corner.vdd_v
    lines = [
        f"* unit differential impedance at {corner.name}",
        *spice.header(corner, kit),
        "",
        unit_netlist(sizes, "unit_kit"),
        unit_netlist(sizes, "unit_kit_rf", rfmode=True),
        unit_netlist(sizes, "unit_segmented_rf", rfmode=True, resistance_ohm=resistance_ohm),
        f"VBON bon 0 {vdd:g}",
        "VBOFF boff 0 0",
        "VBNON bnon 0 0",
        f"VBNOFF bnoff 0 {vdd:g}",
    ]

    # 1 V differential on each copy
    for state, bit, cell in UNIT_STATES:
        inverted = "bnon" if bit == "bon" else "bnoff"
        lines += [
            "",
            f"VP{state} p{state} 0 DC 0 AC 0.5 0",
            f"VN{state} n{state} 0 DC 0 AC 0.5 180",
            f"X{state} p{state} n{state} {bit} {inverted} 0 {cell}",
        ]

    lines += [
        "",
        ".control",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let omega = {OMEGA:.10g}",
    ]
    for state, _, _ in UNIT_STATES:
        lines += [
            f"let z_{state} = 1 / -i(vp{state})",
            f"let {state}_cap_f = -1 / (omega * imag(z_{state}))",
            f"let {state}_q = -imag(z_{state}) / real(z_{state})",
            f"print {state}_cap_f {state}_q",
        ]
    return "\n".join(lines + [".endc", ".end"])


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class UnitFigures:
    """Figures of one unit at one corner, taken at 5 GHz.

    Capacitances and Qs of the on and off states are differential, from P to
    N, and the step is on minus off, all quasi-static on the kit's models.
    terminal_cap_f is TP to AC ground with the bit low and BN at VDD,
    estimated wiring and the kit resistor's end included. The _kit figures
    put the RF model (rfmode=1) on the switch, and the _segmented figures
    also replace each resistor by a segmented line of its resistance and
    capacitance. bias_time_constant_s is resistor_ohm * (terminal_cap_f +
    mim_cap_f), the Elmore delay of the line into its load near VDD.
    """

    corner: str
    switch_on_ohm: float
    resistor_ohm: float
    resistor_cap_f: float
    mim_cap_f: float
    wiring_cap_f: float
    terminal_cap_f: float
    on_cap_f: float
    off_cap_f: float
    step_cap_f: float
    on_q: float
    off_q: float
    off_cap_kit_f: float
    off_q_kit: float
    off_cap_segmented_f: float
    off_q_segmented: float
    bias_time_constant_s: float
    pull_down_ohm: float | None = None

    def __post_init__(self):
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if item.name == "corner" or (item.name == "pull_down_ohm" and value is None):
                continue
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise SizingError(f"unit figure {item.name} = {value} is not a positive number")


def unit_figures(sizes: UnitSizes, corner: Corner = TYPICAL, kit: Kit | None = None, folder=None) -> UnitFigures:
    """Figures of one unit at one corner, from three small ngspice runs."""
    if folder is None:
        raise SizingError("unit_figures needs a folder for its ngspice runs")
    kit = kit or sizes.kit
    folder = Path(folder)

    # bias devices
    expected = ("switch_on_ohm", "resistor_ohm") + (("pull_down_ohm",) if sizes.pull_down is not None else ())
    bias = spice.run(bias_deck(sizes, corner, kit), folder / "bias", expect=expected)

    # terminal and MIM
    terminal = spice.run(terminal_deck(sizes, corner, kit), folder / "terminal", expect=("device_cap_f", "mim_cap_f"))
    wiring = wiring_cap_f(sizes)
    terminal_cap = terminal["device_cap_f"] + wiring

    # whole unit
    unit = spice.run(
        unit_deck(sizes, corner, kit, bias["resistor_ohm"]),
        folder / "unit",
        expect=tuple(f"{state}_{figure}" for state, _, _ in UNIT_STATES for figure in ("cap_f", "q")),
    )

    # The terminal charges through the resistor with the MIM's far plate
    # held by the tank, so the MIM counts in full.
    return UnitFigures(
        corner=corner.name,
        switch_on_ohm=bias["switch_on_ohm"],
        resistor_ohm=bias["resistor_ohm"],
        resistor_cap_f=sizes.resistor.capacitance_f,
        mim_cap_f=terminal["mim_cap_f"],
        wiring_cap_f=wiring,
        terminal_cap_f=terminal_cap,
        on_cap_f=unit["on_cap_f"],
        off_cap_f=unit["off_cap_f"],
        step_cap_f=unit["on_cap_f"] - unit["off_cap_f"],
        on_q=unit["on_q"],
        off_q=unit["off_q"],
        off_cap_kit_f=unit["off_kit_cap_f"],
        off_q_kit=unit["off_kit_q"],
        off_cap_segmented_f=unit["off_segmented_cap_f"],
        off_q_segmented=unit["off_segmented_q"],
        bias_time_constant_s=bias["resistor_ohm"] * (terminal_cap + terminal["mim_cap_f"]),
        pull_down_ohm=bias.get("pull_down_ohm"),
    )


# The switch counts as conducting once it carries this current per square
# at 50 mV across it, a constant-current threshold.
CONDUCT_A_PER_SQUARE = 100e-9
CONDUCT_VDS_V        = 0.05


def conduct_deck(sizes: UnitSizes, corner: Corner, kit: Kit) -> str:
    vdd = corner.vdd_v
    return "\n".join(
        [
            f"* switch conduction against its source level at {corner.name}",
            *spice.header(corner, kit),
            f"VG g 0 {vdd:g}",
            "VS s 0 0",
            f"VD d s {CONDUCT_VDS_V:g}",
            sizes.switch.spice("SW", "d", "g", "s", "0"),
            ".control",
            f"dc vs 0 {vdd:g} {SWEEP_STEP_V:g}",
            "wrdata conduct.dat -i(vd)",
            ".endc",
            ".end",
        ]
    )


def switch_conduct_v(sizes: UnitSizes, corner: Corner = TYPICAL, kit: Kit | None = None, folder=None) -> float:
    """The terminal level below which the switch, its gate at VDD, conducts."""
    if folder is None:
        raise SizingError("switch_conduct_v needs a folder for its ngspice run")
    kit = kit or sizes.kit
    folder = Path(folder)
    sweep = folder / "conduct.dat"
    sweep.unlink(missing_ok=True)
    spice.run(conduct_deck(sizes, corner, kit), folder)
    table = spice.read_table(sweep, 2)
    return conduct_level_v(table[:, 0], table[:, 1], CONDUCT_A_PER_SQUARE * sizes.switch_w_nm / sizes.switch_l_nm)


def conduct_level_v(source_v, current_a, threshold_a: float) -> float:
    """Where a current that falls as its source rises crosses the threshold."""
    source_v, current_a = list(source_v), list(current_a)
    if len(source_v) != len(current_a) or len(source_v) < 2:
        raise SizingError("the conduction sweep needs two or more points of equal length")
    for index in range(len(source_v) - 1):
        high, low = current_a[index], current_a[index + 1]
        if high >= threshold_a > low:
            share = (high - threshold_a) / (high - low)
            return source_v[index] + share * (source_v[index + 1] - source_v[index])
    raise SizingError(f"the switch current never falls through {threshold_a:g} A over the sweep")


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------


def round_to(value: float, step: int) -> int:
    return int(step * round(value / step))


def series_step_f(mim_f: float, terminal_f: float) -> float:
    """Differential step of two MIMs whose bottom plates see terminal_f when off."""
    return mim_f / 2 - mim_f * terminal_f / (mim_f + terminal_f) / 2


def mim_for_step_f(step_f: float, terminal_f: float, correction: float = 1.0) -> float:
    """The MIM that gives step_f, from step = correction * C_m^2 / 2 (C_m + C_t)."""
    scale = 2 * step_f / correction
    return (scale + math.sqrt(scale**2 + 4 * scale * terminal_f)) / 2


def side_for_cap_nm(cap_f: float, kit: Kit) -> int:
    """Square MIM side on the grid for a nominal capacitance."""
    area = kit.value("cmim_caspec")
    perimeter = 4 * kit.value("cmim_cpspec")
    side_m = (-perimeter + math.sqrt(perimeter**2 + 4 * area * cap_f)) / (2 * area)
    return round_to(side_m * 1e9, kit.grid_nm)


def size_unit(
    step_target_f: float,
    corner: Corner = TYPICAL,
    kit: Kit | None = None,
    folder=None,
    start: UnitSizes | None = None,
    q_target: float = 40.0,
    step_tolerance: float = 0.02,
    q_tolerance: float = 0.1,
    rounds: int = 8,
) -> tuple[UnitSizes, UnitFigures]:
    """Square MIM side and switch width for a differential step at a corner."""
    if folder is None:
        raise SizingError("size_unit needs a folder for its ngspice runs")
    if not step_target_f > 0:
        raise SizingError(f"step target {step_target_f} F must be positive")
    kit = kit or default_kit()
    folder = Path(folder)
    sizes = start or start_sizes("sc_unit" if step_target_f > COARSE_STEP_LEAST_F else "sc_fine", kit)
    sizes = sizes.replace(kit=kit)

    for attempt in range(rounds):
        figures = unit_figures(sizes, corner, kit, folder / f"round_{attempt}")
        step_error = figures.step_cap_f / step_target_f - 1
        q_error = figures.on_q / q_target - 1
        if abs(step_error) <= step_tolerance and abs(q_error) <= q_tolerance:
            return sizes, figures

        # MIM for the step, the series model corrected by what was measured
        correction = figures.step_cap_f / series_step_f(figures.mim_cap_f, figures.terminal_cap_f)
        mim_f = mim_for_step_f(step_target_f, figures.terminal_cap_f, correction)
        side = side_for_cap_nm(mim_f * sizes.mim.cap_f / figures.mim_cap_f, kit)

        # Switch width from the on-state Q, which goes as W over the MIM
        # capacitance. Fingers of the kit's PCell need a 10 nm multiple.
        width = sizes.switch_w_nm
        if abs(q_error) > q_tolerance / 2:
            width = round_to(width * q_target / figures.on_q * mim_f / figures.mim_cap_f, 10)

        # MimDevice raises ValueError with the rule's name for a side it refuses
        following = sizes.replace(mim_side_nm=side, switch_w_nm=width)
        if following == sizes:
            raise SizingError(
                f"unit sizing is stuck at {sizes.mim_side_nm} nm, {sizes.switch_w_nm} nm with a step of "
                f"{figures.step_cap_f * 1e15:.3f} fF against {step_target_f * 1e15:.3f} fF"
            )
        sizes = following

    raise SizingError(f"unit sizing did not meet {step_target_f * 1e15:.3f} fF within {rounds} rounds")


def sized_units(steps_f: dict[str, float], folder, corner: Corner = TYPICAL, kit: Kit | None = None) -> dict:
    """Sizes and figures of each cell, by name, for its differential step."""
    kit = kit or default_kit()
    return {
        name: size_unit(step_f, corner, kit, Path(folder) / name, start=start_sizes(name, kit))
        for name, step_f in steps_f.items()
    }


def design_units(folder, kit: Kit | None = None) -> dict:
    """Sizes and figures of sc_unit and sc_fine for the design window's steps."""
    return sized_units(unit_steps_f(), folder, kit=kit)


def sizes_by_name(sized: dict) -> dict[str, UnitSizes]:
    return {name: sizes for name, (sizes, _) in sized.items()}


# corners at which the bias is stated: the low-resistance corner at 125 C
# for the Q and the high-resistance corner at -40 C for the time constant
HOT_CORNER  = Corner("ff_125_1v32", "ff", 1.32, 125, "bcs", "bcs")
COLD_CORNER = Corner("ss_m40_1v08", "ss", 1.08, -40, "wcs", "wcs")


def bias_figures(sizes: UnitSizes, folder, kit: Kit | None = None) -> dict[str, UnitFigures]:
    """The unit's figures at TT and at the two corners of the bias."""
    folder = Path(folder)
    return {corner.name: unit_figures(sizes, corner, kit, folder / corner.name) for corner in (TYPICAL, HOT_CORNER, COLD_CORNER)}


def resistor_sweep(sizes: UnitSizes, lengths_nm, folder) -> list[tuple[int, dict[str, UnitFigures]]]:
    """The unit's bias figures for several resistor segment lengths, other
    sizes fixed."""
    if not isinstance(sizes, UnitSizes):
        raise SizingError(f"resistor_sweep needs the unit's sizes first, not {sizes!r}")
    lengths_nm = list(lengths_nm)
    if not lengths_nm:
        raise SizingError("resistor_sweep needs at least one resistor length")
    for length in lengths_nm:
        check_length(sizes.kit, "resistor length", length)
    return [
        (length, bias_figures(sizes.replace(resistor_l_nm=length), Path(folder) / f"resistor_{length}"))
        for length in lengths_nm
    ]


def main() -> None:
    parser = argparse.ArgumentParser(description="Bias resistor sweep of the sized switched-capacitor units.")
    parser.add_argument("--lengths", default="3000,6000,9000", help="resistor segment lengths in nm")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/resistor_sweep"))
    arguments = parser.parse_args()
    lengths = [int(item) for item in arguments.lengths.split(",")]

    sized = design_units(arguments.out / "sized")
    hot, cold = HOT_CORNER.name, COLD_CORNER.name
    print(
        f"{'cell':8} {'l um':>5} {'R kohm':>7} {'C fF':>5} {'step fF':>8} {'off fF':>7} {'Q off':>6} {'Q kit':>6} "
        f"{'Q seg':>6} {'Q kit hot':>9} {'Q seg hot':>9} {'tau ns':>7} {'tau cold':>8}"
    )
    for name, (sizes, _) in sized.items():
        for length, figures in resistor_sweep(sizes, lengths, arguments.out / name):
            typical = figures[TYPICAL.name]
            print(
                f"{name:8} {length / 1000:5g} {typical.resistor_ohm * 1e-3:7.1f} {typical.resistor_cap_f * 1e15:5.2f} "
                f"{typical.step_cap_f * 1e15:8.3f} {typical.off_cap_f * 1e15:7.3f} {typical.off_q:6.1f} "
                f"{typical.off_q_kit:6.1f} {typical.off_q_segmented:6.1f} {figures[hot].off_q_kit:9.1f} "
                f"{figures[hot].off_q_segmented:9.1f} {typical.bias_time_constant_s * 1e9:7.2f} "
                f"{figures[cold].bias_time_constant_s * 1e9:8.2f}"
            )


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# unit.py    switched-capacitor unit sizes and figures
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from chukar import spice
from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MimDevice, MosDevice, check_kit, check_length
from chukar.primitives.switched_cap import SwitchedCapUnit
from chukar.sizing.window import unit_steps_f
from chukar.spice import TYPICAL, Corner
from chukar.views.netlist import subcircuit

FREQUENCY_HZ  = 5e9
OMEGA         = 2 * math.pi * FREQUENCY_HZ
PROBE_V       = 1e-3
SWEEP_STEP_V  = 0.01
RISE_FRACTION = 1 - math.exp(-1)

# Via stack from the Metal5 bottom plate down to the three drains, and the
# short Metal1 strap between them. An estimate until the cell is extracted.
DROP_WIRING_F = 0.2e-15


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
    pull_down_w_nm: int
    pull_down_l_nm: int
    pull_up_w_nm: int
    pull_up_l_nm: int
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        check_kit(self.kit)
        for item in dataclasses.fields(self):
            if item.name != "kit":
                check_length(self.kit, item.name, getattr(self, item.name))

        # build every device once so the kit's rules apply here
        for device in ("mim", "switch", "pull_down", "pull_up"):
            getattr(self, device)

    @property
    def mim(self) -> MimDevice:
        return MimDevice(self.mim_side_nm, self.mim_side_nm, kit=self.kit)

    @property
    def switch(self) -> MosDevice:
        return MosDevice("nmos", self.switch_w_nm, self.switch_l_nm, kit=self.kit)

    @property
    def pull_down(self) -> MosDevice:
        return MosDevice("nmos", self.pull_down_w_nm, self.pull_down_l_nm, kit=self.kit)

    @property
    def pull_up(self) -> MosDevice:
        return MosDevice("pmos", self.pull_up_w_nm, self.pull_up_l_nm, kit=self.kit)

    def replace(self, **changes) -> "UnitSizes":
        return dataclasses.replace(self, **changes)

    def cell(self, name: str) -> SwitchedCapUnit:
        return SwitchedCapUnit(name, self.mim, self.switch, self.pull_down, self.pull_up, self.kit)


# Bias devices at the narrowest width. The pull-down is kept short so that a
# switch turning on gets its terminals to VSS within about a nanosecond. The
# pull-up is longer because its inverted channel loads the off-state terminal:
# longer raises the off-state Q and lowers the step, and slows the rise.
BIAS_W_NM      = 150
PULL_DOWN_L_NM = 1000
PULL_UP_L_NM   = 3000


def provisional(kit: Kit, mim_side_nm: int, switch_w_nm: int) -> UnitSizes:
    return UnitSizes(
        mim_side_nm=mim_side_nm,
        switch_w_nm=switch_w_nm,
        switch_l_nm=130,
        pull_down_w_nm=BIAS_W_NM,
        pull_down_l_nm=PULL_DOWN_L_NM,
        pull_up_w_nm=BIAS_W_NM,
        pull_up_l_nm=PULL_UP_L_NM,
        kit=kit,
    )


# starting MIM side and switch width of the sizing loop, nm
STARTS = {"sc_unit": (2800, 4900), "sc_fine": (1400, 1220)}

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


def unit_netlist(sizes: UnitSizes, name: str = "sc_unit", nqs: bool = False) -> str:
    """The cell's own devices with estimated terminal wiring, for the benches here.

    nqs selects the kit's RF models, which are non-quasi-static.
    """
    cell = sizes.cell(name)
    wiring = f"{wiring_cap_f(sizes):.6g}"
    lines = cell.device_lines(rfmode=nqs) + [f"CWP TP VSS {wiring}", f"CWN TN VSS {wiring}"]
    return subcircuit(name, cell.port_names, lines, title="switched-capacitor unit with estimated terminal wiring")


def bias_deck(sizes: UnitSizes, corner: Corner, kit: Kit) -> str:
    vdd = corner.vdd_v
    half = PROBE_V / 2
    return "\n".join(
        [
            f"* unit bias devices at {corner.name}",
            *spice.header(corner, kit),
            "",
            "* supplies",
            f"VDD vdd 0 {vdd:g}",
            f"VON on 0 {vdd:g}",
            "VOFF off 0 0",
            "",
            "* switch on, both terminals near VSS",
            f"VSA sa 0 {half:g}",
            f"VSB sb 0 {-half:g}",
            sizes.switch.spice("SW", "sa", "on", "sb", "0"),
            "",
            "* pull-downs on, drains either side of VSS",
            f"VPDA pda 0 {half:g}",
            f"VPDB pdb 0 {-half:g}",
            sizes.pull_down.spice("DPA", "pda", "on", "0", "0"),
            sizes.pull_down.spice("DPB", "pdb", "on", "0", "0"),
            "",
            "* pull-ups on, drains either side of VDD, the first swept for the rise",
            f"VPUA pua 0 {vdd - half:g}",
            f"VPUB pub 0 {vdd + half:g}",
            sizes.pull_up.spice("UPA", "pua", "off", "vdd", "vdd"),
            sizes.pull_up.spice("UPB", "pub", "off", "vdd", "vdd"),
            "",
            # Gate tunnelling at 125 C is comparable with the channel current
            # of the long devices at 1 mV, so each resistance is taken from
            # the difference of two drain currents, in which it cancels.
            ".control",
            "op",
            f"let switch_on_ohm = {PROBE_V:g} / ((i(vsb) - i(vsa)) / 2)",
            f"let pull_down_ohm = {PROBE_V:g} / (i(vpdb) - i(vpda))",
            f"let pull_up_ohm = {PROBE_V:g} / (i(vpua) - i(vpub))",
            "print switch_on_ohm pull_down_ohm pull_up_ohm",
            f"dc vpua 0 {vdd:g} {SWEEP_STEP_V:g}",
            "wrdata pull_up.dat i(vpua)",
            ".endc",
            ".end",
        ]
    )


def terminal_deck(sizes: UnitSizes, corner: Corner, kit: Kit) -> str:
    vdd = corner.vdd_v
    return "\n".join(
        [
            f"* unit terminal capacitance at {corner.name}, bit low",
            *spice.header(corner, kit),
            "",
            f"VDD vdd 0 {vdd:g}",
            "VB b 0 0",
            "",
            "* TP driven, TN held",
            f"VTP tp 0 DC {vdd:g} AC 1",
            f"VTN tn 0 DC {vdd:g} AC 0",
            sizes.switch.spice("SW", "tp", "b", "tn", "0"),
            sizes.pull_down.spice("DP", "tp", "b", "0", "0"),
            sizes.pull_down.spice("DN", "tn", "b", "0", "0"),
            sizes.pull_up.spice("UP", "tp", "b", "vdd", "vdd"),
            sizes.pull_up.spice("UN", "tn", "b", "vdd", "vdd"),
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
    )


def unit_deck(sizes: UnitSizes, corner: Corner, kit: Kit) -> str:
    vdd = corner.vdd_v
    states = (("on", "bon", "sc_unit"), ("off", "boff", "sc_unit"), ("off_nqs", "boff", "sc_unit_nqs"))
    lines = [
        f"* unit differential impedance at {corner.name}",
        *spice.header(corner, kit),
        "",
        unit_netlist(sizes),
        unit_netlist(sizes, "sc_unit_nqs", nqs=True),
        f"VDD vdd 0 {vdd:g}",
        f"VBON bon 0 {vdd:g}",
        "VBOFF boff 0 0",
    ]

    # The long pull-up is inverted when the bit is low, and at 5 GHz its
    # channel is a distributed RC line. The quasi-static models miss that
    # loss, so the off state is also solved with the kit's NQS models.

    # 1 V differential on each copy
    for state, bit, cell in states:
        lines += [
            "",
            f"VP{state} p{state} 0 DC 0 AC 0.5 0",
            f"VN{state} n{state} 0 DC 0 AC 0.5 180",
            f"X{state} p{state} n{state} {bit} vdd 0 {cell}",
        ]

    lines += [
        "",
        ".control",
        f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}",
        f"let omega = {OMEGA:.10g}",
    ]
    for state, _, _ in states:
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
    N, and the step is on minus off. terminal_cap_f is TP to AC ground with
    the bit low and TN held, estimated wiring included. bias_time_constant_s
    is pull_up_ohm * (terminal_cap_f + mim_cap_f), the small-signal settling
    near VDD. bias_rise_63_s integrates C dV / I(V) of the swept pull-up from
    0 V to 63 % of VDD, because the pull-up is saturated over most of that
    swing. The _nqs figures use the kit's RF models with rfmode=1.
    """

    corner: str
    switch_on_ohm: float
    pull_down_ohm: float
    pull_up_ohm: float
    mim_cap_f: float
    wiring_cap_f: float
    terminal_cap_f: float
    on_cap_f: float
    off_cap_f: float
    step_cap_f: float
    on_q: float
    off_q: float
    off_cap_nqs_f: float
    off_q_nqs: float
    bias_time_constant_s: float
    bias_rise_63_s: float

    def __post_init__(self):
        for item in dataclasses.fields(self):
            value = getattr(self, item.name)
            if item.name != "corner" and not (math.isfinite(value) and value > 0):
                raise SizingError(f"unit figure {item.name} = {value} is not a positive number")


def rise_time_s(voltage_v: np.ndarray, current_a: np.ndarray, cap_f: float, final_v: float) -> float:
    """Time for a current I(V) to charge cap_f from 0 V to final_v."""
    if voltage_v[0] > 0 or voltage_v[-1] < final_v:
        raise SizingError(f"the pull-up sweep does not cover 0 to {final_v:.3f} V")
    grid = np.append(voltage_v[voltage_v < final_v], final_v)
    current = np.interp(grid, voltage_v, current_a)
    if np.any(current <= 0):
        raise SizingError("the pull-up current is not positive below the rise level")
    return float(cap_f * np.trapezoid(1 / current, grid))


def read_sweep(path: Path) -> tuple[np.ndarray, np.ndarray]:
    table = spice.read_table(path, 2)
    return table[:, 0], table[:, 1]


def unit_figures(sizes: UnitSizes, corner: Corner = TYPICAL, kit: Kit | None = None, folder=None) -> UnitFigures:
    """Figures of one unit at one corner, from three small ngspice runs."""
    if folder is None:
        raise SizingError("unit_figures needs a folder for its ngspice runs")
    kit = kit or sizes.kit
    folder = Path(folder)

    # bias devices
    sweep = folder / "bias" / "pull_up.dat"
    sweep.unlink(missing_ok=True)
    bias = spice.run(
        bias_deck(sizes, corner, kit),
        folder / "bias",
        expect=("switch_on_ohm", "pull_down_ohm", "pull_up_ohm"),
    )
    voltage_v, current_a = read_sweep(sweep)

    # terminal and MIM
    terminal = spice.run(
        terminal_deck(sizes, corner, kit),
        folder / "terminal",
        expect=("device_cap_f", "mim_cap_f"),
    )
    wiring = wiring_cap_f(sizes)
    terminal_cap = terminal["device_cap_f"] + wiring

    # whole unit
    unit = spice.run(
        unit_deck(sizes, corner, kit),
        folder / "unit",
        expect=("on_cap_f", "off_cap_f", "on_q", "off_q", "off_nqs_cap_f", "off_nqs_q"),
    )

    # The terminal charges through the pull-up with the MIM's far plate held
    # by the tank, so the MIM counts in full.
    charged = terminal_cap + terminal["mim_cap_f"]
    return UnitFigures(
        corner=corner.name,
        switch_on_ohm=bias["switch_on_ohm"],
        pull_down_ohm=bias["pull_down_ohm"],
        pull_up_ohm=bias["pull_up_ohm"],
        mim_cap_f=terminal["mim_cap_f"],
        wiring_cap_f=wiring,
        terminal_cap_f=terminal_cap,
        on_cap_f=unit["on_cap_f"],
        off_cap_f=unit["off_cap_f"],
        step_cap_f=unit["on_cap_f"] - unit["off_cap_f"],
        on_q=unit["on_q"],
        off_q=unit["off_q"],
        off_cap_nqs_f=unit["off_nqs_cap_f"],
        off_q_nqs=unit["off_nqs_q"],
        bias_time_constant_s=bias["pull_up_ohm"] * charged,
        bias_rise_63_s=rise_time_s(voltage_v, current_a, charged, RISE_FRACTION * corner.vdd_v),
    )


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


def pull_up_sweep(sizes: UnitSizes, lengths_nm, folder, corner: Corner = TYPICAL) -> list[tuple[int, UnitFigures]]:
    """The unit's figures for several pull-up lengths, other sizes fixed."""
    if not isinstance(sizes, UnitSizes):
        raise SizingError(f"pull_up_sweep needs the unit's sizes first, not {sizes!r}")
    lengths_nm = list(lengths_nm)
    if not lengths_nm:
        raise SizingError("pull_up_sweep needs at least one pull-up length")
    for length in lengths_nm:
        check_length(sizes.kit, "pull-up length", length)
    return [
        (length, unit_figures(sizes.replace(pull_up_l_nm=length), corner, sizes.kit, Path(folder) / f"pull_up_{length}"))
        for length in lengths_nm
    ]


def main() -> None:
    parser = argparse.ArgumentParser(description="Pull-up length sweep of the sized switched-capacitor units.")
    parser.add_argument("--lengths", default="1000,2000,3000,5000", help="pull-up lengths in nm")
    parser.add_argument("--out", type=Path, default=Path("build/sizing/pull_up_sweep"))
    arguments = parser.parse_args()
    lengths = [int(item) for item in arguments.lengths.split(",")]

    sized = design_units(arguments.out / "sized")
    print(f"{'cell':8} {'L um':>5} {'step fF':>8} {'off fF':>7} {'Q off':>6} {'Q off NQS':>10} {'tau ns':>7} {'rise ns':>8}")
    for name, (sizes, _) in sized.items():
        for length, figures in pull_up_sweep(sizes, lengths, arguments.out / name):
            print(
                f"{name:8} {length / 1000:5g} {figures.step_cap_f * 1e15:8.3f} {figures.off_cap_f * 1e15:7.3f} "
                f"{figures.off_q:6.1f} {figures.off_q_nqs:10.1f} {figures.bias_time_constant_s * 1e9:7.2f} "
                f"{figures.bias_rise_63_s * 1e9:8.2f}"
            )


if __name__ == "__main__":
    main()

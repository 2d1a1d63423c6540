# ----------------------------------------------------------------------------
# mirror_ratio.py    tail mirror ratio split into its causes
# ----------------------------------------------------------------------------

import argparse
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from chukar import spice
from chukar.kit import Kit, default_kit
from chukar.primitives.mirror import TAIL_PIECES
from chukar.sizing import core
from chukar.sizing.window import LIMITS_FILE
from chukar.spice import Corner, corners_from_limits, set_mos_parameter
from chukar.units import nm_to_spice

CORNERS = ("tt", "ss_m40_1v08", "ff_125_1v32")
IREF_A  = core.IREF_A

# PSP 103 terms zeroed in a copy of the kit's NMOS model: CLM is the
# pre-factors of channel-length modulation, DIBL that of drain-induced
# barrier lowering.
MODEL_FILE  = "sg13g2_moslv_parm.lib"
NMOS_MODEL  = "sg13g2_lv_nmos_psp"
SWITCHED_OFF = {
    "kit":     (),
    "no CLM":  ("alpl", "alp1l1", "alp2l1"),
    "no DIBL": ("cfl",),
}

# TAIL level of the former core (70 units of 6 / 0.2 um), from
# core.dc_point at commit 758eaee, which the present code cannot build
FORMER_TAIL_V = {"tt": 0.22313, "ss_m40_1v08": 0.18676, "ff_125_1v32": 0.26416}


class RatioError(RuntimeError):
    """A model copy or a run that cannot give its figure."""


# ----------------------------------------------------------------------------
# Mirror shapes
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Shape:
    """A reference and a tail of equal fingers, drawn in two halves."""

    name: str
    reference_w_nm: int
    finger_w_nm: int
    fingers: int
    l_nm: int

    @property
    def drawn_ratio(self) -> float:
        return self.fingers * self.finger_w_nm / self.reference_w_nm


def present_shape(sizes: core.CoreSizes) -> Shape:
    return Shape("16 fingers", sizes.reference_w_nm, sizes.tail_finger_w_nm, sizes.tail_fingers, sizes.tail_l_nm)


FORMER = Shape("70 units", 6_000, 6_000, 70, 200)


# ----------------------------------------------------------------------------
# Model copies
# ----------------------------------------------------------------------------


def switched_off(text: str, parameters) -> str:
    """The model file with each parameter of the NMOS model set to zero."""
    start = text.find(f".model {NMOS_MODEL} ")
    if start < 0:
        raise RatioError(f"no model {NMOS_MODEL} in {MODEL_FILE}")
    end = text.find(".model", start + 1)
    end = len(text) if end < 0 else end
    block = text[start:end]
    for name in parameters:
        block, count = re.subn(rf"(\b{name}\s*=\s*)\S+", r"\g<1>0.0", block)
        if count != 1:
            raise RatioError(f"parameter {name} found {count} times in {NMOS_MODEL}")
    return text[:start] + block + text[end:]


def model_copies(kit: Kit, folder: Path) -> dict[str, Path | None]:
    """A models folder for each entry of SWITCHED_OFF, None for the kit's own."""
    copies = {}
    for label, parameters in SWITCHED_OFF.items():
        if not parameters:
            copies[label] = None
            continue
        copy = folder / ("models_" + label.replace(" ", "_").lower())
        shutil.rmtree(copy, ignore_errors=True)
        shutil.copytree(kit.models, copy)
        path = copy / MODEL_FILE
        path.write_text(switched_off(path.read_text(), parameters))
        copies[label] = copy
    return copies


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------


def nmos(name: str, drain: str, width_nm: int, shape: Shape, fingers: int = 1) -> str:
    return f"X{name} {drain} iref 0 0 sg13_lv_nmos w={nm_to_spice(width_nm)} l={nm_to_spice(shape.l_nm)} ng={fingers}"


def probe_deck(shape: Shape, corner: Corner, kit: Kit, tail_v: float, models: Path | None = None) -> str:
    """The reference on IREF, the tail at the TAIL level and at the
    reference's level, and one tail finger at the reference's level."""
    header = spice.header(corner, kit)
    if models is not None:
        header = [line.replace(str(kit.models), str(models)) if line.startswith(".lib") else line for line in header]
    half = shape.fingers // TAIL_PIECES
    tails = {
        "tail": [nmos(f"TAIL{index}", "dtail", shape.finger_w_nm * half, shape, half) for index in range(TAIL_PIECES)],
        "equal": [nmos(f"EQUAL{index}", "dequal", shape.finger_w_nm * half, shape, half) for index in range(TAIL_PIECES)],
    }
    lines = [
        f"* {shape.name} mirror probe at {corner.name}",
        *header,
        f"IREF 0 iref {IREF_A:g}",
        nmos("REF", "iref", shape.reference_w_nm, shape),
        *tails["tail"],
        f"VTAIL dtail 0 {tail_v:.6g}",
        *tails["equal"],
        "EEQUAL dequal 0 iref 0 1",
        nmos("FINGER", "dfinger", shape.finger_w_nm, shape),
        "EFINGER dfinger 0 iref 0 1",
    ]
    text = set_mos_parameter("\n".join(lines), "pre_layout", core.PRE_LAYOUT)
    control = [
        ".control",
        "op",
        "let vref = v(iref)",
        "let i_tail = -i(vtail)",
        "let i_equal = -i(eequal)",
        "let i_finger = -i(efinger)",
        "print vref i_tail i_equal i_finger",
        ".endc",
        ".end",
    ]
    return text + "\n" + "\n".join(control)


# ----------------------------------------------------------------------------
# Split
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Split:
    """TAIL / IREF of one shape at one corner and model, and its factors:
    the drawn ratio, the width factor (current per um of a tail finger over
    the reference's, both at the reference's bias) and the drain factor
    (tail current at the TAIL level over that at the reference's level)."""

    shape: Shape
    corner: str
    model: str
    tail_v: float
    reference_v: float
    tail_a: float
    equal_a: float
    finger_a: float

    @property
    def ratio(self) -> float:
        return self.tail_a / IREF_A

    @property
    def equal_ratio(self) -> float:
        return self.equal_a / IREF_A

    @property
    def width_factor(self) -> float:
        return (self.finger_a / self.shape.finger_w_nm) / (IREF_A / self.shape.reference_w_nm)

    @property
    def drain_factor(self) -> float:
        return self.tail_a / self.equal_a


def split(shape: Shape, corner: Corner, kit: Kit, tail_v: float, model: str, models: Path | None, folder: Path) -> Split:
    figures = spice.run(probe_deck(shape, corner, kit, tail_v, models), folder, expect=("vref", "i_tail", "i_equal", "i_finger"))
    return Split(shape, corner.name, model, tail_v, figures["vref"], figures["i_tail"], figures["i_equal"], figures["i_finger"])


def present_tail_levels(sizes: core.CoreSizes, corners: dict[str, Corner], folder: Path, workers: int) -> dict[str, float]:
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {name: pool.submit(core.dc_point, sizes, corners[name], folder / name) for name in CORNERS}
        return {name: job.result().vtail_v for name, job in jobs.items()}


def all_splits(folder: Path, workers: int, kit: Kit | None = None) -> list[Split]:
    kit = kit or default_kit()
    sizes = core.design(kit)
    corners = {corner.name: corner for corner in corners_from_limits(LIMITS_FILE)}
    levels = {FORMER: FORMER_TAIL_V, present_shape(sizes): present_tail_levels(sizes, corners, folder / "dc", workers)}
    copies = model_copies(kit, folder)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [
            pool.submit(split, shape, corners[name], kit, tail[name], model, copies[model], folder / "probe" / f"{shape.fingers}_{name}_{model.replace(' ', '_')}")
            for shape, tail in levels.items()
            for name in CORNERS
            for model in SWITCHED_OFF
        ]
        return [job.result() for job in jobs]


def report(splits: list[Split]) -> list[str]:
    lines = []
    found = {(item.shape, item.corner, item.model): item for item in splits}
    shapes = list(dict.fromkeys(item.shape for item in splits))
    for shape in shapes:
        lines.append(f"{shape.name}: reference {shape.reference_w_nm / 1000:g} um, {shape.fingers} tail fingers of "
                     f"{shape.finger_w_nm / 1000:g} um, L {shape.l_nm / 1000:g} um, drawn ratio {shape.drawn_ratio:.2f}")
        lines.append(f"{'corner':14} {'VREF V':>7} {'TAIL V':>7} {'ratio':>7} {'equal':>7} {'width':>7} {'drain':>7} "
                     f"{'no CLM':>7} {'no DIBL':>7} {'CLM':>7} {'DIBL':>7}")
        for name in CORNERS:
            kit = found[(shape, name, "kit")]
            no_clm, no_dibl = found[(shape, name, "no CLM")], found[(shape, name, "no DIBL")]
            lines.append(
                f"{name:14} {kit.reference_v:7.4f} {kit.tail_v:7.4f} {kit.ratio:7.2f} {kit.equal_ratio:7.2f} "
                f"{kit.width_factor:7.4f} {kit.drain_factor:7.4f} {no_clm.drain_factor:7.4f} {no_dibl.drain_factor:7.4f} "
                f"{kit.drain_factor / no_clm.drain_factor:7.4f} {kit.drain_factor / no_dibl.drain_factor:7.4f}"
            )
    return lines


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description="Split the tail mirror's ratio into its width and drain factors.")
    parser.add_argument("--out", type=Path, default=Path("build/mirror_ratio"))
    parser.add_argument("--workers", type=spice.workers_argument, default=None)
    arguments = parser.parse_args(argv)
    out = arguments.out.resolve()
    out.mkdir(parents=True, exist_ok=True)
    lines = report(all_splits(out, spice.workers(arguments.workers)))
    (out / "report.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()

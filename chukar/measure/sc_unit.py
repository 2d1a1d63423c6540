# ----------------------------------------------------------------------------
# sc_unit.py    characterisation of the switched-capacitor units
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import string
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from chukar import spice
from chukar.kit import default_kit
from chukar.sizing import unit

BENCH = Path(__file__).resolve().parents[2] / "benches" / "sc_unit.sp"
FIGURES = ("con", "qon", "coff", "qoff", "rise_s", "fall_s")


class CharacterisationError(RuntimeError):
    """A run gave no usable figure."""


@dataclass(frozen=True)
class Measured:
    cell: str
    corner: str
    netlist: str
    on_cap_f: float
    off_cap_f: float
    step_cap_f: float
    on_q: float
    off_q: float
    rise_s: float
    fall_s: float


def deck(cell: str, netlist: Path, corner: spice.Corner, kit=None) -> str:
    template = string.Template(BENCH.read_text())
    return template.substitute(
        header="\n".join(spice.header(corner, kit)),
        netlist=netlist.resolve(),
        cell=cell,
        vdd=f"{corner.vdd_v:g}",
        half=f"{corner.vdd_v / 2:g}",
        rise63=f"{corner.vdd_v * (1 - math.exp(-1)):.4f}",
        fall63=f"{corner.vdd_v * math.exp(-1):.4f}",
    )


def measure(cell: str, netlist: Path, corner: spice.Corner, folder: Path, kit=None) -> Measured:
    if not isinstance(cell, str) or not cell.isidentifier():
        raise CharacterisationError(f"cell {cell!r} is not a subcircuit name")
    if not isinstance(netlist, Path):
        raise CharacterisationError(f"netlist {netlist!r} of {cell} is not a path")
    figures = spice.run(deck(cell, netlist, corner, kit), folder, expect=FIGURES)
    for name in ("con", "coff", "rise_s", "fall_s"):
        if figures[name] <= 0:
            raise CharacterisationError(f"{cell} at {corner.name}: {name} = {figures[name]:g} is not positive")
    return Measured(
        cell=cell,
        corner=corner.name,
        netlist=str(netlist),
        on_cap_f=figures["con"],
        off_cap_f=figures["coff"],
        step_cap_f=figures["con"] - figures["coff"],
        on_q=figures["qon"],
        off_q=figures["qoff"],
        rise_s=figures["rise_s"],
        fall_s=figures["fall_s"],
    )


def extract(cells: list[str], config: Path) -> dict[str, Path]:
    """The parasitic netlists that sign-off gives for the cells."""
    result = subprocess.run(["signoff", "extract", str(config), *cells], capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacterisationError(f"signoff extract failed: {result.stdout}{result.stderr}")
    paths = {cell: Path("build/extracted") / f"{cell}.spice" for cell in cells}
    for cell, path in paths.items():
        if not path.is_file():
            raise CharacterisationError(f"signoff extract wrote no {path}")
    return paths


def characterise(netlists: dict[str, Path], sizes: dict, corners: list, out: Path, kit=None) -> list[dict]:
    """One row per cell and corner: the bench's figures beside the sizing code's."""
    rows = []
    for cell, netlist in netlists.items():
        if cell not in sizes:
            raise CharacterisationError(f"{cell} has an extracted netlist but no sizes")
        for corner in corners:
            measured = measure(cell, netlist, corner, out / cell / corner.name, kit)
            expected = unit.unit_figures(sizes[cell], corner, kit, out / cell / corner.name / "sizing")
            rows.append(
                {
                    **asdict(measured),
                    "sized_on_cap_f": expected.on_cap_f,
                    "sized_off_cap_f": expected.off_cap_f,
                    "sized_step_cap_f": expected.step_cap_f,
                    "sized_on_q": expected.on_q,
                    "sized_off_q": expected.off_q,
                    "sized_time_constant_s": expected.bias_time_constant_s,
                    "sized_rise_63_s": expected.bias_rise_63_s,
                }
            )
    return rows


def main() -> None:
    parser = argparse.ArgumentParser(description="Characterise the switched-capacitor units after extraction.")
    parser.add_argument("--config", type=Path, default=Path("signoff/dco.toml"))
    parser.add_argument("--limits", type=Path, default=Path("signoff/dco.limits.toml"))
    parser.add_argument("--out", type=Path, default=Path("build/characterise"))
    parser.add_argument("--corners", default="tt,ss_m40_1v08,ff_125_1v32")
    arguments = parser.parse_args()

    kit = default_kit()
    wanted = arguments.corners.split(",")
    corners = [corner for corner in spice.corners_from_limits(arguments.limits) if corner.name in wanted]
    if len(corners) != len(wanted):
        raise CharacterisationError(f"corners {wanted} are not all in {arguments.limits}")
    sized = unit.design_units(arguments.out / "sizing", kit)
    netlists = extract(list(sized), arguments.config)
    rows = characterise(netlists, unit.sizes_by_name(sized), corners, arguments.out, kit)

    arguments.out.mkdir(parents=True, exist_ok=True)
    table = arguments.out / "sc_units.csv"
    with table.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    print(f"{'cell':8} {'corner':12} {'on fF':>7} {'off fF':>7} {'step fF':>8} {'Q on':>6} {'Q off':>6} {'rise ns':>8} {'fall ns':>8}")
    for row in rows:
        print(
            f"{row['cell']:8} {row['corner']:12} {row['on_cap_f'] * 1e15:7.3f} {row['off_cap_f'] * 1e15:7.3f} "
            f"{row['step_cap_f'] * 1e15:8.3f} {row['on_q']:6.1f} {row['off_q']:6.1f} "
            f"{row['rise_s'] * 1e9:8.3f} {row['fall_s'] * 1e9:8.3f}"
        )
        print(
            f"{'  sized':21} {row['sized_on_cap_f'] * 1e15:7.3f} {row['sized_off_cap_f'] * 1e15:7.3f} "
            f"{row['sized_step_cap_f'] * 1e15:8.3f} {row['sized_on_q']:6.1f} {row['sized_off_q']:6.1f} "
            f"{row['sized_rise_63_s'] * 1e9:8.3f}"
        )
    print(f"wrote {table}")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# build.py    writes every view of every cell
# ----------------------------------------------------------------------------

import argparse
from pathlib import Path

from chukar.kit import Kit, default_kit
from chukar.primitives.switched_cap import SwitchedCapUnit
from chukar.sizing import unit
from chukar.sizing.design import unit_steps_f


def switched_cap(name: str, sizes: unit.UnitSizes, kit: Kit) -> SwitchedCapUnit:
    return SwitchedCapUnit(name, sizes.mim, sizes.switch, sizes.pull_down, sizes.pull_up, kit)


def cells(out: Path, kit: Kit | None = None) -> list:
    """Every cell, sized afresh by the sizing code."""
    kit = kit or default_kit()
    sized = unit.sized_units(unit_steps_f(), out / "sizing", kit=kit)
    return [switched_cap(name, sizes, kit) for name, (sizes, _) in sized.items()]


def build(out: Path, kit: Kit | None = None) -> list[Path]:
    """Write build/spice, build/gds and build/lef for every cell."""
    written = []
    for folder in ("spice", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for cell in cells(out, kit):
        spice = out / "spice" / f"{cell.name}.spice"
        spice.write_text(cell.spice())

        # the netlist above never reads the layout
        canvas = cell.layout()
        gds = out / "gds" / f"{cell.name}.gds"
        canvas.write(gds)
        lef = out / "lef" / f"{cell.name}.lef"
        lef.write_text(cell.lef(canvas))
        written += [spice, gds, lef]
    return written


def main() -> None:
    parser = argparse.ArgumentParser(description="Write the netlist, GDS and LEF of every cell.")
    parser.add_argument("--out", type=Path, default=Path("build"))
    arguments = parser.parse_args()
    for path in build(arguments.out):
        print(path)


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# build.py    writes every view of every cell
# ----------------------------------------------------------------------------

import argparse
import json
from pathlib import Path

from chukar import library
from chukar.kit import Kit, default_kit
from chukar.sizing import unit

VIEWS = ("spice", "gds", "lef")

# cell name to its matched structures and their tap kinds, for the layout check
MANIFEST = "matched.json"


def build(out: Path, kit: Kit | None = None, units: dict | None = None) -> list[Path]:
    """Write build/spice, build/gds and build/lef for every cell of the registry,
    and the manifest of matched structures.

    units gives the unit sizes by cell name; without it they are sized afresh.
    """
    kit = kit or default_kit()
    out = Path(out)
    if units is None:
        units = unit.sizes_by_name(unit.design_units(out / "sizing", kit))
    for folder in VIEWS:
        (out / folder).mkdir(parents=True, exist_ok=True)

    written = []
    matched = {}
    for cell in library.cells(units, kit):
        if cell.name in matched:
            raise ValueError(f"two cells of the registry are named {cell.name}")
        matched[cell.name] = dict(cell.MATCHED)
        spice = out / "spice" / f"{cell.name}.spice"
        spice.write_text(cell.spice())

        # the netlist above never reads the layout
        canvas = cell.layout()
        gds = out / "gds" / f"{cell.name}.gds"
        canvas.write(gds)
        lef = out / "lef" / f"{cell.name}.lef"
        lef.write_text(cell.lef(canvas))
        written += [spice, gds, lef]

    manifest = out / MANIFEST
    manifest.write_text(json.dumps(matched, indent=2, sort_keys=True) + "\n")
    return written + [manifest]


def output_folder(text: str) -> Path:
    """The --out argument: a folder that is not the current one and not a file."""
    if not text.strip():
        raise argparse.ArgumentTypeError("the output folder is empty; name one, such as build")
    path = Path(text)
    if path.resolve() == Path.cwd().resolve():
        raise argparse.ArgumentTypeError(f"{text!r} is the current folder; name a folder for the views")
    if path.exists() and not path.is_dir():
        raise argparse.ArgumentTypeError(f"{text!r} is a file, not a folder")
    for parent in path.parents:
        if parent.exists() and not parent.is_dir():
            raise argparse.ArgumentTypeError(f"{parent} in {text!r} is a file, not a folder")
    return path


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description="Write the netlist, GDS and LEF of every cell.")
    parser.add_argument("--out", type=output_folder, default=Path("build"))
    arguments = parser.parse_args(argv)
    for path in build(arguments.out):
        print(path)


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# digest.py    per-layer digest of built GDS cells
# ----------------------------------------------------------------------------

import argparse
import hashlib
import re
import sys
from pathlib import Path

import klayout.db as db

from chukar.kit import Kit, default_kit

HEADER = (
    "# layout digest of the built cells, written by chukar/views/digest.py\n"
    "# rewrite with 'make digest' after an intended layout change\n"
    "# cell layer polygons area_nm2 sha256\n"
)
LINE = re.compile(r"^(\w+) (\S+) (\d+) (\d+) ([0-9a-f]{64})$")


class DigestError(RuntimeError):
    """A GDS or digest file that cannot be read."""


def layer_names(kit: Kit) -> dict[tuple[int, int], str]:
    return {number: name for name, number in kit.layers.items()}


def cell_digest(path: Path, kit: Kit) -> dict[str, tuple[int, int, str]]:
    """Layer name to (polygon count, area, hash) of the flattened cell named as the file."""
    path = Path(path)
    if not path.is_file():
        raise DigestError(f"GDS missing: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise DigestError(f"unreadable GDS {path}: {error}") from None
    cell = layout.cell(path.stem)
    if cell is None:
        raise DigestError(f"{path} holds no cell named {path.stem}")

    names = layer_names(kit)
    table = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        if region.is_empty():
            continue
        name = names.get((info.layer, info.datatype), f"{info.layer}/{info.datatype}")
        polygons = sorted(str(polygon) for polygon in region.each())
        text = "\n".join(polygons).encode()
        table[name] = (len(polygons), region.area(), hashlib.sha256(text).hexdigest())
    if not table:
        raise DigestError(f"{path}: the cell {path.stem} is empty")
    return table


def digest_text(paths: list[Path], kit: Kit) -> str:
    lines = []
    for path in sorted(paths, key=lambda item: Path(item).stem):
        for layer, (count, area, digest) in sorted(cell_digest(path, kit).items()):
            lines.append(f"{Path(path).stem} {layer} {count} {area} {digest}")
    return HEADER + "\n".join(lines) + "\n"


def read_digest(text: str) -> dict[str, dict[str, tuple[int, int, str]]]:
    table: dict[str, dict] = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise DigestError(f"digest line {number} is not 'cell layer polygons area sha256': {line!r}")
        cell, layer, count, area, digest = match.groups()
        if layer in table.setdefault(cell, {}):
            raise DigestError(f"digest line {number}: {cell} {layer} is given twice")
        table[cell][layer] = (int(count), int(area), digest)
    if not table:
        raise DigestError("the digest holds no cell")
    return table


def differences(expected: str, actual: str) -> list[str]:
    """Every cell and layer whose geometry differs between two digests."""
    want, have = read_digest(expected), read_digest(actual)
    found = []
    for cell in sorted(set(want) | set(have)):
        if cell not in have:
            found.append(f"{cell}: in the digest but not built")
            continue
        if cell not in want:
            found.append(f"{cell}: built but not in the digest")
            continue
        for layer in sorted(set(want[cell]) | set(have[cell])):
            if want[cell].get(layer) != have[cell].get(layer):
                found.append(f"{cell} {layer}: {want[cell].get(layer)} in the digest, {have[cell].get(layer)} built")
    return found


def main(argv: list[str] | None = None) -> None:
    parser = argparse.ArgumentParser(description="Write the per-layer digest of built GDS cells.")
    parser.add_argument("gds", nargs="+", type=Path)
    parser.add_argument("--out", type=Path)
    arguments = parser.parse_args(argv)
    text = digest_text(arguments.gds, default_kit())
    if arguments.out:
        arguments.out.write_text(text)
    else:
        sys.stdout.write(text)


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------------
# check_layout.py    matched structures inside closed guard rings
# ----------------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from chukar.build import MANIFEST
from chukar.kit import Kit, KitError, default_kit
from chukar.primitives.devices import TAP_CELLS
from chukar.views.layout import MATCHED_ATTRIBUTE

LAYERS = ("Activ", "GatPoly", "pSD", "NWell", "Cont", "Metal1")

# A gap in a ring is closed by sizing the taps out and back by these
# amounts, smallest first, so that a ring with a gap is told from no ring.
# A larger reach would also fill the holes of small rings.
GAP_REACHES_NM = (250, 500, 1000, 2000, 4000)


class LayoutCheckError(RuntimeError):
    """A manifest or GDS that cannot be read."""


@dataclass(frozen=True)
class Finding:
    gds: str
    cell: str | None
    structure: str | None
    text: str

    def line(self) -> str:
        return "FAIL  " + place(self.gds, self.cell, self.structure) + f": {self.text}"


def place(gds: str, cell: str | None, structure: str | None) -> str:
    words = [gds]
    if cell is not None:
        words.append(f"cell {cell}")
    if structure is not None:
        words.append(f"structure {structure}")
    return " ".join(words)


@dataclass
class Report:
    passed: list[str] = field(default_factory=list)
    findings: list[Finding] = field(default_factory=list)
    cells: set = field(default_factory=set)

    @property
    def ok(self) -> bool:
        return not self.findings

    def lines(self) -> list[str]:
        body = self.passed + [finding.line() for finding in self.findings]
        if self.ok:
            last = f"layout check: {len(self.passed)} structures in {len(self.cells)} cells, all inside closed guard rings"
        else:
            count = len(self.findings)
            last = f"layout check: {count} finding{'s' if count != 1 else ''}, {len(self.passed)} structures passed in {len(self.cells)} cells"
        return body + [last]


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


def read_manifest(path: Path) -> dict[str, dict[str, str]]:
    """Cell name to {structure: tap kind}, as the build writes it."""
    if not path.is_file():
        raise LayoutCheckError("manifest missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LayoutCheckError("manifest empty")
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise LayoutCheckError(f"manifest garbled: {error}") from None
    if not isinstance(table, dict):
        raise LayoutCheckError("manifest garbled: not a table of cells")
    if not table:
        raise LayoutCheckError("manifest empty: it lists no cell")
    for cell, structures in table.items():
        if not cell.isidentifier():
            raise LayoutCheckError(f"manifest garbled: cell name {cell!r}")
        if not isinstance(structures, dict):
            raise LayoutCheckError(f"manifest garbled: {cell} holds {structures!r}, not a table of structures")
        for structure, kind in structures.items():
            if not structure.isidentifier():
                raise LayoutCheckError(f"manifest garbled: {cell} names a structure {structure!r}")
            if kind not in TAP_CELLS:
                raise LayoutCheckError(f"manifest garbled: {cell} structure {structure} has tap kind {kind!r}")
    return table


def read_gds(path: Path) -> tuple[db.Layout, db.Cell]:
    """The layout and its top cell, the one named as the file."""
    if not path.is_file():
        raise LayoutCheckError("GDS missing")
    if path.stat().st_size == 0:
        raise LayoutCheckError("GDS empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutCheckError(f"GDS garbled: {str(error).splitlines()[0]}") from None
    top = layout.cell(path.stem)
    if top is None:
        raise LayoutCheckError(f"GDS holds no cell named {path.stem}")
    if top.bbox().empty():
        raise LayoutCheckError(f"GDS empty: the cell {path.stem} holds no shape")
    return layout, top


# ----------------------------------------------------------------------------
# Rings
# ----------------------------------------------------------------------------


class Shapes:
    """One cell, flattened, on the layers that the check reads."""

    def __init__(self, layout: db.Layout, cell: db.Cell, kit: Kit):
        self.indexes = {name: layout.layer(*kit.layer(name)) for name in LAYERS}
        self.regions = {name: db.Region(cell.begin_shapes_rec(index)).merged() for name, index in self.indexes.items()}

    def taps(self, kind: str) -> db.Region:
        activ, implant, well = self.regions["Activ"], self.regions["pSD"], self.regions["NWell"]
        if kind == "ptap":
            return ((activ & implant) - well).merged()
        return ((activ & well) - implant).merged()


def enclosing_rings(taps: db.Region, box: db.Box) -> list[tuple[db.Region, db.Box]]:
    """Every tap polygon with a hole around box, innermost first, with that hole's box."""
    found = []
    target = db.Region(box)
    for polygon in taps.each():
        if not polygon.bbox().contains(box.p1) or not polygon.bbox().contains(box.p2):
            continue
        for index in range(polygon.holes()):
            hole = db.Region(db.Polygon(list(polygon.each_point_hole(index))))
            if (target - hole).is_empty():
                found.append((hole.area(), db.Region(polygon), hole.bbox()))
    return [(ring, hole) for _, ring, hole in sorted(found, key=lambda item: item[0])]


def ring_faults(shapes: Shapes, ring: db.Region, hole: db.Box) -> list[str]:
    """What a closed ring lacks: Metal1 over all of it, contacts on each side."""
    faults = []
    bare = ring - shapes.regions["Metal1"]
    if not bare.is_empty():
        box = bare.bbox()
        faults.append(f"Metal1 leaves {bare.area() / 1e6:.3f} um2 of the ring bare near ({box.center().x}, {box.center().y}) nm")
    outer = ring.bbox()
    sides = {
        "bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
        "top":    db.Box(outer.left, hole.top, outer.right, outer.top),
        "left":   db.Box(outer.left, hole.bottom, hole.left, hole.top),
        "right":  db.Box(hole.right, hole.bottom, outer.right, hole.top),
    }
    contacts = shapes.regions["Cont"] & ring
    for name, box in sides.items():
        if (contacts & db.Region(box)).is_empty():
            faults.append(f"no contacts on the {name} side of the ring")
    return faults


def judge(shapes: Shapes, kind: str, box: db.Box) -> str | None:
    """Why the structure in box is not inside a good ring of kind, or None."""
    rings = enclosing_rings(shapes.taps(kind), box)
    if rings:
        faults = [ring_faults(shapes, ring, hole) for ring, hole in rings]
        if any(not items for items in faults):
            return None
        return f"the closed {kind} ring around it is faulty: " + "; ".join(faults[0])

    other = next(item for item in TAP_CELLS if item != kind)
    if enclosing_rings(shapes.taps(other), box):
        return f"wrong tap kind: it lies in a closed {other} ring, and {kind} is declared"

    taps = shapes.taps(kind)
    for reach in GAP_REACHES_NM:
        closed = taps.sized(reach).sized(-reach).merged()
        if enclosing_rings(closed, box):
            return f"ring open: the {kind} ring around it has a gap"

    # a ring with a whole side gone still spans the structure
    for polygon in taps.each():
        if polygon.bbox().contains(box.p1) and polygon.bbox().contains(box.p2):
            return f"ring open: the {kind} taps around it do not close"
    return f"ring missing: no {kind} ring around it"


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------


def marked_instances(cell: db.Cell) -> dict[str, list[db.Instance]]:
    marks: dict[str, list[db.Instance]] = {}
    for instance in cell.each_inst():
        name = instance.property(MATCHED_ATTRIBUTE)
        if name is not None:
            marks.setdefault(str(name), []).append(instance)
    return marks


def structure_box(instances: list[db.Instance], shapes: Shapes) -> db.Box:
    box = db.Box()
    for instance in instances:
        for layer in ("Activ", "GatPoly"):
            box += instance.bbox(shapes.indexes[layer])
    return box


def check_cell(gds: str, layout: db.Layout, cell: db.Cell, declared: dict[str, str], kit: Kit, report: Report) -> None:
    marks = marked_instances(cell)
    for structure in sorted(set(declared) - set(marks)):
        report.findings.append(Finding(gds, cell.name, structure, "no marked structure: no device carries its mark"))
    for structure in sorted(set(marks) - set(declared)):
        report.findings.append(Finding(gds, cell.name, structure, "marked structure not declared in the cell's MATCHED"))
    checked = [structure for structure in declared if structure in marks]
    if not checked:
        return

    shapes = Shapes(layout, cell, kit)
    for structure in checked:
        kind = declared[structure]
        box = structure_box(marks[structure], shapes)
        if box.empty():
            report.findings.append(Finding(gds, cell.name, structure, "its marked devices hold no Activ or GatPoly"))
            continue
        fault = judge(shapes, kind, box)
        if fault is None:
            report.passed.append("pass  " + place(gds, cell.name, structure) + f": inside a closed {kind} ring")
        else:
            report.findings.append(Finding(gds, cell.name, structure, fault))


def check_gds(path: Path, manifest: dict, kit: Kit, report: Report) -> None:
    gds, name = path.name, path.stem
    try:
        layout, top = read_gds(path)
    except LayoutCheckError as error:
        for structure in sorted(manifest[name]) or [None]:
            report.findings.append(Finding(gds, name, structure, str(error)))
        return

    # marks are judged in the frame of the cell that holds them
    cells = [top] + [layout.cell(index) for index in sorted(top.called_cells())]
    for cell in cells:
        declared = manifest.get(cell.name, {})
        if cell is top or declared or marked_instances(cell):
            check_cell(gds, layout, cell, declared, kit, report)
            report.cells.add(cell.name)


def unjudged(paths, reason: str, report: Report) -> None:
    """Every marked structure that a GDS holds, when the manifest cannot say what to expect."""
    for path in paths:
        try:
            layout, top = read_gds(path)
        except LayoutCheckError as error:
            report.findings.append(Finding(path.name, path.stem, None, str(error)))
            continue
        for cell in [top] + [layout.cell(index) for index in sorted(top.called_cells())]:
            for structure in sorted(marked_instances(cell)):
                report.findings.append(Finding(path.name, cell.name, structure, f"not judged, {reason}"))


def check(folder: Path, kit: Kit) -> Report:
    """Every GDS of a build folder against its manifest."""
    folder = Path(folder)
    report = Report()
    paths = {path.stem: path for path in sorted((folder / "gds").glob("*.gds"))}
    try:
        manifest = read_manifest(folder / MANIFEST)
    except LayoutCheckError as error:
        report.findings.append(Finding(str(folder / MANIFEST), None, None, str(error)))
        unjudged(paths.values(), str(error), report)
        return report

    for name in sorted(set(paths) - set(manifest)):
        report.findings.append(Finding(paths[name].name, name, None, "GDS has no entry in the manifest"))
    for name in sorted(set(manifest) - set(paths)):
        for structure in sorted(manifest[name]) or [None]:
            report.findings.append(Finding(f"{name}.gds", name, structure, f"GDS missing from {folder / 'gds'}"))
    for name in sorted(set(paths) & set(manifest)):
        check_gds(paths[name], manifest, kit, report)
    return report


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Check that every matched structure lies in a closed guard ring.")
    parser.add_argument("build", type=Path, help="build folder holding matched.json and gds/")
    arguments = parser.parse_args(argv)
    try:
        kit = default_kit()
        kit.layer("Activ")
    except KitError as error:
        print(f"FAIL  {error}")
        print("layout check: the kit cannot be read")
        return 1
    report = check(arguments.build, kit)
    for line in report.lines():
        print(line)
    return 0 if report.ok else 1


if __name__ == "__main__":
    sys.exit(main())

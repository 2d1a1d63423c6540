# ----------------------------------------------------------------------------
# lef.py    LEF macro from a drawn cell
# ----------------------------------------------------------------------------

import klayout.db as db

from chukar.views.layout import METALS, Canvas, Rect

def um(value_nm: int) -> str:
    return f"{value_nm / 1000:.3f}"


def rect_line(rect: Rect, origin: Rect) -> str:
    return (
        f"        RECT {um(rect.x1 - origin.x1)} {um(rect.y1 - origin.y1)} "
        f"{um(rect.x2 - origin.x1)} {um(rect.y2 - origin.y1)} ;"
    )


def macro(canvas: Canvas, directions: dict[str, tuple[str, str]]) -> str:
    """LEF of the drawn cell: its box, every pin, and the rest of its metal as obstruction.

    directions maps each port to (DIRECTION, USE), from the cell's port table.
    """
    origin = canvas.bbox()
    if (origin.x1, origin.y1) != (0, 0):
        raise ValueError(f"{canvas.cell.name}: the drawing starts at ({origin.x1}, {origin.y1}), not at the origin")
    name = canvas.cell.name
    lines = [
        f"# {name}: written by chukar/build.py from the cell's description",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {name}",
        "    CLASS BLOCK ;",
        "    ORIGIN 0 0 ;",
        f"    FOREIGN {name} 0 0 ;",
        f"    SIZE {um(origin.width)} BY {um(origin.height)} ;",
        "    SYMMETRY X Y ;",
    ]

    covered = {metal: db.Region() for metal in METALS}
    for port in sorted(canvas.pins):
        if port not in directions:
            raise ValueError(f"{name}: no direction for port {port}")
        direction, use = directions[port]
        lines += [f"    PIN {port}", f"        DIRECTION {direction} ;", f"        USE {use} ;", "        PORT"]
        for layer, rect in canvas.pins[port]:
            lines += [f"        LAYER {layer} ;", rect_line(rect, origin)]
            covered[layer].insert(rect.box())
        lines += ["        END", f"    END {port}"]

    # every other piece of metal is an obstruction
    lines.append("    OBS")
    for metal in METALS:
        rest = (canvas.region(metal) - covered[metal]).merged()
        if rest.is_empty():
            continue
        lines.append(f"        LAYER {metal} ;")
        # drawn metal is Manhattan, so its trapezoids are rectangles
        for part in rest.decompose_trapezoids_to_region().each():
            lines.append(rect_line(Rect.of(part.bbox()), origin))
    lines += ["    END", f"END {name}", "", "END LIBRARY", ""]
    return "\n".join(lines)

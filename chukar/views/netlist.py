# ----------------------------------------------------------------------------
# netlist.py    ngspice subcircuit text
# ----------------------------------------------------------------------------


def subcircuit(name: str, ports: tuple[str, ...], lines: list[str], title: str = "") -> str:
    """A .subckt block with one device or instance per line."""
    names = [line.split()[0].upper() for line in lines]
    repeated = {item for item in names if names.count(item) > 1}
    if repeated:
        raise ValueError(f"{name}: instance names used twice: {sorted(repeated)}")
    for line in lines:
        # ngspice can drop m= on a subcircuit, so units are repeated instead
        if line.upper().startswith("X") and any(word.lower().startswith("m=") for word in line.split()):
            raise ValueError(f"{name}: m= on {line.split()[0]}")
    head = [f"* {title}"] if title else []
    body = [f".subckt {name} {' '.join(ports)}", *lines, f".ends {name}"]
    return "\n".join(head + body) + "\n"


def hierarchy(cell) -> str:
    """Subcircuits of a cell and of every cell below it, each written once,
    children ahead of the cells that instance them."""
    written: dict[str, str] = {}

    def visit(item, path: tuple[str, ...]) -> None:
        if item.name in path:
            raise ValueError(f"{item.name} instances itself through {' / '.join(path)}")
        for child in item.children():
            visit(child, path + (item.name,))
        text = item.subckt()
        if item.name in written and written[item.name] != text:
            raise ValueError(f"two different cells are named {item.name}")
        written.setdefault(item.name, text)

    visit(cell, ())
    return "\n".join(written.values())

# ----------------------------------------------------------------------------
# cell.py    library cell base with its port table
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import klayout.db as db

from chukar.views import lef, netlist
from chukar.views.layout import METALS, Canvas

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT")
USES       = ("SIGNAL", "ANALOG", "POWER", "GROUND")


@dataclass(frozen=True)
class Port:
    name: str
    layer: str
    direction: str = "INOUT"
    use: str = "SIGNAL"

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"port name {self.name!r} is not a plain identifier")
        if self.layer not in METALS:
            raise ValueError(f"port {self.name}: layer {self.layer!r} is not one of {', '.join(METALS)}")
        if self.direction not in DIRECTIONS:
            raise ValueError(f"port {self.name}: direction {self.direction!r} is not one of {', '.join(DIRECTIONS)}")
        if self.use not in USES:
            raise ValueError(f"port {self.name}: use {self.use!r} is not one of {', '.join(USES)}")


def port_table(*ports: Port) -> tuple[Port, ...]:
    names = [port.name for port in ports]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"ports named twice: {repeated}")
    return tuple(ports)


class Cell:
    """A cell of the library.

    A subclass is a frozen dataclass with the fields name and kit. It gives its
    port table as PORTS, its devices and instances as lines(), the distinct
    library cells that it instances as children(), and draws itself in draw().
    MATCHED names each matched structure that it marks on its devices, with
    the tap kind (ptap or ntap) of the guard ring that must enclose it.
    """

    PORTS: tuple[Port, ...] = ()
    MATCHED: dict[str, str] = {}
    TITLE = "library cell"

    @property
    def port_names(self) -> tuple[str, ...]:
        return tuple(port.name for port in self.PORTS)

    def check_name(self) -> None:
        if not isinstance(self.name, str) or not self.name.isidentifier():
            raise ValueError(f"cell name {self.name!r} is not a plain identifier")

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    def lines(self) -> list[str]:
        raise NotImplementedError

    def children(self) -> list["Cell"]:
        return []

    def subckt(self) -> str:
        title = f"{self.name}: {self.TITLE}, written by chukar/build.py"
        return netlist.subcircuit(self.name, self.port_names, self.lines(), title)

    def spice(self) -> str:
        """This cell's subcircuit after one definition of every cell below it."""
        return netlist.hierarchy(self)

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, canvas: Canvas) -> None:
        raise NotImplementedError

    def layout(self, layout: db.Layout | None = None, library: dict | None = None) -> Canvas:
        """The drawn cell, moved to the origin, with its pins held to the port table."""
        canvas = Canvas(self.kit, self.name, layout, library)
        self.draw(canvas)
        self.check_pins(canvas)
        canvas.to_origin()
        return canvas

    def check_pins(self, canvas: Canvas) -> None:
        drawn, listed = set(canvas.pins), set(self.port_names)
        if drawn != listed:
            raise ValueError(
                f"{self.name}: pins drawn {sorted(drawn)} differ from the port table {sorted(listed)}"
            )
        for port in self.PORTS:
            layers = {layer for layer, _ in canvas.pins[port.name]}
            if layers != {port.layer}:
                raise ValueError(f"{self.name}: port {port.name} is drawn on {sorted(layers)}, not on {port.layer}")

    def lef(self, canvas: Canvas) -> str:
        return lef.macro(canvas, {port.name: (port.direction, port.use) for port in self.PORTS})

# ----------------------------------------------------------------------------
# library.py    registry of the library's cells
# ----------------------------------------------------------------------------

from chukar.kit import Kit
from chukar.sizing import core
from chukar.sizing.unit import UnitSizes
from chukar.views.cell import Cell


def cells(units: dict[str, UnitSizes], kit: Kit) -> list[Cell]:
    """Every cell that the build writes and sign-off judges, from its sizes."""
    units_drawn = [sizes.replace(kit=kit).cell(name) for name, sizes in units.items()]
    return units_drawn + [core.design(kit).replace(kit=kit).mirror]

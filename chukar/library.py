# ----------------------------------------------------------------------------
# library.py    registry of the library's cells
# ----------------------------------------------------------------------------

from chukar.kit import Kit
from chukar.sizing.unit import UnitSizes
from chukar.views.cell import Cell


def cells(units: dict[str, UnitSizes], kit: Kit) -> list[Cell]:
    """Every cell that the build writes and sign-off judges, from its sizes."""
    return [sizes.replace(kit=kit).cell(name) for name, sizes in units.items()]

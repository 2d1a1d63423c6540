# ----------------------------------------------------------------------------
# library.py    registry of the library's cells
# ----------------------------------------------------------------------------

from chukar.kit import Kit
from chukar.primitives.guard_ring import GuardRing, GuardRingCell
from chukar.sizing import core
from chukar.sizing.unit import UnitSizes
from chukar.views.cell import Cell
from chukar.views.layout import Rect

# side of the stand-alone ptap ring, which stands until xpair_n's ring replaces it
RING_INNER_NM = 20_000


def cells(units: dict[str, UnitSizes], kit: Kit) -> list[Cell]:
    """Every cell that the build writes and sign-off judges, from its sizes."""
    library = [sizes.replace(kit=kit).cell(name) for name, sizes in units.items()]
    ring = GuardRing("ptap", Rect(0, 0, RING_INNER_NM, RING_INNER_NM), kit)
    core_sizes = core.design(kit).replace(kit=kit)
    return library + [GuardRingCell("guard_ring", ring, kit)] + core.pair_cells(core_sizes) + [core_sizes.mirror]

# ----------------------------------------------------------------------------
# guard_ring.py    closed substrate or well tap ring
# ----------------------------------------------------------------------------

import functools
from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import TAP_CELLS, Tap, check_kit
from chukar.views.cell import Cell, Port, port_table
from chukar.views.layout import Canvas, Rect

# layers that the tap PCells draw around their Activ
ENCLOSING_LAYERS = ("pSD", "NWell", "nBuLay")

RAILS = {
    "ptap": port_table(Port("VSS", "Metal1", "INOUT", "GROUND")),
    "ntap": port_table(Port("VDD", "Metal1", "INOUT", "POWER")),
}


def ring_width_nm(kind: str, kit: Kit) -> int:
    """The narrowest tap of a kind, which is also its shortest."""
    width = kit.length_nm(f"{TAP_CELLS[kind]}_minLW")
    if kind == "ntap":
        width = max(width, kit.rule_nm("NBL_a"))
    return width


def most_bridge_nm(kit: Kit) -> int:
    """The longest Activ bridge that a joint can need.

    The PCells centre their contacts at least Cnt_c inside their Activ, so
    this much Activ between two taps always leaves Cnt_b between contacts.
    """
    gap = max(0, kit.rule_nm("Cnt_b") - 2 * kit.rule_nm("Cnt_c"))
    return -(-gap // kit.grid_nm) * kit.grid_nm


@functools.cache
def contact_insets(tap: Tap, kit: Kit) -> tuple[int, int]:
    """Bottom and top space from the tap's Activ edge to its contacts."""
    placed = Canvas(kit, "probe").device(tap.pcell, tap.pcell_params(), 0, 0)
    activ, contacts = placed.shapes("Activ"), placed.shapes("Cont")
    if len(activ) != 1 or not contacts:
        raise ValueError(f"the {tap.pcell} PCell of {tap.w_nm} x {tap.l_nm} nm draws {len(activ)} Activ shapes and {len(contacts)} contacts")
    return min(c.y1 for c in contacts) - activ[0].y1, activ[0].y2 - max(c.y2 for c in contacts)


@functools.cache
def tap_margins(kind: str, kit: Kit) -> dict[str, int]:
    """How far each enclosing layer of the kind's PCell reaches beyond its Activ."""
    side = ring_width_nm(kind, kit)
    tap = Tap(kind, side, side, kit)
    placed = Canvas(kit, "probe").device(tap.pcell, tap.pcell_params(), 0, 0)
    activ = placed.shapes("Activ")
    if len(activ) != 1:
        raise ValueError(f"the {tap.pcell} PCell draws {len(activ)} Activ shapes, not 1")
    margins = {}
    for layer in ENCLOSING_LAYERS:
        shapes = placed.shapes(layer)
        if not shapes:
            continue
        box = shapes[0]
        for other in shapes[1:]:
            box = box.joined(other)
        margins[layer] = min(activ[0].x1 - box.x1, activ[0].y1 - box.y1, box.x2 - activ[0].x2, box.y2 - activ[0].y2)
    return margins


def least_inner_nm(kind: str, kit: Kit) -> tuple[int, str]:
    """The least inner side and the rule that sets it. A side tap must keep
    the least tap length between two bridges of the longest kind."""
    rule = "NBL_a" if kind == "ntap" and kit.rule_nm("NBL_a") > kit.length_nm("ntap1_minLW") else f"{TAP_CELLS[kind]}_minLW"
    return ring_width_nm(kind, kit) + 2 * most_bridge_nm(kit), rule


def clearance_nm(kind: str, kit: Kit) -> int:
    """Space from the box of the enclosed devices' Activ and GatPoly to the ring's Activ.

    A gate is taken to reach the edge of that box.
    """
    rule = kit.rule_nm
    if kind == "ptap":
        # the ring's pSD against NMOS Activ and gates
        implant = tap_margins(kind, kit)["pSD"]
        needs = [rule("Act_b"), rule("pSD_d") + implant, rule("pSD_j") + implant]
    else:
        # PMOS pSD against the ring's N+ Activ
        needs = [rule("Act_b"), rule("pSD_c") + rule("pSD_d1"), rule("pSD_i") + rule("pSD_d1")]
    return -(-max(needs) // kit.grid_nm) * kit.grid_nm


# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class GuardRing:
    """A closed ring of ptap or ntap around inner, with Metal1 over all of it.

    The top and bottom taps run the full width and the side taps stand
    between them, butted or joined by a short Activ bridge.
    """

    kind: str
    inner: Rect
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.kind, str) or self.kind not in TAP_CELLS:
            raise ValueError(f"guard ring kind {self.kind!r} is neither ptap nor ntap")
        if not isinstance(self.inner, Rect):
            raise ValueError(f"guard ring inner must be a Rect, not {self.inner!r}")
        grid = self.kit.grid_nm
        for name in ("x1", "y1", "x2", "y2"):
            value = getattr(self.inner, name)
            if isinstance(value, bool) or not isinstance(value, int):
                raise ValueError(f"guard ring inner.{name} must be an integer number of nm, not {value!r}")
            if value % grid:
                raise ValueError(f"grid: guard ring inner.{name} = {value} nm is off the {grid} nm grid")
        least, rule = least_inner_nm(self.kind, self.kit)
        for name, value in (("width", self.inner.width), ("height", self.inner.height)):
            if value < least:
                raise ValueError(f"{rule}: guard ring inner {name} {value} nm is below {least} nm, too short for a side tap")

    @classmethod
    def around(cls, kind: str, structure: Rect, kit: Kit) -> "GuardRing":
        """The ring around devices whose Activ and GatPoly lie in structure."""
        if not isinstance(kind, str) or kind not in TAP_CELLS:
            raise ValueError(f"guard ring kind {kind!r} is neither ptap nor ntap")
        if not isinstance(structure, Rect):
            raise ValueError(f"the enclosed structure must be a Rect, not {structure!r}")
        check_kit(kit)
        grid = kit.grid_nm
        clearance = clearance_nm(kind, kit)
        inner = Rect(
            (structure.x1 - clearance) // grid * grid,
            (structure.y1 - clearance) // grid * grid,
            -(-(structure.x2 + clearance) // grid) * grid,
            -(-(structure.y2 + clearance) // grid) * grid,
        )

        # a small structure still needs side taps of the least length
        least, _ = least_inner_nm(kind, kit)
        grow_x = -(-max(0, least - inner.width) // (2 * grid)) * grid
        grow_y = -(-max(0, least - inner.height) // (2 * grid)) * grid
        return cls(kind, inner.grown(grow_x, grow_y), kit)

    @property
    def width_nm(self) -> int:
        return ring_width_nm(self.kind, self.kit)

    @property
    def activ(self) -> Rect:
        """Outer edge of the tap Activ and of the Metal1 over it."""
        return self.inner.grown(self.width_nm)

    @property
    def well_nm(self) -> int:
        """NWell beyond the ntap Activ. The well spans the whole ring, so a
        PMOS inside is enclosed by far more than NW_c."""
        return max(self.kit.rule_nm("NW_e"), tap_margins(self.kind, self.kit).get("NWell", 0))

    @property
    def outer(self) -> Rect:
        margins = list(tap_margins(self.kind, self.kit).values())
        if self.kind == "ntap":
            margins.append(self.well_nm)
        return self.activ.grown(max(margins, default=0))

    def metal(self) -> list[Rect]:
        """Bottom, top, left and right Metal1 sides; the first two run the full width."""
        inner, activ = self.inner, self.activ
        return [
            Rect(activ.x1, activ.y1, activ.x2, inner.y1),
            Rect(activ.x1, inner.y2, activ.x2, activ.y2),
            Rect(activ.x1, inner.y1, inner.x1, inner.y2),
            Rect(inner.x2, inner.y1, activ.x2, inner.y2),
        ]

    @functools.cached_property
    def bridge_nm(self) -> int:
        """Activ between the bars and the side taps, none where the PCells'
        own contact insets already leave Cnt_b across the joint."""
        grid, space = self.kit.grid_nm, self.kit.rule_nm("Cnt_b")
        bar_bottom, bar_top = contact_insets(self.bar, self.kit)
        for bridge in range(0, most_bridge_nm(self.kit) + grid, grid):
            side_bottom, side_top = contact_insets(self.side(bridge), self.kit)
            if bridge + min(bar_top + side_bottom, bar_bottom + side_top) >= space:
                return bridge
        raise ValueError(f"Cnt_b: no bridge up to {most_bridge_nm(self.kit)} nm clears the {self.kind} joints")

    @property
    def bar(self) -> Tap:
        return Tap(self.kind, self.activ.width, self.width_nm, self.kit)

    def side(self, bridge: int) -> Tap:
        return Tap(self.kind, self.width_nm, self.inner.height - 2 * bridge, self.kit)

    def taps(self) -> list[tuple[Tap, int, int]]:
        """Each tap with the lower left corner of its Activ."""
        inner, activ, bridge = self.inner, self.activ, self.bridge_nm
        side = self.side(bridge)
        return [
            (self.bar, activ.x1, activ.y1),
            (self.bar, activ.x1, inner.y2),
            (side, activ.x1, inner.y1 + bridge),
            (side, inner.x2, inner.y1 + bridge),
        ]

    def bridges(self) -> list[Rect]:
        inner, activ, bridge = self.inner, self.activ, self.bridge_nm
        if not bridge:
            return []
        return [
            Rect(x1, y, x2, y + bridge)
            for x1, x2 in ((activ.x1, inner.x1), (inner.x2, activ.x2))
            for y in (inner.y1, inner.y2 - bridge)
        ]

    def draw(self, canvas: Canvas) -> Rect:
        """Draws the ring and returns the outer box of its Metal1."""
        for tap, x, y in self.taps():
            canvas.device(tap.pcell, tap.pcell_params(), x, y)

        # bridges carry the taps' own implant and wells
        margins = tap_margins(self.kind, self.kit)
        for bridge in self.bridges():
            canvas.rect("Activ", bridge)
            for layer, margin in margins.items():
                canvas.rect(layer, bridge.grown(margin))

        if self.kind == "ntap":
            canvas.rect("NWell", self.activ.grown(self.well_nm))
        for side in self.metal():
            canvas.rect("Metal1", side)
        return self.activ


# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class GuardRingCell(Cell):
    """One guard ring, its Metal1 the supply port of its tap."""

    name: str
    ring: GuardRing
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    TITLE = "guard ring"

    def __post_init__(self):
        check_kit(self.kit)
        self.check_name()
        if not isinstance(self.ring, GuardRing):
            raise ValueError(f"{self.name}: the ring must be a GuardRing, not {self.ring!r}")

    @property
    def PORTS(self) -> tuple[Port, ...]:
        return RAILS[self.ring.kind]

    # taps are wires to sign-off, so the ring holds no device
    def lines(self) -> list[str]:
        return []

    def draw(self, canvas: Canvas) -> None:
        self.ring.draw(canvas)
        canvas.pin(self.PORTS[0].name, "Metal1", self.ring.metal()[0])

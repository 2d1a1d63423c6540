# ----------------------------------------------------------------------------
# pair.py    cross-coupled pairs of the core in common centroid
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MimDevice, MosDevice, Resistor, check_kit
from chukar.primitives.guard_ring import GuardRing
from chukar.views.cell import Cell, Port, port_table
from chukar.views.layout import Canvas, Rect, snap

TANK = (Port("OUTP", "TopMetal1"), Port("OUTN", "TopMetal1"))
PORTS = {
    "pmos": port_table(*TANK, Port("VDD", "Metal1", "INOUT", "POWER")),
    "nmos": port_table(
        *TANK,
        Port("TAIL", "Metal3"),
        Port("VBN", "Metal2", "INPUT"),
        Port("VSS", "Metal1", "INOUT", "GROUND"),
    ),
}
TAPS   = {"pmos": "ntap", "nmos": "ptap"}
RAILS  = {"pmos": "VDD", "nmos": "VSS"}
SOURCE = {"pmos": "VDD", "nmos": "TAIL"}
PREFIX = {"pmos": "MP", "nmos": "MN"}

# side A drives OUTP, side B drives OUTN
DRAINS = {"A": "OUTP", "B": "OUTN"}
GATES  = {"pmos": {"A": "OUTN", "B": "OUTP"}, "nmos": {"A": "GP", "B": "GN"}}

PIECES = 4
ROWS   = ("ABBA", "BAAB")
RF     = " rfmode=1"

# ----------------------------------------------------------------------------
# Floor plan, nm
# ----------------------------------------------------------------------------
# The array is drawn about its centre. The lower row and its gate band are
# the upper ones turned by half a turn, with sides A and B exchanged, so
# that every wire of one side has an equal image on the other. A mirror
# would put the crossing of OUTP and its image at the same point.

ACTIV_GAP_NM      = 300    # between neighbouring devices of a row
BUS_NM            = 2000   # source bus between the rows
BUS_TO_ROW_NM     = 300    # bus to the drain strip ends
DRAIN_EDGE_NM     = 100    # drain lane inside the row's Activ
DRAIN_LANE_GAP_NM = 600    # between the two drain lanes of a row
STRAP_NM          = 460    # poly strap over the gate ends
STRAP_OVERLAP_NM  = 10
PAD_INSET_NM      = 50     # gate pad inside its strap, across the strap
PAD_SIDE_NM       = 30     # gate pad inside its strap, along the strap
DUMMY_PAD_NM      = 400    # poly pad on a dummy's gate end
LANE_GAP_NM       = 300    # between the two gate lanes of a band
LANDING_NM        = 700    # Metal5 under a gate lane's top vias
TIE_OVERLAP_NM    = 100    # a tie drawn into the ring's metal

# xpair_n, outside the ring
JOINER_NM         = 1000   # gate joiner beside the ring
JOINER_GAP_NM     = 400    # ring to joiner
MIM_GAP_NM        = 1000   # joiner to the MIM's plate
GATE_BRIDGE_NM    = 2000   # Metal5 from the joiner to the bottom plate
TANK_BRIDGE_NM    = 4000   # TopMetal1 from the trunk to the top plate
RESISTOR_GAP_NM   = 800    # bottom plate to the resistor
VBN_NM            = 600    # bias line under the cell
VBN_GAP_NM        = 600    # ring to the bias line
TERMINAL_REACH_NM = 200    # resistor terminal stack beyond its pad


def turn(rect: Rect, turned: bool) -> Rect:
    """The rectangle turned by half a turn about the array centre."""
    return Rect(-rect.x2, -rect.y2, -rect.x1, -rect.y1) if turned else rect


def overlap(one: Rect, other: Rect) -> Rect | None:
    x1, y1 = max(one.x1, other.x1), max(one.y1, other.y1)
    x2, y2 = min(one.x2, other.x2), min(one.y2, other.y2)
    if x2 <= x1 or y2 <= y1:
        return None
    return Rect(x1, y1, x2, y2)


@dataclass(frozen=True)
class Slot:
    """One device of a row, in the upper row's frame."""

    index: int
    device: MosDevice
    x_nm: int
    width_nm: int

    @property
    def dummy(self) -> bool:
        return self.index in (0, 5)


def row_sides(turned: bool) -> dict[int, str]:
    """Side of the piece in each slot of the upper row's frame.

    The turned half shows the lower row from its right end, so its slot 1
    holds the last piece of that row.
    """
    row = ROWS[1][::-1] if turned else ROWS[0]
    return {index: side for index, side in enumerate(row, 1)}


@dataclass(frozen=True)
class CrossCoupledPair(Cell):
    """Two cross-coupled devices, each split in four pieces in common centroid,
    with end dummies; the NMOS pair with its coupling MIMs and gate bias."""

    name: str
    device: MosDevice
    coupling: MimDevice | None
    bias: Resistor | None
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    TITLE = "cross-coupled pair in common centroid"

    def __post_init__(self):
        check_kit(self.kit)
        self.check_name()
        if not isinstance(self.device, MosDevice):
            raise ValueError(f"{self.name}: the device must be a MosDevice, not {self.device!r}")
        fingers = self.device.fingers
        if fingers % PIECES or (fingers // PIECES) % 2:
            raise ValueError(
                f"{self.name}: {fingers} fingers do not split into {PIECES} pieces of an even number of fingers, "
                "which keep sources at both ends"
            )
        if self.device.kind == "nmos":
            if not isinstance(self.coupling, MimDevice):
                raise ValueError(f"{self.name}: the NMOS pair needs a MimDevice for coupling, not {self.coupling!r}")
            if not isinstance(self.bias, Resistor):
                raise ValueError(f"{self.name}: the NMOS pair needs a Resistor for the gate bias, not {self.bias!r}")
        else:
            if self.coupling is not None or self.bias is not None:
                raise ValueError(f"{self.name}: the PMOS pair is coupled directly and takes no MIM or bias resistor")

        # the pieces meet the kit's rules
        self.piece
        self.dummy

    @property
    def kind(self) -> str:
        return self.device.kind

    @property
    def PORTS(self) -> tuple[Port, ...]:
        return PORTS[self.kind]

    @property
    def MATCHED(self) -> dict[str, str]:
        return {"pair": TAPS[self.kind]}

    @property
    def piece(self) -> MosDevice:
        device = self.device
        return MosDevice(device.kind, device.w_nm // PIECES, device.l_nm, device.fingers // PIECES, kit=self.kit)

    @property
    def dummy(self) -> MosDevice:
        device = self.device
        return MosDevice(device.kind, device.finger_nm, device.l_nm, 1, kit=self.kit)

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    def lines(self) -> list[str]:
        source, rail = SOURCE[self.kind], RAILS[self.kind]
        lines = []
        for number, side in ((1, "A"), (2, "B")):
            for letter in "ABCD"[:PIECES]:
                name = f"{PREFIX[self.kind]}{number}{letter}"
                lines.append(self.piece.spice(name, DRAINS[side], GATES[self.kind][side], source, rail) + RF)
        for number in range(1, 5):
            lines.append(self.dummy.spice(f"DUM{number}", rail, rail, rail, rail))
        if self.kind == "nmos":
            lines += [
                self.coupling.spice("CCP", "OUTN", "GP"),
                self.coupling.spice("CCN", "OUTP", "GN"),
                self.bias.spice("RBP", "GP", "VBN", "VSS"),
                self.bias.spice("RBN", "GN", "VBN", "VSS"),
            ]
        return lines

    # ------------------------------------------------------------------------
    # Floor plan
    # ------------------------------------------------------------------------

    def probe(self, device: MosDevice):
        return Canvas(self.kit, "probe").device(device.kind, device.pcell_params(), 0, 0)

    def slots(self) -> list[Slot]:
        """The six devices of the upper row, left to right, placed about x = 0."""
        piece_width = self.probe(self.piece).shapes("Activ")[0].width
        dummy_width = self.probe(self.dummy).shapes("Activ")[0].width
        widths = [dummy_width, piece_width, piece_width, piece_width, piece_width, dummy_width]
        x = -ACTIV_GAP_NM // 2 - piece_width - ACTIV_GAP_NM - piece_width - ACTIV_GAP_NM - dummy_width
        slots = []
        for index, width in enumerate(widths):
            device = self.dummy if index in (0, 5) else self.piece
            slots.append(Slot(index, device, x, width))
            x += width + ACTIV_GAP_NM
        return slots

    @property
    def row_bottom_nm(self) -> int:
        return BUS_NM // 2 + BUS_TO_ROW_NM

    @property
    def row_top_nm(self) -> int:
        return self.row_bottom_nm + self.device.finger_nm

    def drain_lanes(self) -> tuple[Rect, Rect]:
        """Inner and outer drain lane heights of the upper row (x left open)."""
        bottom, top = self.row_bottom_nm + DRAIN_EDGE_NM, self.row_top_nm - DRAIN_EDGE_NM
        # an even number of grid steps keeps each lane's centre, and so its
        # cuts, on the grid in both halves
        step = 2 * self.kit.grid_nm
        height = (top - bottom - DRAIN_LANE_GAP_NM) // 2 // step * step
        return Rect(0, bottom, 0, bottom + height), Rect(0, top - height, 0, top)

    def gate_lanes(self) -> tuple[Rect, Rect]:
        """Inner and outer gate lane heights of the upper band (x left open)."""
        inner_y = self.row_top_nm + self.gate_end_nm() - STRAP_OVERLAP_NM + PAD_INSET_NM
        height = STRAP_NM - 2 * PAD_INSET_NM
        outer_y = inner_y + height + LANE_GAP_NM
        return Rect(0, inner_y, 0, inner_y + height), Rect(0, outer_y, 0, outer_y + height)

    def gate_end_nm(self) -> int:
        """How far the PCell's gates reach beyond its Activ."""
        placed = self.probe(self.piece)
        return placed.terminal("G")[0].y2 - placed.shapes("Activ")[0].y2

    def trunks(self) -> tuple[Rect, Rect]:
        """The TopMetal1 of OUTP and of OUTN over the rows."""
        slots = self.slots()
        edge = slots[-1].x_nm + slots[-1].width_nm
        half_gap = self.kit.rule_nm("TM1_b") // 2
        top = self.row_top_nm
        return Rect(-edge, -top, -half_gap, top), Rect(half_gap, -top, edge, top)

    def structure(self) -> Rect:
        """Box of the devices, their straps and the gate pads of both bands."""
        slots = self.slots()
        edge = slots[-1].x_nm + slots[-1].width_nm
        reach = self.gate_lanes()[1].y2
        return Rect(-edge, -reach, edge, reach)

    def ring(self) -> GuardRing:
        return GuardRing.around(TAPS[self.kind], self.structure(), self.kit)

    def joiner_x_nm(self, ring: GuardRing) -> int:
        """Centre of the right gate joiner of xpair_n, outside the ring."""
        return snap(ring.outer.x2 + JOINER_GAP_NM + JOINER_NM // 2)

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, canvas: Canvas) -> None:
        ring = self.ring()
        halves = [self.draw_half(canvas, ring, turned) for turned in (False, True)]

        # source bus between the rows
        strips = [strip for half in halves for strip in half["sources"]]
        bus = Rect(min(strip.x1 for strip in strips), -BUS_NM // 2, max(strip.x2 for strip in strips), BUS_NM // 2)
        canvas.rect("Metal1", bus)

        # ring, with the dummies tied to it
        ring.draw(canvas)
        inner = ring.inner
        for half in halves:
            for block in half["dummies"]:
                if block.cx < 0:
                    canvas.rect("Metal1", Rect(inner.x1 - TIE_OVERLAP_NM, block.y1, block.x1, block.y2))
                else:
                    canvas.rect("Metal1", Rect(block.x2, block.y1, inner.x2 + TIE_OVERLAP_NM, block.y2))
        for side in ring.metal():
            canvas.pin(RAILS[self.kind], "Metal1", side)

        # tank nodes
        left_trunk, right_trunk = self.trunks()
        canvas.pin("OUTP", "TopMetal1", left_trunk)
        canvas.pin("OUTN", "TopMetal1", right_trunk)

        if self.kind == "pmos":
            canvas.rect("Metal1", Rect(inner.x1 - TIE_OVERLAP_NM, bus.y1, inner.x2 + TIE_OVERLAP_NM, bus.y2))
        else:
            canvas.stack("Metal1", "Metal3", bus)
            canvas.pin("TAIL", "Metal3", bus)
            self.draw_coupling(canvas, ring)

    def draw_half(self, canvas: Canvas, ring: GuardRing, turned: bool) -> dict:
        """One row with its gate band, drawn in the upper row's frame.

        The pieces of the side at the row ends take the outer gate lane and
        the outer drain lane, the others the inner ones. The halves agree
        only because the lower row is the upper one exchanged, which is
        checked here.
        """
        sides = row_sides(turned)
        upright = row_sides(False)
        if turned and any(sides[index] == upright[index] for index in sides):
            raise ValueError(f"{self.name}: the lower row {ROWS[1]} is not the upper row {ROWS[0]} exchanged")
        if sides[1] != sides[4] or sides[2] != sides[3]:
            raise ValueError(f"{self.name}: the row {ROWS[0]} does not read the same from both ends")

        def rect(layer: str, shape: Rect) -> Rect:
            canvas.rect(layer, turn(shape, turned))
            return shape

        def stack(lower: str, upper: str, shape: Rect) -> None:
            canvas.stack(lower, upper, turn(shape, turned))

        rule = self.kit.rule_nm
        slots = self.slots()
        bottom, top = self.row_bottom_nm, self.row_top_nm
        inner_drain, outer_drain = self.drain_lanes()
        inner_gate, outer_gate = self.gate_lanes()
        stack_half = (rule("V1_a") + 2 * rule("V1_c1")) // 2
        left_trunk, right_trunk = self.trunks()

        sources, dummies, pads = [], [], {}
        for slot in slots:
            params = slot.device.pcell_params()
            if turned:
                placed = canvas.device(slot.device.kind, params, -slot.x_nm, -bottom, rotation=2, matched="pair")
            else:
                placed = canvas.device(slot.device.kind, params, slot.x_nm, bottom, matched="pair")
            terminal = {name: [turn(shape, turned) for shape in placed.terminal(name)] for name in "SDG"}

            # poly strap and gate pad over the outer gate ends
            gates = sorted(terminal["G"], key=lambda shape: shape.x1)
            end = gates[0].y2 - STRAP_OVERLAP_NM
            if slot.dummy:
                centre = gates[0].cx
                strap = Rect(centre - DUMMY_PAD_NM // 2, end, centre + DUMMY_PAD_NM // 2, end + STRAP_NM)
            else:
                strap = Rect(gates[0].x1, end, gates[-1].x2, end + STRAP_NM)
            rect("GatPoly", strap)
            pad = Rect(strap.x1 + PAD_SIDE_NM, strap.y1 + PAD_INSET_NM, strap.x2 - PAD_SIDE_NM, strap.y2 - PAD_INSET_NM)
            canvas.contacts(turn(pad, turned))

            strips = sorted(terminal["S"] + terminal["D"], key=lambda shape: shape.x1)
            if slot.dummy:
                block = rect("Metal1", Rect(strips[0].x1, bottom, strips[-1].x2, pad.y2))
                dummies.append(turn(block, turned))
                continue

            # gate pad up to its lane
            outer = sides[slot.index] == sides[1]
            lane = outer_gate if outer else inner_gate
            rect("Metal1", Rect(pad.x1, pad.y1, pad.x2, lane.y2))
            canvas.via("Metal1", turn(Rect(pad.x1, lane.y1, pad.x2, lane.y2), turned))
            pads[slot.index] = pad

            # sources down to the bus, drains up to their lane
            for strip in terminal["S"]:
                sources.append(rect("Metal1", Rect(strip.x1, BUS_NM // 2 - STRAP_OVERLAP_NM, strip.x2, strip.y1)))
            drain = outer_drain if outer else inner_drain
            for strip in terminal["D"]:
                stack("Metal1", "Metal5", Rect(strip.cx - stack_half, drain.y1, strip.cx + stack_half, drain.y2))

        # drain lanes, the outer one to the left trunk and the inner one to the right
        right = slots[4].x_nm + slots[4].width_nm
        outer_lane = rect("Metal5", Rect(slots[1].x_nm, outer_drain.y1, right, outer_drain.y2))
        inner_lane = rect("Metal5", Rect(slots[2].x_nm, inner_drain.y1, right, inner_drain.y2))
        self.top_vias(canvas, turn(outer_lane, turned), turn(left_trunk, turned))
        self.top_vias(canvas, turn(inner_lane, turned), turn(right_trunk, turned))

        # gate lanes; xpair_n joins them beside the ring, the outer lane on the right
        outer_span = Rect(pads[1].x1, outer_gate.y1, pads[4].x2, outer_gate.y2)
        inner_span = Rect(pads[2].x1, inner_gate.y1, pads[3].x2, inner_gate.y2)
        if self.kind == "nmos":
            joiner = self.joiner_x_nm(ring)
            half = JOINER_NM // 2
            outer_span = Rect(outer_span.x1, outer_span.y1, joiner + half, outer_span.y2)
            inner_span = Rect(-joiner - half, inner_span.y1, inner_span.x2, inner_span.y2)
            rect("Metal2", Rect(joiner - half, 0, joiner + half, outer_gate.y2))
            rect("Metal2", Rect(-joiner - half, 0, -joiner + half, inner_gate.y2))
        rect("Metal2", outer_span)
        rect("Metal2", inner_span)

        # xpair_p gates rise to the trunk of their own net, from slot 4 on the
        # right and slot 2 on the left
        if self.kind == "pmos":
            reach = rule("TV1_d") - rule("TV1_c")
            for index, lane, trunk in ((4, outer_gate, right_trunk), (2, inner_gate, left_trunk)):
                pad = pads[index]
                stack("Metal2", "Metal5", Rect(pad.x1, lane.y1, pad.x2, lane.y2))
                landing = rect("Metal5", Rect(pad.x1, lane.y1, pad.x2, lane.y1 + LANDING_NM))
                tab = Rect(max(pad.x1, trunk.x1), top - rule("TM1_a"), min(pad.x2, trunk.x2), landing.y2 + reach)
                rect("TopMetal1", tab)
                self.top_vias(canvas, turn(landing, turned), turn(tab, turned))

        return {"sources": [turn(shape, turned) for shape in sources], "dummies": dummies}

    def top_vias(self, canvas: Canvas, metal5: Rect, top: Rect) -> int:
        """TopVia1 cuts where a Metal5 shape meets TopMetal1, enclosed by both."""
        rule = self.kit.rule_nm
        area = overlap(metal5.grown(-rule("TV1_c")), top.grown(-rule("TV1_d")))
        size, space = rule("TV1_a"), rule("TV1_b")
        if area is None or area.width < size or area.height < size:
            raise ValueError(f"{self.name}: no room for a TopVia1 where {metal5} meets {top}")
        pitch = size + space
        columns = (area.width + space) // pitch
        rows = (area.height + space) // pitch
        x0 = snap(area.cx - (columns * pitch - space) // 2)
        y0 = snap(area.cy - (rows * pitch - space) // 2)
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                canvas.rect("TopVia1", Rect(x, y, x + size, y + size))
        return columns * rows

    # ------------------------------------------------------------------------
    # Coupling MIMs and gate bias of xpair_n
    # ------------------------------------------------------------------------

    def draw_coupling(self, canvas: Canvas, ring: GuardRing) -> None:
        """CCP and RBP on the right (GP), their mirror images CCN and RBN on the left (GN)."""
        rule = self.kit.rule_nm
        joiner = self.joiner_x_nm(ring)
        margin = rule("Mim_c")
        mim = self.coupling
        mim_x = joiner + JOINER_NM // 2 + MIM_GAP_NM + margin
        mim_y = snap(-mim.l_nm // 2)
        plate = Rect(mim_x - margin, mim_y - margin, mim_x + mim.w_nm + margin, mim_y + mim.l_nm + margin)
        top_plate = Canvas(self.kit, "probe").device("cmim", mim.pcell_params(), mim_x, mim_y).shapes("TopMetal1")[0]

        # bias line under the ring, resistor bottom pads on it
        vbn_top = ring.outer.y1 - VBN_GAP_NM
        vbn_line = Rect(0, vbn_top - VBN_NM, 0, vbn_top)
        probe = Canvas(self.kit, "probe").device("rppd", self.bias.pcell_params(), 0, 0)
        probe_pads = sorted(probe.shapes("Metal1"), key=lambda shape: shape.y1)
        resistor_x = plate.x2 + RESISTOR_GAP_NM - probe.bbox().x1
        resistor_y = snap(vbn_line.cy - probe_pads[0].cy)

        right_trunk = self.trunks()[1]
        gate_bridge = Rect(joiner - JOINER_NM // 2, -GATE_BRIDGE_NM // 2, plate.x1 + margin, GATE_BRIDGE_NM // 2)
        tank_bridge = Rect(
            right_trunk.x2 - TIE_OVERLAP_NM, -TANK_BRIDGE_NM // 2, top_plate.x1 + margin, TANK_BRIDGE_NM // 2
        )
        landing = Rect(joiner - JOINER_NM // 2, gate_bridge.y1, joiner + JOINER_NM // 2, gate_bridge.y2)
        params = self.bias.pcell_params()

        reach = 0
        for side in (1, -1):
            def mirrored(shape: Rect) -> Rect:
                return shape if side > 0 else shape.mirrored_x()

            # coupling capacitor, bottom plate to the joiner, top plate to the trunk
            box = mirrored(Rect(mim_x, mim_y, mim_x + mim.w_nm, mim_y + mim.l_nm))
            canvas.device("cmim", mim.pcell_params(), box.x1, box.y1)
            canvas.rect("Metal5", mirrored(plate))
            canvas.rect("Metal5", mirrored(gate_bridge))
            canvas.stack("Metal2", "Metal5", mirrored(landing))
            canvas.rect("TopMetal1", mirrored(tank_bridge))

            # gate bias resistor from the bottom plate down to the bias line
            if side > 0:
                placed = canvas.device("rppd", params, resistor_x, resistor_y)
            else:
                placed = canvas.device("rppd", params, -resistor_x, resistor_y, rotation=2, mirror=True)
            low, high = sorted(placed.shapes("Metal1"), key=lambda shape: shape.y1)
            upper = Rect(high.x1, high.y1, high.x2, high.y2 + TERMINAL_REACH_NM)
            canvas.stack("Metal1", "Metal5", upper)
            upper_right = mirrored(upper)
            canvas.rect("Metal5", mirrored(Rect(plate.x2 - margin, upper_right.y1, upper_right.x2, upper_right.y2)))
            canvas.stack("Metal1", "Metal2", Rect(low.x1, low.y1 - TERMINAL_REACH_NM, low.x2, low.y2))
            reach = max(reach, abs(low.x1), abs(low.x2))

        canvas.pin("VBN", "Metal2", Rect(-reach, vbn_line.y1, reach, vbn_line.y2))

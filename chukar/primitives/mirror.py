# ----------------------------------------------------------------------------
# mirror.py    tail mirror with the VBN replica and enable
# ----------------------------------------------------------------------------

import functools
import math
from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MosDevice, Resistor, Tap, check_count, check_kit
from chukar.primitives.guard_ring import GuardRing
from chukar.views.cell import Cell, Port, port_table
from chukar.views.layout import Canvas, PlacedDevice, Rect

PORTS = port_table(
    Port("IREF", "Metal2", "INPUT", "ANALOG"),
    Port("EN", "Metal2", "INPUT"),
    Port("TAIL", "Metal3", "OUTPUT", "ANALOG"),
    Port("VBN", "Metal2", "OUTPUT", "ANALOG"),
    Port("VDD", "Metal1", "INOUT", "POWER"),
    Port("VSS", "Metal1", "INOUT", "GROUND"),
)

# the reference and every tail unit are the same device
TAIL_UNITS_MOST = 200

# The tail is drawn in two halves with the reference and the replica's unit
# between them, and each PMOS mirror device in two one-finger pieces,
# ordered A B B A.
TAIL_PIECES         = 2
REPLICA_PMOS_PIECES = 2
DUMMIES_PER_ROW     = 2

# ----------------------------------------------------------------------------
# Floor plan, nm
# ----------------------------------------------------------------------------
# The rows are drawn upwards from the VSS band: the NMOS row with its gate
# strap below and the TAIL band above, then the PMOS row with its gate strap
# below, the VBN line above and the VDD rail on top. The enable devices and
# the pair copy stand right of both rows, wired through Metal3 columns.

DEVICE_GAP_NM    = 300    # Activ to Activ in a row
STRAP_GAP_NM     = 250    # contact strips to a gate strap or a landing
BAND_NM          = 300    # gate strap, landing and Metal2 stub height
BAND_SPACE_NM    = 250    # between two bands of one metal
GATE_PAD_MOST_NM = 1000
TAIL_BAND_NM     = 3000
VSS_BAND_NM      = 3000
VDD_RAIL_NM      = 1500
RING_ROOM_NM     = 2500   # a row's wiring to a rail, across its guard ring
ROW_GAP_NM       = 500    # between the two rings
COLUMN_NM        = 400    # Metal3 column of an enable net
COLUMN_PITCH_NM  = 800
ENABLE_PITCH_NM  = 1500   # enable devices side by side
ENABLE_GAP_NM    = 400    # enable devices to a supply band
TAP_GAP_NM       = 1000   # enable PMOS Activ to its well tap
TAP_INSET_NM     = 200
OVERLAP_NM       = 10     # a strap drawn into the shape it joins

# Metal3 columns of the enable nets, left to right
COLUMNS = ("EN", "ENB", "VBN", "PB")


@dataclass(frozen=True)
class Mirror(Cell):
    """NMOS tail mirror fed by IREF, the VBN replica and the enable devices.

    The replica copies one mirror unit's current through a PMOS mirror into a
    diode-connected copy of the NMOS pair at the pair's current density, over
    an rppd resistor that stands for the tail's drain voltage. EN low pulls
    the mirror gate line and VBN to VSS and the PMOS mirror gate to VDD.
    """

    name: str
    unit: MosDevice
    tail_units: int
    replica_pmos: MosDevice
    replica_nmos: MosDevice
    replica_res: Resistor
    enable_n: MosDevice
    enable_p: MosDevice
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    PORTS = PORTS
    TITLE = "tail mirror with VBN replica and enable"
    MATCHED = {"mirror": "ptap", "replica": "ntap"}

    def __post_init__(self):
        check_kit(self.kit)
        self.check_name()
        for role, kind in (
            ("unit", "nmos"),
            ("replica_pmos", "pmos"),
            ("replica_nmos", "nmos"),
            ("enable_n", "nmos"),
            ("enable_p", "pmos"),
        ):
            device = getattr(self, role)
            if not isinstance(device, MosDevice):
                raise ValueError(f"{self.name}: the {role} must be a MosDevice, not {device!r}")
            if device.kind != kind:
                raise ValueError(f"{self.name}: the {role} must be {kind}, not {device.kind}")
        if self.unit.fingers != 1:
            raise ValueError(f"{self.name}: the mirror unit is one finger, so that the tail is whole units")
        if not isinstance(self.replica_res, Resistor):
            raise ValueError(f"{self.name}: the replica resistor must be a Resistor, not {self.replica_res!r}")
        check_count("tail_units", self.tail_units, TAIL_PIECES, TAIL_UNITS_MOST, "tail ratio")
        if self.tail_units % TAIL_PIECES:
            raise ValueError(f"{self.name}: {self.tail_units} tail units do not split into {TAIL_PIECES} equal halves")
        if self.replica_pmos.fingers != REPLICA_PMOS_PIECES:
            raise ValueError(f"{self.name}: each PMOS mirror device is drawn as {REPLICA_PMOS_PIECES} one-finger pieces")

    @property
    def tail(self) -> MosDevice:
        """The whole tail, as the sizing code sees it."""
        return MosDevice("nmos", self.unit.w_nm * self.tail_units, self.unit.l_nm, self.tail_units, kit=self.kit)

    @property
    def tail_piece(self) -> MosDevice:
        units = self.tail_units // TAIL_PIECES
        return MosDevice("nmos", self.unit.w_nm * units, self.unit.l_nm, units, kit=self.kit)

    @property
    def replica_pmos_piece(self) -> MosDevice:
        device = self.replica_pmos
        return MosDevice("pmos", device.finger_nm, device.l_nm, kit=self.kit)

    @property
    def nmos_dummy(self) -> MosDevice:
        return MosDevice("nmos", self.unit.finger_nm, self.unit.l_nm, kit=self.kit)

    @property
    def pmos_dummy(self) -> MosDevice:
        return self.replica_pmos_piece

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    def lines(self) -> list[str]:
        return [
            # mirror, gate line on IREF
            self.unit.spice("MREF", "IREF", "IREF", "VSS", "VSS"),
            *(self.tail_piece.spice(f"MTAIL{index + 1}", "TAIL", "IREF", "VSS", "VSS") for index in range(TAIL_PIECES)),
            # replica: one unit's current into the pair copy over the resistor
            self.unit.spice("MRU", "PB", "IREF", "VSS", "VSS"),
            *(self.replica_pmos_piece.spice(f"MPD{letter}", "PB", "PB", "VDD", "VDD") for letter in "AB"),
            *(self.replica_pmos_piece.spice(f"MPO{letter}", "VBN", "PB", "VDD", "VDD") for letter in "AB"),
            self.replica_nmos.spice("MRP", "VBN", "VBN", "RB", "VSS"),
            self.replica_res.spice("RRB", "RB", "VSS", "VSS"),
            # enable: EN low turns the mirror and the replica off
            self.enable_p.spice("MENP", "ENB", "EN", "VDD", "VDD"),
            self.enable_n.spice("MENN", "ENB", "EN", "VSS", "VSS"),
            self.enable_n.spice("MOFF", "IREF", "ENB", "VSS", "VSS"),
            self.enable_n.spice("MVOFF", "VBN", "ENB", "VSS", "VSS"),
            self.enable_p.spice("MPEN", "PB", "EN", "VDD", "VDD"),
            # row-end dummies, every terminal on the row's rail
            *(self.nmos_dummy.spice(f"DUMN{index + 1}", "VSS", "VSS", "VSS", "VSS") for index in range(DUMMIES_PER_ROW)),
            *(self.pmos_dummy.spice(f"DUMP{index + 1}", "VDD", "VDD", "VDD", "VDD") for index in range(DUMMIES_PER_ROW)),
        ]

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def draw(self, canvas: Canvas) -> None:
        landing = self.kit.rule_nm("V1_a") + 2 * self.kit.rule_nm("V1_c1")

        # rows, left to right, with the devices that turn about the centre
        unit, piece, dummy = self.unit, self.tail_piece, self.nmos_dummy
        nmos_row = [
            ("DUMN1", dummy, False),
            ("MTAIL1", piece, False),
            ("MREF", unit, False),
            ("MRU", unit, True),
            ("MTAIL2", piece, True),
            ("DUMN2", dummy, True),
        ]
        half, dummy = self.replica_pmos_piece, self.pmos_dummy
        pmos_row = [
            ("DUMP1", dummy, False),
            ("MPDA", half, False),
            ("MPOA", half, False),
            ("MPOB", half, True),
            ("MPDB", half, True),
            ("DUMP2", dummy, True),
        ]
        nmos_width = self.row_width(nmos_row)
        pmos_width = self.row_width(pmos_row)
        nmos_x = RING_ROOM_NM
        centre = nmos_x + self.row_width(nmos_row[:3]) + DEVICE_GAP_NM // 2
        pmos_x = centre - self.row_width(pmos_row[:3]) - DEVICE_GAP_NM // 2
        column_x = nmos_x + nmos_width + RING_ROOM_NM
        columns = {
            net: Rect(column_x + index * COLUMN_PITCH_NM, 0, column_x + index * COLUMN_PITCH_NM + COLUMN_NM, 0)
            for index, net in enumerate(COLUMNS)
        }
        enable_x = column_x + len(COLUMNS) * COLUMN_PITCH_NM

        # heights: the enable devices below the mirror's gate line set its least height
        vss_top = VSS_BAND_NM
        low_gate = band(vss_top + ENABLE_GAP_NM)
        low_activ = low_gate.y2 + STRAP_GAP_NM
        low_drain = band(low_activ + self.activ(self.enable_n).height + STRAP_GAP_NM)
        nmos_strap = band(max(vss_top + RING_ROOM_NM, low_drain.y2 + BAND_SPACE_NM))
        nmos_y = nmos_strap.y2 + STRAP_GAP_NM
        nmos_top = nmos_y + self.unit.finger_nm
        tail_band = (nmos_top + STRAP_GAP_NM, nmos_top + STRAP_GAP_NM + TAIL_BAND_NM)
        pmos_strap = band(tail_band[1] + 2 * RING_ROOM_NM + ROW_GAP_NM)
        pmos_y = pmos_strap.y2 + STRAP_GAP_NM
        pmos_top = pmos_y + self.replica_pmos.finger_nm
        vbn_band = band(pmos_top + STRAP_GAP_NM)
        enable_p_height = self.activ(self.enable_p).height
        upper_height = 2 * BAND_NM + BAND_SPACE_NM + 2 * STRAP_GAP_NM + enable_p_height + BAND_NM + ENABLE_GAP_NM
        vdd_y = vbn_band.y2 + max(RING_ROOM_NM, BAND_SPACE_NM + upper_height)

        # matched rows
        nmos = self.place_row(canvas, nmos_row, nmos_x, nmos_y, "mirror")
        pmos = self.place_row(canvas, pmos_row, pmos_x, pmos_y, "replica")

        # mirror row: sources down to the VSS band, tail drains up to the TAIL band
        tail1, reference, replica_unit, tail2 = (nmos[name] for name in ("MTAIL1", "MREF", "MRU", "MTAIL2"))
        descending = []
        for device in (tail1, reference, replica_unit, tail2):
            for strip in device.terminal("S"):
                descending.append(canvas.rect("Metal1", Rect(strip.x1, vss_top - OVERLAP_NM, strip.x2, strip.y1 + OVERLAP_NM)))
        for name in ("DUMN1", "DUMN2"):
            descending.append(self.tie_dummy(canvas, nmos[name], nmos_strap, vss_top))
        diode = self.strap_contact(canvas, reference.terminal("D")[0], nmos_strap)
        descending.append(diode)
        nmos_poly = self.gate_strap(canvas, [tail1, reference, replica_unit, tail2], nmos_strap, descending)

        tail_rects = []
        for device in (tail1, tail2):
            drains = device.terminal("D")
            for strip in drains:
                canvas.rect("Metal1", Rect(strip.x1, strip.y2 - OVERLAP_NM, strip.x2, tail_band[0] + OVERLAP_NM))
            area = Rect(min(strip.x1 for strip in drains), tail_band[0], max(strip.x2 for strip in drains), tail_band[1])
            canvas.via("Metal1", area)
            canvas.via("Metal2", area)
            tail_rects.append(area)
        canvas.pin("TAIL", "Metal3", tail_rects[0].joined(tail_rects[1]))

        # replica unit's drain up to the PMOS mirror's gate line
        drain = replica_unit.terminal("D")[0]
        pb_landing = self.landing(canvas, drain, band(nmos_top + STRAP_GAP_NM), landing)
        canvas.rect("Metal2", Rect(pb_landing.x1, pb_landing.y1, pb_landing.x2, pmos_strap.y2))

        # PMOS mirror: sources up to VDD, the diode halves onto the gate strap,
        # the output halves up to the VBN line
        descending = []
        for name in ("MPDA", "MPOA", "MPOB", "MPDB"):
            for strip in pmos[name].terminal("S"):
                canvas.rect("Metal1", Rect(strip.x1, strip.y2 - OVERLAP_NM, strip.x2, vdd_y + OVERLAP_NM))
        for name in ("MPDA", "MPDB"):
            descending.append(self.strap_contact(canvas, pmos[name].terminal("D")[0], pmos_strap))
        for name in ("DUMP1", "DUMP2"):
            self.tie_dummy(canvas, pmos[name], band(pmos_top + STRAP_GAP_NM), vdd_y)
        pmos_poly = self.gate_strap(canvas, [pmos[name] for name in ("MPDA", "MPOA", "MPOB", "MPDB")], pmos_strap, descending)
        outputs = [self.landing(canvas, pmos[name].terminal("D")[0], vbn_band, landing) for name in ("MPOA", "MPOB")]

        # guard rings around the rows and their inner wiring; the sources
        # and dummies cross them on the way to the rails, and the ntap
        # ring's well holds the PMOS row
        space = self.kit.rule_nm("M1_e")
        mirror_ring = GuardRing.around("ptap", Rect(nmos_x, nmos_strap.y1, nmos_x + nmos_width, tail_band[1]).grown(space), self.kit)
        replica_ring = GuardRing.around("ntap", Rect(pmos_x, pmos_strap.y1, pmos_x + pmos_width, vbn_band.y2).grown(space), self.kit)
        if mirror_ring.outer.y1 < vss_top + space or replica_ring.outer.y2 > vdd_y - space:
            raise ValueError(f"{self.name}: a guard ring does not fit in the {RING_ROOM_NM} nm between its row and the rail")
        if mirror_ring.outer.y2 > replica_ring.outer.y1 or mirror_ring.outer.x2 > column_x:
            raise ValueError(f"{self.name}: the guard rings overlap each other or the enable columns")
        mirror_ring.draw(canvas)
        replica_ring.draw(canvas)

        # enable devices and the pair copy
        column_low, column_high = {}, {}

        def reach(net: str, area: Rect) -> None:
            column_low[net] = min(column_low.get(net, area.y1), area.y1)
            column_high[net] = max(column_high.get(net, area.y2), area.y2)
            column = columns[net]
            canvas.via("Metal2", Rect(column.x1, area.y1, column.x2, area.y2))

        def stub(net: str, area: Rect, pin: str | None = None) -> None:
            column = columns[net]
            wire = Rect(min(column.x1, area.x1), area.y1, max(column.x2, area.x2), area.y2)
            if pin:
                canvas.pin(pin, "Metal2", wire)
            else:
                canvas.rect("Metal2", wire)
            reach(net, wire)

        def sources_down(placed: PlacedDevice) -> None:
            strip = placed.terminal("S")[0]
            canvas.rect("Metal1", Rect(strip.x1, vss_top - OVERLAP_NM, strip.x2, strip.y1 + OVERLAP_NM))

        switch_off = self.place(canvas, self.enable_n, enable_x, low_activ)
        vbn_off = self.place(canvas, self.enable_n, enable_x + ENABLE_PITCH_NM, low_activ)
        for placed in (switch_off, vbn_off):
            sources_down(placed)
        low_pads = [self.gate_pad(canvas, placed, -1, landing) for placed in (switch_off, vbn_off)]
        stub("ENB", Rect(low_pads[0].x1, low_gate.y1, low_pads[1].x2, low_gate.y2))
        stub("VBN", self.landing(canvas, vbn_off.terminal("D")[0], low_drain, landing))
        iref_landing = self.landing(canvas, switch_off.terminal("D")[0], nmos_strap, landing)
        canvas.pin("IREF", "Metal2", Rect(nmos_poly.x1, nmos_strap.y1, iref_landing.x2, nmos_strap.y2))

        enable_gate = band(nmos_strap.y2 + BAND_SPACE_NM)
        inverter_n = self.place(canvas, self.enable_n, enable_x + 2 * ENABLE_PITCH_NM, enable_gate.y2 + STRAP_GAP_NM)
        sources_down(inverter_n)
        stub("EN", self.gate_pad(canvas, inverter_n, -1, landing), pin="EN")
        inverter_top = inverter_n.shapes("Activ")[0].y2
        stub("ENB", self.landing(canvas, inverter_n.terminal("D")[0], band(inverter_top + STRAP_GAP_NM), landing))

        # pair copy above its rppd, whose lower head goes to VSS
        resistor = self.replica_res
        heads = self.own_heads(resistor)
        resistor_x = enable_x + 3 * ENABLE_PITCH_NM
        resistor_y = vss_top + ENABLE_GAP_NM - heads[0].y1
        canvas.device("rppd", resistor.pcell_params(), resistor_x, resistor_y)
        lower, upper = (head.moved(resistor_x, resistor_y) for head in heads)
        canvas.rect("Metal1", Rect(lower.x1, vss_top - OVERLAP_NM, lower.x2, lower.y1 + OVERLAP_NM))
        copy_gate = band(upper.y2 + ENABLE_GAP_NM)
        copy = self.place(canvas, self.replica_nmos, upper.x1 - self.source_inset(), copy_gate.y2 + STRAP_GAP_NM)
        source = copy.terminal("S")[0]
        canvas.rect("Metal1", Rect(source.x1, upper.y2 - OVERLAP_NM, source.x2, source.y1 + OVERLAP_NM))
        copy_pad = self.gate_pad(canvas, copy, -1, landing)
        copy_top = copy.shapes("Activ")[0].y2
        copy_drain = self.landing(canvas, copy.terminal("D")[0], band(copy_top + STRAP_GAP_NM), landing)
        canvas.rect("Metal2", copy_pad.joined(copy_drain))
        stub("VBN", copy_drain)

        # enable PMOS devices under the VDD rail, in their own well
        upper_gate = band(vdd_y - ENABLE_GAP_NM - BAND_NM)
        upper_activ = upper_gate.y1 - STRAP_GAP_NM - enable_p_height
        inverter_p = self.place(canvas, self.enable_p, enable_x, upper_activ, flipped=True)
        gate_off = self.place(canvas, self.enable_p, enable_x + ENABLE_PITCH_NM, upper_activ, flipped=True)
        for placed in (inverter_p, gate_off):
            strip = placed.terminal("S")[0]
            canvas.rect("Metal1", Rect(strip.x1, strip.y2 - OVERLAP_NM, strip.x2, vdd_y + OVERLAP_NM))
        upper_pads = [self.gate_pad(canvas, placed, 1, landing) for placed in (inverter_p, gate_off)]
        stub("EN", Rect(upper_pads[0].x1, upper_gate.y1, upper_pads[1].x2, upper_gate.y2))
        inverter_drain = band(upper_activ - STRAP_GAP_NM - BAND_NM)
        stub("ENB", self.landing(canvas, inverter_p.terminal("D")[0], inverter_drain, landing))
        gate_off_drain = band(inverter_drain.y1 - BAND_SPACE_NM - BAND_NM)
        stub("PB", self.landing(canvas, gate_off.terminal("D")[0], gate_off_drain, landing))

        side = self.kit.rule_nm("NBL_a")
        tap = Tap("ntap", side, side, self.kit)
        enable_tap_x = gate_off.shapes("Activ")[0].x2 + TAP_GAP_NM
        enable_tap = canvas.device(tap.pcell, tap.pcell_params(), enable_tap_x, vdd_y - side // 2)
        wells = [rect for placed in (inverter_p, gate_off) for rect in placed.shapes("NWell")] + enable_tap.shapes("NWell")
        well = wells[0]
        for rect in wells[1:]:
            well = well.joined(rect)
        canvas.rect("NWell", well)

        # main lines into the columns
        canvas.rect("Metal2", Rect(pmos_poly.x1, pmos_strap.y1, columns["PB"].x2, pmos_strap.y2))
        reach("PB", pmos_strap)
        vbn_line = Rect(outputs[0].x1, vbn_band.y1, columns["VBN"].x2, vbn_band.y2)
        canvas.pin("VBN", "Metal2", vbn_line)
        reach("VBN", vbn_line)
        for net, column in columns.items():
            canvas.rect("Metal3", Rect(column.x1, column_low[net], column.x2, column_high[net]))

        # supply rails across the cell, the ground band tapped underneath
        right = max(canvas.bbox().x2, enable_tap.bbox().x2) + ENABLE_GAP_NM
        vss = Rect(0, 0, right, VSS_BAND_NM)
        canvas.via("Metal1", vss)
        canvas.via("Metal2", vss)
        ptap = Tap("ptap", right - 2 * TAP_INSET_NM, VSS_BAND_NM - 2 * TAP_INSET_NM, self.kit)
        canvas.device(ptap.pcell, ptap.pcell_params(), TAP_INSET_NM, TAP_INSET_NM)
        canvas.pin("VSS", "Metal1", vss)
        canvas.pin("VDD", "Metal1", Rect(0, vdd_y, right, vdd_y + VDD_RAIL_NM))

    # ------------------------------------------------------------------------
    # Layout helpers
    # ------------------------------------------------------------------------

    def activ(self, device: MosDevice) -> Rect:
        return probe(self.kit, device.kind, device).shapes("Activ")[0]

    def source_inset(self) -> int:
        """Activ edge to the first source strip of a one-finger device."""
        placed = probe(self.kit, "nmos", self.replica_nmos)
        return placed.terminal("S")[0].x1 - placed.shapes("Activ")[0].x1

    def own_heads(self, resistor: Resistor) -> list[Rect]:
        placed = probe(self.kit, "rppd", resistor)
        heads = sorted(placed.shapes("Metal1"), key=lambda rect: rect.y1)
        if len(heads) != 2:
            raise ValueError(f"{self.name}: the rppd PCell drew {len(heads)} Metal1 heads, not 2")
        return heads

    def row_width(self, row) -> int:
        return sum(self.activ(device).width for _, device, _ in row) + DEVICE_GAP_NM * (len(row) - 1)

    def place(self, canvas: Canvas, device: MosDevice, x: int, y: int, mirrored: bool = False, flipped: bool = False, matched: str | None = None) -> PlacedDevice:
        """A device with its Activ from (x, y); mirrored turns it about the
        vertical axis, flipped about the horizontal one."""
        if mirrored:
            rotation, mirror = 2, True
        else:
            rotation, mirror = 0, flipped
        own = probe(self.kit, device.kind, device, rotation, mirror).shapes("Activ")[0]
        return canvas.device(device.kind, device.pcell_params(), x - own.x1, y - own.y1, rotation, mirror, matched)

    def place_row(self, canvas: Canvas, row, x: int, y: int, matched: str) -> dict[str, PlacedDevice]:
        placed = {}
        for name, device, mirrored in row:
            placed[name] = self.place(canvas, device, x, y, mirrored=mirrored, matched=matched)
            x += self.activ(device).width + DEVICE_GAP_NM
        return placed

    def landing(self, canvas: Canvas, strip: Rect, area: Rect, width: int) -> Rect:
        """A contact strip drawn out to a band, with a via to Metal2 there."""
        if area.y1 >= strip.y2:
            canvas.rect("Metal1", Rect(strip.x1, strip.y2 - OVERLAP_NM, strip.x2, area.y1 + OVERLAP_NM))
        else:
            canvas.rect("Metal1", Rect(strip.x1, area.y2 - OVERLAP_NM, strip.x2, strip.y1 + OVERLAP_NM))
        pad = Rect(strip.cx - width // 2, area.y1, strip.cx - width // 2 + width, area.y2)
        canvas.via("Metal1", pad)
        return pad

    def strap_contact(self, canvas: Canvas, strip: Rect, strap: Rect) -> Rect:
        """A drain strip drawn onto its gate strap with a contact: the diode."""
        canvas.rect("Metal1", Rect(strip.x1, strap.y2 - OVERLAP_NM, strip.x2, strip.y1 + OVERLAP_NM))
        half = self.kit.rule_nm("Cnt_a") // 2 + self.kit.rule_nm("M1_c1")
        pad = Rect(strip.cx - half, strap.y1, strip.cx + half, strap.y2)
        canvas.contacts(pad)
        return pad

    def finger_extension(self, canvas: Canvas, finger: Rect, area: Rect) -> None:
        if area.y2 <= finger.y1:
            canvas.rect("GatPoly", Rect(finger.x1, area.y2 - OVERLAP_NM, finger.x2, finger.y1 + OVERLAP_NM))
        else:
            canvas.rect("GatPoly", Rect(finger.x1, finger.y2 - OVERLAP_NM, finger.x2, area.y1 + OVERLAP_NM))

    def gate_strap(self, canvas: Canvas, devices: list[PlacedDevice], strap: Rect, descending: list[Rect]) -> Rect:
        """Poly strap below the fingers, with contact pads and vias to Metal2
        wherever no strip crosses it; returns the strap."""
        fingers = sorted((finger for device in devices for finger in device.terminal("G")), key=lambda rect: rect.x1)
        for finger in fingers:
            self.finger_extension(canvas, finger, strap)
        poly = Rect(fingers[0].x1, strap.y1, fingers[-1].x2, strap.y2)
        canvas.rect("GatPoly", poly)

        space = self.kit.rule_nm("M1_e")
        enclosure = self.kit.rule_nm("Cnt_d")
        least = self.kit.rule_nm("V1_a") + 2 * self.kit.rule_nm("V1_c1")
        crossings = sorted((rect.x1, rect.x2) for rect in descending if rect.x2 > poly.x1 and rect.x1 < poly.x2)
        left = poly.x1 + enclosure - space
        for x1, x2 in crossings + [(poly.x2 - enclosure + space, poly.x2)]:
            room = x1 - left - 2 * space
            if room >= least:
                width = min(room, GATE_PAD_MOST_NM)
                middle = (left + x1) // 2
                pad = Rect(snap_down(middle - width // 2), strap.y1, snap_down(middle - width // 2) + snap_down(width), strap.y2)
                canvas.contacts(pad)
                canvas.via("Metal1", pad)
            left = max(left, x2)
        return poly

    def gate_pad(self, canvas: Canvas, placed: PlacedDevice, side: int, width: int) -> Rect:
        """Contact pad beside a one-finger gate's end on the drain side, clear
        of the source strip, with a via to Metal2; side -1 below, 1 above."""
        finger = placed.terminal("G")[0]
        source, drain = placed.terminal("S")[0], placed.terminal("D")[0]
        activ = placed.shapes("Activ")[0]
        space = self.kit.rule_nm("M1_e")
        area = band(activ.y1 - STRAP_GAP_NM - BAND_NM) if side < 0 else band(activ.y2 + STRAP_GAP_NM)

        # the pad stands alone on Metal1, so it must meet the area rule
        least_nm2 = round(float(self.kit.params["M1_d"]) * 1e6)
        width = max(width, self.kit.grid_nm * math.ceil(least_nm2 / BAND_NM / self.kit.grid_nm))
        if drain.cx > source.cx:
            pad = Rect(source.x2 + space, area.y1, source.x2 + space + width, area.y2)
        else:
            pad = Rect(source.x1 - space - width, area.y1, source.x1 - space, area.y2)
        reach = self.kit.rule_nm("Cnt_a") // 2 + self.kit.rule_nm("Cnt_d")
        self.finger_extension(canvas, finger, area)
        canvas.rect("GatPoly", Rect(min(finger.x1, pad.cx - reach), area.y1, max(finger.x2, pad.cx + reach), area.y2))
        canvas.contacts(pad)
        canvas.via("Metal1", pad)
        return pad

    def tie_dummy(self, canvas: Canvas, placed: PlacedDevice, area: Rect, rail_y: int) -> Rect:
        """Source, drain and gate of a dummy joined on Metal1 and run to its rail."""
        finger = placed.terminal("G")[0]
        strips = placed.terminal("S") + placed.terminal("D")
        activ = placed.shapes("Activ")[0]
        x1, x2 = min(strip.x1 for strip in strips), max(strip.x2 for strip in strips)
        below = area.y2 <= activ.y1
        for strip in strips:
            if below:
                canvas.rect("Metal1", Rect(strip.x1, area.y2 - OVERLAP_NM, strip.x2, strip.y1 + OVERLAP_NM))
            else:
                canvas.rect("Metal1", Rect(strip.x1, strip.y2 - OVERLAP_NM, strip.x2, area.y1 + OVERLAP_NM))
        block = Rect(x1, rail_y - OVERLAP_NM, x2, area.y2) if below else Rect(x1, area.y1, x2, rail_y + OVERLAP_NM)
        canvas.rect("Metal1", block)
        reach = self.kit.rule_nm("Cnt_a") // 2 + self.kit.rule_nm("Cnt_d")
        half = self.kit.rule_nm("Cnt_a") // 2 + self.kit.rule_nm("M1_c1")
        self.finger_extension(canvas, finger, area)
        canvas.rect("GatPoly", Rect(min(finger.x1, finger.cx - reach), area.y1, max(finger.x2, finger.cx + reach), area.y2))
        canvas.contacts(Rect(finger.cx - half, area.y1, finger.cx + half, area.y2))
        return block


@functools.lru_cache(maxsize=None)
def probe(kit: Kit, pcell: str, device, rotation: int = 0, mirror: bool = False) -> PlacedDevice:
    """A device placed alone at the origin, to read its shapes before placing it."""
    return Canvas(kit, "probe").device(pcell, device.pcell_params(), 0, 0, rotation, mirror)


def band(y1: int) -> Rect:
    """A band of BAND_NM from y1, its x span left to the user."""
    return Rect(0, y1, 0, y1 + BAND_NM)


def snap_down(value: int, grid: int = 5) -> int:
    return grid * (value // grid)

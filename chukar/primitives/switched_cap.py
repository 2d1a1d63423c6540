# ----------------------------------------------------------------------------
# switched_cap.py    switched-capacitor unit of the tuning banks
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MimDevice, MosDevice, Tap, check_kit, check_mos
from chukar.views.cell import Cell, Port, port_table
from chukar.views.layout import Canvas, Rect, snap

PORTS = port_table(
    Port("P", "TopMetal1"),
    Port("N", "TopMetal1"),
    Port("B", "Metal3", "INPUT"),
    Port("VDD", "Metal1", "INOUT", "POWER"),
    Port("VSS", "Metal1", "INOUT", "GROUND"),
)

# ----------------------------------------------------------------------------
# Floor plan, nm
# ----------------------------------------------------------------------------
# The unit is mirror-symmetric about x = 0: the P side lies at negative x.

PLATE_GAP_NM          = 2000   # between the two Metal5 bottom plates
SWITCH_LANDING_NM     = 1250   # switch terminal stack, from the axis
PULL_DOWN_X_NM        = 2100
PULL_UP_X_NM          = 3450
NWELL_HALF_NM         = 750    # half width of the pull-up's NWell column
DEVICE_BOTTOM_NM      = 1500
PAD_NM                = 400
STACK_NM              = 400
OVERLAP_NM            = 10     # a strap drawn into the shape it joins
JOG_HALF_NM           = 145    # half width of the switch terminal jogs
PAD_GAP_NM            = 300    # switch Activ to the gate pad row
LONG_GATE_END_NM      = 600    # bit line to the end of a long gate
DEVICE_TO_RAIL_NM     = 400    # long devices and stacks to a rail
SOURCE_TO_RAIL_NM     = 700    # pull-up source strip to the VDD rail
WELL_TO_EDGE_NM       = 550    # NWell column to the cell edge
PLATE_TO_EDGE_NM      = 100
PLATE_BELOW_RAIL_NM   = 200
PLATE_BELOW_DEVICE_NM = 100
TAP_INSET_NM          = 200    # ground rail tap from the cell edge
STRAP_INTO_RAIL_NM    = 100    # pull-up source strap into the VDD rail
STRIPE_INSET_NM       = 140    # TopMetal1 stripe inside the MIM's edge

# The switch lies with its drain (TP) on the P side. The long devices stand
# with the pull-down source at the bottom on the ground rail and the pull-up
# source at the top towards the VDD rail.
SWITCH_ROTATION    = 2
PULL_DOWN_ROTATION = 1
PULL_UP_ROTATION   = 3


@dataclass(frozen=True)
class SwitchedCapUnit(Cell):
    """Two MIMs from P and N joined by a switch, with pull-downs and pull-ups on its terminals."""

    name: str
    mim: MimDevice
    switch: MosDevice
    pull_down: MosDevice
    pull_up: MosDevice
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    PORTS = PORTS
    TITLE = "switched-capacitor unit"

    def __post_init__(self):
        check_kit(self.kit)
        self.check_name()
        if not isinstance(self.mim, MimDevice):
            raise ValueError(f"{self.name}: the mim must be a MimDevice, not {self.mim!r}")
        for role, device, kind in (
            ("switch", self.switch, "nmos"),
            ("pull_down", self.pull_down, "nmos"),
            ("pull_up", self.pull_up, "pmos"),
        ):
            check_mos(self.name, role, device, kind)
        if self.switch.fingers != 1:
            raise ValueError(f"{self.name}: the switch is drawn with one finger so that both terminals match")
        for role, device in (("pull_down", self.pull_down), ("pull_up", self.pull_up)):
            if device.fingers != 1:
                raise ValueError(f"{self.name}: the {role} is drawn with one finger")

    @property
    def half_width_nm(self) -> int:
        """Half the cell width, set by the devices or by the MIM plate."""
        plate = self.mim.w_nm + 2 * self.kit.rule_nm("Mim_c")
        return snap(max(PULL_UP_X_NM + NWELL_HALF_NM + WELL_TO_EDGE_NM, PLATE_GAP_NM // 2 + plate + PLATE_TO_EDGE_NM))

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    def device_lines(self, rfmode: bool = False) -> list[str]:
        """The seven devices; rfmode=1 selects the kit's RF models for the MOS."""
        tail = " rfmode=1" if rfmode else ""
        return [
            self.mim.spice("CP", "P", "TP"),
            self.mim.spice("CN", "N", "TN"),
            self.switch.spice("SW", "TP", "B", "TN", "VSS") + tail,
            self.pull_down.spice("DP", "TP", "B", "VSS", "VSS") + tail,
            self.pull_down.spice("DN", "TN", "B", "VSS", "VSS") + tail,
            self.pull_up.spice("UP", "TP", "B", "VDD", "VDD") + tail,
            self.pull_up.spice("UN", "TN", "B", "VDD", "VDD") + tail,
        ]

    def lines(self) -> list[str]:
        return self.device_lines()

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def rail_nm(self) -> int:
        """Rail height, that of the narrowest ptap, which fills the ground rail."""
        return self.kit.length_nm("ptap1_minLW")

    def probe(self, device: MosDevice, rotation: int):
        return Canvas(self.kit, "probe").device(device.kind, device.pcell_params(), 0, 0, rotation=rotation)

    def draw(self, canvas: Canvas) -> None:
        half_width = self.half_width_nm
        rail = self.rail_nm()

        # bit line height: above the switch, and on every long gate
        switch_probe = self.probe(self.switch, SWITCH_ROTATION)
        switch_gate = switch_probe.terminal("G")[0]
        switch_activ = switch_probe.shapes("Activ")[0]
        switch_height = switch_activ.height
        long_half = max(device.l_nm for device in (self.pull_down, self.pull_up)) // 2 + LONG_GATE_END_NM
        bus_y = snap(
            max(
                DEVICE_BOTTOM_NM + switch_height + PAD_GAP_NM + PAD_NM // 2,
                DEVICE_BOTTOM_NM + long_half + DEVICE_TO_RAIL_NM,
            )
        )

        # switch, gate on the axis, gate pad on the bit line
        pad_bottom = bus_y - PAD_NM // 2
        switch = canvas.device(
            "nmos",
            self.switch.pcell_params(),
            -switch_gate.cx,
            pad_bottom - PAD_GAP_NM - switch_activ.y2,
            rotation=SWITCH_ROTATION,
        )
        activ = switch.shapes("Activ")[0]
        gate = switch.terminal("G")[0]
        canvas.rect("GatPoly", Rect(gate.x1, gate.y2 - OVERLAP_NM, gate.x2, pad_bottom + OVERLAP_NM))
        self.gate_pad(canvas, Rect(-PAD_NM // 2, pad_bottom, PAD_NM // 2, pad_bottom + PAD_NM))

        # terminals of the switch, drain to TP and source to TN
        for side, name in ((-1, "D"), (1, "S")):
            strip = switch.terminal(name)[0]
            landing = self.side_rect(side, SWITCH_LANDING_NM, activ.cy, STACK_NM, STACK_NM)
            jog = Rect(min(strip.x1, landing.cx), activ.cy - JOG_HALF_NM, max(strip.x2, landing.cx), activ.cy + JOG_HALF_NM)
            canvas.rect("Metal1", jog)
            canvas.stack("Metal1", "Metal5", landing)

        # pull-downs and pull-ups, then the supply rail above all of them
        pull_ups = []
        rail_y = bus_y + PAD_NM // 2 + DEVICE_TO_RAIL_NM
        for side in (-1, 1):
            for device, column in ((self.pull_down, PULL_DOWN_X_NM), (self.pull_up, PULL_UP_X_NM)):
                placed, centre, upper = self.long_device(canvas, device, side, column, bus_y)
                if device.kind == "nmos":
                    rail_y = max(rail_y, upper.cy + STACK_NM // 2 + DEVICE_TO_RAIL_NM)
                else:
                    rail_y = max(rail_y, upper.y2 + SOURCE_TO_RAIL_NM)
                    pull_ups.append((placed, centre, upper))
        rail_y = snap(rail_y)
        for placed, centre, source in pull_ups:
            self.pull_up_well(canvas, placed, centre, source, rail_y)

        # rails and taps
        ptap = Tap("ptap", 2 * (half_width - TAP_INSET_NM), rail, self.kit)
        canvas.device(ptap.pcell, ptap.pcell_params(), -half_width + TAP_INSET_NM, 0)
        canvas.pin("VSS", "Metal1", Rect(-half_width, 0, half_width, rail))
        canvas.pin("VDD", "Metal1", Rect(-half_width, rail_y, half_width, rail_y + rail))
        canvas.pin("B", "Metal3", Rect(-half_width, bus_y - PAD_NM // 2, half_width, bus_y + PAD_NM // 2))

        # capacitors and their plates
        plate_top = rail_y - PLATE_BELOW_RAIL_NM
        plate_bottom = DEVICE_BOTTOM_NM - PLATE_BELOW_DEVICE_NM
        plate_middle = (plate_top + plate_bottom) // 2
        if plate_top - plate_bottom < self.mim.l_nm + 2 * self.kit.rule_nm("Mim_c"):
            raise ValueError(f"{self.name}: a MIM of {self.mim.l_nm} nm is taller than its plate")
        for side, port in ((-1, "P"), (1, "N")):
            inner, outer = PLATE_GAP_NM // 2, half_width - PLATE_TO_EDGE_NM
            plate = Rect(-outer, plate_bottom, -inner, plate_top) if side < 0 else Rect(inner, plate_bottom, outer, plate_top)
            canvas.rect("Metal5", plate)
            mim_x = snap(plate.cx - self.mim.w_nm // 2)
            mim_y = snap(plate_middle - self.mim.l_nm // 2)
            canvas.device("cmim", self.mim.pcell_params(), mim_x, mim_y)
            stripe_width = max(self.kit.rule_nm("TM1_a"), self.mim.w_nm - 2 * STRIPE_INSET_NM)
            stripe_x = snap(plate.cx - stripe_width // 2)
            canvas.pin(port, "TopMetal1", Rect(stripe_x, 0, stripe_x + stripe_width, rail_y + rail))

    def side_rect(self, side: int, x_nm: int, y_nm: int, width: int, height: int) -> Rect:
        x = side * x_nm
        return Rect(snap(x - width // 2), snap(y_nm - height // 2), snap(x - width // 2) + width, snap(y_nm - height // 2) + height)

    def gate_pad(self, canvas: Canvas, pad: Rect) -> None:
        """Poly pad with contacts, stacked up to the Metal3 bit line."""
        canvas.rect("GatPoly", pad)
        canvas.contacts(pad)
        canvas.stack("Metal1", "Metal3", pad)

    def stack_at(self, canvas: Canvas, centre: int, y: int) -> None:
        canvas.stack("Metal1", "Metal5", Rect(centre - STACK_NM // 2, y - STACK_NM // 2, centre + STACK_NM // 2, y + STACK_NM // 2))

    def long_device(self, canvas: Canvas, device: MosDevice, side: int, column: int, bus_y: int):
        """A pull-down or pull-up drawn standing, its gate centred on the bit line.

        Returns the placed device, its centre line and its upper terminal.
        """
        rotation = PULL_DOWN_ROTATION if device.kind == "nmos" else PULL_UP_ROTATION
        gate = self.probe(device, rotation).terminal("G")[0]
        placed = canvas.device(
            device.kind, device.pcell_params(), side * column - gate.cx, bus_y - gate.cy, rotation=rotation
        )
        gate = placed.terminal("G")[0]
        source, drain = placed.terminal("S")[0], placed.terminal("D")[0]
        if min(source.y1, drain.y1) < self.rail_nm() + DEVICE_TO_RAIL_NM:
            raise ValueError(f"{self.name}: the {device.kind} of L = {device.l_nm} nm reaches into the ground rail")

        # gate pad on the side facing the switch
        if side < 0:
            pad = Rect(gate.x2 - OVERLAP_NM, bus_y - PAD_NM // 2, gate.x2 - OVERLAP_NM + PAD_NM, bus_y + PAD_NM // 2)
        else:
            pad = Rect(gate.x1 + OVERLAP_NM - PAD_NM, bus_y - PAD_NM // 2, gate.x1 + OVERLAP_NM, bus_y + PAD_NM // 2)
        self.gate_pad(canvas, pad)

        centre = gate.cx
        self.stack_at(canvas, centre, drain.cy)
        if device.kind == "nmos":
            # source down to the ground rail, drain up to the plate
            canvas.rect("Metal1", Rect(source.x1, self.rail_nm() - OVERLAP_NM, source.x2, source.y2))
            return placed, centre, drain

        # drain down to the plate; the source goes up to the supply rail later
        return placed, centre, source

    def pull_up_well(self, canvas: Canvas, placed, centre: int, source: Rect, tap_y: int) -> None:
        """NWell column from below the pull-up to its tap under the supply rail."""
        activ = placed.shapes("Activ")[0]

        # the smallest ntap, set by the buried layer under it
        side = self.kit.rule_nm("NBL_a")
        if NWELL_HALF_NM < side // 2 + self.kit.rule_nm("NW_e"):
            raise ValueError(f"NW_e: an NWell column of {2 * NWELL_HALF_NM} nm does not enclose its tap")
        tap = Tap("ntap", side, side, self.kit)
        canvas.device(tap.pcell, tap.pcell_params(), centre - side // 2, tap_y)
        well = Rect(
            centre - NWELL_HALF_NM,
            activ.y1 - self.kit.rule_nm("NW_c"),
            centre + NWELL_HALF_NM,
            tap_y + side + self.kit.rule_nm("NW_e"),
        )
        canvas.rect("NWell", well)
        canvas.rect("Metal1", Rect(source.x1, source.y1, source.x2, tap_y + STRAP_INTO_RAIL_NM))

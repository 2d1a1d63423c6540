# ----------------------------------------------------------------------------
# switched_cap.py    switched-capacitor unit of the tuning banks
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MimDevice, MosDevice, Resistor, Tap, check_kit, check_mos
from chukar.views.cell import Cell, Port, port_table
from chukar.views.layout import Canvas, Rect, snap

PORTS = port_table(
    Port("P", "TopMetal1"),
    Port("N", "TopMetal1"),
    Port("B", "Metal3", "INPUT"),
    Port("BN", "Metal2", "INPUT"),
    Port("VSS", "Metal1", "INOUT", "GROUND"),
)

# ----------------------------------------------------------------------------
# Floor plan, nm
# ----------------------------------------------------------------------------
# The unit is mirror-symmetric about x = 0: the P side lies at negative x.

PLATE_GAP_NM           = 2000   # between the two Metal5 bottom plates
SWITCH_LANDING_NM      = 1250   # switch terminal stack, from the axis
RESISTOR_X_NM          = 1700   # inner edge of the resistor body
RESISTOR_BOTTOM_NM     = 2100   # lower end of the resistor body
BIAS_LINE_BOTTOM_NM    = 1000   # BN line on Metal2 above the ground rail
DEVICE_BOTTOM_NM       = 1500
PAD_NM                 = 400
STACK_NM               = 400
OVERLAP_NM             = 10     # a strap drawn into the shape it joins
JOG_HALF_NM            = 145    # half width of the switch terminal jogs
PAD_GAP_NM             = 300    # switch Activ to the gate pad row
LONG_GATE_END_NM       = 600    # bit line to the end of a long gate
DEVICE_TO_RAIL_NM      = 400    # long devices and stacks to a rail
PULL_DOWN_CLEARANCE_NM = 600    # resistor block to the pull-down's Activ
TOP_MARGIN_NM          = 300    # highest shape to the top edge
PLATE_TO_EDGE_NM       = 100
PLATE_BELOW_TOP_NM     = 100
PLATE_BELOW_DEVICE_NM  = 100
TAP_INSET_NM           = 200    # ground rail tap from the cell edge
STRIPE_INSET_NM        = 140    # TopMetal1 stripe inside the MIM's edge

# The switch lies with its drain (TP) on the P side. A pull-down stands
# with its source at the bottom on the ground rail.
SWITCH_ROTATION    = 2
PULL_DOWN_ROTATION = 1


@dataclass(frozen=True)
class SwitchedCapUnit(Cell):
    """Two MIMs from P and N joined by a switch, its terminals biased from BN
    through rhigh resistors, with optional pull-downs gated by B."""

    name: str
    mim: MimDevice
    switch: MosDevice
    resistor: Resistor
    pull_down: MosDevice | None = None
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    PORTS = PORTS
    TITLE = "switched-capacitor unit"

    def __post_init__(self):
        check_kit(self.kit)
        self.check_name()
        if not isinstance(self.mim, MimDevice):
            raise ValueError(f"{self.name}: the mim must be a MimDevice, not {self.mim!r}")
        check_mos(self.name, "switch", self.switch, "nmos")
        if self.switch.fingers != 1:
            raise ValueError(f"{self.name}: the switch is drawn with one finger so that both terminals match")
        if not isinstance(self.resistor, Resistor) or self.resistor.kind != "rhigh":
            raise ValueError(f"{self.name}: the resistor must be an rhigh Resistor, not {self.resistor!r}")

        # both heads at the lower end, one to the terminal and one to BN
        if self.resistor.bends % 2 == 0:
            raise ValueError(f"{self.name}: the resistor needs an odd count of bends, not {self.resistor.bends}")
        if self.pull_down is not None:
            check_mos(self.name, "pull_down", self.pull_down, "nmos")
            if self.pull_down.fingers != 1:
                raise ValueError(f"{self.name}: the pull_down is drawn with one finger")

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    def device_lines(self, rfmode: bool = False) -> list[str]:
        """The cell's devices; rfmode=1 selects the kit's RF model for the switch."""
        tail = " rfmode=1" if rfmode else ""
        lines = [
            self.mim.spice("CP", "P", "TP"),
            self.mim.spice("CN", "N", "TN"),
            self.switch.spice("SW", "TP", "B", "TN", "VSS") + tail,
            self.resistor.spice("RP", "TP", "BN", "VSS"),
            self.resistor.spice("RN", "TN", "BN", "VSS"),
        ]
        if self.pull_down is not None:
            lines += [
                self.pull_down.spice("DP", "TP", "B", "VSS", "VSS"),
                self.pull_down.spice("DN", "TN", "B", "VSS", "VSS"),
            ]
        return lines

    def lines(self) -> list[str]:
        return self.device_lines()

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def rail_nm(self) -> int:
        """Rail height, that of the narrowest ptap, which fills the ground rail."""
        return self.kit.length_nm("ptap1_minLW")

    def probe(self, pcell: str, params: dict, rotation: int = 0):
        return Canvas(self.kit, "probe").device(pcell, params, 0, 0, rotation=rotation)

    @property
    def resistor_outer_nm(self) -> int:
        """Outer edge of the resistor's implant and block layers."""
        return RESISTOR_X_NM + self.probe("rhigh", self.resistor.pcell_params()).bbox().x2

    def pull_down_x_nm(self) -> int:
        """Centre of the pull-down's gate, outside the resistor."""
        probe = self.probe("nmos", self.pull_down.pcell_params(), PULL_DOWN_ROTATION)
        activ = probe.shapes("Activ")[0]
        gate = probe.terminal("G")[0]
        return snap(self.resistor_outer_nm + PULL_DOWN_CLEARANCE_NM + gate.cx - activ.x1)

    @property
    def half_width_nm(self) -> int:
        """Half the cell width, set by the devices or by the MIM plate."""
        plate = self.mim.w_nm + 2 * self.kit.rule_nm("Mim_c")
        devices = self.resistor_outer_nm + PULL_DOWN_CLEARANCE_NM
        if self.pull_down is not None:
            probe = self.probe("nmos", self.pull_down.pcell_params(), PULL_DOWN_ROTATION)
            gate = probe.terminal("G")[0]
            outer = max(probe.bbox().x2 - gate.cx, gate.cx - probe.bbox().x1, gate.cx - gate.x1 + PAD_NM)
            devices = self.pull_down_x_nm() + outer + PULL_DOWN_CLEARANCE_NM
        return snap(max(devices, PLATE_GAP_NM // 2 + plate + PLATE_TO_EDGE_NM))

    def draw(self, canvas: Canvas) -> None:
        half_width = self.half_width_nm
        rail = self.rail_nm()

        # bit line height: above the switch, and on every pull-down gate
        switch_probe = self.probe("nmos", self.switch.pcell_params(), SWITCH_ROTATION)
        switch_gate = switch_probe.terminal("G")[0]
        switch_activ = switch_probe.shapes("Activ")[0]
        bus_y = DEVICE_BOTTOM_NM + switch_activ.height + PAD_GAP_NM + PAD_NM // 2
        if self.pull_down is not None:
            long_half = self.pull_down.l_nm // 2 + LONG_GATE_END_NM
            bus_y = max(bus_y, DEVICE_BOTTOM_NM + long_half + DEVICE_TO_RAIL_NM)
        bus_y = snap(bus_y)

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
        landings = {}
        for side, name in ((-1, "D"), (1, "S")):
            strip = switch.terminal(name)[0]
            landing = self.side_rect(side, SWITCH_LANDING_NM, activ.cy, STACK_NM, STACK_NM)
            jog = Rect(min(strip.x1, landing.cx), activ.cy - JOG_HALF_NM, max(strip.x2, landing.cx), activ.cy + JOG_HALF_NM)
            canvas.rect("Metal1", jog)
            canvas.stack("Metal1", "Metal5", landing)
            landings[side] = landing

        # bias resistors, inner head to the terminal and outer head to BN
        top = bus_y + PAD_NM // 2
        bias_line = Rect(-half_width, BIAS_LINE_BOTTOM_NM, half_width, BIAS_LINE_BOTTOM_NM + PAD_NM)
        for side in (-1, 1):
            params = self.resistor.pcell_params()
            if side > 0:
                placed = canvas.device("rhigh", params, RESISTOR_X_NM, RESISTOR_BOTTOM_NM)
            else:
                placed = canvas.device("rhigh", params, -RESISTOR_X_NM, RESISTOR_BOTTOM_NM, rotation=2, mirror=True)
            top = max(top, placed.bbox().y2)
            heads = sorted(placed.shapes("Metal1"), key=lambda rect: abs(rect.cx))
            if len(heads) != 2:
                raise ValueError(f"{self.name}: the rhigh PCell drew {len(heads)} Metal1 heads, not 2")
            inner, outer = heads
            landing = landings[side]
            strap = Rect(min(landing.x1, inner.x1), inner.y1, max(landing.x2, inner.x2), inner.y2)
            canvas.rect("Metal1", strap)
            canvas.rect("Metal1", Rect(landing.x1, inner.y1, landing.x2, landing.y2))
            via = Rect(outer.cx - PAD_NM // 2, bias_line.y1, outer.cx - PAD_NM // 2 + PAD_NM, bias_line.y2)
            canvas.via("Metal1", via)
            canvas.rect("Metal1", Rect(outer.x1, via.y1, outer.x2, outer.y2))
            if via.y2 + self.kit.rule_nm("M1_b") > inner.y1:
                raise ValueError(f"{self.name}: the BN line reaches the resistor's inner head")

        # pull-downs outside the resistors
        if self.pull_down is not None:
            for side in (-1, 1):
                drain = self.long_device(canvas, self.pull_down, side, self.pull_down_x_nm(), bus_y)
                top = max(top, drain.y2 + STACK_NM)
        top = snap(top + TOP_MARGIN_NM)

        # rails, taps and lines
        ptap = Tap("ptap", 2 * (half_width - TAP_INSET_NM), rail, self.kit)
        canvas.device(ptap.pcell, ptap.pcell_params(), -half_width + TAP_INSET_NM, 0)
        canvas.pin("VSS", "Metal1", Rect(-half_width, 0, half_width, rail))
        canvas.pin("BN", "Metal2", bias_line)
        canvas.pin("B", "Metal3", Rect(-half_width, bus_y - PAD_NM // 2, half_width, bus_y + PAD_NM // 2))

        # capacitors and their plates
        plate_top = top - PLATE_BELOW_TOP_NM
        plate_bottom = DEVICE_BOTTOM_NM - PLATE_BELOW_DEVICE_NM
        plate_middle = (plate_top + plate_bottom) // 2
        if plate_top - plate_bottom < self.mim.l_nm + 2 * self.kit.rule_nm("Mim_c"):
            raise ValueError(f"{self.name}: a MIM of {self.mim.l_nm} nm is taller than its plate")
        # drawn on the N side and mirrored, so that both sides snap alike
        plate = Rect(PLATE_GAP_NM // 2, plate_bottom, half_width - PLATE_TO_EDGE_NM, plate_top)
        mim_x = snap(plate.cx - self.mim.w_nm // 2)
        mim_y = snap(plate_middle - self.mim.l_nm // 2)
        stripe_width = max(self.kit.rule_nm("TM1_a"), self.mim.w_nm - 2 * STRIPE_INSET_NM)
        stripe_x = snap(plate.cx - stripe_width // 2)
        stripe = Rect(stripe_x, 0, stripe_x + stripe_width, top)
        for side, port in ((-1, "P"), (1, "N")):
            canvas.rect("Metal5", plate if side > 0 else plate.mirrored_x())
            x = mim_x if side > 0 else -(mim_x + self.mim.w_nm)
            canvas.device("cmim", self.mim.pcell_params(), x, mim_y)
            canvas.pin(port, "TopMetal1", stripe if side > 0 else stripe.mirrored_x())

    def side_rect(self, side: int, x_nm: int, y_nm: int, width: int, height: int) -> Rect:
        x = side * x_nm
        return Rect(snap(x - width // 2), snap(y_nm - height // 2), snap(x - width // 2) + width, snap(y_nm - height // 2) + height)

    def gate_pad(self, canvas: Canvas, pad: Rect) -> None:
        """Poly pad with contacts, stacked up to the Metal3 bit line."""
        canvas.rect("GatPoly", pad)
        canvas.contacts(pad)
        canvas.stack("Metal1", "Metal3", pad)

    def long_device(self, canvas: Canvas, device: MosDevice, side: int, column: int, bus_y: int) -> Rect:
        """A pull-down standing, its gate centred on the bit line, its source
        on the ground rail and its drain stacked up to the plate. Returns the
        drain strip."""
        gate = self.probe("nmos", device.pcell_params(), PULL_DOWN_ROTATION).terminal("G")[0]
        placed = canvas.device(
            "nmos", device.pcell_params(), side * column - gate.cx, bus_y - gate.cy, rotation=PULL_DOWN_ROTATION
        )
        gate = placed.terminal("G")[0]
        source, drain = placed.terminal("S")[0], placed.terminal("D")[0]
        if min(source.y1, drain.y1) < self.rail_nm() + DEVICE_TO_RAIL_NM:
            raise ValueError(f"{self.name}: the nmos of L = {device.l_nm} nm reaches into the ground rail")

        # gate pad on the side facing the cell edge, away from the resistor
        if side > 0:
            pad = Rect(gate.x2 - OVERLAP_NM, bus_y - PAD_NM // 2, gate.x2 - OVERLAP_NM + PAD_NM, bus_y + PAD_NM // 2)
        else:
            pad = Rect(gate.x1 + OVERLAP_NM - PAD_NM, bus_y - PAD_NM // 2, gate.x1 + OVERLAP_NM, bus_y + PAD_NM // 2)
        self.gate_pad(canvas, pad)

        centre = gate.cx
        canvas.stack("Metal1", "Metal5", Rect(centre - STACK_NM // 2, drain.cy - STACK_NM // 2, centre + STACK_NM // 2, drain.cy + STACK_NM // 2))
        canvas.rect("Metal1", Rect(source.x1, self.rail_nm() - OVERLAP_NM, source.x2, source.y2))
        return drain

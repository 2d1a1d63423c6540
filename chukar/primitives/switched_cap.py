# ----------------------------------------------------------------------------
# switched_cap.py    switched-capacitor unit of the tuning banks
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MimDevice, MosDevice, Tap
from chukar.views import lef, netlist
from chukar.views.layout import Canvas, Rect, snap

PORTS = ("P", "N", "B", "VDD", "VSS")
DIRECTIONS = {"P": ("INOUT", "SIGNAL"), "N": ("INOUT", "SIGNAL"), "B": ("INPUT", "SIGNAL")}

# ----------------------------------------------------------------------------
# Floor plan, nm
# ----------------------------------------------------------------------------
# The unit is mirror-symmetric about x = 0: the P side lies at negative x.

PLATE_GAP_NM      = 2000   # between the two Metal5 bottom plates
SWITCH_LANDING_NM = 1250   # switch terminal stack, from the axis
PULL_DOWN_X_NM    = 2100
PULL_UP_X_NM      = 3450
NWELL_HALF_NM     = 750
DEVICE_BOTTOM_NM  = 1500
RAIL_NM           = 780
PAD_NM            = 400
STACK_NM          = 400
TOP_STRIPE_NM     = 1640


@dataclass(frozen=True)
class SwitchedCapUnit:
    """Two MIMs from P and N joined by a switch, with pull-downs and pull-ups on its terminals."""

    name: str
    mim: MimDevice
    switch: MosDevice
    pull_down: MosDevice
    pull_up: MosDevice
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"cell name {self.name!r} is not a plain identifier")
        for role, device, kind in (
            ("switch", self.switch, "nmos"),
            ("pull_down", self.pull_down, "nmos"),
            ("pull_up", self.pull_up, "pmos"),
        ):
            if device.kind != kind:
                raise ValueError(f"{self.name}: the {role} must be {kind}, not {device.kind}")
        if self.switch.fingers != 1:
            raise ValueError(f"{self.name}: the switch is drawn with one finger so that both terminals match")
        for role, device in (("pull_down", self.pull_down), ("pull_up", self.pull_up)):
            if device.fingers != 1:
                raise ValueError(f"{self.name}: the {role} is drawn with one finger")

    @property
    def half_width_nm(self) -> int:
        """Half the cell width, set by the devices or by the MIM plate."""
        plate = self.mim.w_nm + 2 * self.kit.rule_nm("Mim_c")
        return snap(max(PULL_UP_X_NM + NWELL_HALF_NM + 550, PLATE_GAP_NM // 2 + plate + 100))

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    def spice(self) -> str:
        lines = [
            self.mim.spice("CP", "P", "TP"),
            self.mim.spice("CN", "N", "TN"),
            self.switch.spice("SW", "TP", "B", "TN", "VSS"),
            self.pull_down.spice("DP", "TP", "B", "VSS", "VSS"),
            self.pull_down.spice("DN", "TN", "B", "VSS", "VSS"),
            self.pull_up.spice("UP", "TP", "B", "VDD", "VDD"),
            self.pull_up.spice("UN", "TN", "B", "VDD", "VDD"),
        ]
        title = f"{self.name}: switched-capacitor unit, written by chukar/build.py"
        return netlist.subcircuit(self.name, PORTS, lines, title)

    # ------------------------------------------------------------------------
    # Layout
    # ------------------------------------------------------------------------

    def layout(self) -> Canvas:
        canvas = Canvas(self.kit, self.name)
        half_width = self.half_width_nm

        # bit line height: above the switch, and on every long gate
        switch_probe = Canvas(self.kit, "probe").device("nmos", self.switch.pcell_params(), 0, 0)
        switch_gate = switch_probe.shapes("GatPoly")[0]
        switch_height = switch_probe.shapes("Activ")[0].height
        long_half = max(device.l_nm for device in (self.pull_down, self.pull_up)) // 2 + 600
        bus_y = snap(max(DEVICE_BOTTOM_NM + switch_height + 300 + PAD_NM // 2, DEVICE_BOTTOM_NM + long_half + 400))

        # switch, gate on the axis, gate pad on the bit line
        pad_bottom = bus_y - PAD_NM // 2
        switch = canvas.device("nmos", self.switch.pcell_params(), -switch_gate.cx, pad_bottom - 300 - switch_height)
        activ = switch.shapes("Activ")[0]
        gate = switch.shapes("GatPoly")[0]
        canvas.rect("GatPoly", Rect(gate.x1, gate.y2 - 10, gate.x2, pad_bottom + 10))
        self.gate_pad(canvas, Rect(-PAD_NM // 2, pad_bottom, PAD_NM // 2, pad_bottom + PAD_NM))

        # terminals of the switch
        strips = switch.shapes("Metal1")
        for side, strip in ((-1, strips[0]), (1, strips[-1])):
            landing = self.side_rect(side, SWITCH_LANDING_NM, activ.cy, STACK_NM, STACK_NM)
            jog = Rect(min(strip.x1, landing.cx), activ.cy - 145, max(strip.x2, landing.cx), activ.cy + 145)
            canvas.rect("Metal1", jog)
            canvas.stack("Metal1", "Metal5", landing)

        # pull-downs and pull-ups, then the supply rail above all of them
        pull_ups = []
        rail_y = bus_y + PAD_NM // 2 + 400
        for side in (-1, 1):
            for device, column in ((self.pull_down, PULL_DOWN_X_NM), (self.pull_up, PULL_UP_X_NM)):
                placed, centre, bottom, top = self.long_device(canvas, device, side, column, bus_y)
                if device.kind == "nmos":
                    rail_y = max(rail_y, top.cy + STACK_NM // 2 + 400)
                else:
                    rail_y = max(rail_y, top.y2 + 700)
                    pull_ups.append((placed, centre, top))
        rail_y = snap(rail_y)
        for placed, centre, top in pull_ups:
            self.pull_up_well(canvas, placed, centre, top, rail_y)

        # rails and taps
        ptap = Tap("ptap", 2 * half_width - 400, RAIL_NM, self.kit)
        canvas.device(ptap.pcell, ptap.pcell_params(), -half_width + 200, 0)
        canvas.pin("VSS", "Metal1", Rect(-half_width, 0, half_width, RAIL_NM))
        canvas.pin("VDD", "Metal1", Rect(-half_width, rail_y, half_width, rail_y + RAIL_NM))
        canvas.pin("B", "Metal3", Rect(-half_width, bus_y - PAD_NM // 2, half_width, bus_y + PAD_NM // 2))

        # capacitors and their plates
        plate_top = rail_y - 200
        plate_bottom = DEVICE_BOTTOM_NM - 100
        plate_middle = (plate_top + plate_bottom) // 2
        if plate_top - plate_bottom < self.mim.l_nm + 2 * self.kit.rule_nm("Mim_c"):
            raise ValueError(f"{self.name}: a MIM of {self.mim.l_nm} nm is taller than its plate")
        for side, port in ((-1, "P"), (1, "N")):
            inner, outer = PLATE_GAP_NM // 2, half_width - 100
            plate = Rect(-outer, plate_bottom, -inner, plate_top) if side < 0 else Rect(inner, plate_bottom, outer, plate_top)
            canvas.rect("Metal5", plate)
            mim_x = snap(plate.cx - self.mim.w_nm // 2)
            mim_y = snap(plate_middle - self.mim.l_nm // 2)
            canvas.device("cmim", self.mim.pcell_params(), mim_x, mim_y)
            stripe_width = max(TOP_STRIPE_NM, self.mim.w_nm - 2 * 140)
            stripe_x = snap(plate.cx - stripe_width // 2)
            canvas.pin(port, "TopMetal1", Rect(stripe_x, 0, stripe_x + stripe_width, rail_y + RAIL_NM))
        canvas.to_origin()
        return canvas

    def side_rect(self, side: int, x_nm: int, y_nm: int, width: int, height: int) -> Rect:
        x = side * x_nm
        return Rect(snap(x - width // 2), snap(y_nm - height // 2), snap(x - width // 2) + width, snap(y_nm - height // 2) + height)

    def gate_pad(self, canvas: Canvas, pad: Rect) -> None:
        """Poly pad with contacts, stacked up to the Metal3 bit line."""
        canvas.rect("GatPoly", pad)
        canvas.contacts(pad)
        canvas.stack("Metal1", "Metal3", pad)

    def long_device(self, canvas: Canvas, device: MosDevice, side: int, column: int, bus_y: int):
        """A pull-down or pull-up drawn standing, its gate centred on the bit line."""
        probe = Canvas(self.kit, "probe").device(device.kind, device.pcell_params(), 0, 0, rotation=1)
        gate = probe.shapes("GatPoly")[0]
        placed = canvas.device(device.kind, device.pcell_params(), side * column - gate.cx, bus_y - gate.cy, rotation=1)
        gate = placed.shapes("GatPoly")[0]
        contacts = placed.shapes("Metal1")
        bottom, top = contacts[0], contacts[-1]
        if bottom.y1 < RAIL_NM + 400:
            raise ValueError(f"{self.name}: the {device.kind} of L = {device.l_nm} nm reaches into the ground rail")

        # gate pad on the side facing the switch
        if side < 0:
            pad = Rect(gate.x2 - 10, bus_y - PAD_NM // 2, gate.x2 - 10 + PAD_NM, bus_y + PAD_NM // 2)
        else:
            pad = Rect(gate.x1 + 10 - PAD_NM, bus_y - PAD_NM // 2, gate.x1 + 10, bus_y + PAD_NM // 2)
        self.gate_pad(canvas, pad)

        centre = gate.cx
        if device.kind == "nmos":
            # source down to the ground rail, drain up to the plate
            canvas.rect("Metal1", Rect(bottom.x1, RAIL_NM - 10, bottom.x2, bottom.y2))
            canvas.stack("Metal1", "Metal5", Rect(centre - STACK_NM // 2, top.cy - STACK_NM // 2, centre + STACK_NM // 2, top.cy + STACK_NM // 2))
        else:
            # drain down to the plate; the source goes up to the supply rail later
            canvas.stack("Metal1", "Metal5", Rect(centre - STACK_NM // 2, bottom.cy - STACK_NM // 2, centre + STACK_NM // 2, bottom.cy + STACK_NM // 2))
        return placed, centre, bottom, top

    def pull_up_well(self, canvas: Canvas, placed, centre: int, source: Rect, tap_y: int) -> None:
        """NWell column from below the pull-up to its tap under the supply rail."""
        activ = placed.shapes("Activ")[0]
        tap = Tap("ntap", 1000, 1000, self.kit)
        canvas.device(tap.pcell, tap.pcell_params(), centre - 500, tap_y)
        canvas.rect("NWell", Rect(centre - NWELL_HALF_NM, activ.y1 - 310, centre + NWELL_HALF_NM, tap_y + 1000 + 240))
        canvas.rect("Metal1", Rect(source.x1, source.y1, source.x2, tap_y + 100))

    def lef(self, canvas: Canvas) -> str:
        return lef.macro(canvas, DIRECTIONS)

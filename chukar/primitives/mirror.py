# ----------------------------------------------------------------------------
# mirror.py    tail mirror with the VBN replica and enable
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MosDevice, Resistor, check_count, check_kit
from chukar.views.cell import Cell, Port, port_table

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


@dataclass(frozen=True)
class Mirror(Cell):
    """NMOS tail mirror fed by IREF, the VBN replica and the enable devices.

    The replica copies one mirror unit's current through a PMOS mirror into a
    diode-connected copy of the NMOS pair at the pair's current density, over
    an rppd resistor that stands for the tail's drain voltage. A second pair
    copy with its gate on VBN holds the unit's drain where the tail's drain
    sits, so that the replica's current does not follow VDD.

    The cascode loop could also rest with no current at all, so VBN waits at
    VDD while EN is low, and on EN it comes down to its level from above. EN
    low also pulls the mirror gate line to VSS and the PMOS mirror gate to
    VDD, and opens the resistor's path, so that nothing flows from VDD.
    """

    name: str
    unit: MosDevice
    tail_units: int
    replica_pmos: MosDevice
    replica_nmos: MosDevice
    replica_cascode: MosDevice
    replica_res: Resistor
    replica_switch: MosDevice
    enable_n: MosDevice
    enable_p: MosDevice
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    PORTS = PORTS
    TITLE = "tail mirror with VBN replica and enable"

    def __post_init__(self):
        check_kit(self.kit)
        self.check_name()
        for role, kind in (
            ("unit", "nmos"),
            ("replica_pmos", "pmos"),
            ("replica_nmos", "nmos"),
            ("replica_cascode", "nmos"),
            ("replica_switch", "nmos"),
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

    # ------------------------------------------------------------------------
    # Netlist
    # ------------------------------------------------------------------------

    def lines(self) -> list[str]:
        return [
            # mirror, gate line on IREF
            self.unit.spice("MREF", "IREF", "IREF", "VSS", "VSS"),
            *(self.tail_piece.spice(f"MTAIL{index + 1}", "TAIL", "IREF", "VSS", "VSS") for index in range(TAIL_PIECES)),
            # replica: one unit's current, its drain held by the cascode,
            # into the pair copy over the resistor
            self.unit.spice("MRU", "RU", "IREF", "VSS", "VSS"),
            self.replica_cascode.spice("MRC", "PB", "VBN", "RU", "VSS"),
            *(self.replica_pmos_piece.spice(f"MPD{letter}", "PB", "PB", "VDD", "VDD") for letter in "AB"),
            *(self.replica_pmos_piece.spice(f"MPO{letter}", "VBN", "PB", "VDD", "VDD") for letter in "AB"),
            self.replica_nmos.spice("MRP", "VBN", "VBN", "RB", "VSS"),
            self.replica_res.spice("RRB", "RB", "RS", "VSS"),
            self.replica_switch.spice("MRS", "RS", "EN", "VSS", "VSS"),
            # enable: EN low turns the mirror off, opens the replica and holds
            # VBN and the PMOS mirror gate at VDD
            self.enable_p.spice("MENP", "ENB", "EN", "VDD", "VDD"),
            self.enable_n.spice("MENN", "ENB", "EN", "VSS", "VSS"),
            self.enable_n.spice("MOFF", "IREF", "ENB", "VSS", "VSS"),
            self.enable_p.spice("MVON", "VBN", "EN", "VDD", "VDD"),
            self.enable_p.spice("MPEN", "PB", "EN", "VDD", "VDD"),
        ]

# ----------------------------------------------------------------------------
# core.py    complementary cross-coupled core and tail mirror
# ----------------------------------------------------------------------------

import dataclasses
from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.primitives.devices import MimDevice, MosDevice, Resistor, check_count, check_length
from chukar.views.netlist import subcircuit

PORTS = ("OUTP", "OUTN", "VDD", "VSS", "EN", "IREF", "VBN")

# the reference and every tail unit are the same device
TAIL_UNITS_MOST = 200


@dataclass(frozen=True)
class CoreSizes:
    pmos_w_nm: int
    pmos_l_nm: int
    pmos_fingers: int
    nmos_w_nm: int
    nmos_l_nm: int
    nmos_fingers: int
    coupling_side_nm: int
    bias_w_nm: int
    bias_l_nm: int
    tail_unit_w_nm: int
    tail_l_nm: int
    tail_units: int
    enable_w_nm: int
    enable_l_nm: int
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        for item in dataclasses.fields(self):
            if item.name.endswith("_nm"):
                check_length(self.kit, item.name, getattr(self, item.name))
        check_count("tail_units", self.tail_units, 1, TAIL_UNITS_MOST, "tail ratio")

        # build every device once so the kit's rules apply here
        for device in ("pmos", "nmos", "coupling", "bias", "reference", "tail", "enable_n", "enable_p"):
            getattr(self, device)

    @property
    def pmos(self) -> MosDevice:
        return MosDevice("pmos", self.pmos_w_nm, self.pmos_l_nm, self.pmos_fingers, kit=self.kit)

    @property
    def nmos(self) -> MosDevice:
        return MosDevice("nmos", self.nmos_w_nm, self.nmos_l_nm, self.nmos_fingers, kit=self.kit)

    @property
    def coupling(self) -> MimDevice:
        return MimDevice(self.coupling_side_nm, self.coupling_side_nm, kit=self.kit)

    @property
    def bias(self) -> Resistor:
        return Resistor(self.bias_w_nm, self.bias_l_nm, kit=self.kit)

    @property
    def reference(self) -> MosDevice:
        return MosDevice("nmos", self.tail_unit_w_nm, self.tail_l_nm, kit=self.kit)

    @property
    def tail(self) -> MosDevice:
        return MosDevice("nmos", self.tail_unit_w_nm * self.tail_units, self.tail_l_nm, self.tail_units, kit=self.kit)

    @property
    def enable_n(self) -> MosDevice:
        return MosDevice("nmos", self.enable_w_nm, self.enable_l_nm, kit=self.kit)

    @property
    def enable_p(self) -> MosDevice:
        return MosDevice("pmos", 2 * self.enable_w_nm, self.enable_l_nm, kit=self.kit)

    def replace(self, **changes) -> "CoreSizes":
        return dataclasses.replace(self, **changes)


def core_netlist(sizes: CoreSizes, name: str = "dco_core") -> str:
    """The core with its tail mirror, VBN taken from a port.

    The MIM top plates sit on the tank nodes and the bottom plates on the
    NMOS gates.
    """
    # The pairs carry the kit's RF models, whose NQS channel matters at
    # 5 GHz. Sign-off keeps the mark through extraction.
    rf = " rfmode=1"
    lines = [
        # PMOS pair, cross-coupled directly
        sizes.pmos.spice("MP1", "OUTP", "OUTN", "VDD", "VDD") + rf,
        sizes.pmos.spice("MP2", "OUTN", "OUTP", "VDD", "VDD") + rf,
        # NMOS pair, cross-coupled through the MIMs
        sizes.nmos.spice("MN1", "OUTP", "GP", "TAIL", "VSS") + rf,
        sizes.nmos.spice("MN2", "OUTN", "GN", "TAIL", "VSS") + rf,
        sizes.coupling.spice("CCP", "OUTN", "GP"),
        sizes.coupling.spice("CCN", "OUTP", "GN"),
        sizes.bias.spice("RBP", "GP", "VBN", "VSS"),
        sizes.bias.spice("RBN", "GN", "VBN", "VSS"),
        # tail mirror
        sizes.reference.spice("MREF", "IREF", "IREF", "VSS", "VSS"),
        sizes.tail.spice("MTAIL", "TAIL", "IREF", "VSS", "VSS"),
        # EN low pulls the mirror gate to VSS, and IREF flows there
        sizes.enable_p.spice("MENP", "ENB", "EN", "VDD", "VDD"),
        sizes.enable_n.spice("MENN", "ENB", "EN", "VSS", "VSS"),
        sizes.enable_n.spice("MOFF", "IREF", "ENB", "VSS", "VSS"),
    ]
    return subcircuit(name, PORTS, lines, title="complementary core, NMOS pair coupled through MIMs, tail mirror")

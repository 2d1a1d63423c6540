# ----------------------------------------------------------------------------
# devices.py    kit devices with their sizes
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

from chukar.kit import Kit, default_kit
from chukar.units import nm_to_spice


def check_kit(kit) -> None:
    if not isinstance(kit, Kit):
        raise ValueError(f"kit must be a Kit, not {kit!r}")


def check_length(kit: Kit, name: str, value) -> None:
    """Lengths are whole nanometres on the kit's grid."""
    check_kit(kit)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer number of nm, not {value!r}")
    if value <= 0:
        raise ValueError(f"{name} = {value} nm must be positive")
    if value % kit.grid_nm:
        raise ValueError(f"grid: {name} = {value} nm is off the {kit.grid_nm} nm grid")


def check_count(name: str, value, least: int, most: int, rule: str) -> None:
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer, not {value!r}")
    if not least <= value <= most:
        raise ValueError(f"{rule}: {name} = {value} lies outside {least} to {most}")


# ----------------------------------------------------------------------------
# MOS transistor
# ----------------------------------------------------------------------------

MOS_MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


@dataclass(frozen=True)
class MosDevice:
    kind: str
    w_nm: int
    l_nm: int
    fingers: int = 1
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.kind, str) or self.kind not in MOS_MODELS:
            raise ValueError(f"MOS kind {self.kind!r} is neither nmos nor pmos")
        check_length(self.kit, "w_nm", self.w_nm)
        check_length(self.kit, "l_nm", self.l_nm)
        check_count("fingers", self.fingers, 1, int(self.kit.params[f"{self.kind}_maxNG"]), f"{self.kind}_maxNG")

        if self.l_nm < self.kit.rule_nm("Gat_a"):
            raise ValueError(f"Gat_a: l_nm = {self.l_nm} is below the minimum gate length")
        if self.l_nm > self.kit.length_nm(f"{self.kind}_maxL"):
            raise ValueError(f"{self.kind}_maxL: l_nm = {self.l_nm} is above the PCell's longest gate")

        if self.w_nm % self.fingers:
            raise ValueError(f"w_nm = {self.w_nm} does not split into {self.fingers} equal fingers")
        finger = self.w_nm // self.fingers
        if finger < self.kit.rule_nm("Act_a"):
            raise ValueError(f"Act_a: finger width {finger} nm is below the minimum Activ width")
        if finger > self.kit.length_nm(f"{self.kind}_maxW"):
            raise ValueError(f"{self.kind}_maxW: finger width {finger} nm is above the PCell's widest finger")

        # the kit's PCell draws no contacts on such a finger
        if finger % 10:
            raise ValueError(f"{self.kind} PCell: finger width {finger} nm is not a multiple of 10 nm")

    @property
    def model(self) -> str:
        return MOS_MODELS[self.kind]

    @property
    def finger_nm(self) -> int:
        return self.w_nm // self.fingers

    def spice(self, name: str, drain: str, gate: str, source: str, body: str) -> str:
        return (
            f"X{name} {drain} {gate} {source} {body} {self.model} "
            f"w={nm_to_spice(self.w_nm)} l={nm_to_spice(self.l_nm)} ng={self.fingers}"
        )

    def pcell_params(self) -> dict:
        return {"w": nm_to_spice(self.w_nm), "l": nm_to_spice(self.l_nm), "ng": self.fingers}


def check_mos(owner: str, role: str, device, kind: str) -> None:
    """A cell's device in one role is a MosDevice of the given kind."""
    if not isinstance(device, MosDevice):
        raise ValueError(f"{owner}: the {role} must be a MosDevice, not {device!r}")
    if device.kind != kind:
        raise ValueError(f"{owner}: the {role} must be {kind}, not {device.kind}")


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class MimDevice:
    w_nm: int
    l_nm: int
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        check_length(self.kit, "w_nm", self.w_nm)
        check_length(self.kit, "l_nm", self.l_nm)
        least = self.kit.rule_nm("Mim_a")
        for name, value in (("w_nm", self.w_nm), ("l_nm", self.l_nm)):
            if value < least:
                raise ValueError(f"Mim_a: {name} = {value} is below the minimum MIM width {least} nm")
        area_um2 = self.w_nm * self.l_nm * 1e-6
        if area_um2 < float(self.kit.params["Mim_f"]):
            raise ValueError(f"Mim_f: MIM area {area_um2:.4f} um2 is below the minimum area")
        if area_um2 > float(self.kit.params["Mim_g"]):
            raise ValueError(f"Mim_g: MIM area {area_um2:.1f} um2 is above the maximum area")

    @property
    def cap_f(self) -> float:
        """Nominal capacitance from the kit's area and perimeter figures."""
        w_m, l_m = self.w_nm * 1e-9, self.l_nm * 1e-9
        return self.kit.value("cmim_caspec") * w_m * l_m + self.kit.value("cmim_cpspec") * 2 * (w_m + l_m)

    @property
    def area_cap_f(self) -> float:
        """The area part, the one that the MIM corners move."""
        return self.kit.value("cmim_caspec") * self.w_nm * self.l_nm * 1e-18

    def spice(self, name: str, top: str, bottom: str) -> str:
        return f"X{name} {top} {bottom} cap_cmim w={nm_to_spice(self.w_nm)} l={nm_to_spice(self.l_nm)}"

    def pcell_params(self) -> dict:
        return {"w": nm_to_spice(self.w_nm), "l": nm_to_spice(self.l_nm)}


# ----------------------------------------------------------------------------
# Substrate and well taps
# ----------------------------------------------------------------------------

TAP_CELLS = {"ptap": "ptap1", "ntap": "ntap1"}


@dataclass(frozen=True)
class Tap:
    kind: str
    w_nm: int
    l_nm: int
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)

    def __post_init__(self):
        check_kit(self.kit)
        if not isinstance(self.kind, str) or self.kind not in TAP_CELLS:
            raise ValueError(f"tap kind {self.kind!r} is neither ptap nor ntap")
        check_length(self.kit, "w_nm", self.w_nm)
        check_length(self.kit, "l_nm", self.l_nm)
        cell = TAP_CELLS[self.kind]
        least = self.kit.length_nm(f"{cell}_minLW")
        for name, value in (("w_nm", self.w_nm), ("l_nm", self.l_nm)):
            if value < least:
                raise ValueError(f"{cell}_minLW: {name} = {value} is below {least} nm")

        # the buried layer under an ntap1 needs this width
        if self.kind == "ntap":
            nbl = self.kit.rule_nm("NBL_a")
            for name, value in (("w_nm", self.w_nm), ("l_nm", self.l_nm)):
                if value < nbl:
                    raise ValueError(f"NBL_a: ntap {name} = {value} is below {nbl} nm")

    @property
    def pcell(self) -> str:
        return TAP_CELLS[self.kind]

    def pcell_params(self) -> dict:
        return {"w": nm_to_spice(self.w_nm), "l": nm_to_spice(self.l_nm)}


# ----------------------------------------------------------------------------
# Poly resistors
# ----------------------------------------------------------------------------

RESISTOR_KINDS = ("rppd", "rhigh")
RESISTOR_MODELS = "resistors_mod.lib"


@dataclass(frozen=True)
class Resistor:
    """A poly resistor of the kit, folded by bends, its third terminal on the substrate.

    l_nm is the length of one segment, as the PCell takes it.
    """

    w_nm: int
    l_nm: int
    kit: Kit = field(default_factory=default_kit, compare=False, repr=False)
    kind: str = "rppd"
    bends: int = 0

    def __post_init__(self):
        check_length(self.kit, "w_nm", self.w_nm)
        check_length(self.kit, "l_nm", self.l_nm)
        if not isinstance(self.kind, str) or self.kind not in RESISTOR_KINDS:
            raise ValueError(f"resistor kind {self.kind!r} is not one of {', '.join(RESISTOR_KINDS)}")
        for name, value in (("w_nm", self.w_nm), ("l_nm", self.l_nm)):
            side = name[0].upper()
            least = self.kit.length_nm(f"{self.kind}_min{side}")
            most = self.kit.length_nm(f"{self.kind}_max{side}")
            if value < least:
                raise ValueError(f"{self.kind}_min{side}: {name} = {value} is below {least} nm")
            if value > most:
                raise ValueError(f"{self.kind}_max{side}: {name} = {value} is above {most} nm")
        least, most = (int(self.kit.params[f"{self.kind}_{end}B"]) for end in ("min", "max"))
        check_count("bends", self.bends, least, most, f"{self.kind}_maxB")

    @property
    def space_nm(self) -> int:
        """Poly space between folded segments, the PCell's default."""
        return self.kit.length_nm(f"{self.kind}_defPS")

    @property
    def body_length_nm(self) -> float:
        """Length of the body along its folds, as the kit's model counts it,
        with the model's width in the bends."""
        kappa = float(self.kit.params[f"{self.kind}_kappa"])
        width = self.w_nm + self.kit.value(f"{self.kind}G2_lwd") * 1e9
        return (self.bends + 1) * self.l_nm + (2 / kappa * width + self.space_nm) * self.bends

    @property
    def resistance_ohm(self) -> float:
        """Body resistance from the kit's sheet figure, heads left out."""
        return self.kit.value(f"{self.kind}G2_rspec") * self.body_length_nm / self.w_nm

    @property
    def capacitance_f(self) -> float:
        """Body and heads to the substrate, from the area and perimeter
        figures of the kit's model, which puts half at each end."""
        model = lambda name: self.kit.model_value(RESISTOR_MODELS, self.kind, name)
        length_um = self.body_length_nm / 1000 + model("lhead") * 1e6
        width_um = self.w_nm / 1000
        area_um2 = length_um * width_um
        perimeter_um = 2 * (length_um + width_um)
        return model("cax") * area_um2 + model("cpx") * perimeter_um

    def spice(self, name: str, plus: str, minus: str, body: str) -> str:
        bends = f" b={self.bends}" if self.bends else ""
        return f"X{name} {plus} {minus} {body} {self.kind} w={nm_to_spice(self.w_nm)} l={nm_to_spice(self.l_nm)}{bends}"

    def pcell_params(self) -> dict:
        return {"w": nm_to_spice(self.w_nm), "l": nm_to_spice(self.l_nm), "b": self.bends}

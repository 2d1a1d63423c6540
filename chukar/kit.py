# ----------------------------------------------------------------------------
# kit.py    IHP SG13G2 rules, layers, models and PCells
# ----------------------------------------------------------------------------

import functools
import json
import math
import os
import re
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

from chukar.units import has_prefix, parse_si, si_to_nm, um_to_nm

KIT_NAME = "ihp-sg13g2"
GRID_NM = 5

# Magic's extraction table, source of the wiring capacitance figures
MAGIC_EXTRACT_FILE = ("libs.tech", "magic", "ihp-sg13g2-extract.tech")


class KitError(RuntimeError):
    """The kit is missing, incomplete or not the one the library draws for."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str = KIT_NAME

    def __post_init__(self):
        if isinstance(self.root, str) and self.root:
            object.__setattr__(self, "root", Path(self.root))
        if not isinstance(self.root, Path):
            raise KitError(f"kit root {self.root!r} is not a folder path")
        if not isinstance(self.name, str):
            raise KitError(f"kit name {self.name!r} is not a string")

    # ------------------------------------------------------------------------
    # Files
    # ------------------------------------------------------------------------

    @property
    def base(self) -> Path:
        return self.root / self.name

    @property
    def klayout_python(self) -> Path:
        return self.base / "libs.tech" / "klayout" / "python"

    @property
    def tech_file(self) -> Path:
        return self.klayout_python / "sg13g2_pycell_lib" / "sg13g2_tech.json"

    @property
    def layer_file(self) -> Path:
        return self.base / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    @property
    def models(self) -> Path:
        return self.base / "libs.tech" / "ngspice" / "models"

    @property
    def osdi(self) -> Path:
        return self.base / "libs.tech" / "ngspice" / "osdi"

    def require(self, path: Path) -> Path:
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    # ------------------------------------------------------------------------
    # Rules
    # ------------------------------------------------------------------------

    @functools.cached_property
    def params(self) -> dict:
        if self.name != KIT_NAME:
            raise KitError(f"kit {self.name!r} is not {KIT_NAME}, the only kit drawn for")
        path = self.require(self.tech_file)
        try:
            params = json.loads(path.read_text())["techParams"]
            grid_nm = round(float(params["grid"]) * 1000)
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise KitError(f"unreadable technology file {path}: {error}") from error

        # layout writers snap to GRID_NM without asking the kit
        if grid_nm != GRID_NM:
            raise KitError(f"{path}: grid {grid_nm} nm is not the {GRID_NM} nm that the layout writers snap to")
        return params

    def rule_nm(self, name: str) -> int:
        """A length rule in nanometres, such as Mim_a."""
        try:
            value = self.params[name]
        except KeyError:
            raise KitError(f"rule {name} is not in {self.tech_file}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"rule {name} = {value!r} is not a plain number in um")
        try:
            return um_to_nm(value, grid_nm=1)
        except ValueError as error:
            raise KitError(f"rule {name}: {error}") from None

    def length_nm(self, name: str) -> int:
        """A PCell length limit given as a string ('0.15u') in nanometres."""
        try:
            value = self.params[name]
        except KeyError:
            raise KitError(f"parameter {name} is not in {self.tech_file}") from None

        # the rules are plain numbers in um, and read as metres here they
        # would come out a million times too long
        if not has_prefix(value):
            raise KitError(f"parameter {name} = {value!r} carries no SI prefix; a rule in um is read with rule_nm")
        try:
            nm = si_to_nm(value, grid_nm=1)
        except ValueError as error:
            raise KitError(f"parameter {name} = {value!r} is not a length: {error}") from None
        if nm <= 0:
            raise KitError(f"parameter {name} = {value!r} is not a positive length")
        return nm

    def value(self, name: str) -> float:
        """A PCell figure given as an SI string ('1.5m') as a float."""
        try:
            return parse_si(self.params[name])
        except KeyError:
            raise KitError(f"parameter {name} is not in {self.tech_file}") from None

    @property
    def grid_nm(self) -> int:
        return round(float(self.params["grid"]) * 1000)

    # ------------------------------------------------------------------------
    # Layers
    # ------------------------------------------------------------------------

    @functools.cached_property
    def layers(self) -> dict:
        """Layer name ('Metal1.drawing') to (layer, datatype)."""
        path = self.require(self.layer_file)
        table = {}
        for entry in ElementTree.parse(path).getroot().iter("properties"):
            name, source = entry.findtext("name"), entry.findtext("source")
            if not name or not source or "/" not in source:
                continue
            layer, datatype = source.split("@")[0].split("/")
            table[name.strip()] = (int(layer), int(datatype))
        return table

    def layer(self, name: str) -> tuple:
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise KitError(f"layer {name} is not in {self.layer_file}") from None

    # ------------------------------------------------------------------------
    # Magic's extraction table
    # ------------------------------------------------------------------------

    def magic_figures(self, key: str, layers: str, count: int = 1) -> list[float]:
        """The figures of one line of the nominal style, such as
        defaultareacap on 'allm5 metal5'. Areas are in aF/um2, perimeters in
        aF/um."""
        path = self.require(self.base.joinpath(*MAGIC_EXTRACT_FILE))
        text = path.read_text()

        # the nominal style runs from 'variants ()' to the next variants line
        start = re.search(r"^\s*variants\s+\(\)\s*$", text, re.MULTILINE)
        if start is None:
            raise KitError(f"{path} has no nominal 'variants ()' section")
        end = re.compile(r"^\s*variants\b", re.MULTILINE).search(text, start.end())
        nominal = text[start.end() : end.start() if end else len(text)]

        pattern = r"\s+".join(re.escape(word) for word in layers.split())
        lines = re.findall(rf"^\s*{key}\s+{pattern}\s+(.*)$", nominal, re.MULTILINE)
        if not lines:
            raise KitError(f"{key} {layers} is not in the nominal section of {path}")
        if len(lines) > 1:
            raise KitError(f"{key} {layers} is given {len(lines)} times in the nominal section of {path}")
        tokens = lines[0].split("#")[0].split()
        try:
            values = [float(token) for token in tokens]
        except ValueError:
            values = []
        if len(values) != count or not all(math.isfinite(value) for value in values) or values[0] <= 0:
            raise KitError(f"{key} {layers} in {path} reads '{lines[0].strip()}', not {count} figure(s)")
        return values

    # ------------------------------------------------------------------------
    # Model parameters
    # ------------------------------------------------------------------------

    def model_parameters(self, library: str, subcircuit: str) -> dict[str, str]:
        """The .param expressions of one subcircuit in a model library, such
        as rhigh in resistors_mod.lib, by name."""
        path = self.require(self.models / library)
        text = path.read_text()
        match = re.search(rf"^\.subckt\s+{re.escape(subcircuit)}\b.*?$(.*?)^\.ends\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if match is None:
            raise KitError(f"subcircuit {subcircuit} is not in {path}")

        # the .param line and its continuation lines, up to the first blank
        block, started = [], False
        for line in match.group(1).splitlines():
            stripped = line.split(";")[0].strip()
            if stripped.lower().startswith(".param"):
                started = True
                stripped = stripped[len(".param") :]
            elif started and stripped.startswith("+"):
                stripped = stripped[1:]
            elif started:
                break
            else:
                continue
            block.append(stripped)
        found = dict(re.findall(r"(\w+)\s*=\s*(\S+)", " ".join(block)))
        if not found:
            raise KitError(f"subcircuit {subcircuit} in {path} holds no .param line")
        return found

    def model_value(self, library: str, subcircuit: str, name: str) -> float:
        """One plain-number parameter of a model subcircuit."""
        found = self.model_parameters(library, subcircuit)
        if name not in found:
            raise KitError(f"{subcircuit} in {library} has no parameter {name}")
        try:
            value = float(found[name])
        except ValueError:
            raise KitError(f"{subcircuit} in {library}: {name} = {found[name]} is an expression, not a number") from None
        if not math.isfinite(value):
            raise KitError(f"{subcircuit} in {library}: {name} = {found[name]} is not finite")
        return value

    # ------------------------------------------------------------------------
    # PCells
    # ------------------------------------------------------------------------

    def device_library(self):
        """The SG13_dev PCell library, loaded into klayout.db."""
        import klayout.db as db

        # the name and the technology file are checked before the library
        # that another Kit may have loaded is handed out
        self.params
        library = db.Library.library_by_name("SG13_dev")
        if library is not None:
            return library
        self.require(self.tech_file)
        for path in (self.klayout_python, self.klayout_python / "pycell4klayout-api" / "source" / "python"):
            if str(path) not in sys.path:
                sys.path.append(str(path))

        # The kit's loader writes each preprocessed PCell module to the
        # shared temporary folder under a fixed name and deletes it, so two
        # processes loading at once remove each other's files. Each load
        # gets a folder of its own.
        with tempfile.TemporaryDirectory(prefix="sg13_dev_") as private:
            shared, tempfile.tempdir = tempfile.tempdir, private
            try:
                import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
            finally:
                tempfile.tempdir = shared

        library = db.Library.library_by_name("SG13_dev")
        if library is None:
            raise KitError("the SG13_dev PCell library did not register")
        return library


@functools.lru_cache(maxsize=None)
def default_kit() -> Kit:
    return Kit(pdk_root())

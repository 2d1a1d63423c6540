# ----------------------------------------------------------------------------
# spice.py    running ngspice on the kit's models
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from chukar.kit import Kit, default_kit

PROCESSES       = ("tt", "ss", "ff")
PASSIVE_CORNERS = {"typ": "typ", "typical": "typ", "bcs": "bcs", "wcs": "wcs"}
CORNER_KEYS     = {"name", "process", "vdd", "temp", "cap", "res"}

SOLVERS = ("klu", "sparse")

DECK_NAME    = "deck.cir"
LOG_NAME     = "ngspice.log"
KLU_LOG_NAME = "ngspice_klu.log"
OSDI_FILES = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")


class SpiceError(RuntimeError):
    """An ngspice run that failed or did not print what it was asked for."""


class SingularMatrix(SpiceError):
    """A run that warned of a singular matrix."""


class CornerError(ValueError):
    """A corner table that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd_v: float
    temp_c: float
    cap: str = "typ"
    res: str = "typ"

    def __post_init__(self):
        if not isinstance(self.name, str) or not re.fullmatch(r"[A-Za-z0-9_]+", self.name):
            raise CornerError(f"corner name {self.name!r} must be letters, digits and underscores")
        if not isinstance(self.process, str) or self.process not in PROCESSES:
            raise CornerError(f"corner {self.name}: process {self.process!r} is not one of {PROCESSES}")
        for key in ("vdd_v", "temp_c"):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"corner {self.name}: {key} = {value!r} is not a number")
        if not 0.5 <= self.vdd_v <= 2.0:
            raise CornerError(f"corner {self.name}: vdd_v = {self.vdd_v} V is not a supply of the lv devices")
        if not -60 <= self.temp_c <= 175:
            raise CornerError(f"corner {self.name}: temp_c = {self.temp_c} C is outside -60 to 175 C")
        for key in ("cap", "res"):
            value = getattr(self, key)
            if not isinstance(value, str) or value not in ("typ", "bcs", "wcs"):
                raise CornerError(f"corner {self.name}: {key} = {value!r} is not typ, bcs or wcs")


TYPICAL = Corner("tt", "tt", 1.2, 27.0)


def corner_from_table(table, where: str = "corner") -> Corner:
    """One [[corner]] table of a limits file."""
    if not isinstance(table, dict):
        raise CornerError(f"{where} is not a table")
    unknown = set(table) - CORNER_KEYS
    if unknown:
        raise CornerError(f"{where}: unknown keys {sorted(unknown)}")
    missing = {"name", "process", "vdd", "temp"} - set(table)
    if missing:
        raise CornerError(f"{where}: missing keys {sorted(missing)}")

    passive = {}
    for key in ("cap", "res"):
        value = table.get(key, "typ")
        if not isinstance(value, str) or value not in PASSIVE_CORNERS:
            raise CornerError(f"{where}: {key} = {value!r} is not typical, bcs or wcs")
        passive[key] = PASSIVE_CORNERS[value]

    return Corner(
        name=table["name"],
        process=table["process"],
        vdd_v=table["vdd"],
        temp_c=table["temp"],
        **passive,
    )


def corners_from_limits(path) -> list[Corner]:
    """The [[corner]] tables of a limits file such as signoff/dco.limits.toml."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"limits file missing: {path}")
    try:
        document = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not valid TOML: {error}") from error

    tables = document.get("corner")
    if not isinstance(tables, list) or not tables:
        raise CornerError(f"{path} holds no [[corner]] tables")
    corners = [corner_from_table(table, f"{path}, corner {index + 1}") for index, table in enumerate(tables)]

    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"{path}: corner names used twice: {repeated}")
    return corners


# ----------------------------------------------------------------------------
# Deck header
# ----------------------------------------------------------------------------


def header(corner: Corner, kit: Kit | None = None, solver: str = "klu") -> list[str]:
    """Model libraries, temperature, solver and the OSDI preamble for one
    corner; sparse is ngspice's default solver, kept for comparisons."""
    if solver not in SOLVERS:
        raise SpiceError(f"solver {solver!r} is not one of {SOLVERS}")
    kit = kit or default_kit()
    models = {name: kit.require(kit.models / name) for name in ("cornerMOSlv.lib", "cornerCAP.lib", "cornerRES.lib")}
    osdi = [kit.require(kit.osdi / name) for name in OSDI_FILES]

    # Load the PSP modules with pre_osdi, which runs before the netlist is
    # parsed. A plain osdi command in .control comes too late, and the
    # sg13_lv_* subcircuits then fail to parse.
    return [
        f".lib {models['cornerMOSlv.lib']} mos_{corner.process}",
        f".lib {models['cornerCAP.lib']} cap_{corner.cap}",
        f".lib {models['cornerRES.lib']} res_{corner.res}",
        f".temp {corner.temp_c:g}",
        ".option itl1=100 itl2=50 itl4=10",
        f".option {solver}",
        ".control",
        *(f"pre_osdi {path}" for path in osdi),
        "set num_threads=1",
        ".endc",
    ]


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

# lines that mean the run cannot be trusted
ERROR_LINES = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"\bmeas\w*\b.*\bfailed\b",
        r"simulation\(s\) aborted",
        r"simulation interrupted",
        r"can't find model",
        r"unknown (model|parameter|subcircuit|device)",
        r"is not a valid .* line",
        r"timestep too small",
        r"not available or has zero length",
        r"no such (vector|command|function)",
        r"undefined (parameter|variable|subcircuit)",
        r"could not find",
        r"\bnot found\b",
    )
]

SINGULAR_LINE = re.compile(r"singular matrix", re.IGNORECASE)
SPARSE_LINE   = re.compile(r"^\s*\.options?\b.*\bsparse\b", re.IGNORECASE | re.MULTILINE)
KLU_LINE      = re.compile(r"^\s*\.option\s+klu\s*$", re.IGNORECASE | re.MULTILINE)

FIGURE_LINE = re.compile(r"^\s*([a-z_@][a-z0-9_.@\[\]():#]*)\s*=\s*(\S+)(?:\s.*)?$")

SPICE_INIT = "set num_threads=1\nset rndseed=1\noption klu\n"


def figures_from_output(text: str) -> tuple[dict, dict]:
    """Printed 'name = number' lines, and the names whose value is no number."""
    figures, garbled = {}, {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, token = match.groups()
        try:
            value = float(token.rstrip(","))
        except ValueError:
            garbled[name] = token
            continue
        if not math.isfinite(value):
            garbled[name] = token
            continue
        if name in figures and figures[name] != value:
            garbled[name] = f"printed twice ({figures.pop(name):g} and {value:g})"
            continue
        if name not in garbled:
            figures[name] = value
    return figures, garbled


def sparse_deck(deck_text: str) -> str:
    """The deck with ngspice's default solver in place of KLU."""
    if KLU_LINE.search(deck_text):
        return KLU_LINE.sub(".option sparse", deck_text)
    title, _, rest = deck_text.partition("\n")
    return f"{title}\n.option sparse\n{rest}"


def run(deck_text: str, folder, expect=(), timeout_s: float | None = None) -> dict:
    """Run one deck in its own folder and return the figures it printed."""
    folder = Path(folder)
    lines = deck_text.splitlines()
    if not lines or lines[0].lstrip().startswith("."):
        raise SpiceError("the first line of a deck is its title, and this deck has none")
    (folder / KLU_LOG_NAME).unlink(missing_ok=True)

    # KLU has no absolute pivot tolerance, and it warns of a singular matrix
    # during gmin stepping where the default solver does not (the core's DC
    # sweep at SS, -40 C). A KLU run that warns is run again with the default
    # solver, which must then be clean; its own log stays beside.
    try:
        return run_once(deck_text, folder, expect, timeout_s)
    except SingularMatrix:
        if SPARSE_LINE.search(deck_text):
            raise
    (folder / LOG_NAME).replace(folder / KLU_LOG_NAME)
    return run_once(sparse_deck(deck_text), folder, expect, timeout_s)


def run_once(deck_text: str, folder: Path, expect, timeout_s: float | None) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / DECK_NAME
    log = folder / LOG_NAME
    log.unlink(missing_ok=True)
    deck.write_text(deck_text if deck_text.endswith("\n") else deck_text + "\n")

    # ngspice reads .spiceinit from the folder it runs in before the deck, so
    # every run gets one thread and a fixed seed whatever the deck says, and
    # KLU unless the deck asks for sparse
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, OMP_NUM_THREADS="1")

    try:
        result = subprocess.run(
            ["ngspice", "-b", DECK_NAME],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=timeout_s,
        )
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran longer than {timeout_s} s in {folder}") from None

    output = result.stdout + "\n" + result.stderr
    log.write_text(output)

    # exit status
    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} in {folder}: {last_lines(output)}")

    # error lines
    for line in output.splitlines():
        if SINGULAR_LINE.search(line):
            raise SingularMatrix(f"ngspice reported '{line.strip()}' in {folder}")
        if any(pattern.search(line) for pattern in ERROR_LINES):
            raise SpiceError(f"ngspice reported '{line.strip()}' in {folder}")

    # figures
    figures, garbled = figures_from_output(result.stdout)
    for name in expect:
        if name in garbled:
            raise SpiceError(f"figure {name} = {garbled[name]} is not a number in {folder}")
        if name not in figures:
            raise SpiceError(f"figure {name} was not printed in {folder}")
    return figures


def last_lines(text: str, count: int = 6) -> str:
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"


def read_table(path, width: int, least_rows: int = 3) -> np.ndarray:
    """A wrdata sweep of finite numbers in exactly width columns."""
    for name, value in (("width", width), ("least_rows", least_rows)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SpiceError(f"{name} = {value!r} is no count of columns or rows")
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no sweep file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SpiceError(f"unreadable sweep file {path}: {error}") from error
    if table.shape[1] != width or table.shape[0] < least_rows or not np.all(np.isfinite(table)):
        raise SpiceError(f"sweep file {path} does not hold {width} finite columns in {least_rows} rows or more")
    return table


def workers(count: int | None = None) -> int:
    """The number of single-thread runs at once, one per core unless given."""
    if count is None:
        return os.cpu_count() or 1
    if isinstance(count, bool) or not isinstance(count, int) or count < 1:
        raise SpiceError(f"{count!r} is no number of workers")
    return count


def workers_argument(text: str) -> int:
    """--workers on a command line, refused before any run starts."""
    try:
        return workers(int(text))
    except (ValueError, SpiceError):
        raise argparse.ArgumentTypeError(f"{text!r} is no number of workers") from None


# ----------------------------------------------------------------------------
# Instance parameters of the kit's MOS
# ----------------------------------------------------------------------------

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def set_mos_parameter(text: str, key: str, value: int) -> str:
    """Every MOS instance line of a netlist with key=value, added or
    replaced; a line that continues on a '+' line is refused."""
    if not re.fullmatch(r"[a-z_]+", key):
        raise SpiceError(f"{key!r} is no instance parameter name")
    lines = text.splitlines()
    found = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or words[5] not in MOS_MODELS:
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise SpiceError(f"MOS line {words[0]} continues on the next line")
        kept = [word for word in words if not word.lower().startswith(f"{key}=")]
        lines[index] = " ".join(kept + [f"{key}={value}"])
        found += 1
    if not found:
        raise SpiceError("the netlist holds no MOS instance of the kit")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")

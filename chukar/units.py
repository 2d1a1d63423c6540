# ----------------------------------------------------------------------------
# units.py    SI value strings and grid lengths
# ----------------------------------------------------------------------------

import math
import re

PREFIXES = {
    "f": 1e-15,
    "p": 1e-12,
    "n": 1e-9,
    "u": 1e-6,
    "m": 1e-3,
    "": 1.0,
    "k": 1e3,
    "meg": 1e6,
    "g": 1e9,
}

# a number, an optional prefix, then an optional unit the kit uses
VALUE = re.compile(
    r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkg]?)\s*(m|h|f|ohm|hz|v|a|s)?\s*$",
    re.IGNORECASE,
)


def is_number(value) -> bool:
    """A finite real number, not a flag or a string."""
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def parse_si(text) -> float:
    """Value of a string such as '0.15u', '1.5m' or '33.3pH' in SI units."""
    if isinstance(text, bool):
        raise ValueError(f"not a value: {text!r}")
    if isinstance(text, (int, float)):
        value = float(text)
    elif isinstance(text, str):
        match = VALUE.match(text)
        if not match:
            raise ValueError(f"not a value with an SI prefix: {text!r}")
        number, prefix, unit = match.groups()
        prefix = prefix.lower()

        # a lone 'm' after the number is milli, as in SPICE, never metre
        if unit and unit.lower() == "m" and not prefix:
            prefix, unit = "m", None
        value = float(number) * PREFIXES[prefix]
    else:
        raise ValueError(f"not a value: {text!r}")

    # '1e400' reads as inf without an error
    if not math.isfinite(value):
        raise ValueError(f"not a finite value: {text!r}")
    return value


def has_prefix(text) -> bool:
    """Whether a kit string such as '0.15u' carries an SI prefix or unit."""
    if not isinstance(text, str):
        return False
    match = VALUE.match(text)
    return bool(match and (match.group(2) or match.group(3)))


def um_to_nm(value_um: float, grid_nm: int = 5) -> int:
    """Micrometres to integer nanometres, refusing a value off the grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise ValueError(f"not a length in um: {value_um!r}")
    if value_um < 0:
        raise ValueError(f"negative length: {value_um} um")
    nm = round(value_um * 1000)
    if abs(nm - value_um * 1000) > 1e-6 or nm % grid_nm:
        raise ValueError(f"grid: {value_um} um is not on the {grid_nm} nm grid")
    return nm


def si_to_nm(text, grid_nm: int = 5) -> int:
    """An SI length string ('0.13u') to integer nanometres on the grid."""
    return um_to_nm(parse_si(text) * 1e6, grid_nm)


def nm_to_spice(nm: int) -> str:
    """Integer nanometres as a SPICE length ('2.5u')."""
    return f"{nm / 1000:g}u"

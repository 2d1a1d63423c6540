# ----------------------------------------------------------------------------
# tank.py    tank frequency and capacitance
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass


def check_positive(name: str, value) -> float:
    """A finite positive number, refusing strings and booleans."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} = {value!r} must be finite and positive")
    return float(value)


def tank_frequency(inductance_h: float, capacitance_f: float) -> float:
    """Resonance of an ideal LC tank in Hz."""
    inductance_h = check_positive("inductance_h", inductance_h)
    capacitance_f = check_positive("capacitance_f", capacitance_f)
    return 1.0 / (2.0 * math.pi * math.sqrt(inductance_h * capacitance_f))


def tank_capacitance(frequency_hz: float, inductance_h: float) -> float:
    """Capacitance in F that tunes an inductance to a frequency."""
    frequency_hz = check_positive("frequency_hz", frequency_hz)
    inductance_h = check_positive("inductance_h", inductance_h)
    return 1.0 / ((2.0 * math.pi * frequency_hz) ** 2 * inductance_h)


@dataclass(frozen=True)
class Tank:
    inductance_h: float
    capacitance_f: float
    frequency_hz: float

    @classmethod
    def from_capacitance(cls, inductance_h: float, capacitance_f: float) -> "Tank":
        return cls(float(inductance_h), float(capacitance_f), tank_frequency(inductance_h, capacitance_f))

    @classmethod
    def from_frequency(cls, inductance_h: float, frequency_hz: float) -> "Tank":
        return cls(float(inductance_h), tank_capacitance(frequency_hz, inductance_h), float(frequency_hz))

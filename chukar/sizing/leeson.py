# ----------------------------------------------------------------------------
# leeson.py    Leeson phase noise of the tank
# ----------------------------------------------------------------------------
# The expression is that of B. W. Andren, "DiCAD Design Methodology", M.S.
# thesis, University of Minnesota, 2012, Section 4.4. It covers the 1/f^2
# region only and holds no flicker term.

import math

from chukar.sizing.tank import check_positive

BOLTZMANN_J_PER_K = 1.380649e-23


def check_non_negative(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{name} = {value!r} must be finite and not negative")
    return float(value)


def inductor_q(frequency_hz: float, inductance_h: float, series_ohm: float) -> float:
    """Q of an inductor with its loss as a series resistance."""
    # The thesis prints this Q as R_L / (omega L), which is inverted; omega L / R_L is used.
    frequency_hz = check_positive("frequency_hz", frequency_hz)
    inductance_h = check_positive("inductance_h", inductance_h)
    series_ohm = check_positive("series_ohm", series_ohm)
    return 2 * math.pi * frequency_hz * inductance_h / series_ohm


def loaded_q(q_inductor: float, q_capacitor: float, capacitance_f: float, parasitic_f: float) -> float:
    """Tank Q, with the lossless parasitic capacitance diluting the capacitor's loss."""
    q_inductor = check_positive("q_inductor", q_inductor)
    q_capacitor = check_positive("q_capacitor", q_capacitor)
    capacitance_f = check_positive("capacitance_f", capacitance_f)
    parasitic_f = check_non_negative("parasitic_f", parasitic_f)
    share = capacitance_f / (capacitance_f + parasitic_f)
    return 1.0 / (1.0 / q_inductor + share / q_capacitor)


def tank_power_w(amplitude_v: float, parallel_ohm: float) -> float:
    """Power in the parallel tank resistance for a differential peak amplitude across it."""
    amplitude_v = check_positive("amplitude_v", amplitude_v)
    parallel_ohm = check_positive("parallel_ohm", parallel_ohm)
    return amplitude_v**2 / (2 * parallel_ohm)


def leeson_dbc_hz(
    offset_hz: float,
    f0_hz: float,
    q_loaded: float,
    power_w: float,
    noise_factor: float,
    temp_k: float = 300.0,
) -> float:
    """Single-sideband phase noise L(fm) = kTF / (2 P) (f0 / (Q fm))^2 in dBc/Hz."""
    offset_hz = check_positive("offset_hz", offset_hz)
    f0_hz = check_positive("f0_hz", f0_hz)
    q_loaded = check_positive("q_loaded", q_loaded)
    power_w = check_positive("power_w", power_w)
    noise_factor = check_positive("noise_factor", noise_factor)
    temp_k = check_positive("temp_k", temp_k)
    if noise_factor < 1:
        raise ValueError(f"noise_factor = {noise_factor!r} is below 1")

    density = BOLTZMANN_J_PER_K * temp_k * noise_factor / (2 * power_w) * (f0_hz / (q_loaded * offset_hz)) ** 2
    return 10 * math.log10(density)

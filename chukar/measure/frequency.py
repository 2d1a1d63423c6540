# ----------------------------------------------------------------------------
# frequency.py    oscillator frequency over a transient window
# ----------------------------------------------------------------------------

import dataclasses
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_AMPLITUDE_V = 0.1
MIN_CROSSINGS   = 10
PADDING         = 16

# A single tone crosses zero at even intervals. Noise, beating tones and an
# oscillation that stops or dies inside the window do not, and their
# crossings and spectral peak give figures that mean nothing.
MAX_PERIOD_SPREAD = 0.25
MAX_EDGE_PERIODS  = 1.5
LEAST_END_RATIO   = 0.5

# The peak search starts above the Hann main lobe of DC, two bins of the
# unpadded record, so an offset is never read as the tone. A live window holds
# at least 9 periods, which puts its fundamental well above this.
DC_LOBE_BINS = 2

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class WrdataError(ValueError):
    """A wrdata file that is missing or cannot be read."""


# ----------------------------------------------------------------------------
# Result
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class WindowFrequency:
    start_s: float
    stop_s: float
    amplitude_v: float | None
    crossings: int | None
    frequency_zc_hz: float | None
    frequency_fft_hz: float | None
    dead_reason: str | None

    @property
    def alive(self) -> bool:
        return self.dead_reason is None

    @property
    def disagreement_hz(self) -> float | None:
        """Zero-crossing less FFT frequency, in magnitude."""
        if not self.alive:
            return None
        return abs(self.frequency_zc_hz - self.frequency_fft_hz)

    def disagrees(self, limit_hz: float) -> bool:
        """Whether the two figures of a live window differ by more than the limit."""
        limit_hz = check_number("limit_hz", limit_hz)
        if not limit_hz > 0:
            raise ValueError(f"limit_hz = {limit_hz!r} is not positive")
        return self.alive and self.disagreement_hz > limit_hz


def dead(start_s, stop_s, reason, amplitude_v=None, crossings=None) -> WindowFrequency:
    return WindowFrequency(start_s, stop_s, amplitude_v, crossings, None, None, reason)


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------


def check_number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ValueError(f"{name} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not finite")
    return float(value)


def check_trace(time_s, value_v) -> tuple[np.ndarray, np.ndarray]:
    try:
        time_s = np.asarray(time_s, dtype=float)
        value_v = np.asarray(value_v, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"time and value must be numeric arrays: {error}") from error
    if time_s.ndim != 1 or value_v.ndim != 1:
        raise ValueError(f"time and value must be one-dimensional, not {time_s.shape} and {value_v.shape}")
    if time_s.size != value_v.size:
        raise ValueError(f"time has {time_s.size} points but value has {value_v.size}")
    if not np.all(np.isfinite(time_s)):
        raise ValueError("time holds NaN or infinite points")
    if not np.all(np.isfinite(value_v)):
        raise ValueError("value holds NaN or infinite points")
    steps = np.diff(time_s)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0))
        raise ValueError(f"time does not increase at point {index + 1} ({time_s[index]:g} s, then {time_s[index + 1]:g} s)")
    return time_s, value_v


# ----------------------------------------------------------------------------
# Window measurement
# ----------------------------------------------------------------------------


def rising_crossings_s(time_s: np.ndarray, value_v: np.ndarray) -> np.ndarray:
    """Linearly interpolated times where the trace rises through 0 V."""
    before = value_v[:-1]
    after = value_v[1:]
    index = np.nonzero((before < 0) & (after >= 0))[0]
    fraction = -before[index] / (after[index] - before[index])
    return time_s[index] + fraction * (time_s[index + 1] - time_s[index])


def fft_frequency_hz(time_s: np.ndarray, value_v: np.ndarray) -> float | None:
    """Hann-windowed spectral peak, or None when the peak is at the edge of the band searched."""
    # Resample at the mean raw step, so the uniform grid holds as many points
    # as the simulator wrote and no stretch of the record is thinned out on
    # average. With the 2 ps maximum step the Nyquist frequency is 250 GHz or
    # more, so harmonics of a 5 GHz tank cannot fold onto the fundamental.
    count = time_s.size
    grid_s = np.linspace(time_s[0], time_s[-1], count)
    step_s = grid_s[1] - grid_s[0]
    weighted = np.interp(grid_s, time_s, value_v) * np.hanning(count)
    size = PADDING * count
    magnitude = np.abs(np.fft.rfft(weighted, size))

    lowest = DC_LOBE_BINS * PADDING
    highest = magnitude.size - 2
    if highest <= lowest:
        return None
    peak = lowest + int(np.argmax(magnitude[lowest : highest + 1]))
    neighbours = magnitude[peak - 1 : peak + 2]
    if peak in (lowest, highest) or np.any(neighbours <= 0):
        return None

    # parabola through the log magnitudes
    left, centre, right = np.log(neighbours)
    curvature = left - 2 * centre + right
    if curvature >= 0:
        return None
    offset = 0.5 * (left - right) / curvature
    return (peak + offset) / (size * step_s)


def irregularity(window_s: np.ndarray, window_v: np.ndarray, crossings_s: np.ndarray, amplitude_v: float) -> str | None:
    """Why the crossings are not those of one steady tone, or None."""
    intervals = np.diff(crossings_s)
    period = float(np.median(intervals))
    spread = float(np.max(np.abs(intervals - period))) / period
    if spread > MAX_PERIOD_SPREAD:
        return f"crossing intervals spread by {spread * 100:.0f} % of the median period, which no single tone gives"

    # stopped or dying before the window ends
    edges = (crossings_s[0] - window_s[0], window_s[-1] - crossings_s[-1])
    if max(edges) > MAX_EDGE_PERIODS * period:
        return f"no rising crossing for {max(edges) * 1e9:.3g} ns at an edge of the window, {max(edges) / period:.1f} periods"
    last = window_s >= window_s[-1] - 2 * period
    end_v = float((window_v[last].max() - window_v[last].min()) / 2)
    if end_v < LEAST_END_RATIO * amplitude_v:
        return f"amplitude falls to {end_v * 1e3:.0f} mV in the last two periods from {amplitude_v * 1e3:.0f} mV"
    return None


def measure_window(time_s, value_v, start_s, stop_s) -> WindowFrequency:
    """Amplitude, crossing count and both frequency figures of a differential trace."""
    start_s = check_number("start_s", start_s)
    stop_s = check_number("stop_s", stop_s)
    if start_s >= stop_s:
        raise ValueError(f"start_s = {start_s:g} s is not before stop_s = {stop_s:g} s")
    time_s, value_v = check_trace(time_s, value_v)

    # record coverage
    if time_s.size < 2:
        return dead(start_s, stop_s, f"record holds {time_s.size} point(s)")
    if start_s < time_s[0] or stop_s > time_s[-1]:
        return dead(
            start_s,
            stop_s,
            f"window {start_s:g} to {stop_s:g} s is not inside the record, {time_s[0]:g} to {time_s[-1]:g} s",
        )

    # window with interpolated edges
    inside = (time_s > start_s) & (time_s < stop_s)
    edges = np.interp([start_s, stop_s], time_s, value_v)
    window_s = np.concatenate(([start_s], time_s[inside], [stop_s]))
    window_v = np.concatenate(([edges[0]], value_v[inside], [edges[1]]))

    # liveness
    amplitude_v = float((window_v.max() - window_v.min()) / 2)
    crossings_s = rising_crossings_s(window_s, window_v)
    crossings = int(crossings_s.size)
    reasons = []
    if amplitude_v < MIN_AMPLITUDE_V:
        reasons.append(f"amplitude {amplitude_v * 1e3:.1f} mV is below {MIN_AMPLITUDE_V * 1e3:.0f} mV")
    if crossings < MIN_CROSSINGS:
        reasons.append(f"{crossings} rising crossings are fewer than {MIN_CROSSINGS}")
    if reasons:
        return dead(start_s, stop_s, " and ".join(reasons), amplitude_v, crossings)
    irregular = irregularity(window_s, window_v, crossings_s, amplitude_v)
    if irregular:
        return dead(start_s, stop_s, irregular, amplitude_v, crossings)

    # figures
    frequency_zc_hz = (crossings - 1) / (crossings_s[-1] - crossings_s[0])
    frequency_fft_hz = fft_frequency_hz(window_s, window_v)
    if frequency_fft_hz is None:
        return dead(start_s, stop_s, "spectral peak lies at the edge of the band searched", amplitude_v, crossings)
    return WindowFrequency(
        start_s=start_s,
        stop_s=stop_s,
        amplitude_v=amplitude_v,
        crossings=crossings,
        frequency_zc_hz=float(frequency_zc_hz),
        frequency_fft_hz=float(frequency_fft_hz),
        dead_reason=None,
    )


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

# A frequency that settles as exp(-t/tau) moves by (1 - exp(-w/tau)) of its
# remaining distance in each window of length w, so the change from the
# window before, scaled by that fraction, bounds the distance still to go.
SETTLED_RESIDUAL_HZ = 0.1e6

# the slowest frequency settling fitted on the extracted DCO
SETTLING_TAU_S = 10.4e-9


@dataclass(frozen=True)
class Settling:
    window: WindowFrequency
    previous: WindowFrequency
    tau_s: float
    residual_hz: float | None


def projected_residual_hz(previous: WindowFrequency, window: WindowFrequency, tau_s: float) -> float:
    """Distance of the earlier window's zero-crossing frequency from its final
    value, projected from the change to the later window."""
    tau_s = check_number("tau_s", tau_s)
    if not tau_s > 0:
        raise ValueError(f"tau_s = {tau_s!r} is not positive")
    if not (previous.alive and window.alive):
        raise ValueError("a residual needs two live windows")
    length_s = window.stop_s - window.start_s
    if not math.isclose(previous.stop_s, window.start_s, rel_tol=0, abs_tol=1e-15):
        raise ValueError(f"the windows {previous.start_s:g} to {previous.stop_s:g} s and {window.start_s:g} to {window.stop_s:g} s do not abut")
    if not math.isclose(previous.stop_s - previous.start_s, length_s, rel_tol=1e-9, abs_tol=1e-15):
        raise ValueError("the windows differ in length")
    return abs(window.frequency_zc_hz - previous.frequency_zc_hz) / -math.expm1(-length_s / tau_s)


def settled_window(time_s, value_v, start_s, stop_s, tau_s, limit_hz=SETTLED_RESIDUAL_HZ) -> Settling:
    """The window start_s to stop_s, measured against the window of equal
    length before it. A window whose projected residual exceeds limit_hz is
    returned dead, with the residual in its reason, so that a row that needs
    its figure fails as missing."""
    start_s = check_number("start_s", start_s)
    stop_s = check_number("stop_s", stop_s)
    limit_hz = check_number("limit_hz", limit_hz)
    if not limit_hz > 0:
        raise ValueError(f"limit_hz = {limit_hz!r} is not positive")
    previous = measure_window(time_s, value_v, 2 * start_s - stop_s, start_s)
    window = measure_window(time_s, value_v, start_s, stop_s)
    if window.alive and not previous.alive:
        reason = f"the window before it is dead ({previous.dead_reason})"
        window = dead(start_s, stop_s, reason, window.amplitude_v, window.crossings)
    if not window.alive:
        return Settling(window, previous, tau_s, None)
    residual = projected_residual_hz(previous, window, tau_s)
    if residual > limit_hz:
        reason = (
            f"not settled: {residual * 1e-6:.3f} MHz projected from a change of "
            f"{(window.frequency_zc_hz - previous.frequency_zc_hz) * 1e-6:+.3f} MHz since the window before "
            f"(tau {tau_s * 1e9:.3g} ns, limit {limit_hz * 1e-6:g} MHz)"
        )
        window = dataclasses.replace(window, frequency_zc_hz=None, frequency_fft_hz=None, dead_reason=reason)
    return Settling(window, previous, tau_s, residual)


# ----------------------------------------------------------------------------
# ngspice wrdata files
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Waveforms:
    time_s: np.ndarray
    values: dict[str, np.ndarray]


def parse_row(path: Path, number: int, line: str) -> list[float]:
    row = []
    for token in line.split():
        if not NUMBER.fullmatch(token):
            raise WrdataError(f"{path}, line {number}: {token!r} is not a number")
        value = float(token)
        if not math.isfinite(value):
            raise WrdataError(f"{path}, line {number}: {token!r} is not a finite number")
        row.append(value)
    return row


def read_wrdata(path, columns) -> Waveforms:
    """Vectors of an ngspice wrdata file, written as a time and value column per vector."""
    path = Path(path)
    if isinstance(columns, str) or not columns or not all(isinstance(name, str) for name in columns):
        raise WrdataError(f"columns must be a list of vector names, not {columns!r}")
    columns = [name.lower() for name in columns]
    if len(set(columns)) != len(columns):
        raise WrdataError(f"columns {columns} name a vector twice")
    if not path.is_file():
        raise WrdataError(f"wrdata file missing: {path}")

    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise WrdataError(f"{path} is empty")
    width = 2 * len(columns)

    # optional header from wr_vecnames
    first_number, first_line = lines[0]
    if not NUMBER.fullmatch(first_line.split()[0]):
        expected = [word for name in columns for word in ("time", name)]
        found = first_line.lower().split()
        if found != expected:
            raise WrdataError(f"{path}, line {first_number}: header {found} is not {expected}")
        lines = lines[1:]
        if not lines:
            raise WrdataError(f"{path} holds a header and no data")

    rows = []
    for number, line in lines:
        row = parse_row(path, number, line)
        if len(row) != width:
            raise WrdataError(
                f"{path}, line {number}: {len(row)} columns, expected {width} (a time and a value for each of {columns})"
            )
        rows.append(row)
    table = np.array(rows)

    # one time base
    time_s = table[:, 0]
    for index, name in enumerate(columns[1:], 1):
        if not np.array_equal(table[:, 2 * index], time_s):
            raise WrdataError(f"{path}: the time column of {name} differs from that of {columns[0]}")
    steps = np.diff(time_s)
    if np.any(steps <= 0):
        number = lines[int(np.argmax(steps <= 0)) + 1][0]
        raise WrdataError(f"{path}, line {number}: time does not increase")

    return Waveforms(time_s=time_s, values={name: table[:, 2 * index + 1] for index, name in enumerate(columns)})


def differential_v(waveforms: Waveforms, positive: str, negative: str) -> np.ndarray:
    """The positive vector less the negative one."""
    missing = [name for name in (positive, negative) if name.lower() not in waveforms.values]
    if missing:
        raise WrdataError(f"vectors {missing} are not among {sorted(waveforms.values)}")
    return waveforms.values[positive.lower()] - waveforms.values[negative.lower()]

# ----------------------------------------------------------------------------
# test_measure_frequency.py    window frequency and wrdata reader
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq, minimize_scalar

from chukar.measure import frequency
from chukar.measure.frequency import WrdataError, differential_v, measure_window, read_wrdata

CASES = Path(__file__).parent / "cases"
F0 = 5e9
RECORD_S = 10e-9


def jittered_grid(stop_s: float, seed: int = 1) -> np.ndarray:
    """Seeded steps of 0.5 to 2 ps, like a transient run with a 2 ps maximum step."""
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.5e-12, 2e-12, int(stop_s / 0.5e-12) + 10)
    time_s = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time_s[time_s < stop_s], stop_s)


def sine(time_s, amplitude_v=0.5, frequency_hz=F0, phase=1.0):
    return amplitude_v * np.sin(2 * math.pi * frequency_hz * time_s + phase)


@pytest.fixture(scope="module")
def grid():
    time_s = jittered_grid(RECORD_S)
    assert np.diff(time_s).max() <= 2e-12
    return time_s


# ----------------------------------------------------------------------------
# Second calculations
# ----------------------------------------------------------------------------


def exact_zc_hz(function, start_s, stop_s):
    """(N - 1) / (t_last - t_first) from rising roots solved on the analytic trace."""
    coarse = np.arange(start_s, stop_s, 0.05e-12)
    values = function(coarse)
    index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    roots = [brentq(function, coarse[i], coarse[i + 1], xtol=1e-18) for i in index]
    return (len(roots) - 1) / (roots[-1] - roots[0])


def exact_peak_hz(function, start_s, stop_s, guess_hz):
    """Peak of the Hann-windowed transform, summed directly on a 0.1 ps grid."""
    time_s = np.arange(start_s, stop_s, 0.1e-12)
    weighted = function(time_s) * np.hanning(time_s.size)

    def negative_magnitude(frequency_hz):
        return -abs(np.sum(weighted * np.exp(-2j * math.pi * frequency_hz * time_s)))

    found = minimize_scalar(
        negative_magnitude, bounds=(guess_hz - 50e6, guess_hz + 50e6), method="bounded", options={"xatol": 1.0}
    )
    return found.x


# ----------------------------------------------------------------------------
# Live windows
# ----------------------------------------------------------------------------


def test_sine_on_jittered_grid(grid):
    # 0.5 sin(2 pi 5 GHz t + 1) rises through zero at t = (k - 1 / 2 pi) x 200 ps,
    # k = 1 to 50 inside 10 ns, so N = 50 and (N - 1) / (49 x 200 ps) = 5 GHz
    result = measure_window(grid, sine(grid), 0.0, RECORD_S)
    assert result.alive
    assert result.crossings == 50
    assert result.amplitude_v == pytest.approx(0.5, abs=1e-3)
    assert result.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)
    assert result.frequency_fft_hz == pytest.approx(F0, abs=0.05e6)


def test_second_harmonic_leaves_frequency(grid):
    # a 10 % second harmonic moves every crossing by the same amount per period
    def trace(time_s):
        return sine(time_s) + sine(time_s, 0.05, 2 * F0, 0.3)

    result = measure_window(grid, trace(grid), 0.0, RECORD_S)
    assert result.crossings == 50
    assert result.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)
    assert result.frequency_fft_hz == pytest.approx(F0, abs=0.05e6)


def test_window_inside_record(grid):
    # 2 to 8 ns holds 30 periods, k = 11 to 40
    result = measure_window(grid, sine(grid), 2e-9, 8e-9)
    assert result.crossings == 30
    assert result.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)
    assert result.frequency_fft_hz == pytest.approx(F0, abs=0.05e6)


def test_frequency_step_inside_window(grid):
    # phase-continuous step from 4.8 GHz (24 cycles in 5 ns) to 5.2 GHz (26 cycles).
    # -cos(2 pi c) rises at c = k + 0.25: first at 0.25 / 4.8 GHz = 0.052083 ns,
    # last (k = 49) at 5 ns + 25.25 / 5.2 GHz = 9.855769 ns, so
    # ZC = 49 / 9.803686 ns = 4.998120 GHz. The spectrum has no single tone,
    # so the two figures must disagree by far more than the 1 MHz of the spec.
    def trace(time_s):
        cycles = np.where(time_s < 5e-9, 4.8e9 * time_s, 24 + 5.2e9 * (time_s - 5e-9))
        return -0.5 * np.cos(2 * math.pi * cycles)

    result = measure_window(grid, trace(grid), 0.0, RECORD_S)
    assert result.crossings == 50
    assert result.frequency_zc_hz == pytest.approx(4.998120e9, abs=0.05e6)
    assert abs(result.frequency_fft_hz - result.frequency_zc_hz) > 10e6


@pytest.mark.parametrize("strong_hz, weak_hz", [(5.0e9, 5.3e9), (5.3e9, 5.0e9)])
def test_two_tones_follow_stronger(grid, strong_hz, weak_hz):
    def trace(time_s):
        return sine(time_s, 0.5, strong_hz, 1.0) + sine(time_s, 0.1, weak_hz, 0.4)

    result = measure_window(grid, trace(grid), 0.0, RECORD_S)
    assert result.alive
    assert result.crossings == pytest.approx(strong_hz * RECORD_S, abs=1)
    assert result.frequency_zc_hz == pytest.approx(exact_zc_hz(trace, 0.0, RECORD_S), abs=0.05e6)
    assert result.frequency_fft_hz == pytest.approx(exact_peak_hz(trace, 0.0, RECORD_S, strong_hz), abs=0.05e6)
    assert result.frequency_zc_hz == pytest.approx(strong_hz, abs=2e6)
    assert result.frequency_fft_hz == pytest.approx(strong_hz, abs=2e6)


# ----------------------------------------------------------------------------
# Liveness limits
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("amplitude_v, alive", [(0.099, False), (0.101, True)])
def test_amplitude_limit(grid, amplitude_v, alive):
    result = measure_window(grid, sine(grid, amplitude_v), 0.0, RECORD_S)
    assert result.crossings == 50
    assert result.amplitude_v == pytest.approx(amplitude_v, abs=2e-5)
    assert result.alive is alive
    if alive:
        assert result.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)
    else:
        assert "amplitude" in result.dead_reason
        assert result.frequency_zc_hz is None and result.frequency_fft_hz is None


@pytest.mark.parametrize("stop_s, rising, alive", [(1.95e-9, 9, False), (2.15e-9, 10, True)])
def test_crossing_limit(grid, stop_s, rising, alive):
    # sin(2 pi 5 GHz t) rises at k x 200 ps and falls at 100 + k x 200 ps.
    # From 50 ps to 1.95 ns: rising 200 to 1800 ps (9), falling 100 to 1900 ps (10),
    # so a falling-edge count would call it alive. To 2.15 ns: rising 200 to 2000 ps (10).
    result = measure_window(grid, sine(grid, phase=0.0), 50e-12, stop_s)
    assert result.crossings == rising
    assert result.alive is alive
    if alive:
        # (10 - 1) / (2000 - 200 ps) = 5 GHz
        assert result.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)
    else:
        assert "crossings" in result.dead_reason
        assert result.frequency_zc_hz is None and result.frequency_fft_hz is None


def test_flat_trace_is_dead(grid):
    result = measure_window(grid, np.zeros_like(grid), 0.0, RECORD_S)
    assert not result.alive
    assert result.amplitude_v == 0.0
    assert result.crossings == 0
    assert result.frequency_zc_hz is None and result.frequency_fft_hz is None


def test_noise_is_dead(grid):
    # 1 mV rms noise crosses zero thousands of times, so only the amplitude gate holds it
    noise = np.random.default_rng(7).normal(0.0, 1e-3, grid.size)
    result = measure_window(grid, noise, 0.0, RECORD_S)
    assert not result.alive
    assert result.crossings > 1000
    assert result.amplitude_v < 0.01
    assert "amplitude" in result.dead_reason
    assert result.frequency_zc_hz is None and result.frequency_fft_hz is None


@pytest.mark.parametrize("start_s, stop_s", [(5e-9, 15e-9), (-1e-9, 5e-9)])
def test_window_outside_record_is_dead(grid, start_s, stop_s):
    result = measure_window(grid, sine(grid), start_s, stop_s)
    assert not result.alive
    assert "not inside the record" in result.dead_reason
    assert result.amplitude_v is None and result.crossings is None
    assert result.frequency_zc_hz is None and result.frequency_fft_hz is None


@pytest.mark.parametrize("points", [0, 1])
def test_too_few_points_is_dead(points):
    time_s = np.arange(points) * 1e-12
    result = measure_window(time_s, np.full(points, 0.3), 0.0, 1e-9)
    assert not result.alive
    assert result.frequency_zc_hz is None and result.frequency_fft_hz is None


def test_peak_below_band_is_dead(grid):
    # a 3 to 7 GHz chirp spreads its energy over 40 bins, while 0.45 V at 180 MHz
    # (1.8 bins of 100 MHz) leaves the highest magnitude at the edge of the DC lobe.
    # The uneven crossings call the window dead first, so the spectral search
    # is also held on its own.
    def trace(time_s):
        chirp = 0.5 * np.sin(2 * math.pi * (3e9 * time_s + 0.5 * 4e9 / RECORD_S * time_s**2))
        return chirp + 0.45 * np.sin(2 * math.pi * 180e6 * time_s)

    result = measure_window(grid, trace(grid), 0.0, RECORD_S)
    assert result.crossings >= 10 and result.amplitude_v >= 0.1
    assert not result.alive
    assert result.frequency_zc_hz is None and result.frequency_fft_hz is None
    assert frequency.fft_frequency_hz(grid, trace(grid)) is None


def test_peak_at_the_top_of_the_band_is_none():
    # a tone at the Nyquist frequency of a 1 ps grid puts the peak on the last bin
    time_s = np.arange(2000) * 1e-12
    assert frequency.fft_frequency_hz(time_s, np.cos(math.pi * np.arange(2000))) is None


# ----------------------------------------------------------------------------
# Windows that hold no single steady tone
# ----------------------------------------------------------------------------
# A 51 ns start-up record on a 1 ps grid, windowed from 46 to 51 ns.

START_S, STOP_S = 46e-9, 51e-9


@pytest.fixture(scope="module")
def record():
    return np.linspace(0.0, 51e-9, 51_001)


def test_white_noise_is_dead(record):
    # 0.5 V rms crosses zero at random intervals far from any period
    noise = np.random.default_rng(7741).normal(0.0, 0.5, record.size)
    result = measure_window(record, noise, START_S, STOP_S)
    assert result.amplitude_v > 1.0 and result.crossings > 100
    assert not result.alive and "spread" in result.dead_reason
    assert result.frequency_zc_hz is None and result.frequency_fft_hz is None


def test_equal_tones_are_dead(record):
    # equal tones at 5.0 and 5.6 GHz beat to nothing every 1.67 ns, and the
    # carrier's phase turns by half a period at each null
    trace = sine(record, 0.5, 5.0e9, 1.0) + sine(record, 0.5, 5.6e9, 0.4)
    result = measure_window(record, trace, START_S, STOP_S)
    assert not result.alive and "spread" in result.dead_reason


@pytest.mark.parametrize("stop_at_s, reason", [(47e-9, "fewer than 10"), (49e-9, "no rising crossing")])
def test_oscillation_that_stops_is_dead(record, stop_at_s, reason):
    # oscillation, then the differential output sits at +0.9 V; 1 ns holds 5
    # crossings, 3 ns holds 15 but leaves 2 ns without one
    trace = np.where(record < stop_at_s, sine(record, 0.85, phase=0.0), 0.9)
    result = measure_window(record, trace, START_S, STOP_S)
    assert result.amplitude_v == pytest.approx(0.875, abs=1e-3)
    assert not result.alive and reason in result.dead_reason


def test_decaying_oscillation_is_dead(record):
    # 0.9 V decaying with 1.5 ns reads 0.84 V over the window but ends near 39 mV
    trace = np.exp(-(record - START_S) / 1.5e-9) * sine(record, 0.9)
    result = measure_window(record, trace, START_S, STOP_S)
    assert not result.alive and "falls" in result.dead_reason


def stretched_period(time_s, long_period_s):
    """-cos of a 5 GHz phase in which the cycle from 10.25 to 11.25 takes long_period_s."""
    period = 1 / F0
    slow_start = 10.25 * period
    slow_stop = slow_start + long_period_s
    cycles = np.where(
        time_s < slow_start,
        time_s / period,
        np.where(time_s < slow_stop, 10.25 + (time_s - slow_start) / long_period_s, 11.25 + (time_s - slow_stop) / period),
    )
    return -0.5 * np.cos(2 * math.pi * cycles)


@pytest.mark.parametrize("long_period_s, alive", [(248e-12, True), (252e-12, False)])
def test_period_spread_limit(grid, long_period_s, alive):
    # -cos rises through zero at a quarter of a cycle, so one interval spans the
    # slow cycle whole: 248 ps is 24 % over the 200 ps median, 252 ps is 26 %
    result = measure_window(grid, stretched_period(grid, long_period_s), 0.0, RECORD_S)
    assert result.alive is alive
    if not alive:
        assert "26 %" in result.dead_reason


@pytest.mark.parametrize("lead_periods, alive", [(1.45, True), (1.55, False)])
def test_edge_gap_limit(grid, lead_periods, alive):
    # silent until 3 ns, then sin rises through zero at 3.2 ns and every 200 ps
    period = 1 / F0
    trace = np.where(grid >= 3e-9, sine(grid, 0.5, phase=-2 * math.pi * F0 * 3e-9), 0.0)
    start = 3e-9 + period - lead_periods * period
    result = measure_window(grid, trace, start, RECORD_S)
    assert result.alive is alive
    if not alive:
        assert "1.6 periods" in result.dead_reason


@pytest.mark.parametrize("end_ratio, alive", [(0.51, True), (0.49, False)])
def test_end_amplitude_limit(grid, end_ratio, alive):
    # 0.5 V until 9.4 ns, a rising crossing, then end_ratio of it for 3 periods
    trace = sine(grid, 0.5, phase=0.0) * np.where(grid < 9.4e-9, 1.0, end_ratio)
    result = measure_window(grid, trace, 0.0, RECORD_S)
    assert result.alive is alive
    if not alive:
        assert "falls" in result.dead_reason


# ----------------------------------------------------------------------------
# Agreement of the two figures
# ----------------------------------------------------------------------------


def window(zc_hz, fft_hz):
    return frequency.WindowFrequency(0.0, 5e-9, 0.9, 25, zc_hz, fft_hz, None)


@pytest.mark.parametrize("offset_hz, disagrees", [(0.999e6, False), (1.001e6, True)])
def test_agreement_limit_in_both_orders(offset_hz, disagrees):
    assert window(5e9, 5e9 + offset_hz).disagrees(1e6) is disagrees
    assert window(5e9 + offset_hz, 5e9).disagrees(1e6) is disagrees
    assert window(5e9 + offset_hz, 5e9).disagreement_hz == pytest.approx(offset_hz, abs=1e-3)


def test_dead_window_has_no_agreement():
    silent = frequency.dead(0.0, 5e-9, "flat", 0.0, 0)
    assert silent.disagreement_hz is None and not silent.disagrees(1e6)


@pytest.mark.parametrize("limit", [math.nan, 0.0, -1e6, "1e6", None])
def test_agreement_limit_garbled(limit):
    with pytest.raises(ValueError):
        window(5e9, 5e9).disagrees(limit)


def test_frequency_step_disagrees(grid):
    cycles = np.where(grid < 5e-9, 4.8e9 * grid, 24 + 5.2e9 * (grid - 5e-9))
    result = measure_window(grid, -0.5 * np.cos(2 * math.pi * cycles), 0.0, RECORD_S)
    assert result.alive and result.disagrees(1e6)


# ----------------------------------------------------------------------------
# Sense of the zero
# ----------------------------------------------------------------------------


def test_offset_inside_swing_keeps_count(grid):
    # 0.3 + 0.5 sin still crosses 0 V once up per period, 50 in all
    result = measure_window(grid, 0.3 + sine(grid), 0.0, RECORD_S)
    assert result.crossings == 50
    assert result.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)
    assert result.frequency_fft_hz == pytest.approx(F0, abs=0.05e6)


def test_offset_beyond_swing_is_dead(grid):
    # 0.6 + 0.5 sin never reaches 0 V; a count about the mean would find 50
    result = measure_window(grid, 0.6 + sine(grid), 0.0, RECORD_S)
    assert result.amplitude_v == pytest.approx(0.5, abs=1e-3)
    assert result.crossings == 0
    assert not result.alive


def test_inverted_trace_counts_other_edges(grid):
    # -sin(2 pi f t) rises at 100 + k x 200 ps: from 50 ps to 1.95 ns that is 10, against 9 for +sin
    result = measure_window(grid, -sine(grid, phase=0.0), 50e-12, 1.95e-9)
    assert result.crossings == 10
    assert result.alive


# ----------------------------------------------------------------------------
# Garbled arguments
# ----------------------------------------------------------------------------


def test_unequal_lengths_raise(grid):
    with pytest.raises(ValueError, match="points"):
        measure_window(grid, sine(grid)[:-1], 0.0, RECORD_S)


@pytest.mark.parametrize("position", [100, 0])
def test_non_increasing_time_raises(grid, position):
    time_s = grid.copy()
    time_s[position + 1] = time_s[position]
    with pytest.raises(ValueError, match="does not increase"):
        measure_window(time_s, sine(grid), 0.0, RECORD_S)


def test_decreasing_time_raises(grid):
    with pytest.raises(ValueError, match="does not increase"):
        measure_window(grid[::-1], sine(grid), 0.0, RECORD_S)


@pytest.mark.parametrize("which", ["time", "value"])
def test_nan_raises(grid, which):
    time_s, value_v = grid.copy(), sine(grid)
    {"time": time_s, "value": value_v}[which][50] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure_window(time_s, value_v, 0.0, RECORD_S)


@pytest.mark.parametrize("start_s, stop_s", [(5e-9, 5e-9), (6e-9, 5e-9), (math.nan, 5e-9), ("0", 5e-9), (0.0, True)])
def test_bad_window_raises(grid, start_s, stop_s):
    with pytest.raises(ValueError):
        measure_window(grid, sine(grid), start_s, stop_s)


def test_text_values_raise(grid):
    with pytest.raises(ValueError):
        measure_window(grid, ["a"] * grid.size, 0.0, RECORD_S)


# ----------------------------------------------------------------------------
# wrdata files
# ----------------------------------------------------------------------------
# frequency_sine.dat and frequency_sine_named.dat were written by ngspice-45
# with "ngspice -b frequency_sine.cir" in tests/cases. The deck drives
# v(outp) = 0.6 + 0.25 sin(2 pi 5 GHz t + 36 deg) and v(outn) with the
# opposite sign over 2.2 ns at a 2 ps maximum step. The second file was
# written with wr_vecnames set, so it begins with a header.

VECTORS = ["v(outp)", "v(outn)"]


def expected_outp_v(time_s):
    return 0.6 + 0.25 * np.sin(2 * math.pi * F0 * time_s + math.radians(36))


@pytest.mark.parametrize("name", ["frequency_sine.dat", "frequency_sine_named.dat"])
def test_wrdata_round_trip(name):
    waveforms = read_wrdata(CASES / name, VECTORS)
    assert waveforms.time_s[0] == 0.0
    assert waveforms.time_s[-1] == pytest.approx(2.2e-9, rel=1e-9, abs=0)
    assert np.diff(waveforms.time_s).max() <= 2.0001e-12
    # first row by hand: 0.6 + 0.25 sin(36 deg) = 0.6 + 0.25 x 0.587785 = 0.746946
    assert waveforms.values["v(outp)"][0] == pytest.approx(0.746946, abs=1e-6)
    assert waveforms.values["v(outn)"][0] == pytest.approx(0.453054, abs=1e-6)
    assert np.abs(waveforms.values["v(outp)"] - expected_outp_v(waveforms.time_s)).max() < 1e-6


def test_wrdata_differential_frequency():
    # 0.5 sin(2 pi 5 GHz t + 0.1 cycle) rises at (k - 0.1) x 200 ps, k = 1 to 11,
    # so (11 - 1) / (2180 - 180 ps) = 5 GHz
    waveforms = read_wrdata(CASES / "frequency_sine.dat", VECTORS)
    result = measure_window(waveforms.time_s, differential_v(waveforms, *VECTORS), 0.0, 2.2e-9)
    assert result.crossings == 11
    assert result.amplitude_v == pytest.approx(0.5, abs=1e-3)
    assert result.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)
    assert result.frequency_fft_hz == pytest.approx(F0, abs=0.05e6)


def test_differential_sign():
    # at t = 0: 0.746946 - 0.453054 = +0.293893 = 0.5 sin(36 deg)
    waveforms = read_wrdata(CASES / "frequency_sine.dat", VECTORS)
    assert differential_v(waveforms, "v(outp)", "v(outn)")[0] == pytest.approx(0.293893, abs=1e-6)
    assert differential_v(waveforms, "v(outn)", "v(outp)")[0] == pytest.approx(-0.293893, abs=1e-6)


def test_differential_unknown_vector_raises():
    waveforms = read_wrdata(CASES / "frequency_sine.dat", VECTORS)
    with pytest.raises(WrdataError, match="v\\(out\\)"):
        differential_v(waveforms, "v(outp)", "v(out)")


def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return path


GOOD_ROWS = (
    " 0.00000000e+00  1.0e-01  0.00000000e+00 -1.0e-01 \n"
    " 1.00000000e-12  2.0e-01  1.00000000e-12 -2.0e-01 \n"
)


def test_wrdata_small_file(tmp_path):
    waveforms = read_wrdata(write(tmp_path, GOOD_ROWS), VECTORS)
    assert list(waveforms.time_s) == [0.0, 1e-12]
    assert list(differential_v(waveforms, *VECTORS)) == [0.2, 0.4]


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(WrdataError, match="missing"):
        read_wrdata(tmp_path / "absent.dat", VECTORS)


@pytest.mark.parametrize("text", ["", "\n  \n"])
def test_wrdata_empty_file_raises(tmp_path, text):
    with pytest.raises(WrdataError, match="empty"):
        read_wrdata(write(tmp_path, text), VECTORS)


@pytest.mark.parametrize(
    "text, message",
    [
        (GOOD_ROWS + " 2.0e-12  3.0e-01  2.0e-12  abc \n", "line 3: 'abc' is not a number"),
        (GOOD_ROWS + " 2.0e-12  nan  2.0e-12  -3.0e-01 \n", "line 3: 'nan' is not a number"),
        (GOOD_ROWS + " 2.0e-12  3.0e-01  2.0e-12  1e400 \n", "line 3: '1e400' is not a finite number"),
        (GOOD_ROWS + " 2.0e-12  -1e999  2.0e-12  -3.0e-01 \n", "line 3: '-1e999' is not a finite number"),
        (GOOD_ROWS + " 2.0e-12  3.0e-01  2.0e-12 \n", "line 3: 3 columns"),
        (GOOD_ROWS + " 2.0e-12  3.0e-01  2.0e-12 -3.0e-01 4.0 \n", "line 3: 5 columns"),
        (GOOD_ROWS + " 1.0e-12  3.0e-01  1.0e-12 -3.0e-01 \n", "line 3: time does not increase"),
        (GOOD_ROWS + " 2.0e-12  3.0e-01  2.1e-12 -3.0e-01 \n", "time column of v\\(outn\\)"),
        (" time v(outn) time v(outp)\n" + GOOD_ROWS, "header"),
        (" time v(outp) time v(outn)\n", "header and no data"),
    ],
)
def test_wrdata_garbled_file_raises(tmp_path, text, message):
    with pytest.raises(WrdataError, match=message):
        read_wrdata(write(tmp_path, text), VECTORS)


def test_wrdata_single_scale_raises(tmp_path):
    # wr_singlescale writes one time column, so two vectors give 3 columns
    tokens = (CASES / "frequency_sine.dat").read_text().split("\n")[0].split()
    with pytest.raises(WrdataError, match="3 columns"):
        read_wrdata(write(tmp_path, " ".join(tokens[:2] + tokens[3:]) + "\n"), VECTORS)


@pytest.mark.parametrize("columns", ["v(outp)", [], ["v(outp)", "v(outp)"], [1, 2]])
def test_wrdata_bad_columns_raise(columns):
    with pytest.raises(WrdataError, match="columns"):
        read_wrdata(CASES / "frequency_sine.dat", columns)


def test_limits_are_those_of_the_review():
    assert frequency.MIN_AMPLITUDE_V == 0.1
    assert frequency.MIN_CROSSINGS == 10
    assert frequency.PADDING == 16
    assert frequency.MAX_PERIOD_SPREAD == 0.25
    assert frequency.MAX_EDGE_PERIODS == 1.5
    assert frequency.LEAST_END_RATIO == 0.5


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

SETTLE_S   = 30e-9
TAU_S      = 6.6e-9
DRIFT_HZ   = 17e6


@pytest.fixture(scope="module")
def long_grid():
    return jittered_grid(SETTLE_S, seed=3)


def settling_trace(time_s, drift_hz, tau_s=TAU_S, f_final_hz=F0, flat_after_s=math.inf):
    """A tone whose frequency falls as f_final + drift exp(-t/tau), held
    constant after flat_after_s."""
    held = np.minimum(time_s, flat_after_s)
    cycles = f_final_hz * time_s + drift_hz * tau_s * -np.expm1(-held / tau_s)
    cycles += drift_hz * math.exp(-flat_after_s / tau_s) * (time_s - held) if math.isfinite(flat_after_s) else 0
    return 0.5 * np.sin(2 * math.pi * cycles + 1.0)


def mean_distance_hz(drift_hz, tau_s, start_s, length_s):
    """Mean of drift exp(-t/tau) over a window, the window's distance from the final frequency."""
    return drift_hz * tau_s / length_s * math.exp(-start_s / tau_s) * -math.expm1(-length_s / tau_s)


def test_settled_record(long_grid):
    result = frequency.settled_window(long_grid, settling_trace(long_grid, 0.0), 20e-9, 22e-9, TAU_S)
    assert result.window.alive and result.residual_hz < 0.01e6
    assert result.window.frequency_zc_hz == pytest.approx(F0, abs=0.05e6)


def test_drifting_record_is_not_settled(long_grid):
    result = frequency.settled_window(long_grid, settling_trace(long_grid, DRIFT_HZ), 20e-9, 22e-9, TAU_S)
    assert not result.window.alive and result.window.frequency_zc_hz is None
    assert result.window.dead_reason.startswith("not settled")
    # the projection is the earlier window's distance from the final value
    assert result.residual_hz == pytest.approx(mean_distance_hz(DRIFT_HZ, TAU_S, 18e-9, 2e-9), rel=0.02)


def test_two_close_windows_still_far_from_final(long_grid):
    # 2 ns windows under 0.1 MHz apart while the later one is still over
    # 0.15 MHz from the final value
    trace = settling_trace(long_grid, DRIFT_HZ)
    previous = measure_window(long_grid, trace, 26e-9, 28e-9)
    window = measure_window(long_grid, trace, 28e-9, 30e-9)
    assert abs(window.frequency_zc_hz - previous.frequency_zc_hz) < 0.1e6
    assert window.frequency_zc_hz - F0 > 0.15e6
    assert not frequency.settled_window(long_grid, trace, 28e-9, 30e-9, TAU_S).window.alive


def test_record_settled_only_in_its_last_window(long_grid):
    # the last window is steady, but nothing before it shows that
    trace = settling_trace(long_grid, DRIFT_HZ, flat_after_s=26e-9)
    last = measure_window(long_grid, trace, 26e-9, 28e-9)
    assert last.alive
    result = frequency.settled_window(long_grid, trace, 26e-9, 28e-9, TAU_S)
    assert not result.window.alive and result.residual_hz > 0.1e6
    # one window later the change is nil
    assert frequency.settled_window(long_grid, trace, 28e-9, 30e-9, TAU_S).window.alive


# 1 - exp(-5 / 6.6) = 0.53123, so 0.0531 MHz projects to 0.09996 MHz and 0.0532 MHz to 0.10014 MHz
@pytest.mark.parametrize("change_hz, settled", [(0.0531e6, True), (0.0532e6, False)])
def test_residual_just_inside_and_past_the_limit(change_hz, settled):
    for first, second in ((5e9, 5e9 + change_hz), (5e9 + change_hz, 5e9)):
        previous = frequency.WindowFrequency(15e-9, 20e-9, 0.9, 25, first, first, None)
        window = frequency.WindowFrequency(20e-9, 25e-9, 0.9, 25, second, second, None)
        residual = frequency.projected_residual_hz(previous, window, 6.6e-9)
        assert residual == pytest.approx(change_hz / 0.53123, rel=1e-4)
        assert (residual <= frequency.SETTLED_RESIDUAL_HZ) is settled


def test_dead_window_before_is_not_settled(long_grid):
    trace = np.where(long_grid < 19e-9, 0.0, settling_trace(long_grid, 0.0))
    result = frequency.settled_window(long_grid, trace, 20e-9, 22e-9, TAU_S)
    assert not result.window.alive and result.residual_hz is None
    assert result.window.dead_reason.startswith("the window before it is dead")


@pytest.mark.parametrize("tau_s", [0.0, -1e-9, math.nan, math.inf, None, "6.6e-9"])
def test_garbled_time_constant_raises(long_grid, tau_s):
    with pytest.raises(ValueError):
        frequency.settled_window(long_grid, settling_trace(long_grid, 0.0), 20e-9, 22e-9, tau_s)


@pytest.mark.parametrize("limit_hz", [0.0, math.nan, None])
def test_garbled_residual_limit_raises(long_grid, limit_hz):
    with pytest.raises(ValueError):
        frequency.settled_window(long_grid, settling_trace(long_grid, 0.0), 20e-9, 22e-9, TAU_S, limit_hz)


def test_residual_needs_abutting_windows_of_one_length():
    first = frequency.WindowFrequency(10e-9, 15e-9, 0.9, 25, 5e9, 5e9, None)
    for later in ((16e-9, 21e-9), (15e-9, 17e-9)):
        with pytest.raises(ValueError):
            frequency.projected_residual_hz(first, frequency.WindowFrequency(*later, 0.9, 25, 5e9, 5e9, None), TAU_S)

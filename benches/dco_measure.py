import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402


def window_frequency(time, signal, t_start=0.0):
    """Mean frequency of the rising zero crossings of signal after t_start, in Hz."""
    time, signal = bench.checked_waveform(time, signal)
    keep = time >= t_start
    return bench.frequency(bench.crossings(time[keep], signal[keep], 0.0))


def period_drift(time, signal, t_start=0.0):
    """Relative change of the mean period between the first and second half of the window."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    middle = 0.5 * (max(t_start, time[0]) + time[-1])
    first = window_frequency(time[time <= middle], signal[time <= middle], t_start)
    second = window_frequency(time[time >= middle], signal[time >= middle])
    return first / second - 1.0


def true_period_drift(time, signal, t_start=0.0):
    """period_drift with each half's frequency corrected for trap from its own time steps. A pause
    in the run restarts it with small steps, whose smaller trap error would read as drift."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    middle = 0.5 * (max(t_start, time[0]) + time[-1])
    first, second = (time >= t_start) & (time <= middle), time >= middle
    frequencies = [trap_true_frequency(window_frequency(time[part], signal[part]), np.diff(time[part]))
                   for part in (first, second)]
    return frequencies[0] / frequencies[1] - 1.0


def true_frequency(time, signal, t_start, t_stop):
    """window_frequency between t_start and t_stop, corrected for trap from the window's own steps.
    The waveform must cover the whole window."""
    time, signal = bench.checked_waveform(time, signal)
    if not time[0] <= t_start < t_stop <= time[-1]:
        raise ValueError(f"waveform from {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns does not cover "
                         f"{t_start * 1e9:.2f} to {t_stop * 1e9:.2f} ns")
    part = (time >= t_start) & (time <= t_stop)
    return trap_true_frequency(window_frequency(time[part], signal[part]), np.diff(time[part]))


def largest_drift(time, signal, t_from, span, t_read):
    """Largest relative departure from the reading (t_read to the end) of the frequency over any
    span-long window from t_from on, the windows stepped by half a span; signed, positive where
    the oscillator runs fast. Every frequency is corrected for trap."""
    time = np.asarray(time, dtype=float)
    final = true_frequency(time, signal, t_read, time[-1])
    starts = np.arange(t_from, time[-1], span / 2)
    starts = starts[starts + span <= time[-1]]
    if not starts.size:
        raise ValueError(f"waveform ends before {(t_from + span) * 1e9:.2f} ns")
    return max((true_frequency(time, signal, start, start + span) / final - 1.0 for start in starts), key=abs)


def trap_true_frequency(frequency, steps, count=60):
    """Frequency of the circuit whose trap simulation at these time steps oscillated at frequency.

    Per step trap advances a resonance's phase by 2 atan(w h / 2) instead of w h, so the run is
    slow by about (w h)^2 / 12; the true w makes the phases of the steps add up to the measured one."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or steps.size == 0 or not np.all(np.isfinite(steps)) or np.any(steps <= 0):
        raise ValueError("time steps missing or not positive")
    if not frequency > 0:
        raise ValueError("frequency must be positive")
    measured = 2 * math.pi * frequency * steps.sum()
    low, high = 2 * math.pi * frequency, 4 * math.pi * frequency
    if 2 * np.arctan(high * steps / 2).sum() < measured:
        raise ValueError("time step too coarse for the frequency")
    for _ in range(count):
        middle = 0.5 * (low + high)
        if 2 * np.arctan(middle * steps / 2).sum() < measured:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high) / (2 * math.pi)


def large_signal_points(amplitude, count=8):
    """Offsets and weights for the describing-function capacitance of a sine of this amplitude."""
    if not amplitude > 0 or count < 2:
        raise ValueError("amplitude must be positive and count at least 2")
    angle = (np.arange(count) + 0.5) * math.pi / count
    weights = 2.0 * np.sin(angle) ** 2 / count
    return amplitude * np.cos(angle), weights


def large_signal_capacitance(capacitances, weights):
    """Fundamental-current capacitance: the sin^2-weighted mean of C over one period."""
    capacitances = np.asarray(capacitances, dtype=float)
    weights = np.asarray(weights, dtype=float)
    if capacitances.shape != weights.shape or capacitances.size == 0:
        raise ValueError("capacitances and weights differ in length")
    if not np.all(np.isfinite(capacitances)):
        raise ValueError("capacitance not finite")
    return float(np.dot(capacitances, weights))


def code_capacitance(base, bit_steps, code):
    """Capacitance at a code by superposition of the per-bit steps (bit 0 first)."""
    total = base
    for bit, step in enumerate(bit_steps):
        if (code >> bit) & 1:
            total += step
    return total


def frequency_of(capacitance, inductance):
    """LC resonance in Hz."""
    if capacitance <= 0 or inductance <= 0:
        raise ValueError("capacitance and inductance must be positive")
    return 1.0 / (2.0 * math.pi * math.sqrt(inductance * capacitance))


def step_extremes(frequencies):
    """Smallest and largest adjacent-code step in units of the mean step (codes in order)."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2:
        raise ValueError("need at least two codes")
    if not np.all(np.isfinite(frequencies)):
        raise ValueError("frequency not finite")
    steps = np.diff(frequencies)
    mean = (frequencies[-1] - frequencies[0]) / (frequencies.size - 1)
    if mean <= 0:
        raise ValueError("mean step is not positive: the bank does not raise the frequency")
    return float(steps.min() / mean), float(steps.max() / mean)


def smallest_overlap(band_low, band_high, window_low, window_high):
    """Smallest f(k, fine max) - f(k+1, fine 0) among adjacent bands touching the window, in Hz.

    band_low[k] and band_high[k] are band k's frequencies at fine code 0 and at full scale.
    A pair counts when band k or band k+1 reaches into [window_low, window_high]."""
    band_low = np.asarray(band_low, dtype=float)
    band_high = np.asarray(band_high, dtype=float)
    if band_low.shape != band_high.shape or band_low.size < 2:
        raise ValueError("band tables missing or of unequal lengths")
    overlaps = []
    for k in range(band_low.size - 1):
        touches = any(band_low[j] <= window_high and band_high[j] >= window_low for j in (k, k + 1))
        if touches:
            overlaps.append(band_high[k] - band_low[k + 1])
    if not overlaps:
        raise ValueError("no coarse band reaches the window")
    return float(min(overlaps))

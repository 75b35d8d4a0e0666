import math

import numpy as np


def frequency_from_crossings(time, signal, t_start=0.0):
    """Mean frequency of the rising zero crossings of signal after t_start, in Hz."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise ValueError("waveform missing or of unequal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    keep = time >= t_start
    time, signal = time[keep], signal[keep]
    rising = np.where((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    if rising.size < 3:
        raise ValueError("fewer than three rising crossings")
    t0, t1 = time[rising], time[rising + 1]
    v0, v1 = signal[rising], signal[rising + 1]
    crossings = t0 - v0 * (t1 - t0) / (v1 - v0)
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def period_drift(time, signal, t_start=0.0):
    """Relative change of the mean period between the first and second half of the window."""
    time = np.asarray(time, dtype=float)
    middle = 0.5 * (max(t_start, time[0]) + time[-1])
    first = frequency_from_crossings(time[time <= middle], np.asarray(signal)[time <= middle], t_start)
    second = frequency_from_crossings(time[time >= middle], np.asarray(signal)[time >= middle])
    return first / second - 1.0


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

import re

import numpy as np


def label(probe):
    """Waveform name of an ngspice probe: v(node) and i(source) lose their brackets."""
    return re.sub(r"^[iv]\((.*)\)$", r"\1", probe)


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("waveform missing or of unequal lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds non-finite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, signal


def delays(sources, targets, limit=1e-9):
    """Median delay from each target edge back to the latest source edge before it, within limit."""
    sources = np.sort(np.asarray(sources, dtype=float))
    found = []
    for target in np.asarray(targets, dtype=float):
        before = sources[(sources < target) & (sources > target - limit)]
        if before.size:
            found.append(target - before[-1])
    if len(found) < 2:
        raise ValueError("fewer than two paired edges")
    return float(np.median(found))


def mean_power(time, current, vdd):
    """Mean power drawn through a supply source (ngspice current, negative when sourcing)."""
    time, current = _waveform(time, current)
    charge = np.sum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))
    return -charge / (time[-1] - time[0]) * vdd


def signed_code(bits, lead):
    """Thermometer bits (cycles x 12, 0/1) and lead (0/1) to lead ? +q : -q."""
    bits = np.asarray(bits)
    lead = np.asarray(lead)
    if bits.ndim != 2 or bits.shape[1] != 12 or lead.shape != (bits.shape[0],) or bits.shape[0] == 0:
        raise ValueError("bits must be cycles x 12 with one lead per cycle")
    if not (np.isin(bits, (0, 1)).all() and np.isin(lead, (0, 1)).all()):
        raise ValueError("bits and lead must be 0 or 1")
    q = bits.sum(axis=1)
    return np.where(lead == 1, q, -q)


def reversals(offsets, codes):
    """Times the signed code falls as the offset grows."""
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.ndim != 1 or offsets.shape != codes.shape or offsets.size < 2:
        raise ValueError("offsets and codes missing or of unequal lengths")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))):
        raise ValueError("offsets or codes not finite")
    order = np.argsort(offsets, kind="stable")
    return int(np.sum(np.diff(codes[order]) < 0))


def thresholds(offsets, codes, full_scale=12):
    """Offset at which the signed code first reaches each level, on each side of zero.

    Returns {k: offset} for k = +2..+full_scale (code rising to k) and k = -2..-full_scale
    (code falling to k as the offset decreases), each the midpoint of the two sweep points
    that bracket the change. Levels +-1 meet at the sign change and are left out.
    """
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    order = np.argsort(offsets, kind="stable")
    offsets, codes = offsets[order], codes[order]
    found = {}
    for level in range(2, full_scale + 1):
        up = np.where((codes[:-1] < level) & (codes[1:] >= level))[0]
        if up.size:
            found[level] = 0.5 * (offsets[up[0]] + offsets[up[0] + 1])
        down = np.where((codes[:-1] <= -level) & (codes[1:] > -level))[0]
        if down.size:
            found[-level] = 0.5 * (offsets[down[-1]] + offsets[down[-1] + 1])
    return found


def mean_step(offsets, codes, full_scale=12):
    """Mean vernier step from the transfer, in the unit of offsets.

    Least-squares slope of the code against the offset over the points strictly inside the
    range (1 < |code| < full_scale) on each side of zero; the step is the inverse of the mean
    of the two slopes. Both sides need at least four points on three or more codes.
    """
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.ndim != 1 or offsets.shape != codes.shape or offsets.size < 8:
        raise ValueError("offsets and codes missing or of unequal lengths")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))):
        raise ValueError("offsets or codes not finite")
    slopes = []
    for sign in (1, -1):
        keep = (sign * codes > 1) & (sign * codes < full_scale)
        if keep.sum() < 4 or np.unique(codes[keep]).size < 3:
            raise ValueError("too few points inside the range on one side")
        slope = np.polyfit(offsets[keep], codes[keep], 1)[0]
        if not slope > 0:
            raise ValueError("code does not grow with the offset")
        slopes.append(slope)
    return 1.0 / np.mean(slopes)


def step_from_thresholds(found, first=2, last=12):
    """(last - first) steps between the code changes to first and to last, both sides averaged."""
    spans = []
    for sign in (1, -1):
        a, b = found.get(sign * first), found.get(sign * last)
        if a is None or b is None:
            raise ValueError("a threshold is missing")
        spans.append(sign * (b - a) / (last - first))
    return float(np.mean(spans))


def balance(rise, edge, up, down, limit=2e-9):
    """Pin offset (clk_ref2 rise less div64 rise) at which the PFD outputs would rise together: the
    offset of the cycle less the interval from up to down, both taken within limit of the rise."""
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    first = up[np.abs(up - rise) < limit]
    second = down[np.abs(down - rise) < limit]
    if first.size != 1 or second.size != 1:
        raise ValueError("not one up and one down edge near the clk_ref2 rise")
    return (rise - edge) - (second[0] - first[0])


def line_step(slow_first, slow_last, fast_first, fast_last, rise, stages, limit=3e-9):
    """Vernier step from the first and last taps of both lines: the slow line's delay over the
    stages between them less the fast line's, a stage at a time. Each tap's rising edge is the
    first within limit after rise less limit."""
    found = []
    for edges in (slow_first, slow_last, fast_first, fast_last):
        edges = np.asarray(edges, dtype=float)
        near = edges[(edges > rise - limit) & (edges < rise + limit)]
        if near.size == 0:
            raise ValueError("a vernier tap did not rise near the clk_ref2 rise")
        found.append(near[0])
    slow = found[1] - found[0]
    fast = found[3] - found[2]
    if not (slow > 0 and fast > 0):
        raise ValueError("a line's last tap rose before its first")
    return (slow - fast) / stages


def bins(offsets, codes):
    """(code, width) of every bin whose two edges lie inside the sweep, in order of code.

    The lower edge of code c is where the signed code first reaches c as the offset grows (the
    midpoint of the two sweep points that bracket it), the upper edge where it first reaches the
    next code. A code skipped over has a width of zero. Code 0 is no bin: every measured interval
    reads at least one step, so the next code after -1 is +1 and their common edge is the zero.
    """
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if offsets.ndim != 1 or offsets.shape != codes.shape or offsets.size < 2:
        raise ValueError("offsets and codes missing or of unequal lengths")
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets not finite")
    order = np.argsort(offsets, kind="stable")
    offsets, codes = offsets[order], codes[order]

    def reach(level):
        index = np.nonzero((codes[:-1] < level) & (codes[1:] >= level))[0]
        return 0.5 * (offsets[index[0]] + offsets[index[0] + 1]) if index.size else None

    found = []
    for code in range(int(codes.min()) + 1, int(codes.max())):
        following = 1 if code == -1 else code + 1
        if code == 0 or following > codes.max():
            continue
        low, high = reach(code), reach(following)
        if low is not None and high is not None:
            found.append((code, high - low))
    return found

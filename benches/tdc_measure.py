import numpy as np


def checked_transfer(offsets, codes, least=2):
    """Offsets and codes as float arrays; raises ValueError unless they match, are finite and hold
    least points or more."""
    offsets = np.asarray(offsets, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if offsets.ndim != 1 or offsets.shape != codes.shape or offsets.size < least:
        raise ValueError("offsets and codes missing or of unequal lengths")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(codes))):
        raise ValueError("offsets or codes not finite")
    return offsets, codes


def sorted_transfer(offsets, codes):
    """Checked offsets and codes in order of offset (a stable sort)."""
    offsets, codes = checked_transfer(offsets, codes)
    order = np.argsort(offsets, kind="stable")
    return offsets[order], codes[order]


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
    offsets, codes = sorted_transfer(offsets, codes)
    return int(np.sum(np.diff(codes) < 0))


def thresholds(offsets, codes, full_scale=12):
    """Offset at which the signed code first reaches each level, on each side of zero.

    Returns {k: offset} for k = +2..+full_scale (code rising to k) and k = -2..-full_scale
    (code falling to k as the offset decreases), each the midpoint of the two sweep points
    that bracket the change. Levels +-1 meet at the sign change and are left out.
    """
    offsets, codes = sorted_transfer(offsets, codes)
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
    offsets, codes = checked_transfer(offsets, codes, least=8)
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


def first_edges(edge_lists, rise, limit=3e-9):
    """The first edge of each list within limit either side of rise."""
    found = []
    for edges in edge_lists:
        edges = np.asarray(edges, dtype=float)
        near = edges[(edges > rise - limit) & (edges < rise + limit)]
        if near.size == 0:
            raise ValueError("a vernier node did not rise near the clk_ref2 rise")
        found.append(near[0])
    return np.array(found)


def line_step(slow_first, slow_last, fast_first, fast_last, rise, stages, limit=3e-9):
    """Vernier step from the first and last taps of both lines: the slow line's delay over the
    stages between them less the fast line's, a stage at a time."""
    found = first_edges((slow_first, slow_last, fast_first, fast_last), rise, limit)
    slow = found[1] - found[0]
    fast = found[3] - found[2]
    if not (slow > 0 and fast > 0):
        raise ValueError("a line's last tap rose before its first")
    return (slow - fast) / stages


def stage_steps(slow, fast, rise, limit=3e-9):
    """Step of each vernier stage: the delay of a slow stage less that of its fast twin. slow and
    fast list the rising edges of each line's input and then of each tap in order."""
    if len(slow) != len(fast) or len(slow) < 2:
        raise ValueError("both lines need their input and the same taps")
    slow_delays = np.diff(first_edges(slow, rise, limit))
    fast_delays = np.diff(first_edges(fast, rise, limit))
    if not (np.all(slow_delays > 0) and np.all(fast_delays > 0)):
        raise ValueError("a tap rose before the one ahead of it")
    return slow_delays - fast_delays


def bins(offsets, codes):
    """(code, width) of every bin whose two edges lie inside the sweep, in order of code.

    The lower edge of code c is where the signed code first reaches c as the offset grows (the
    midpoint of the two sweep points that bracket it), the upper edge where it first reaches the
    next code. A code skipped over has a width of zero. Code 0 is no bin: every measured interval
    reads at least one step, so the next code after -1 is +1 and their common edge is the zero.
    """
    offsets, codes = sorted_transfer(offsets, codes)
    codes = codes.astype(int)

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

import numpy as np


def cycles_per_period(cycle_edges, divided_edges):
    """Oscillator cycles between each pair of consecutive divided-clock edges."""
    cycle_edges = np.asarray(cycle_edges, dtype=float)
    divided_edges = np.asarray(divided_edges, dtype=float)
    if divided_edges.size < 2:
        raise ValueError("fewer than two divided-clock edges")
    if cycle_edges.size < 2:
        raise ValueError("fewer than two oscillator edges")
    counts = np.searchsorted(cycle_edges, divided_edges)
    return np.diff(counts).astype(int)


def phase_errors(reference_edges, feedback_edges, window):
    """Reference edge time minus the nearest feedback edge, for each reference edge.

    Positive when the feedback edge came first (oscillator fast). A reference edge with no
    feedback edge within window raises."""
    reference_edges = np.asarray(reference_edges, dtype=float)
    feedback_edges = np.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise ValueError("no edges to compare")
    errors = []
    for edge in reference_edges:
        nearest = feedback_edges[np.argmin(np.abs(feedback_edges - edge))]
        if abs(edge - nearest) > window:
            raise ValueError(f"no feedback edge within {window:g} s of the reference edge at {edge:g} s")
        errors.append(edge - nearest)
    return np.array(errors)


def correction(errors_high, errors_low):
    """Half the change, from the first to the last sample, of the difference between the runs
    started above and below the lock point; positive when the difference shrinks."""
    errors_high = np.asarray(errors_high, dtype=float)
    errors_low = np.asarray(errors_low, dtype=float)
    if errors_high.size < 2 or errors_high.shape != errors_low.shape:
        raise ValueError("the two runs need the same number of samples, two or more")
    if not (np.all(np.isfinite(errors_high)) and np.all(np.isfinite(errors_low))):
        raise ValueError("non-finite phase error")
    difference = errors_high - errors_low
    if difference[0] <= 0:
        raise ValueError("the run started above the lock point does not lead the other at the start")
    return 0.5 * (difference[0] - difference[-1])


def thermometer(bits, level):
    """Number of thermometer bits above level, for each sample (rows of bits)."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 2 or bits.shape[1] != 12 or not np.all(np.isfinite(bits)):
        raise ValueError("thermometer samples need 12 finite bits each")
    return np.sum(bits > level, axis=1)


def signed_reading(q, lead):
    """TDC reading at the bin midpoint, in steps: positive when lead (oscillator fast)."""
    q = np.asarray(q)
    lead = np.asarray(lead, dtype=bool)
    if q.shape != lead.shape or np.any(q < 0) or np.any(q > 12):
        raise ValueError("TDC words need a sign each and 0 to 12 ones")
    return np.where(q == 0, 0.0, np.where(lead, q - 0.5, 0.5 - q))


def tdc_transfer(offsets, readings, q):
    """Zero and step of the TDC from offsets (reference minus feedback edge) and signed readings,
    fitted on the readings inside the range."""
    offsets = np.asarray(offsets, dtype=float)
    readings = np.asarray(readings, dtype=float)
    q = np.asarray(q)
    if not offsets.shape == readings.shape == q.shape:
        raise ValueError("offsets, readings and words differ in number")
    inside = (q > 0) & (q < 12)
    if np.count_nonzero(inside) < 4:
        raise ValueError("fewer than four TDC readings inside the range")
    step, zero = np.polyfit(readings[inside], offsets[inside], 1)
    if step <= 0:
        raise ValueError("TDC reading falls as the oscillator leads more")
    return zero, step


def common_drift(times, errors_high, errors_low):
    """Fractional frequency error common to the two runs: the slope of the mean of their phase errors
    against time, from a straight-line fit. Positive when the oscillator runs fast."""
    times = np.asarray(times, dtype=float)
    errors_high = np.asarray(errors_high, dtype=float)
    errors_low = np.asarray(errors_low, dtype=float)
    if times.size < 3 or not times.shape == errors_high.shape == errors_low.shape:
        raise ValueError("the drift needs three or more samples, as many times as errors in each run")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors_high)) and np.all(np.isfinite(errors_low))):
        raise ValueError("non-finite time or phase error")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times do not increase")
    return np.polyfit(times, 0.5 * (errors_high + errors_low), 1)[0]


def cycle_position(cycle_edges, edge):
    """Oscillator cycles from the first cycle edge to edge, with the fraction of the cycle it falls in."""
    cycle_edges = np.asarray(cycle_edges, dtype=float)
    if cycle_edges.size < 2 or np.any(np.diff(cycle_edges) <= 0):
        raise ValueError("two or more increasing oscillator edges are needed")
    index = int(np.searchsorted(cycle_edges, edge))
    if index == 0 or index == cycle_edges.size:
        raise ValueError(f"edge at {edge:g} s lies outside the oscillator edges")
    before, after = cycle_edges[index - 1], cycle_edges[index]
    return index - 1 + (edge - before) / (after - before)

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import dco_measure as measure  # noqa: E402


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


def test_frequency_known_sine():
    time = np.arange(0, 4e-9, 2e-12)
    signal = 0.5 * np.sin(2 * math.pi * 5.0e9 * time + 0.3)
    frequency = measure.frequency_from_crossings(time, signal, 1e-9)
    assert abs(frequency - 5.0e9) < 1e6
    slower = measure.frequency_from_crossings(time, 0.5 * np.sin(2 * math.pi * 2.5e9 * time), 0.0)
    assert abs(slower - 2.5e9) < 1e6


def test_frequency_ignores_sign_and_offset_of_start():
    time = np.arange(0, 4e-9, 2e-12)
    inverted = -np.sin(2 * math.pi * 4.6e9 * time)
    assert abs(measure.frequency_from_crossings(time, inverted) - 4.6e9) < 1e6


def test_frequency_garbled_input_raises():
    time = np.arange(0, 1e-9, 2e-12)
    assert raises(measure.frequency_from_crossings, time, np.ones_like(time))
    assert raises(measure.frequency_from_crossings, time, np.sin(time)[:-1])
    assert raises(measure.frequency_from_crossings, [], [])
    bad = np.sin(2 * math.pi * 5e9 * time)
    bad[10] = np.nan
    assert raises(measure.frequency_from_crossings, time, bad)
    assert raises(measure.frequency_from_crossings, time[::-1], np.sin(2 * math.pi * 5e9 * time))


def test_large_signal_capacitance():
    offsets, weights = measure.large_signal_points(0.5, 8)
    assert abs(weights.sum() - 1.0) < 1e-12
    assert abs(measure.large_signal_capacitance(np.full(8, 2e-15), weights) - 2e-15) < 1e-27
    # C = C0 + k v^2 gives C0 + k A^2 / 4 for the fundamental current
    curved = 1e-15 + 4e-15 * offsets ** 2
    assert abs(measure.large_signal_capacitance(curved, weights) - (1e-15 + 4e-15 * 0.25 / 4)) < 1e-20
    assert raises(measure.large_signal_capacitance, [1.0, 2.0], [1.0])
    assert raises(measure.large_signal_points, 0.0, 8)


def test_code_capacitance_superposition():
    steps = [-1.0, -2.0, -4.0]
    assert measure.code_capacitance(10.0, steps, 0) == 10.0
    assert measure.code_capacitance(10.0, steps, 5) == 5.0
    assert measure.code_capacitance(10.0, steps, 7) == 3.0


def test_frequency_of_lc():
    assert abs(measure.frequency_of(1.1258e-12, 0.9e-9) - 5.0e9) < 5e6
    assert raises(measure.frequency_of, -1e-12, 0.9e-9)


def test_step_extremes_picks_worst_in_both_orders():
    low, high = measure.step_extremes([0.0, 1.0, 1.5, 4.0])
    assert abs(low - 0.5 / (4 / 3)) < 1e-12 and abs(high - 2.5 / (4 / 3)) < 1e-12
    low, high = measure.step_extremes([0.0, 2.5, 3.0, 4.0])
    assert abs(low - 0.5 / (4 / 3)) < 1e-12 and abs(high - 2.5 / (4 / 3)) < 1e-12
    low, _ = measure.step_extremes([0.0, 2.0, 1.8, 4.0])
    assert low < 0
    assert raises(measure.step_extremes, [4.0, 3.0, 2.0])
    assert raises(measure.step_extremes, [1.0])
    assert raises(measure.step_extremes, [0.0, float("nan"), 2.0])


def test_smallest_overlap_both_orders_and_window():
    band_low = [4.80e9, 4.90e9, 5.00e9, 5.20e9]
    band_high = [4.95e9, 5.03e9, 5.12e9, 5.30e9]
    # pairs: 0-1 overlap 50 MHz, 1-2 30 MHz, 2-3 -80 MHz (band 3 outside, band 2 inside)
    assert abs(measure.smallest_overlap(band_low, band_high, 4.90e9, 5.10e9) + 80e6) < 1
    assert abs(measure.smallest_overlap(band_low[:3], band_high[:3], 4.90e9, 5.10e9) - 30e6) < 1
    swapped_high = [4.93e9, 5.05e9, 5.12e9]
    assert abs(measure.smallest_overlap(band_low[:3], swapped_high, 4.90e9, 5.10e9) - 30e6) < 1
    assert raises(measure.smallest_overlap, band_low, band_high[:2], 4.9e9, 5.1e9)
    assert raises(measure.smallest_overlap, [6.0e9, 6.1e9], [6.05e9, 6.2e9], 4.9e9, 5.1e9)


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("ok")

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import bench  # noqa: E402
import loop_measure as measure  # noqa: E402


def raises(function, *arguments):
    try:
        function(*arguments)
    except ValueError:
        return True
    return False


def sine(frequency, stop, step=1e-12, phase=0.0):
    time = np.arange(0.0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


def test_crossings_of_a_sine():
    time, values = sine(5e9, 2e-9, phase=np.pi / 2)
    up = bench.crossings(time, values, 0.0)
    down = bench.crossings(time, values, 0.0, rising=False)
    assert np.allclose(up, 150e-12 + 200e-12 * np.arange(10), atol=0.05e-12)
    assert np.allclose(down, 50e-12 + 200e-12 * np.arange(10), atol=0.05e-12)


def test_crossings_sample_at_the_level_counts_below():
    # a logic waveform that rests on the threshold gives one edge each way, not two
    time = np.arange(6) * 1e-12
    values = np.array([0.0, 0.6, 1.2, 0.6, 0.0, 0.6])
    assert np.allclose(bench.crossings(time, values, 0.6), [1e-12], rtol=0, atol=1e-18)
    assert np.allclose(bench.crossings(time, values, 0.6, rising=False), [3e-12], rtol=0, atol=1e-18)


def test_crossings_reject_garbled_input():
    time, values = sine(5e9, 1e-9)
    broken = values.copy()
    broken[40] = np.nan
    assert raises(bench.crossings, time, broken, 0.0)
    assert raises(bench.crossings, time[:-1], values, 0.0)
    assert raises(bench.crossings, time[::-1], values, 0.0)
    assert raises(bench.crossings, [], [], 0.0)


def test_frequency_of_edges():
    assert abs(bench.frequency(200e-12 * np.arange(50)) - 5e9) < 1e3
    assert abs(bench.frequency(400e-12 * np.arange(50)) - 2.5e9) < 1e3
    assert raises(bench.frequency, [1e-9, 2e-9])
    assert raises(bench.frequency, [3e-9, 2e-9, 1e-9])


def test_cycles_per_period_counts_32_not_16_or_64():
    tank = 200e-12 * np.arange(1, 400) + 13e-12
    divided = 32 * 200e-12 * np.arange(1, 12) + 50e-12
    assert list(measure.cycles_per_period(tank, divided)) == [32] * 10
    half = 16 * 200e-12 * np.arange(1, 20) + 50e-12
    assert list(measure.cycles_per_period(tank, half)) == [16] * 18
    slow = np.delete(tank, 100)
    counts = measure.cycles_per_period(slow, divided)
    assert sorted(counts)[0] == 31 and sorted(counts)[-1] == 32


def test_cycles_per_period_missing_input():
    assert raises(measure.cycles_per_period, [], [1e-9, 2e-9])
    assert raises(measure.cycles_per_period, 200e-12 * np.arange(100), [1e-9])


def test_phase_error_sign():
    reference = 12.8e-9 * np.arange(1, 6)
    fast = reference - 30e-12          # feedback edge first: oscillator fast
    slow = reference + 20e-12
    assert np.allclose(measure.phase_errors(reference, fast, 1e-9), 30e-12, atol=1e-15)
    assert np.allclose(measure.phase_errors(reference, slow, 1e-9), -20e-12, atol=1e-15)
    assert raises(measure.phase_errors, reference, [], 1e-9)
    assert raises(measure.phase_errors, reference, reference + 2e-9, 1e-9)


def test_correction_half_the_change_of_the_difference():
    high = np.array([40, 38, 31, 24, 18, 13]) * 1e-12
    low = np.array([-40, -39, -33, -27, -20, -16]) * 1e-12
    assert abs(measure.correction(high, low) - 0.5 * (80e-12 - 29e-12)) < 1e-16


def test_correction_cancels_common_drift():
    drift = 3e-12 * np.arange(6)
    high = np.array([40, 36, 30, 24, 19, 15]) * 1e-12
    low = -high
    assert abs(measure.correction(high + drift, low + drift) - measure.correction(high, low)) < 1e-16


def test_correction_sign_and_garbled_input():
    growing = np.array([40, 44, 50]) * 1e-12
    assert measure.correction(growing, -growing) < 0
    assert raises(measure.correction, -growing, growing)              # runs swapped
    assert raises(measure.correction, growing, -growing[:2])
    assert raises(measure.correction, [40e-12], [-40e-12])
    assert raises(measure.correction, [40e-12, np.nan], [-40e-12, -30e-12])


def test_thermometer():
    bits = np.zeros((3, 12))
    bits[0, :4] = 1.2
    bits[1, :] = 1.2
    assert list(measure.thermometer(bits, 0.6)) == [4, 12, 0]
    assert raises(measure.thermometer, np.zeros((2, 11)), 0.6)
    bits[2, 3] = np.nan
    assert raises(measure.thermometer, bits, 0.6)


def test_signed_reading():
    readings = measure.signed_reading([4, 4, 1, 0, 12], [True, False, True, False, False])
    assert list(readings) == [3.5, -3.5, 0.5, 0.0, -11.5]
    assert raises(measure.signed_reading, [13], [True])
    assert raises(measure.signed_reading, [3, 4], [True])


def test_tdc_transfer_known_zero_and_step():
    offsets = np.arange(-60e-12, 61e-12, 10e-12)
    step, zero = 9e-12, 15e-12
    q = np.minimum(np.ceil(np.abs(offsets - zero) / step), 12).astype(int)
    readings = measure.signed_reading(q, offsets > zero)
    fitted_zero, fitted_step = measure.tdc_transfer(offsets, readings, q)
    assert abs(fitted_zero - zero) < 2e-12
    assert abs(fitted_step - step) < 1e-12
    assert raises(measure.tdc_transfer, offsets, -readings, q)          # sign swapped
    assert raises(measure.tdc_transfer, offsets[:3], readings[:3], q[:3])
    assert raises(measure.tdc_transfer, offsets, readings, q[:-1])


def test_common_drift_from_the_mean_of_the_runs():
    times = 12.8e-9 * np.arange(6) + 20e-9
    drift = 80e-6 * (times - times[0])                       # 80 ppm fast: about 1 ps an update
    high = np.array([49, 44, 37, 31, 26, 22]) * 1e-12
    assert abs(measure.common_drift(times, high + drift, -high + drift) - 80e-6) < 1e-9
    assert abs(measure.common_drift(times, high - drift, -high - drift) + 80e-6) < 1e-9
    assert abs(measure.common_drift(times, high, -high)) < 1e-9


def test_common_drift_garbled_input():
    times = 12.8e-9 * np.arange(6)
    errors = np.zeros(6)
    assert raises(measure.common_drift, times[:2], errors[:2], errors[:2])
    assert raises(measure.common_drift, times, errors, errors[:5])
    assert raises(measure.common_drift, times[::-1], errors, errors)
    broken = errors.copy()
    broken[3] = np.nan
    assert raises(measure.common_drift, times, broken, errors)


def test_cycle_position_across_a_cycle_edge():
    # a divided edge one period behind its cycle edge reads the same count in a slow and a fast run
    slow = 202e-12 * np.arange(100) + 100e-12
    fast = 199e-12 * np.arange(100) + 100e-12
    late_slow = slow[67] + 197e-12
    late_fast = fast[67] + 200e-12
    assert np.searchsorted(slow, late_slow) != np.searchsorted(fast, late_fast)
    assert abs(measure.cycle_position(slow, late_slow) - measure.cycle_position(fast, late_fast)) < 0.05
    assert abs(measure.cycle_position(slow, slow[10] + 101e-12) - 10.5) < 1e-9
    assert raises(measure.cycle_position, slow, 0.0)
    assert raises(measure.cycle_position, slow, 1e-6)
    assert raises(measure.cycle_position, slow[::-1], 5e-9)


if __name__ == "__main__":
    tests = [value for name, value in sorted(globals().items()) if name.startswith("test_")]
    for test in tests:
        test()
    print(f"{len(tests)} tests passed")

import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import tdc_measure as measure  # noqa: E402


def raises(function, *args):
    try:
        function(*args)
    except ValueError:
        return True
    return False


def ideal_transfer(offsets, step, zero=0.0):
    """q = min(ceil(|dt| / step), 12) with the sign of dt, as the block is specified."""
    dt = np.asarray(offsets) - zero
    q = np.minimum(np.ceil(np.abs(dt) / step), 12).astype(int)
    bits = (np.arange(12)[None, :] < q[:, None]).astype(int)
    lead = (dt > 0).astype(int)
    return bits, lead


def sweep():
    fine = np.arange(-165e-12, 165.1e-12, 11e-12)
    coarse = np.array([-11e-9, -4.5e-9, -0.3e-9, 0.3e-9, 4.5e-9, 11e-9])
    return np.sort(np.concatenate([fine, coarse]))


def test_crossings_and_frequency_of_a_clock():
    time = np.arange(0, 100e-9, 5e-12)
    clock = 0.6 + 0.6 * np.sign(np.sin(2 * math.pi * 78.125e6 * time + 0.1))
    rises = measure.crossings(time, clock, 0.6)
    assert abs(measure.frequency_mhz(rises) - 78.125) < 0.05
    falls = measure.crossings(time, clock, 0.6, rising=False)
    assert abs(falls[falls > rises[0]][0] - rises[0] - 6.4e-9) < 20e-12


def test_delays_pair_each_edge_with_the_one_before():
    sources = np.array([1e-9, 13.8e-9, 26.6e-9])
    assert abs(measure.delays(sources, sources + 150e-12) - 150e-12) < 1e-15
    assert raises(measure.delays, sources, sources - 150e-12)


def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    assert abs(measure.mean_power(time, np.full(101, -1e-3), 1.2) - 1.2e-3) < 1e-12


def test_known_step_and_sign():
    offsets = sweep()
    bits, lead = ideal_transfer(offsets, 10e-12, zero=3e-12)
    codes = measure.signed_code(bits, lead)
    assert measure.reversals(offsets, codes) == 0
    assert codes[0] == -12 and codes[-1] == 12
    assert abs(measure.mean_step(offsets, codes) - 10e-12) < 0.6e-12
    found = measure.thresholds(offsets, codes)
    assert abs(measure.step_from_thresholds(found) - 10e-12) < 1.2e-12
    assert abs(found[2] - 13e-12) < 6e-12 and abs(found[-2] + 7e-12) < 6e-12


def test_twice_the_step_is_seen():
    offsets = sweep()
    bits, lead = ideal_transfer(offsets, 20e-12)
    step = measure.mean_step(offsets, measure.signed_code(bits, lead))
    assert abs(step - 20e-12) < 1.5e-12


def test_swapped_sign_gives_reversals():
    offsets = sweep()
    bits, lead = ideal_transfer(offsets, 10e-12)
    codes = measure.signed_code(bits, 1 - lead)
    assert measure.reversals(offsets, codes) > 10
    assert raises(measure.mean_step, offsets, codes)


def test_one_wrong_lead_is_one_reversal():
    offsets = sweep()
    bits, lead = ideal_transfer(offsets, 10e-12)
    lead[np.argmin(np.abs(offsets - 50e-12))] = 0
    assert measure.reversals(offsets, measure.signed_code(bits, lead)) == 1


def test_missing_or_garbled_input_raises():
    offsets = sweep()
    bits, lead = ideal_transfer(offsets, 10e-12)
    codes = measure.signed_code(bits, lead)
    assert raises(measure.crossings, [], [], 0.6)
    assert raises(measure.crossings, [0, 1e-9, 0.5e-9], [0, 1, 0], 0.6)
    assert raises(measure.frequency_mhz, [1e-9, 2e-9])
    assert raises(measure.signed_code, bits[:, :11], lead)
    assert raises(measure.signed_code, bits * 2, lead)
    assert raises(measure.reversals, offsets[:-1], codes)
    assert raises(measure.mean_step, offsets, np.full(offsets.shape, 12))
    assert raises(measure.mean_step, offsets, np.where(np.arange(offsets.size) == 3, np.nan, codes))
    assert raises(measure.step_from_thresholds, {2: 1e-11})
    assert raises(measure.mean_power, [0, 1e-9], [1e-3], 1.2)


if __name__ == "__main__":
    for name, function in list(globals().items()):
        if name.startswith("test_"):
            function()
    print("ok")

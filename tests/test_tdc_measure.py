import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import bench  # noqa: E402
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


def test_probe_labels():
    assert bench.label("v(xdut.up)") == "xdut.up"
    assert bench.label("i(vdd)") == "vdd"
    assert bench.label("clk_ref2") == "clk_ref2"


def test_delays_pair_each_edge_with_the_one_before():
    sources = np.array([1e-9, 13.8e-9, 26.6e-9])
    assert abs(bench.delays(sources, sources + 150e-12) - 150e-12) < 1e-15
    assert raises(bench.delays, sources, sources - 150e-12)


def test_power_of_a_constant_current():
    time = np.linspace(0, 10e-9, 101)
    assert abs(bench.mean_power(time, np.full(101, -1e-3), 1.2) - 1.2e-3) < 1e-12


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


def test_balance_takes_the_pfd_interval_off_the_offset():
    rise, edge = 100e-9, 99.85e-9
    up, down = [12e-9, 99.95e-9, 112e-9], [100.03e-9]
    assert abs(measure.balance(rise, edge, up, down) - (150e-12 - 80e-12)) < 1e-16
    assert abs(measure.balance(rise, edge, [100.03e-9], [99.95e-9]) - (150e-12 + 80e-12)) < 1e-16


def test_step_from_the_line_taps():
    rise = 50e-9
    slow = rise + 0.3e-9 + 90e-12 * np.arange(11)
    fast = rise + 0.35e-9 + 80e-12 * np.arange(11)
    step = measure.line_step([slow[0] - 12.8e-9, slow[0]], [slow[10]], [fast[0]], [fast[10]], rise, 10)
    assert abs(step - 10e-12) < 1e-16


def test_stage_steps_from_every_tap():
    rise = 50e-9
    slow = rise + 0.3e-9 + np.concatenate([[0], np.cumsum(np.full(11, 90e-12))])
    fast = rise + 0.35e-9 + np.concatenate([[0], np.cumsum(np.full(11, 80e-12))])
    slow[6:] += 4e-12
    steps = measure.stage_steps([[s] for s in slow], [[f - 12.8e-9, f] for f in fast], rise)
    assert steps.shape == (11,)
    assert abs(steps[5] - 14e-12) < 1e-16 and all(abs(s - 10e-12) < 1e-16 for k, s in enumerate(steps) if k != 5)
    assert raises(measure.stage_steps, [[s] for s in slow], [[f] for f in fast[:-1]], rise)
    assert raises(measure.stage_steps, [[s] for s in slow[::-1]], [[f] for f in fast], rise)


def test_bins_of_an_even_transfer():
    offsets = np.arange(-60e-12, 60.1e-12, 2e-12) + 0.7e-12
    bits, lead = ideal_transfer(offsets, 10e-12)
    found = measure.bins(offsets, measure.signed_code(bits, lead))
    assert [c for c, _ in found] == [-5, -4, -3, -2, -1, 1, 2, 3, 4, 5, 6]
    assert all(abs(w - 10e-12) < 2.1e-12 for _, w in found)


def test_bins_show_a_narrow_first_bin_and_a_skipped_code():
    offsets = np.arange(-60e-12, 60.1e-12, 1e-12) + 0.5e-12
    bits, lead = ideal_transfer(offsets, 10e-12)
    codes = measure.signed_code(bits, lead)
    codes[(offsets > 6e-12) & (offsets < 10e-12)] = 2
    codes[(offsets > 30e-12) & (offsets < 40e-12)] = 5
    found = dict(measure.bins(offsets, codes))
    assert abs(found[1] - 6e-12) < 1.1e-12 and abs(found[2] - 14e-12) < 1.1e-12
    assert found[4] == 0 and abs(found[5] - 20e-12) < 1.1e-12 and abs(found[-1] - 10e-12) < 1.1e-12


def test_missing_or_garbled_input_raises():
    offsets = sweep()
    bits, lead = ideal_transfer(offsets, 10e-12)
    codes = measure.signed_code(bits, lead)
    assert raises(measure.balance, 10e-9, 9.9e-9, [], [10.1e-9])
    assert raises(measure.line_step, [1e-9], [2e-9], [1e-9], [], 1e-9, 10)
    assert raises(measure.bins, offsets[:-1], codes)
    assert raises(measure.signed_code, bits[:, :11], lead)
    assert raises(measure.signed_code, bits * 2, lead)
    assert raises(measure.reversals, offsets[:-1], codes)
    assert raises(measure.mean_step, offsets, np.full(offsets.shape, 12))
    assert raises(measure.mean_step, offsets, np.where(np.arange(offsets.size) == 3, np.nan, codes))
    assert raises(measure.step_from_thresholds, {2: 1e-11})
    assert raises(bench.mean_power, [0, 1e-9], [1e-3], 1.2)


if __name__ == "__main__":
    for name, function in list(globals().items()):
        if name.startswith("test_"):
            function()
    print("ok")

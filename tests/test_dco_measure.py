import math
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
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
    frequency = measure.window_frequency(time, signal, 1e-9)
    assert abs(frequency - 5.0e9) < 1e6
    slower = measure.window_frequency(time, 0.5 * np.sin(2 * math.pi * 2.5e9 * time), 0.0)
    assert abs(slower - 2.5e9) < 1e6


def test_frequency_ignores_sign_and_offset_of_start():
    time = np.arange(0, 4e-9, 2e-12)
    inverted = -np.sin(2 * math.pi * 4.6e9 * time)
    assert abs(measure.window_frequency(time, inverted) - 4.6e9) < 1e6


def test_frequency_garbled_input_raises():
    time = np.arange(0, 1e-9, 2e-12)
    assert raises(measure.window_frequency, time, np.ones_like(time))
    assert raises(measure.window_frequency, time, np.sin(time)[:-1])
    assert raises(measure.window_frequency, [], [])
    bad = np.sin(2 * math.pi * 5e9 * time)
    bad[10] = np.nan
    assert raises(measure.window_frequency, time, bad)
    assert raises(measure.window_frequency, time[::-1], np.sin(2 * math.pi * 5e9 * time))


def test_trap_correction_known_answer():
    step = 4e-12
    true = 5.0e9
    simulated = 2 * math.atan(math.pi * true * step) / (2 * math.pi * step)
    assert abs(simulated / true - 1 + (2 * math.pi * true * step) ** 2 / 12) < 5e-6
    assert abs(measure.trap_true_frequency(simulated, np.full(500, step)) - true) < 50
    # half the steps at 1 ps: a quarter of the phase error there
    steps = np.array([4e-12, 1e-12] * 200)
    phase = 2 * np.arctan(math.pi * true * steps).sum()
    simulated = phase / (2 * math.pi * steps.sum())
    assert abs(measure.trap_true_frequency(simulated, steps) - true) < 50
    assert abs(measure.trap_true_frequency(simulated, np.full(400, 1e-12)) - true) > 1e6
    assert raises(measure.trap_true_frequency, 5e9, [])
    assert raises(measure.trap_true_frequency, 5e9, [4e-12, -1e-12])
    assert raises(measure.trap_true_frequency, -5e9, [4e-12])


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


def trap_run(frequency, steps, chirp=0.0, relative=None):
    """A resonance as trap integrates it at these steps: 2 atan(w h / 2) of phase a step. chirp raises
    the frequency linearly over the run (relative change at the end); relative(time) sets the
    relative change at each time instead."""
    time = np.concatenate([[0.0], np.cumsum(steps)])
    change = relative(time) if relative else chirp * time / time[-1]
    omega = 2 * math.pi * frequency * (1 + change)
    phase = np.concatenate([[0.0], np.cumsum(2 * np.arctan(omega[:-1] * np.asarray(steps) / 2))])
    return time, np.sin(phase)


def test_true_drift_ignores_a_change_of_step():
    # 8 ps, then 2 ps after a restart: trap's error falls from 0.5 % to 0.03 %
    steps = np.concatenate([np.full(400, 8e-12), np.full(1600, 2e-12)])
    time, signal = trap_run(5e9, steps)
    assert abs(measure.period_drift(time, signal, 0.0)) > 3e-3
    assert abs(measure.true_period_drift(time, signal, 0.0)) < 5e-6


def test_true_drift_keeps_a_real_chirp_and_its_sign():
    steps = np.full(800, 8e-12)
    time, signal = trap_run(5e9, steps, chirp=200e-6)
    drift = measure.true_period_drift(time, signal, 0.0)
    assert -130e-6 < drift < -70e-6, drift
    time, signal = trap_run(5e9, steps, chirp=-200e-6)
    assert 70e-6 < measure.true_period_drift(time, signal, 0.0) < 130e-6
    assert raises(measure.true_period_drift, time, np.ones_like(time), 0.0)


def test_true_frequency_reads_its_window_only():
    time, signal = trap_run(5e9, np.full(2000, 8e-12))
    assert abs(measure.true_frequency(time, signal, 7e-9, 9e-9) - 5e9) < 25e3
    # 4.9 GHz up to 10 ns, 5.0 GHz after: each window sees its own frequency
    time, signal = trap_run(5e9, np.full(2000, 8e-12), relative=lambda t: np.where(t < 10e-9, -0.02, 0.0))
    assert abs(measure.true_frequency(time, signal, 7e-9, 9e-9) - 4.9e9) < 25e3
    assert abs(measure.true_frequency(time, signal, 12e-9, 15.9e-9) - 5.0e9) < 25e3
    assert raises(measure.true_frequency, time, signal, 14e-9, 17e-9)
    assert raises(measure.true_frequency, time, signal, 9e-9, 7e-9)
    assert raises(measure.true_frequency, time, signal[:-1], 7e-9, 9e-9)
    assert raises(measure.true_frequency, time, np.zeros_like(signal), 7e-9, 9e-9)


def test_largest_drift_known_answer_and_sign():
    # f = 5 GHz (1 + c exp(-t / 2 ns)): the mean of c exp(-t / 2 ns) over 8 to 9 ns less its mean over
    # 13 to 16 ns is c (0.014414 - 0.000779), 136 ppm for c = 0.01. The edges of a 1 ns window span
    # about 0.8 ns of it, so the reading is a few ppm lower. 4 ps steps as in the bench: at 8 ps the
    # linear interpolation of five edges scatters by about 25 ppm.
    steps = np.full(4000, 4e-12)
    settling = lambda t: 0.01 * np.exp(-t / 2e-9)  # noqa: E731
    time, signal = trap_run(5e9, steps, relative=settling)
    drift = measure.largest_drift(time, signal, 8e-9, 1e-9, 13e-9)
    assert 118e-6 < drift < 148e-6, drift
    time, signal = trap_run(5e9, steps, relative=lambda t: -settling(t))
    assert -148e-6 < measure.largest_drift(time, signal, 8e-9, 1e-9, 13e-9) < -118e-6


def test_largest_drift_finds_a_late_peak_of_either_sign():
    # settled at 8 ns, then 80 ppm off from 9.5 to 10.5 ns: one window sees all of it
    steps = np.full(4000, 4e-12)
    for sign in (1, -1):
        bump = lambda t: np.where((t > 9.5e-9) & (t < 10.5e-9), sign * 80e-6, 0.0)  # noqa: E731
        time, signal = trap_run(5e9, steps, relative=bump)
        drift = measure.largest_drift(time, signal, 8e-9, 1e-9, 13e-9)
        assert 70e-6 < sign * drift < 90e-6, drift
    # a waveform that ends before the first window, or that does not oscillate, gives no drift
    assert raises(measure.largest_drift, time[time < 8.5e-9], signal[time < 8.5e-9], 8e-9, 1e-9, 6e-9)
    assert raises(measure.largest_drift, time, np.ones_like(signal), 8e-9, 1e-9, 13e-9)


def settled_stop(chirp, tau):
    """End time of the settle loop on a 5 GHz sine whose frequency falls as 1 + chirp exp(-t / tau)."""
    phase = f"2*pi*5e9*(time + {chirp}*{tau}*(1 - exp(-time/{tau})))"
    lines = ["* settle loop check", f"Blp lp 0 V=0.4*sin({phase})", "Vln ln 0 0", ".control",
             "set wr_singlescale", "set wr_vecnames"] + dco.settle_lines(dco.T_STOP) \
        + ["wrdata settle.txt v(lp)", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        pathlib.Path(folder, "settle.cir").write_text("\n".join(lines) + "\n")
        result = subprocess.run(["ngspice", "-b", "settle.cir"], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        data = np.loadtxt(pathlib.Path(folder, "settle.txt"), skiprows=1)
    return data[-1, 0], data


def test_settle_loop_stops_at_first_settled_check():
    # five cycles from each half of the last 3 ns: 45 ppm at T_STOP and 25 ppm 1.5 ns later
    stop, data = settled_stop(0.03 * np.exp((dco.T_STOP - 14e-9) / 2e-9), 2e-9)
    assert abs(stop - (dco.T_STOP + dco.EXTEND)) < 0.05e-9, stop
    time, signal = data[:, 0], data[:, 1]
    assert abs(measure.period_drift(time, signal, stop - dco.T_READ)) < dco.CHECK_SHARE * dco.DRIFT_LIMIT
    early = time <= dco.T_STOP
    assert abs(measure.period_drift(time[early], signal[early], dco.T_STOP - dco.T_READ)) \
        > dco.CHECK_SHARE * dco.DRIFT_LIMIT


def test_settle_loop_is_bounded_and_quiet_runs_stop_at_once():
    stop, _ = settled_stop(2e-2, 100e-9)
    assert abs(stop - (dco.T_STOP + dco.EXTENSIONS * dco.EXTEND)) < 0.05e-9, stop
    stop, _ = settled_stop(1e-4, 1e-9)
    assert abs(stop - dco.T_STOP) < 0.05e-9, stop


if __name__ == "__main__":
    for name, test in list(globals().items()):
        if name.startswith("test_"):
            test()
    print("ok")

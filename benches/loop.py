import dataclasses
import pathlib
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
import loop_measure as measure  # noqa: E402
from bench import fail, log  # noqa: E402

LOGIC = bench.ROOT / "build" / "logic" / "loop_logic.vvp"
# ngspice lowercases the path in sim_args, so the logic is copied beside each deck and named alone
LOGIC_LOCAL = "loop_logic.vvp"
COIL = bench.ROOT / "spice" / "coil.spice"

F_TARGET = 5.0e9
T_REF = 6.4e-9
T_UPDATE = 2 * T_REF
MAX_STEP = 4e-12
SAMPLES = 6                      # TDC samples over ten reference cycles
START_ERROR = 4.5                # TDC steps, either side of the lock point; mid-bin at dither level 0
GAIN_UNIT = 2 ** -15             # the logic takes G in the trim's 15 fractional bits

SEARCH_STOP = 5e-9
FINE_LOW, FINE_HIGH = 64, 192    # free runs either side of the preset
SETTLED = 8e-9                   # frequency window at the end of a free run
RESTART_AT = 1.35e-9             # div_restart reaches the divider mid-way between two CML clock rises
# The tank starts near full swing and the DCO settles to 50 ppm 8 ns after its swing reaches 90 %.
# The restart puts div64 rises near 7.7 and 20.5 ns; the aligned edge is the second, and the free
# runs read the frequency after it. It also lies far from the first, whose pair the TDC's hold would
# still clear.
ALIGN_AFTER = 12e-9
FREE_STOP = 28e-9
DRIFT_WINDOW = 1e-9              # free-run frequency windows, against the last SETTLED
REF_DELAY = 0.5e-9
# clk_ref2 minus div64 at the TDC pins in the calibration run; the TDC's own paths put its zero
# away from 0 ps (+130 ps at tt in its first cut), so the sweep is wide
CAL_OFFSETS = np.arange(-150e-12, 451e-12, 30e-12)
TDC_LEAD = 4e-9                  # TDC enabled this long before the aligned edge
READ_AFTER = 3.5e-9              # TDC word settled this long after its clk_ref2 edge
# With 1e12 shunts no stepping finds the whole IP's operating point at tt. KLU and source stepping
# alone find it at every corner, where gmin stepping only failed before source stepping took over.
OPERATING_POINT = ".options rshunt=1e10 klu gminsteps=0"

BITS_Q = [f"q{i}" for i in range(12)]
BITS_C = [f"c{i}" for i in range(6)]
BITS_F = [f"f{i}" for i in range(8)]


def vector(prefix, width):
    return [f"{prefix}{i}" for i in reversed(range(width))]


def deck(name, env, coarse, fine, ref_delay, tdc_at, stop, gain=None):
    """Whole IP on transistors with txclk_ctrl through d_cosim. With gain (the loop gain per update G),
    a closed run: the logic tracks from its presets with gains set for that G. Without it the logic
    holds the presets, as in manual mode. With tdc_at None, the TDC is replaced by its div64 input
    gate and the reference is left out."""
    lines = [
        f"loop {name}",
        f".include {env.header}",
        f".include {env.netlist}",
        f".include {COIL}",
        "",
        "* SUPPLY AND ENABLES",
        "Vdd vdd 0 {vdd}",
        "Xbias vdd ib_dco ib_div ib_buf vdd 0 bias",
        "",
        "* OSCILLATOR, DIVIDER, OUTPUT BUFFER",
        "Xdco lp ln ib_dco " + " ".join(BITS_C + BITS_F) + " vdd vdd 0 dco_core",
        "Xcoil lp ln 0 coil l=0.9n q=10",
        "Xdiv lp ln ib_div vdd restart div32 div64 vdd 0 divider",
        "* the divider's master latch starts balanced: a small kick sets which way it falls, or the",
        "* tank's start decides it and the first div64 edge moves with the code (ss_hot)",
        f"Ikick_div xdiv.mn xdiv.mp {bench.DIVIDER_KICK}",
        "Xbuf lp ln ib_buf vdd clk_p clk_n vdd 0 outbuf",
        "Cload_p clk_p 0 50f",
        "Cload_n clk_n 0 50f",
        "Cw_p clk_p 0 20f  $ wire estimate",
        "Cw_n clk_n 0 20f  $ wire estimate",
        "",
    ]
    if tdc_at is None:
        lines += [
            "* TDC input gate as the div64 load; the TDC does not act on a free run",
            "Xdiv_load div_load div64 vdd 0 sg13g2_inv_1",
        ]
        tdc_nodes = ["0"] * 14
    else:
        lines += ["* REFERENCE 156.25 MHz"] + reference(ref_delay) + [
            "",
            "* TDC",
            "* The enable stays a bench source: it rises between edge pairs, so the PFD's first pair is",
            "* the aligned one. The logic's div_restart holds the PFD through hold as it restarts the divider.",
        ] + tdc(f"{tdc_at:.6e}", "restart", "dither0", "dither1")
        tdc_nodes = ["clk_ref2", "lead"] + vector("q", 12)

    # presets through the simulator's arguments, loaded by the wrapper as reset ends
    arguments = [LOGIC_LOCAL, f"+coarse={coarse}", f"+fine={fine}", f"+restart={round(RESTART_AT * 1e12)}"]
    if tdc_at is not None:
        arguments.append(f"+dither={round(tdc_at * 1e12)}")
    if gain is not None:
        arguments += [f"+gain={round(gain / GAIN_UNIT)}", "+track"]
    analog_in = [tdc_nodes[0], "rst_src", "div32", "div64"] + tdc_nodes[1:]
    digital_in = [f"d_in{i}" for i in range(len(analog_in))]
    codes_out = vector("dc", 6) + vector("df", 8) + ["drestart", "ddither1", "ddither0"]
    driven = BITS_C + BITS_F + ["restart", "dither1", "dither0"]
    level = 0.5 * env.vdd
    lines += [
        "",
        "* LOGIC",
        "* reset pulses high then low, so the logic sees a falling edge after time zero, and the presets",
        "* load as it rises",
        "Vrst rst_src 0 PWL(0 {vdd} 2p {vdd} 4p 0 6p 0 8p {vdd})",
        f"Ain [{' '.join(analog_in)}] [{' '.join(digital_in)}] to_logic",
        f".model to_logic adc_bridge in_low={level} in_high={level} rise_delay=1p fall_delay=1p",
        "* the lock flag stays open",
        f"Alogic [{' '.join(digital_in)}] [{' '.join(codes_out)} lock] logic",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[" + " ".join(f'"{a}"' for a in arguments)
        + "] delay=100p  $ flop clock to output",
        f"Aout [{' '.join(codes_out)}] [{' '.join(vector('ac', 6) + vector('af', 8) + ['arestart', 'adither1', 'adither0'])}] "
        "from_logic",
        ".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p",
        "* every logic output through two kit inverters, so no ideal source drives a block",
    ]
    for bit in driven:
        lines.append(f"Xb1{bit} b{bit} a{bit} vdd 0 sg13g2_inv_1")
        lines.append(f"Xb2{bit} {bit} b{bit} vdd 0 sg13g2_inv_2")

    saved = ["lp", "ln", "div32", "div64"] + BITS_F + BITS_C + ["restart"]
    if tdc_at is not None:
        saved += ["clk_ref2", "lead", "dither0", "dither1"] + BITS_Q
    lines += [
        "",
        "* START: blocks enabled at the operating point, where the divider's bias settles;",
        "* 0.1 V across the coil sets 35 mA, the current of a 1 V swing",
        ".ic v(lp)={0.5*vdd+0.05} v(ln)={0.5*vdd-0.05}",
        "* the bias enable inverter sits at its trip point while the sources step",
        ".nodeset v(xbias.enb)=0",
    ]
    return transient(lines, name, stop, f"{MAX_STEP:.1e}", saved)


def transient(lines, name, stop, step, saved):
    """The deck's lines closed by a trap transient that writes the saved nodes."""
    nodes = " ".join(f"v({node})" for node in saved)
    lines = lines + [
        OPERATING_POINT,
        ".options method=trap",
        f".tran 1p {stop:.6e} 0 {step}",
        f".save {nodes}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {name}.txt {nodes}",
        ".endc",
        ".end",
    ]
    return name, "\n".join(lines) + "\n", saved


def reference(delay):
    """Reference source through two kit inverters."""
    return [
        f"Vref ref_src 0 PULSE(0 {{vdd}} {delay:.6e} 40p 40p {T_REF / 2 - 40e-12:.6e} {T_REF:.6e})",
        "Xref1 ref_b ref_src vdd 0 sg13g2_inv_1",
        "Xref2 ref ref_b vdd 0 sg13g2_inv_1",
    ]


def tdc(enable_at, hold="0", dither0="0", dither1="0"):
    """TDC enabled through two kit inverters at enable_at, its outputs loaded as the logic loads them."""
    lines = [
        f"Vtdc_src tdc_src 0 PULSE(0 {{vdd}} {enable_at} 40p 40p 1 2)",
        "Xtdc1 tdc_b tdc_src vdd 0 sg13g2_inv_1",
        "Xtdc2 en_tdc tdc_b vdd 0 sg13g2_inv_1",
        f"Xtdc ref div64 en_tdc {hold} {dither0} {dither1} clk_ref2 " + " ".join(BITS_Q) + " lead vdd 0 tdc",
    ]
    return lines + [f"Cin_{node} {node} 0 2f  $ logic flop input estimate" for node in ["clk_ref2", "lead"] + BITS_Q]


def simulate(folder, decks):
    """Run (name, text, saved) decks two at a time; returns the waveforms of each by name."""
    bench.run_decks(folder, [(name, text) for name, text, _ in decks])
    return {name: bench.waveforms(pathlib.Path(folder, f"{name}.txt"), saved) for name, _, saved in decks}


def calibration_deck(name, env, parity, delay, offsets):
    """TDC alone: div64 edges stepped across the clk_ref2 edges, to find the zero and the step."""
    lines = [
        f"loop {name}",
        f".include {env.header}",
        f".include {env.netlist}",
        "Vdd vdd 0 {vdd}",
    ] + reference(REF_DELAY)
    points = ["0 0"]
    for k, offset in enumerate(offsets):
        edge = REF_DELAY + (parity + 2 * (k + 1)) * T_REF + delay - offset
        points.append(f"{edge - 20e-12:.6e} 0 {edge + 20e-12:.6e} {{vdd}}")
        points.append(f"{edge + T_REF - 20e-12:.6e} {{vdd}} {edge + T_REF + 20e-12:.6e} 0")
    if len(points) == 1:
        points.append("1 0")
    lines += [
        f"Vdiv div_src 0 PWL({' '.join(points)})",
        "Xdiv1 div_b div_src vdd 0 sg13g2_inv_1",
        "Xdiv2 div64 div_b vdd 0 sg13g2_inv_1",
    ] + tdc("2n")
    stop = REF_DELAY + (parity + 2 * (len(offsets) + 1)) * T_REF + delay + T_REF
    return transient(lines, name, stop, "50p", ["div64", "clk_ref2", "lead"] + BITS_Q)


def tdc_readings(run, vdd, ref_edges):
    """Signed TDC reading (bin midpoint, TDC steps) once the word has settled after each edge."""
    times = np.asarray(ref_edges) + READ_AFTER
    if times[-1] > run["time"][-1]:
        raise ValueError("the run ends before the last TDC word settles")
    bits = np.array([[np.interp(t, run["time"], run[b]) for b in BITS_Q] for t in times])
    q = measure.thermometer(bits, 0.5 * vdd)
    lead = np.array([np.interp(t, run["time"], run["lead"]) > 0.5 * vdd for t in times])
    return q, lead, measure.signed_reading(q, lead)


def calibrate_tdc(run, vdd):
    """Zero (clk_ref2 minus div64 at the pins) and step of the TDC, from its unsaturated readings."""
    ref_edges = rising(run, "clk_ref2", vdd)
    div_edges = rising(run, "div64", vdd)
    if div_edges.size < 4:
        fail("TDC calibration: div64 edges missing")
    ref_edges = ref_edges[(ref_edges > div_edges[0] - 1e-9) & (ref_edges < div_edges[-1] + 1e-9)]
    offsets = measure.phase_errors(ref_edges, div_edges, T_REF / 2)
    q, lead, signed = tdc_readings(run, vdd, ref_edges)
    for offset, value, word in zip(offsets, signed, q):
        log(f"TDC calibration: clk_ref2 - div64 {offset * 1e12:+7.2f} ps -> {value:+5.1f} (q {word})")
    zero, step = measure.tdc_transfer(offsets, signed, q)
    if not 3e-12 < step < 40e-12:
        fail(f"TDC calibration: step {step * 1e12:.1f} ps is not a TDC step")
    return zero, step


def tank_edges(run):
    return bench.crossings(run["time"], run["lp"] - run["ln"], 0.0)


def tank_frequency(run, start):
    edges = tank_edges(run)
    edges = edges[edges > start]
    if edges.size < 10:
        fail("the DCO does not oscillate")
    return bench.frequency(edges)


def free_runs(env, codes, stop, tag, extra=(), tdc_at=None):
    """Runs with the logic holding each (coarse, fine) preset, then the extra decks' runs."""
    decks = [deck(f"{tag}_c{coarse}_f{fine}", env, coarse, fine, REF_DELAY, tdc_at, stop) for coarse, fine in codes]
    results = simulate(env.folder, list(extra) + decks)
    return [results[name] for name, _, _ in decks + list(extra)]


def reference_phase(env):
    """Delay from the reference source to clk_ref2 and the divide-by-2 phase, from the TDC alone."""
    probe = simulate(env.folder, [calibration_deck("tdc_probe", env, 0, 0.0, [])])["tdc_probe"]
    up = rising(probe, "clk_ref2", env.vdd)
    if up.size < 2:
        fail("clk_ref2 does not run")
    index = np.floor((up - REF_DELAY) / T_REF).astype(int)
    delay = up - REF_DELAY - index * T_REF
    if np.ptp(delay) > 5e-12 or np.any(np.diff(index) != 2):
        fail("clk_ref2 is not a steady divide-by-2 of the reference")
    log(f"clk_ref2 {delay.mean() * 1e12:.1f} ps after the reference, on edges of parity {index[0] % 2}")
    return index[0] % 2, delay.mean()


def free_reference_delay(runs, vdd, parity):
    """Delay from the reference source to clk_ref2 in the free runs, which run at the closed runs'
    step; the TDC alone runs at a 50 ps step, which moves the divide-by-2 flop's delay by some 17 ps."""
    up = np.concatenate([rising(run, "clk_ref2", vdd) for run in runs])
    up = up[up > FREE_STOP - SETTLED - T_UPDATE]
    index = np.floor((up - REF_DELAY) / T_REF).astype(int)
    delay = up - REF_DELAY - index * T_REF
    if up.size < 2 or np.any(index % 2 != parity) or np.ptp(delay) > 5e-12:
        fail("clk_ref2 in the free runs is not the TDC probe's steady divide-by-2 of the reference")
    return delay.mean()


def pick_preset(env, calibration):
    """Coarse band from short passes, then two free-running passes of the closing deck's length
    at fine codes either side of 5.000 GHz, read late, after the tank has settled."""
    low, high, calibrated = free_runs(env, [(24, 128), (40, 128)], SEARCH_STOP, "search", calibration)
    f_low, f_high = (tank_frequency(run, 2e-9) for run in (low, high))
    log(f"coarse 24: {f_low / 1e9:.5f} GHz, coarse 40: {f_high / 1e9:.5f} GHz")
    coarse_step = (f_high - f_low) / 16
    if coarse_step <= 0:
        fail("coarse code does not raise the frequency")
    coarse = int(np.clip(round(24 + (F_TARGET - f_low) / coarse_step), 0, 63))

    # a curved coarse law can miss the band by a few codes: move and try again
    for attempt in range(3):
        # Without the TDC, the reference and the logic the free runs read the tank about 0.15 % slow,
        # more than trap's step error can explain, so they carry them as the closed runs do.
        low, high = free_runs(env, [(coarse, FINE_LOW), (coarse, FINE_HIGH)], FREE_STOP, "free", tdc_at=2e-9)
        f_low, f_high = (tank_frequency(run, FREE_STOP - SETTLED) for run in (low, high))
        fine_step = (f_high - f_low) / (FINE_HIGH - FINE_LOW)
        log(f"coarse {coarse}: fine {FINE_LOW} {f_low / 1e9:.6f} GHz, fine {FINE_HIGH} "
            f"{f_high / 1e9:.6f} GHz, fine LSB {fine_step / 1e6:.3f} MHz (last {SETTLED * 1e9:.0f} ns)")
        if fine_step <= 0:
            fail("fine code does not raise the frequency")
        fine = int(round(FINE_LOW + (F_TARGET - f_low) / fine_step))
        if 8 <= fine <= 247:
            break
        move = int(round((fine - 128) * fine_step / coarse_step))
        move = move if move != 0 else (1 if fine > 128 else -1)
        if not 0 <= coarse + move <= 63:
            break
        coarse += move
    if not 8 <= fine <= 247:
        fail(f"5.000 GHz lies outside the fine range of coarse band {coarse} (fine {fine})")
    return coarse, fine, fine_step, low, high, calibrated


def rising(run, node, vdd):
    return bench.crossings(run["time"], run[node], 0.5 * vdd)


def main():
    env = bench.environment(needs=(COIL, LOGIC))
    env = dataclasses.replace(env, netlist=bench.merged_netlist(env.netlist, env.folder))
    vdd = env.vdd
    shutil.copy(LOGIC, env.folder / LOGIC_LOCAL)

    # PRESET AND FREE RUNS
    parity, delay = reference_phase(env)
    calibration = [calibration_deck("tdc_cal", env, parity, delay, CAL_OFFSETS)]
    coarse, fine, fine_step, low, high, calibrated = pick_preset(env, calibration)
    zero, step = calibrate_tdc(calibrated, vdd)
    gain = fine_step * T_UPDATE / (F_TARGET * step)
    log(f"TDC zero at clk_ref2 - div64 = {zero * 1e12:+.1f} ps, step {step * 1e12:.2f} ps; loop gain "
        f"per update G = {gain:.3f}")
    share = (fine - FINE_LOW) / (FINE_HIGH - FINE_LOW)
    f_low, f_high = (tank_frequency(run, FREE_STOP - SETTLED) for run in (low, high))
    probe_delay, delay = delay, free_reference_delay((low, high), vdd, parity)
    log(f"clk_ref2 {delay * 1e12:.1f} ps after the reference in the free runs ({(delay - probe_delay) * 1e12:+.1f} ps "
        f"from the TDC alone)")
    log(f"preset coarse {coarse} fine {fine}: {(f_low + share * (f_high - f_low)) / 1e9:.6f} GHz "
        f"over the last {SETTLED * 1e9:.0f} ns of the free runs")

    # the two free runs start alike; the preset's div64 edges lie between theirs, in proportion
    # to the code, because the tank phase is linear in the bank code over this span
    edges = [rising(run, "div64", vdd) for run in (low, high)]
    later = [edge[edge >= ALIGN_AFTER] for edge in edges]
    if later[0].size == 0 or later[1].size == 0:
        fail("div64 does not rise in the free runs")
    tank = [tank_edges(run) for run in (low, high)]
    candidates = []
    # div64 lags its tank edge by about a tank cycle, so the cycle is counted with its fraction
    for k in range(min(2, later[0].size, later[1].size)):
        cycles = [measure.cycle_position(edges_, edge[k]) for edges_, edge in zip(tank, later)]
        if abs(cycles[0] - cycles[1]) > 0.5:
            fail(f"the divider's start depends on the code: div64 edge after {cycles[0]:.2f} and "
                 f"{cycles[1]:.2f} tank cycles")
        candidates.append((later[0][k] + share * (later[1][k] - later[0][k]), round(cycles[0])))

    # first aligned edge that a reference edge can reach
    for aligned, cycle in candidates:
        placements = {}
        for tag, sign in (("high", 1), ("low", -1)):
            target = aligned + zero + sign * START_ERROR * step
            count = parity
            while target - delay - (count + 2) * T_REF >= REF_DELAY:
                count += 2
            placements[tag] = (target, target - delay - count * T_REF)
        if min(ref_delay for _, ref_delay in placements.values()) >= 0.1e-9:
            break
    else:
        fail("no reference delay places the aligned edge")
    count_from = aligned - 0.5e-9
    log(f"div64 aligned edge {aligned * 1e9:.4f} ns, tank cycle {cycle}")
    for fine_code, run in ((FINE_LOW, low), (FINE_HIGH, high)):
        settled_start(run, aligned, fine_code)

    # CLOSED RUNS at +4.5 and -4.5 steps, tracking from the first update
    decks = []
    starts = {}
    for tag in ("high", "low"):
        target, ref_delay = placements[tag]
        stop = target + (SAMPLES - 1) * T_UPDATE + READ_AFTER + 0.2e-9
        decks.append(deck(f"closed_{tag}", env, coarse, fine, ref_delay, max(0.1e-9, aligned - TDC_LEAD), stop,
                          gain))
        starts[tag] = target
    runs = simulate(env.folder, decks)

    report(runs, starts, count_from, vdd)


def settled_start(run, aligned, fine_code):
    """Log a free run's drift at the aligned edge: the frequency of 1 ns windows against the reading
    over the last SETTLED, just before and after the edge, and the largest from it to the run's end."""
    edges = tank_edges(run)
    late = bench.frequency(edges[edges > FREE_STOP - SETTLED])

    def drift(start):
        inside = edges[(edges >= start) & (edges < start + DRIFT_WINDOW)]
        return (bench.frequency(inside) / late - 1) * 1e6

    starts = np.arange(aligned, FREE_STOP - DRIFT_WINDOW, DRIFT_WINDOW / 2)
    largest = max((drift(start) for start in starts), key=abs)
    log(f"free run fine {fine_code}: drift against its last {SETTLED * 1e9:.0f} ns {drift(aligned - DRIFT_WINDOW):+.0f} ppm "
        f"in the {DRIFT_WINDOW * 1e9:.0f} ns before the aligned edge, {drift(aligned):+.0f} ppm in the one after, "
        f"largest {largest:+.0f} ppm from the edge to the end")


def report(runs, starts, count_from, vdd):
    """Figures of the two closed runs: counts, correction, lock and common drift."""
    errors = {}
    times = {}
    in_range = True
    counts_ok = True
    for tag in ("high", "low"):
        run = runs[f"closed_{tag}"]
        ref_edges = rising(run, "clk_ref2", vdd)
        ref_edges = ref_edges[ref_edges > starts[tag] - 0.5e-9][:SAMPLES]
        if ref_edges.size < SAMPLES:
            fail(f"run {tag}: only {ref_edges.size} clk_ref2 edges after the start")
        errors[tag] = measure.phase_errors(ref_edges, rising(run, "div64", vdd), T_REF)
        times[tag] = ref_edges

        # TDC word once settled; the logic registers the same word on the falling edge, with the
        # dither level set at the fall before, which delayed this pair
        q, lead, signed = tdc_readings(run, vdd, ref_edges)
        sample_times = ref_edges + READ_AFTER
        codes = [sum((np.interp(t, run["time"], run[b]) > 0.5 * vdd) << i for i, b in enumerate(BITS_F))
                 for t in sample_times]
        levels = [sum((np.interp(t, run["time"], run[b]) > 0.5 * vdd) << i for i, b in enumerate(("dither0", "dither1")))
                  for t in ref_edges]
        in_range = in_range and bool(np.all(q < 12))
        for k in range(SAMPLES):
            log(f"run {tag} sample {k}: phase {errors[tag][k] * 1e12:+7.2f} ps, "
                f"TDC q {q[k]:2d} lead {int(lead[k])}, dither {levels[k]}, decoded {signed[k] + levels[k] / 4:+5.2f} "
                f"steps, fine {codes[k]}")
        log(f"run {tag}: first q {q[0]} lead {int(lead[0])}, fine codes {' '.join(str(code) for code in codes)}, "
            f"dither levels {' '.join(str(level) for level in levels)}")

        tank = tank_edges(run)
        div32 = rising(run, "div32", vdd)
        div32 = div32[div32 > count_from]
        ratios = measure.cycles_per_period(tank, div32)
        for ratio in ratios:
            print(f"div_ratio = {ratio}")
        counts_ok = counts_ok and bool(np.all(ratios == 32))

    correction = measure.correction(errors["high"], errors["low"])
    locked = int(counts_ok and in_range and correction > 0)
    drift = measure.common_drift(0.5 * (times["high"] + times["low"]), errors["high"], errors["low"])
    log(f"counts {'ok' if counts_ok else 'WRONG'}, TDC {'in range' if in_range else 'SATURATED'}, "
        f"common drift {drift * 1e6:+.1f} ppm ({drift * T_UPDATE * 1e12:+.2f} ps an update)")
    print(f"correction_ps = {correction * 1e12:.3f}")
    print(f"tran_locked = {locked}")
    # the row bounds the drift either way
    print(f"drift_ppm = {abs(drift) * 1e6:.2f}")


if __name__ == "__main__":
    started = time.monotonic()
    try:
        main()
    except ValueError as error:
        fail(f"measurement failed: {error}")
    log(f"{bench.cpu_minutes():.1f} min CPU in ngspice, {(time.monotonic() - started) / 60:.1f} min wall")

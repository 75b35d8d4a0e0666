import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
import tdc_measure as measure  # noqa: E402
from bench import fail, log  # noqa: E402

# Three transients. The first holds en low for three clk_ref2 cycles (clk_ref2 frequency), then
# raises it at one div64 offset: four cycles step the dither through levels 1, 2, 3 and 0, each
# level's shift is the move of the PFD's balance point (pin offset less the interval between up and
# down), and the vernier step is estimated from the first and last taps of both lines. The cycle at
# level 0 gives the zero and is the reading before a restart: hold rises after the next clk_ref2
# rise, div64 stays low across the rise after, hold falls at the rise after that, and div64 returns
# at the offset it had; the first reading after the release must repeat the one before, and the PFD
# outputs must stay low while held.
# The two sweeps then move the div64 edge each clk_ref2 cycle by a PWL, so one cycle is one point of
# the transfer: a fine sweep at a fifth of the estimated step within +-60 ps of the balance point,
# sparser points out past the end of the range, and coarse points out to +-11 ns. The negative and
# positive halves run side by side, each in increasing offset, each after one clk_ref2 cycle with en
# low that leaves the PFD clear for the first point. q and lead are read just before each clk_ref2
# falling edge, where the logic registers them; the offset of a cycle is clk_ref2 rise minus div64
# rise at the block's pins. step_ps is the inverse least-squares slope of the signed code against
# the offset inside the range (both sides averaged); tdc_step_span_ps is the same from the changes
# to codes 2 and 12. The bins are read from the fine sweep alone.
# ref and div64 fall 0.8 ns after they rise, inside the busy stretch that follows each clk_ref2
# edge, so that the falls, which the block does not use, add few time steps of their own.
#
# Sample runs take the step of each vernier stage from the rising edges at every tap of both lines,
# in two cycles well outside the range, and print only the smallest stage step and the largest over
# the mean.

PERIOD = 12.8e-9
REF_DELAY = 0.48e-9
REF_HIGH = 0.8e-9
DIV64_HIGH = 0.8e-9
EDGE = 40e-12
EN_BEFORE_RISE = 3e-9
FINE_SPAN = 60e-12
FINE_SHARE = 0.2
OUTER_SHARE = 0.9
OUTER_END = 12.5
COARSE = (0.3e-9, 2.2e-9, 4.5e-9, 8.0e-9, 11.0e-9)
SAMPLE_BEFORE_FALL = 100e-12
HOLD_AFTER_RISE = 0.5e-9
OPTIONS = ".options method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10"
T_MAX = "500p"
LOAD_Q = "8f"
LOAD_CLOCK = "25f"

OUTPUTS = [f"q{k}" for k in range(12)] + ["lead"]
PORTS = "ref div64 en hold dither0 dither1 clk_ref2 " + " ".join(OUTPUTS) + " vdd 0"
TAPS = ["xdut.s0", "xdut.s10", "xdut.f0", "xdut.f10"]
TAP_STAGES = 10

# setup run: cycles with en low, dither levels ending at 0 (the reading before the restart), the restart
EN_LOW_CYCLES = 3
DITHER_ORDER = (1, 2, 3, 0)
BEFORE = EN_LOW_CYCLES + len(DITHER_ORDER) - 1
HELD = (BEFORE + 1, BEFORE + 2)
AFTER = BEFORE + 3
SETUP_CYCLES = AFTER + 1

# sample run: pin offsets at least 0.3 ns from the zero at every corner (0.14 to 0.27 ns)
SAMPLE_OFFSETS = (0.6e-9, -0.2e-9)
SLOW_LINE = ["xdut.start"] + [f"xdut.s{k}" for k in range(11)]
FAST_LINE = ["xdut.stop"] + [f"xdut.f{k}" for k in range(11)]


def first_rise():
    """Planned clk_ref2 rise of cycle 0: the ref source's first fall plus the buffer and the flop."""
    return REF_DELAY + 0.44e-9


def pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.6f}n {v}" for t, v in points) + ")"


def div64_source(falls, t_stop):
    """Source for the kit inverter in front of div64: each fall makes a div64 rise."""
    points = [(0.0, "{vdd}")]
    for fall in falls:
        points += [(fall - EDGE / 2, "{vdd}"), (fall + EDGE / 2, "0"),
                   (fall + DIV64_HIGH - EDGE / 2, "0"), (fall + DIV64_HIGH + EDGE / 2, "{vdd}")]
    points.append((t_stop, points[-1][1]))
    return pwl(points)


def level_source(changes, t_stop, start=0):
    """A logic input from 0 or vdd, switching at the given (time, level) pairs."""
    value = "{vdd}" if start else "0"
    points = [(0.0, value)]
    for time, level in changes:
        points += [(time, value)]
        value = "{vdd}" if level else "0"
        points += [(time + EDGE, value)]
    points.append((t_stop, value))
    return pwl(points)


# DECKS
def deck(env, name, falls, t_stop, en, hold, dither0, dither1, probes):
    loads = "\n".join(f"C{o} {o} 0 {LOAD_Q}" for o in OUTPUTS)
    saved = " ".join(probes)
    return f"""tdc bench: {name}
.include {env.header}
.include {env.netlist}
{OPTIONS}

* SUPPLY AND INPUTS
Vdd vdd 0 {{vdd}}
Vref ref_source 0 PULSE({{vdd}} 0 {REF_DELAY * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {(REF_HIGH - EDGE) * 1e9:.4f}n {PERIOD / 2 * 1e9:.4f}n)
Xref_drive ref ref_source vdd 0 sg13g2_inv_1
Vdiv64 div64_source 0 {div64_source(falls, t_stop)}
Xdiv64_drive div64 div64_source vdd 0 sg13g2_inv_1
Ven en 0 {en}
Vhold hold 0 {hold}
Vdither0 dither0 0 {dither0}
Vdither1 dither1 0 {dither1}

* BLOCK AND LOADS
* logic inputs and their wires as capacitors: a flop's D pin and 5 fF, the clock tree's first buffer and 20 fF
Xdut {PORTS} tdc
Cclk clk_ref2 0 {LOAD_CLOCK}
{loads}

.ic v(xdut.ref2)=0
.tran 10p {t_stop * 1e9:.4f}n 0 {T_MAX} uic
.save {saved}
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}.txt {saved}
rusage all
.endc
.end
"""


def read(env, name, probes):
    waves = bench.waveforms(env.folder / f"{name}.txt", [bench.label(p) for p in probes])
    # ngspice writes the last time point twice
    keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
    return {key: values[keep] for key, values in waves.items()}


def cycle_reading(time, waves, rise, fall, half):
    """Bits and lead just before the clk_ref2 fall, and when the outputs last and first moved."""
    sample = np.searchsorted(time, fall - SAMPLE_BEFORE_FALL)
    bits = [int(waves[o][sample] > half) for o in OUTPUTS]
    window = (time > rise) & (time < fall)
    settle, hold = 0.0, PERIOD
    for o in OUTPUTS:
        level = waves[o][window] > half
        change = np.nonzero(level[1:] != level[:-1])[0]
        if change.size:
            settle = max(settle, time[window][change[-1] + 1] - rise)
            hold = min(hold, time[window][change[0] + 1] - rise)
    return bits[:12], bits[12], settle, hold


def clock_edges(time, waves, half, label):
    try:
        rises = bench.crossings(time, waves["clk_ref2"], half)
        falls = bench.crossings(time, waves["clk_ref2"], half, rising=False)
        div = bench.crossings(time, waves["div64"], half)
    except ValueError as error:
        fail(f"{label}: {error}")
    return rises, falls, div


def cycle_edges(rises, falls, div, planned, offset, label, n):
    rise = rises[np.abs(rises - planned) < 1e-9]
    if rise.size != 1:
        fail(f"{label}: clk_ref2 rise {n} not where the first run put it")
    rise = rise[0]
    fall = falls[(falls > rise) & (falls < rise + PERIOD)]
    if fall.size != 1:
        fail(f"{label}: clk_ref2 fall of cycle {n} missing")
    edge = None
    if offset is not None:
        edge = div[np.abs(div - (rise - offset)) < 1e-9]
        if edge.size != 1:
            fail(f"{label}: div64 edge of cycle {n} missing")
        edge = edge[0]
    return rise, fall[0], edge


# SETUP RUN
def setup_run(env):
    rise0 = first_rise()
    plan = [rise0 + n * PERIOD for n in range(SETUP_CYCLES)]
    t_stop = plan[-1] + PERIOD / 2 + 0.3e-9
    offset = 0.26e-9
    present = [n for n in range(SETUP_CYCLES) if n not in HELD]
    falls = [plan[n] - offset for n in present]
    t_en = plan[EN_LOW_CYCLES] - EN_BEFORE_RISE
    levels = {EN_LOW_CYCLES + k: d for k, d in enumerate(DITHER_ORDER)}
    # the logic steps the dither on the clk_ref2 fall before the edge it delays
    change = PERIOD / 2 - 0.3e-9
    dither0 = [(plan[n] - change, d & 1) for n, d in levels.items()]
    dither1 = [(plan[n] - change, d >> 1) for n, d in levels.items()]
    hold = [(plan[HELD[0]] + HOLD_AFTER_RISE, 1), (plan[HELD[1]] + HOLD_AFTER_RISE, 0)]
    probes = (["v(clk_ref2)", "v(div64)", "v(div64_source)", "v(xdut.up)", "v(xdut.down)", "i(vdd)"]
              + [f"v({t})" for t in SLOW_LINE + FAST_LINE] + [f"v({o})" for o in OUTPUTS])
    text = deck(env, "setup", falls, t_stop, level_source([(t_en, 1)], t_stop), level_source(hold, t_stop),
                level_source(dither0, t_stop), level_source(dither1, t_stop), probes)
    bench.run_deck(env.folder, "setup", text)
    waves = read(env, "setup", probes)
    time, half = waves["time"], env.vdd / 2
    rises, clk_falls, div = clock_edges(time, waves, half, "setup")
    try:
        frequency = bench.frequency(rises[(rises > plan[0] - 1e-9) & (rises < t_en)]) * 1e-6
        source = bench.crossings(time, waves["div64_source"], half, rising=False)
        drive = bench.delays(source, div)
        up = bench.crossings(time, waves["xdut.up"], half)
        down = bench.crossings(time, waves["xdut.down"], half)
        taps = {t: bench.crossings(time, waves[t], half) for t in SLOW_LINE + FAST_LINE}
        keep = (time > plan[0]) & (time < t_en)
        power_en_low = bench.mean_power(time[keep], waves["vdd"][keep], env.vdd)
    except ValueError as error:
        fail(f"setup: {error}")

    # balance and step at each dither level
    balance, steps = {}, []
    for n, level in levels.items():
        rise, _, edge = cycle_edges(rises, clk_falls, div, plan[n], offset, "setup", n)
        try:
            balance[level] = measure.balance(rise, edge, up, down)
            steps.append(measure.line_step(*(taps[t] for t in TAPS), rise, TAP_STAGES))
        except ValueError as error:
            fail(f"setup, cycle {n}: {error}")
    step = float(np.mean(steps))
    rise, _, _ = cycle_edges(rises, clk_falls, div, plan[BEFORE], offset, "setup", BEFORE)
    try:
        stages = measure.stage_steps([taps[t] for t in SLOW_LINE], [taps[t] for t in FAST_LINE], rise)
    except ValueError as error:
        fail(f"setup, cycle {BEFORE}: {error}")

    # restart under hold
    readings = {}
    for n in (BEFORE, AFTER):
        rise, fall, _ = cycle_edges(rises, clk_falls, div, plan[n], offset, "setup", n)
        bits, lead, _, _ = cycle_reading(time, waves, rise, fall, half)
        readings[n] = int(measure.signed_code([bits], [lead])[0])
    held_from = plan[HELD[0]] + HOLD_AFTER_RISE + 0.3e-9
    held_to = clk_falls[clk_falls > plan[HELD[1]]][0]
    pfd_edges = int(np.sum((up > held_from) & (up < held_to)) + np.sum((down > held_from) & (down < held_to)))
    first, _, _ = cycle_edges(rises, clk_falls, div, plan[0], None, "setup", 0)
    return {"first": first, "frequency": frequency, "drive": drive, "power_en_low": power_en_low, "balance": balance,
            "step": step, "stages": stages, "readings": readings, "pfd_edges": pfd_edges}


# SWEEPS
def sweep_offsets(zero, step):
    pitch = FINE_SHARE * step
    count = int(np.floor(FINE_SPAN / pitch + 1e-9))
    fine = pitch * np.arange(-count, count + 1)
    outer = []
    position = FINE_SPAN
    while position + OUTER_SHARE * step <= OUTER_END * step:
        position += OUTER_SHARE * step
        outer.append(position)
    negative = [-c for c in COARSE[::-1]] + [-o for o in outer[::-1]] + [f for f in fine if f < 0]
    positive = [f for f in fine if f >= 0] + outer + list(COARSE)
    window = (zero - FINE_SPAN - 1e-15, zero + FINE_SPAN + 1e-15)
    return [zero + o for o in negative], [zero + o for o in positive], window


def sweep_deck(env, setup, offsets, label):
    plan = [setup["first"] + (1 + n) * PERIOD for n in range(len(offsets))]
    falls = [c - o - setup["drive"] for c, o in zip(plan, offsets)]
    t_stop = plan[-1] + PERIOD / 2 + 0.3e-9
    probes = ["v(clk_ref2)", "v(div64)", "i(vdd)"] + [f"v({o})" for o in OUTPUTS]
    en = level_source([(plan[0] - EN_BEFORE_RISE, 1)], t_stop)
    text = deck(env, label, falls, t_stop, en, "0", "0", "0", probes)
    return (label, text), (label, list(offsets), plan, probes)


def sweep_rows(env, label, schedule, plan, probes):
    waves = read(env, label, probes)
    time, half = waves["time"], env.vdd / 2
    rises, falls, div = clock_edges(time, waves, half, label)
    rows = []
    for n, (planned, offset) in enumerate(zip(plan, schedule)):
        rise, fall, edge = cycle_edges(rises, falls, div, planned, offset, label, n)
        bits, lead, settle, hold = cycle_reading(time, waves, rise, fall, half)
        rows.append((rise - edge, bits, lead, settle, hold))
    keep = time > plan[0] - 1e-9
    try:
        power = bench.mean_power(time[keep], waves["vdd"][keep], env.vdd)
    except ValueError as error:
        fail(f"{label}: {error}")
    return rows, power


# SAMPLE RUN
def sample_run(env):
    plan = [first_rise() + (1 + n) * PERIOD for n in range(len(SAMPLE_OFFSETS))]
    falls = [c - o for c, o in zip(plan, SAMPLE_OFFSETS)]
    t_stop = plan[-1] + 3e-9
    probes = ["v(clk_ref2)"] + [f"v({t})" for t in SLOW_LINE + FAST_LINE]
    en = level_source([(plan[0] - EN_BEFORE_RISE, 1)], t_stop)
    bench.run_deck(env.folder, "sample", deck(env, "sample", falls, t_stop, en, "0", "0", "0", probes))
    waves = read(env, "sample", probes)
    time, half = waves["time"], env.vdd / 2
    steps = []
    try:
        rises = bench.crossings(time, waves["clk_ref2"], half)
        edges = {t: bench.crossings(time, waves[t], half) for t in SLOW_LINE + FAST_LINE}
        for planned in plan:
            rise = rises[np.abs(rises - planned) < 1e-9]
            if rise.size != 1:
                raise ValueError("a clk_ref2 rise is not where it was planned")
            steps.append(measure.stage_steps([edges[t] for t in SLOW_LINE], [edges[t] for t in FAST_LINE], rise[0]))
    except ValueError as error:
        fail(f"sample: {error}")
    stages = np.mean(steps, axis=0)
    log("sample: stage steps (ps) " + " ".join(f"{s * 1e12:.2f}" for s in stages))
    log(f"CPU {bench.cpu_minutes():.2f} min")
    print(f"step_min_ps = {stages.min() * 1e12:.3f}")
    print(f"step_max_ratio = {stages.max() / stages.mean():.4f}")


# NOMINAL RUN
def nominal_run(env):
    setup = setup_run(env)
    zero, step = setup["balance"][0], setup["step"]
    log(f"clk_ref2 with en low {setup['frequency']:.4f} MHz, {setup['power_en_low'] * 1e3:.3f} mW; "
        f"balance {zero * 1e12:.1f} ps; step from the lines {step * 1e12:.2f} ps")
    log("dither balance (ps): " + " ".join(f"{d}:{b * 1e12:.2f}" for d, b in sorted(setup["balance"].items())))
    log(f"restart: code {setup['readings'][BEFORE]:+d} before, {setup['readings'][AFTER]:+d} after; "
        f"{setup['pfd_edges']} PFD edges while held")
    log("stage steps at dither 0 (ps): " + " ".join(f"{s * 1e12:.2f}" for s in setup["stages"]))
    log(f"CPU after the setup run {bench.cpu_minutes():.2f} min")

    negative, positive, window = sweep_offsets(zero, step)
    jobs, plans = zip(*(sweep_deck(env, setup, offsets, label)
                        for offsets, label in ((negative, "negative"), (positive, "positive"))))
    bench.run_decks(env.folder, list(jobs))
    results = [sweep_rows(env, *plan) for plan in plans]
    log(f"CPU {bench.cpu_minutes():.2f} min, {len(negative) + len(positive) + 2 + SETUP_CYCLES} cycles")

    rows = results[0][0] + results[1][0]
    offsets = np.array([r[0] for r in rows])
    try:
        codes = measure.signed_code([r[1] for r in rows], [r[2] for r in rows])
        reversals = measure.reversals(offsets, codes)
        mean_step = measure.mean_step(offsets, codes)
        found = measure.thresholds(offsets, codes)
        span = measure.step_from_thresholds(found)
        inside = (offsets >= window[0]) & (offsets <= window[1])
        bins = measure.bins(offsets[inside], codes[inside])
    except ValueError as error:
        fail(f"transfer: {error}")
    if not bins:
        fail("transfer: no whole bin inside the fine window")
    order = np.argsort(offsets)
    for i in order:
        log(f"offset {(offsets[i] - zero) * 1e12:+9.1f} ps  code {codes[i]:+3d}  "
            f"{''.join(map(str, rows[i][1]))}  settle {rows[i][3] * 1e9:.2f} ns")
    log("bins (ps): " + " ".join(f"{c:+d}:{w * 1e12:.1f}" for c, w in bins))
    log("thresholds from the balance (ps): "
        + " ".join(f"{k:+d}:{(v - zero) * 1e12:.0f}" for k, v in sorted(found.items())))
    in_range = np.abs(codes) < 12
    settle = max(r[3] for r, keep in zip(rows, in_range) if keep) if in_range.any() else float("nan")
    hold = min(r[4] for r in rows)
    log(f"outputs change from {hold * 1e12:.0f} ps after a clk_ref2 rise; in range they settle by "
        f"{settle * 1e9:.2f} ns, at most {max(r[3] for r in rows) * 1e9:.2f} ns")
    power = np.mean([results[0][1], results[1][1]])
    widths = [w for _, w in bins]
    print(f"step_ps = {mean_step * 1e12:.3f}")
    print(f"tdc_step_span_ps = {span * 1e12:.3f}")
    print(f"tdc_reversals = {reversals}")
    print(f"bin_min_ps = {min(widths) * 1e12:.2f}")
    print(f"bin_max_ps = {max(widths) * 1e12:.2f}")
    print(f"zero_ps = {zero * 1e12:.1f}")
    for level in range(1, len(DITHER_ORDER)):
        print(f"dither_{level}_steps = {(setup['balance'][level] - zero) / mean_step:.3f}")
    print(f"hold_code_error = {abs(setup['readings'][AFTER] - setup['readings'][BEFORE])}")
    print(f"hold_pfd_edges = {setup['pfd_edges']}")
    print(f"clk_ref2_en0_mhz = {setup['frequency']:.4f}")
    print(f"tdc_settle_ns = {settle * 1e9:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


def main():
    env = bench.environment()
    (sample_run if env.seed else nominal_run)(env)


if __name__ == "__main__":
    main()

import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import tdc_measure as measure  # noqa: E402

# Two kinds of transient. The first runs with en low and gives the clk_ref2 frequency, then
# raises en for two cycles to find the PFD's balance point. The sweeps then move the div64 edge each
# clk_ref2 cycle by a PWL, so one cycle is one point of the transfer: coarse points out to
# the edge of the PFD's range, fine points 11 ps apart across +-198 ps of the balance point
# (a pitch that does not divide the step, so the codes fall at every phase of a bin). The
# negative and positive halves run side by side, each in increasing offset. q and lead are
# read just before each clk_ref2 falling edge, where the logic registers them; the offset
# of a cycle is clk_ref2 rise minus div64 rise at the block's pins. step_ps is the inverse
# least-squares slope of the signed code against the offset inside the range (both sides
# averaged); tdc_step_span_ps is the same from the first and last thermometer changes.

ROOT = pathlib.Path.cwd()
PERIOD = 12.8e-9
REF_DELAY = 0.48e-9
EDGE = 40e-12
LEAD_IN = 1
FINE_PITCH = 11e-12
FINE_SPAN = 198e-12
COARSE = (0.3e-9, 2.2e-9, 4.5e-9, 8.0e-9, 11.0e-9)
SAMPLE_BEFORE_FALL = 100e-12
OPTIONS = ".options method=trap reltol=1e-4"
T_MAX = "500p"

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
OUTPUTS = [f"q{k}" for k in range(12)] + ["lead"]


def log(message):
    print(message, file=sys.stderr)


def fail(message):
    log(f"tdc bench: {message}")
    sys.exit(1)


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"environment variable {missing} not set")
    for path in (header, netlist):
        if not pathlib.Path(path).is_file():
            fail(f"file missing: {path}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI:
        osdi = pathlib.Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/osdi" / name
        if not osdi.is_file():
            fail(f"OSDI model missing: {osdi}")
        lines.append(f"osdi {osdi}")
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text("\n".join(lines) + "\n")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.M)
        if not match:
            fail("supply voltage not found in SIGNOFF_VDD or the header")
        vdd = float(match.group(1))
    return header, netlist, workdir, vdd


# DECKS
def deck(title, header, netlist, div64_source, en, t_stop, probes):
    loads = "\n".join(f"Xload_{name} load_{name} {name} vdd 0 sg13g2_inv_1\nCw_{name} {name} 0 5f"
                      for name in OUTPUTS)
    return f"""{title}
.include {header}
.include {netlist}
{OPTIONS}

* SUPPLY AND INPUTS
Vdd vdd 0 {{vdd}}
Vref ref_source 0 PULSE({{vdd}} 0 {REF_DELAY * 1e9:.4f}n {EDGE * 1e12:.0f}p {EDGE * 1e12:.0f}p {(PERIOD / 4 - EDGE) * 1e9:.4f}n {PERIOD / 2 * 1e9:.4f}n)
Xref_drive ref ref_source vdd 0 sg13g2_inv_1
Vdiv64 div64_source 0 {div64_source}
Xdiv64_drive div64 div64_source vdd 0 sg13g2_inv_1
Ven en 0 {en}

* BLOCK AND LOADS
Xdut ref div64 en clk_ref2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 lead vdd 0 tdc
Xload_clk load_clk clk_ref2 vdd 0 sg13g2_buf_4
Cw_clk clk_ref2 0 20f
{loads}

.ic v(xdut.ref2)=0
.tran 10p {t_stop * 1e9:.4f}n 0 {T_MAX} uic
.control
run
wrdata wave.txt {" ".join(probes)}
rusage all
.endc
.end
"""


def pwl(falls, t_stop, vdd_name="{vdd}"):
    """Source for the kit inverter in front of div64: each fall makes a div64 rise."""
    points = [(0.0, vdd_name)]
    for fall in falls:
        points += [(fall - EDGE / 2, vdd_name), (fall + EDGE / 2, "0"),
                   (fall + PERIOD / 2 - EDGE / 2, "0"), (fall + PERIOD / 2 + EDGE / 2, vdd_name)]
    points.append((t_stop, points[-1][1]))
    return "PWL(" + " ".join(f"{t * 1e9:.6f}n {v}" for t, v in points) + ")"


def simulate(folder, text, probes):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text((folder.parent / ".spiceinit").read_text())
    (folder / "deck.cir").write_text(text)
    with open(folder / "deck.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    logtext = (folder / "deck.log").read_text(errors="replace")
    wave = folder / "wave.txt"
    if result.returncode != 0 or not wave.is_file() or re.search(r"^\s*Error", logtext, re.M | re.I):
        fail(f"simulation failed in {folder} (see deck.log)")
    data = np.loadtxt(wave, ndmin=2)
    if data.shape[1] != 2 * len(probes) or data.shape[0] < 10:
        fail(f"waveform incomplete in {folder}")
    cpu = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", logtext)
    log(f"{folder.name}: {data.shape[0]} points, {float(cpu.group(1)) if cpu else float('nan'):.0f} s")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(probes)}


def names(probes):
    return [re.sub(r"^[iv]\((.*)\)$", r"\1", p) for p in probes]


# MEASUREMENTS
def idle_run(header, netlist, workdir, vdd):
    """en low, then high for two cycles: clk_ref2 frequency with en low, the PFD's balance point."""
    cycles = 6
    t_en = 4 * PERIOD - 3e-9
    t_stop = cycles * PERIOD
    falls = [REF_DELAY + 0.2e-9 + k * PERIOD for k in range(cycles)]
    en = f"PWL(0 0 {t_en * 1e9:.4f}n 0 {(t_en + EDGE) * 1e9:.4f}n {{vdd}})"
    probes = ["v(clk_ref2)", "v(div64)", "v(div64_source)", "v(xdut.up)", "v(xdut.down)", "i(Vdd)"]
    text = deck("tdc bench: en low, then balance", header, netlist, pwl(falls, t_stop), en, t_stop, probes)
    time, wave = simulate(workdir / "idle", text, probes)
    wave = dict(zip(names(probes), wave.values()))
    half = vdd / 2
    try:
        clk = measure.crossings(time, wave["clk_ref2"], half)
        frequency = measure.frequency_mhz(clk[(clk > PERIOD / 2) & (clk < t_en)])
        div = measure.crossings(time, wave["div64"], half)
        source = measure.crossings(time, wave["div64_source"], half, rising=False)
        div_drive = measure.delays(source, div)
        up = measure.crossings(time, wave["xdut.up"], half)
        down = measure.crossings(time, wave["xdut.down"], half)
        keep = (time > PERIOD) & (time < t_en)
        power = measure.mean_power(time[keep], wave["Vdd"][keep], vdd)
    except ValueError as error:
        fail(f"en-low run: {error}")
    # PFD balance: the pin offset less the interval between the PFD outputs
    balance = []
    for rise in clk[clk > t_en + 1e-9]:
        edge, first, second = (x[np.abs(x - rise) < 2e-9] for x in (div, up, down))
        if edge.size == first.size == second.size == 1:
            balance.append((rise - edge[0]) - (second[0] - first[0]))
    if not balance:
        fail("en-low run: no PFD output edges once en was raised")
    return {"frequency": frequency, "first_clk": clk[0], "balance": float(np.median(balance)),
            "div_drive": div_drive, "power": power}


def sweep_offsets(balance):
    fine = np.arange(-FINE_SPAN, FINE_SPAN + 1e-15, FINE_PITCH)
    negative = [-c for c in COARSE[::-1]] + [f for f in fine if f < 0]
    positive = [f for f in fine if f >= 0] + list(COARSE)
    return [balance + o for o in negative], [balance + o for o in positive]


def sweep_run(header, netlist, workdir, vdd, idle, offsets, label):
    """One PWL transient: cycle n has div64 rising offsets[n] before clk_ref2."""
    schedule = [offsets[0]] * LEAD_IN + list(offsets)
    first = 1
    clk_times = [idle["first_clk"] + (first + n) * PERIOD for n in range(len(schedule))]
    falls = [c - o - idle["div_drive"] for c, o in zip(clk_times, schedule)]
    t_stop = clk_times[-1] + PERIOD / 2 + 0.3e-9
    probes = ["v(clk_ref2)", "v(div64)", "i(Vdd)"] + [f"v({o})" for o in OUTPUTS]
    text = deck(f"tdc bench: transfer {label}", header, netlist, pwl(falls, t_stop), "{vdd}", t_stop, probes)
    time, wave = simulate(workdir / label, text, probes)
    wave = dict(zip(names(probes), wave.values()))
    half = vdd / 2
    try:
        clk = measure.crossings(time, wave["clk_ref2"], half)
        clk_fall = measure.crossings(time, wave["clk_ref2"], half, rising=False)
        div = measure.crossings(time, wave["div64"], half)
    except ValueError as error:
        fail(f"{label}: {error}")
    rows = []
    for n, (planned, offset) in enumerate(zip(clk_times, schedule)):
        rise = clk[np.abs(clk - planned) < 1e-9]
        if rise.size != 1:
            fail(f"{label}: clk_ref2 rise {n} not where the en-low run put it")
        rise = rise[0]
        target = rise - offset
        edge = div[np.abs(div - target) < 1e-9]
        fall = clk_fall[(clk_fall > rise) & (clk_fall < rise + PERIOD)]
        if edge.size != 1 or fall.size != 1:
            fail(f"{label}: div64 edge or clk_ref2 fall of cycle {n} missing")
        sample = np.searchsorted(time, fall[0] - SAMPLE_BEFORE_FALL)
        bits = [int(wave[o][sample] > half) for o in OUTPUTS]
        window = (time > rise) & (time < fall[0])
        settle, hold = 0.0, PERIOD
        for o in OUTPUTS:
            level = wave[o][window] > half
            change = np.where(level[1:] != level[:-1])[0]
            if change.size:
                settle = max(settle, time[window][change[-1] + 1] - rise)
                hold = min(hold, time[window][change[0] + 1] - rise)
        rows.append((rise - edge[0], bits[:12], bits[12], settle, hold))
    keep = time > clk_times[LEAD_IN] - 1e-9
    try:
        power = measure.mean_power(time[keep], wave["Vdd"][keep], vdd)
    except ValueError as error:
        fail(f"{label}: {error}")
    return rows[LEAD_IN:], power


def main():
    header, netlist, workdir, vdd = environment()
    idle = idle_run(header, netlist, workdir, vdd)
    log(f"clk_ref2 first rise {idle['first_clk'] * 1e9:.3f} ns, balance estimate "
        f"{idle['balance'] * 1e12:.0f} ps, idle power {idle['power'] * 1e3:.3f} mW")
    negative, positive = sweep_offsets(idle["balance"])
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(sweep_run, header, netlist, workdir, vdd, idle, offsets, label)
                for offsets, label in ((negative, "negative"), (positive, "positive"))]
        results = [job.result() for job in jobs]
    rows = results[0][0] + results[1][0]
    offsets = np.array([r[0] for r in rows])
    try:
        codes = measure.signed_code([r[1] for r in rows], [r[2] for r in rows])
        reversals = measure.reversals(offsets, codes)
        step = measure.mean_step(offsets, codes)
        found = measure.thresholds(offsets, codes)
        span = measure.step_from_thresholds(found)
    except ValueError as error:
        fail(f"transfer: {error}")
    order = np.argsort(offsets)
    for i in order:
        log(f"offset {offsets[i] * 1e12:9.1f} ps  code {codes[i]:+3d}  "
            f"{''.join(map(str, rows[i][1]))}  settle {rows[i][3] * 1e9:.2f} ns")
    inside = np.abs(codes) < 12
    zero = 0.5 * (offsets[codes < 0].max() + offsets[codes > 0].min())
    log(f"sign change at {zero * 1e12:.1f} ps; thresholds (ps): "
        + " ".join(f"{k:+d}:{v * 1e12:.0f}" for k, v in sorted(found.items())))
    settle = max(r[3] for r, keep in zip(rows, inside) if keep) if inside.any() else float("nan")
    hold = min(r[4] for r in rows)
    log(f"outputs change from {hold * 1e12:.0f} ps after a clk_ref2 rise; in range they settle by "
        f"{settle * 1e9:.2f} ns, at most {max(r[3] for r in rows) * 1e9:.2f} ns")
    power = np.mean([results[0][1], results[1][1]])
    print(f"step_ps = {step * 1e12:.3f}")
    print(f"tdc_step_span_ps = {span * 1e12:.3f}")
    print(f"tdc_reversals = {reversals}")
    print(f"clk_ref2_en0_mhz = {idle['frequency']:.4f}")
    print(f"tdc_settle_ns = {settle * 1e9:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    main()

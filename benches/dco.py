import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import dco_measure as measure  # noqa: E402

# The code-to-frequency table is built by per-bit superposition, never by sweeping codes.
# Each bit's step is the large-signal capacitance of its units: .ac at eight tank voltages
# across the measured swing (lp and ln driven in antiphase, bit lines held by their own
# drivers), weighted as the fundamental current of a sine of that amplitude. Nominal runs
# take these steps at the swing and common mode of all bits 0 and of all bits 1 and
# interpolate between them by the share of the bank switched. Transients anchor the table:
# all bits 0 and all bits 1 fix 1/omega^2 = a + b S, a transient pair at the most critical
# coarse carry inside 4.90 to 5.10 GHz checks it, then the four anchors fix a quadratic in S
# (each must lie within 8 MHz of it). overlap_mhz = min over adjacent coarse bands k, k+1
# of which one reaches into 4.90 to 5.10 GHz of f(k, fine 255) - f(k+1, fine 0), from the
# table, and at the checked carry from the transients, whichever is smaller.
# Sample runs (16 rows) take the steps under that sample's mismatch at the swing of one
# transient at coarse 32, fine 128, anchor the table to that transient with the coil's
# inductance, and print only the step figures: fine steps at the coarse code nearest
# 5 GHz, coarse steps at fine 128, each in its bank's mean frequency step.

ROOT = pathlib.Path.cwd()
COIL = ROOT / "spice" / "coil.spice"
COIL_L = 0.9e-9
COIL_Q = 10
COARSE_BITS = 6
FINE_BITS = 8
WINDOW = (4.90e9, 5.10e9)
TARGET = 5.000e9
STEP = 4e-12
T_STOP = 7e-9
T_MEASURE = 4.5e-9
POINTS = 8
KICK = "PULSE(0 8m 10p 20p 20p 80p 1)"

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


def log(message):
    print(message, file=sys.stderr)


def fail(message):
    log(f"dco bench: {message}")
    sys.exit(1)


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        workdir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        fail(f"environment variable {missing} not set")
    for path in (header, netlist, COIL):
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
    seed = os.environ.get("SIGNOFF_SEED", "").strip()
    return header, netlist, workdir, seed


# NETLIST FACTS
def dco_core_body(netlist):
    text = pathlib.Path(netlist).read_text().lower()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+dco_core\b.*?^\.ends", text, re.S | re.M)
    if not match:
        fail("subcircuit dco_core not found in the simulated netlist")
    return [line.split(";")[0].split() for line in match.group(0).splitlines()]


def varactors(body):
    found = []
    for tokens in body:
        if len(tokens) >= 6 and tokens[0].startswith("x") and "sg13_lv_pmos" in tokens:
            drain, gate, source, bulk = tokens[1:5]
            if drain == source and gate in ("lp", "ln") and bulk == "vdd":
                found.append(tokens)
    return found


def unit_parameters(units, bit_line):
    for tokens in units:
        if tokens[1] == bit_line:
            return " ".join(t for t in tokens[6:] if "=" in t)
    fail(f"no varactor on bit line {bit_line}")


# DECKS
def code_sources(coarse, fine, vdd):
    lines = []
    for bit in range(COARSE_BITS):
        lines.append(f"vc{bit} c{bit} 0 {vdd if (coarse >> bit) & 1 else 0}")
    for bit in range(FINE_BITS):
        lines.append(f"vf{bit} f{bit} 0 {vdd if (fine >> bit) & 1 else 0}")
    return lines


def circuit(header, netlist, coarse, fine, vdd, loads=True):
    pins = " ".join([f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)])
    lines = [f".include {header}", f".include {netlist}", f".include {COIL}",
             "vsupply vdd 0 {vdd}", "vcore vdd_dco 0 {vdd}", "ven en 0 {vdd}",
             "Xbias en ib_dco ib_div ib_buf vdd 0 bias",
             f"Xdco lp ln ib_dco {pins} en vdd_dco 0 dco_core"]
    if loads:
        lines += ["Xdivider lp ln ib_div en div32 div64 vdd 0 divider",
                  "Cdiv32 div32 0 10f", "Cdiv64 div64 0 10f",
                  "Xoutbuf lp ln ib_buf en clk_p clk_n vdd 0 outbuf",
                  "Cclk_p clk_p 0 70f", "Cclk_n clk_n 0 70f"]
    else:
        lines += ["Rdiv ib_div 0 5k", "Rbuf ib_buf 0 5k"]
    lines += code_sources(coarse, fine, vdd)
    # The divider's dynamic nodes float at DC and the bias enable inverter sits at its trip point
    # during source stepping: without these two lines some mismatch samples find no operating point.
    lines += [".options rshunt=1e12", ".nodeset v(xbias.enb)=0"]
    return lines


def transient_deck(header, netlist, coarse, fine, vdd, name):
    lines = [f"* dco transient {name}"] + circuit(header, netlist, coarse, fine, vdd)
    lines += [f"Xcoil lp ln coil q={COIL_Q}", f"Ikick ln lp {KICK}",
              ".options method=trap", ".save v(lp) v(ln) i(vcore)", ".control",
              f"tran {STEP} {T_STOP} 0 {STEP}", f"wrdata {name}.txt v(lp) v(ln) i(vcore)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bank_deck(header, netlist, vdd, common, amplitude, name):
    offsets, _ = measure.large_signal_points(amplitude, POINTS)
    lines = [f"* dco bank capacitance {name}"] + circuit(header, netlist, 0, 0, vdd, loads=False)
    lines += [f"vlp lp 0 dc {common} ac 1 0", f"vln ln 0 dc {common} ac 1 180", ".control"]
    configs = [("base", None)] + [(f"c{b}", f"vc{b}") for b in range(COARSE_BITS)] \
        + [(f"f{b}", f"vf{b}") for b in range(FINE_BITS)]
    for label, source in configs:
        if source:
            lines.append(f"alter {source} dc = {vdd}")
        for index, offset in enumerate(offsets):
            lines += [f"alter vlp dc = {common + offset:.6f}", f"alter vln dc = {common - offset:.6f}",
                      "ac lin 1 5e9 5e9", "let yp = imag(i(vlp))", "let yn = imag(i(vln))",
                      f"echo ROW {label} {index}", "print yp yn", "destroy all"]
        if source:
            lines.append(f"alter {source} dc = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_deck(header, vdd, common, amplitude, coarse_unit, fine_unit):
    offsets, _ = measure.large_signal_points(amplitude, POINTS)
    lines = ["* varactor units", f".include {header}", "vsupply vdd 0 {vdd}", "von blon 0 {vdd}", "voff bloff 0 0"]
    for label, params in (("c", coarse_unit), ("f", fine_unit)):
        for state in ("on", "off"):
            lines += [f"vg{label}{state} g{label}{state} 0 dc {common} ac 1",
                      f"X{label}{state} bl{state} g{label}{state} bl{state} vdd sg13_lv_pmos {params}"]
    lines.append(".control")
    for index, offset in enumerate(offsets):
        for label in ("c", "f"):
            for state in ("on", "off"):
                lines.append(f"alter vg{label}{state} dc = {common + offset:.6f}")
        lines += ["ac lin 1 5e9 5e9", f"echo ROW unit {index}",
                  "let con = imag(i(vgcon))", "let coff = imag(i(vgcoff))",
                  "let fon = imag(i(vgfon))", "let foff = imag(i(vgfoff))",
                  "print con coff fon foff", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def gain_deck(header, netlist, vdd, coarse, fine, common):
    lines = ["* dco start-up gain"] + circuit(header, netlist, coarse, fine, vdd)
    lines += [f"vlp lp 0 dc {common} ac 0.5 0", f"vln ln 0 dc {common} ac 0.5 180",
              f"Xcoil ca cb coil q={COIL_Q}", "vca ca 0 dc 0 ac 0.5 0", "vcb cb 0 dc 0 ac 0.5 180",
              ".control", "ac lin 1 5e9 5e9", "let gcore = real(-i(vlp))", "let gcoil = real(-i(vca))",
              "print gcore gcoil", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def common_deck(header, netlist, vdd, coarse, fine):
    lines = ["* dco operating point"] + circuit(header, netlist, coarse, fine, vdd)
    lines += [f"Xcoil lp ln coil q={COIL_Q}", ".control", "op", "print v(lp) v(ln)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# RUNNING
def run(workdir, name, deck):
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    bad = re.search(r"(?im)^.*(error|timestep too small|aborted).*$", result.stdout + result.stderr)
    if result.returncode != 0 or bad:
        fail(f"ngspice run {name} failed ({bad.group(0).strip() if bad else 'exit ' + str(result.returncode)}); "
             f"see {workdir / (name + '.log')}")
    return result.stdout


def run_all(workdir, jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, workdir, name, deck) for name, deck in jobs}
        return {name: future.result() for name, future in futures.items()}


def printed(output, names):
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", output)
        if not found:
            fail(f"value {name} missing from ngspice output")
        values[name] = [float(v) for v in found]
    return values


def rows(output, names):
    table = {}
    blocks = re.split(r"(?m)^ROW ", output)[1:]
    for block in blocks:
        label, index = block.split()[:2]
        values = printed(block, names)
        table[(label, int(index))] = [values[n][0] for n in names]
    return table


def transient_figures(workdir, name):
    path = workdir / f"{name}.txt"
    if not path.is_file():
        fail(f"waveform of {name} missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 6:
        fail(f"waveform of {name} garbled")
    time, lp, ln, current = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    window = time >= T_MEASURE
    try:
        frequency = measure.frequency_from_crossings(time, lp - ln, T_MEASURE)
        drift = measure.period_drift(time, lp - ln, T_MEASURE)
    except ValueError as error:
        fail(f"{name}: {error} (no oscillation?)")
    differential = (lp - ln)[window]
    figures = {"f": frequency,
               "cm": float(np.mean(0.5 * (lp + ln)[window])),
               "vmax": float(max(lp[window].max(), ln[window].max())),
               "swing": float(0.5 * (differential.max() - differential.min())),
               "tail_ma": float(-np.mean(current[window]) * 1e3)}
    log(f"{name}: f {frequency / 1e9:.5f} GHz, period drift {drift * 1e6:.0f} ppm across the window, "
        f"cm {figures['cm']:.3f} V, max {figures['vmax']:.3f} V, swing {figures['swing']:.3f} V, "
        f"core current {figures['tail_ma']:.3f} mA")
    if abs(drift) > 2e-3:
        fail(f"{name}: amplitude not settled, period drift {drift * 1e6:.0f} ppm")
    return figures


def bank_steps(output, amplitude):
    _, weights = measure.large_signal_points(amplitude, POINTS)
    omega = 2 * np.pi * 5e9
    table = rows(output, ["yp", "yn"])
    differential = {}
    for label in ["base"] + [f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)]:
        try:
            lp = [-table[(label, i)][0] / omega for i in range(POINTS)]
            ln = [table[(label, i)][1] / omega for i in range(POINTS)]
        except KeyError:
            fail(f"bank capacitance of {label} incomplete")
        differential[label] = 0.25 * (measure.large_signal_capacitance(lp, weights)
                                      + measure.large_signal_capacitance(ln, weights))
    return [differential[label] - differential["base"]
            for label in [f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)]]


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


class Table:
    """f(code) = 1 / (2 pi sqrt(a + b S + c S^2)), S the superposed bank capacitance.

    Each bit's step is interpolated between the sets measured at the swing of code 0 and of
    the top code, along the share of the bank switched, since the swing follows the tank C."""

    def __init__(self, steps_low, steps_high, coefficients):
        self.steps_low, self.steps_high = steps_low, steps_high
        self.coefficients = coefficients
        self.full = self._span(2 ** COARSE_BITS - 1, 2 ** FINE_BITS - 1, 1.0)

    def _span(self, coarse, fine, share):
        steps = [(1 - share) * low + share * high for low, high in zip(self.steps_low, self.steps_high)]
        return (measure.code_capacitance(0.0, steps[:COARSE_BITS], coarse)
                + measure.code_capacitance(0.0, steps[COARSE_BITS:], fine))

    def capacitance(self, coarse, fine):
        share = 0.5
        for _ in range(3):
            span = self._span(coarse, fine, share)
            share = span / self.full
        return span

    def frequency(self, coarse, fine):
        a, b, c = self.coefficients
        span = self.capacitance(coarse, fine)
        return 1 / (2 * np.pi * np.sqrt(a + b * span + c * span ** 2))

    def bands(self):
        low = [self.frequency(c, 0) for c in range(2 ** COARSE_BITS)]
        high = [self.frequency(c, 2 ** FINE_BITS - 1) for c in range(2 ** COARSE_BITS)]
        return low, high

    def centre(self):
        coarse = min(range(2 ** COARSE_BITS), key=lambda c: abs(self.frequency(c, 128) - TARGET))
        fine = min(range(2 ** FINE_BITS), key=lambda f: abs(self.frequency(coarse, f) - TARGET))
        return coarse, fine


def fit_table(steps_low, steps_high, anchors, order=2):
    """Least-squares a, b (and c for order 3) of 1/omega^2 against S."""
    table = Table(steps_low, steps_high, (0.0, 0.0, 0.0))
    spans = np.array([table.capacitance(c, f) for c, f, _ in anchors])
    inverse = np.array([1 / (2 * np.pi * frequency) ** 2 for _, _, frequency in anchors])
    matrix = np.vstack([spans ** k for k in range(order)]).T
    solution, *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
    coefficients = tuple(solution) + (0.0,) * (3 - order)
    table.coefficients = coefficients
    return table


def mid_figures(header, netlist, workdir, vdd, coarse, fine):
    common_out = run(workdir, "common", common_deck(header, netlist, vdd, coarse, fine))
    values = printed(common_out, ["v\\(lp\\)", "v\\(ln\\)"])
    return 0.5 * (values["v\\(lp\\)"][0] + values["v\\(ln\\)"][0])


def sample_run(header, netlist, workdir, vdd):
    run(workdir, "anchor", transient_deck(header, netlist, 32, 128, vdd, "anchor"))
    mid = transient_figures(workdir, "anchor")
    amplitude = mid["swing"] / 2
    output = run(workdir, "bank", bank_deck(header, netlist, vdd, mid["cm"], amplitude, "bank"))
    steps = bank_steps(output, amplitude)
    table = Table(steps, steps, (0.0, COIL_L, 0.0))
    offset = 1 / (2 * np.pi * mid["f"]) ** 2 - COIL_L * table.capacitance(32, 128)
    table.coefficients = (offset, COIL_L, 0.0)
    centre, _ = table.centre()
    fine_curve = [table.frequency(centre, f) for f in range(2 ** FINE_BITS)]
    coarse_curve = [table.frequency(c, 128) for c in range(2 ** COARSE_BITS)]
    try:
        fine_min, fine_max = measure.step_extremes(fine_curve)
        coarse_min, coarse_max = measure.step_extremes(coarse_curve)
    except ValueError as error:
        fail(str(error))
    log(f"sample: fine steps {fine_min:.3f} to {fine_max:.3f}, coarse steps {coarse_min:.3f} to "
        f"{coarse_max:.3f} mean steps (fine at coarse {centre}, coarse at fine 128)")
    log(f"CPU {cpu_minutes():.1f} min")
    print(f"step_min_lsb = {min(fine_min, coarse_min):.4f}")
    print(f"step_max_lsb = {max(fine_max, coarse_max):.4f}")


def nominal_run(header, netlist, workdir, vdd, units):
    top = (2 ** COARSE_BITS - 1, 2 ** FINE_BITS - 1)
    run_all(workdir, [("low", transient_deck(header, netlist, 0, 0, vdd, "low")),
                      ("high", transient_deck(header, netlist, *top, vdd, "high"))])
    low = transient_figures(workdir, "low")
    high = transient_figures(workdir, "high")

    coarse_unit = unit_parameters(units, "bc0")
    fine_unit = unit_parameters(units, "bf0")
    amplitude = {name: figures["swing"] / 2 for name, figures in (("low", low), ("high", high))}
    outputs = run_all(workdir, [
        ("bank_low", bank_deck(header, netlist, vdd, low["cm"], amplitude["low"], "bank_low")),
        ("bank_high", bank_deck(header, netlist, vdd, high["cm"], amplitude["high"], "bank_high"))])
    steps_low = bank_steps(outputs["bank_low"], amplitude["low"])
    steps_high = bank_steps(outputs["bank_high"], amplitude["high"])

    # unit ratios at the mean swing of the two range ends
    common = 0.5 * (low["cm"] + high["cm"])
    mean_amplitude = 0.5 * (amplitude["low"] + amplitude["high"])
    unit_out = run(workdir, "unit", unit_deck(header, vdd, common, mean_amplitude, coarse_unit, fine_unit))
    _, weights = measure.large_signal_points(mean_amplitude, POINTS)
    unit_rows = rows(unit_out, ["con", "coff", "fon", "foff"])
    unit = {}
    for column, name in enumerate(["con", "coff", "fon", "foff"]):
        unit[name] = measure.large_signal_capacitance(
            [-unit_rows[("unit", i)][column] / (2 * np.pi * 5e9) for i in range(POINTS)], weights)
    coarse_ratio = unit["con"] / unit["coff"]
    fine_ratio = unit["fon"] / unit["foff"]

    # anchors: the range ends first, then the most critical carry inside the window
    top_anchor = (*top, high["f"])
    table = fit_table(steps_low, steps_high, [(0, 0, low["f"]), top_anchor])
    inductance = table.coefficients[1]
    log(f"fit: slope {inductance * 1e9:.4f} nH (coil {COIL_L * 1e9:.2f} nH), "
        f"bit steps at code 0 {[round(c * 1e15, 3) for c in steps_low]} fF, "
        f"at the top code {[round(c * 1e15, 3) for c in steps_high]} fF (differential)")
    if not 0.7 * COIL_L < inductance < 1.3 * COIL_L:
        fail("the bank capacitance does not fit the transients: slope far from the coil's inductance")

    band_low, band_high = table.bands()
    touching = [k for k in range(2 ** COARSE_BITS - 1)
                if any(band_low[j] <= WINDOW[1] and band_high[j] >= WINDOW[0] for j in (k, k + 1))]
    if not touching:
        fail("no coarse band reaches 4.90 to 5.10 GHz")
    critical = min(touching, key=lambda k: band_high[k] - band_low[k + 1])
    carry = [("carry_top", critical, 2 ** FINE_BITS - 1), ("carry_bottom", critical + 1, 0)]
    run_all(workdir, [(name, transient_deck(header, netlist, c, f, vdd, name)) for name, c, f in carry])
    checks = {name: transient_figures(workdir, name) for name, _, _ in carry}
    for name, c, f in carry:
        log(f"{name}: coarse {c} fine {f}: transient {checks[name]['f'] / 1e9:.5f} GHz, "
            f"two-anchor table off by {(checks[name]['f'] - table.frequency(c, f)) / 1e6:+.2f} MHz")
    anchors = [(0, 0, low["f"]), top_anchor] + [(c, f, checks[name]["f"]) for name, c, f in carry]
    table = fit_table(steps_low, steps_high, anchors, order=3)
    for c, f, frequency in anchors:
        residual = frequency - table.frequency(c, f)
        log(f"anchor coarse {c} fine {f}: residual {residual / 1e6:+.3f} MHz")
        if abs(residual) > 8e6:
            fail(f"table misses the transient at coarse {c} fine {f} by {residual / 1e6:.2f} MHz")
    band_low, band_high = table.bands()
    try:
        overlap_table = measure.smallest_overlap(band_low, band_high, *WINDOW)
    except ValueError as error:
        fail(str(error))
    overlap_tran = checks["carry_top"]["f"] - checks["carry_bottom"]["f"]
    log(f"overlap: table {overlap_table / 1e6:.2f} MHz, transients at coarse {critical}/{critical + 1} "
        f"{overlap_tran / 1e6:.2f} MHz")

    centre, centre_fine = table.centre()
    fine_lsb = (table.frequency(centre, 255) - table.frequency(centre, 0)) / 255
    coarse_step = (table.frequency(63, 0) - table.frequency(0, 0)) / 63

    # fixed capacitance: tank at all bits 1 less the off capacitance of every unit
    units_off = (63 * unit["coff"] + 255 * unit["foff"]) / 2
    c_tank_high = 1 / ((2 * np.pi * high["f"]) ** 2 * COIL_L)
    c_fixed = c_tank_high - units_off
    c_target = 1 / ((2 * np.pi * TARGET) ** 2 * COIL_L)

    gain_out = run(workdir, "gain", gain_deck(header, netlist, vdd, centre, centre_fine,
                                              mid_figures(header, netlist, workdir, vdd, centre, centre_fine)))
    gain = printed(gain_out, ["gcore", "gcoil"])
    loop_gain = -gain["gcore"][0] / gain["gcoil"][0]

    log(f"CPU {cpu_minutes():.1f} min")
    figures = [("f_lo_ghz", low["f"] / 1e9), ("f_hi_ghz", high["f"] / 1e9),
               ("overlap_mhz", min(overlap_table, overlap_tran) / 1e6)]
    for run_figures in (low, high):
        figures += [("tank_cm_v", run_figures["cm"]), ("v_max_v", run_figures["vmax"]),
                    ("swing_v", run_figures["swing"]), ("tail_ma", run_figures["tail_ma"])]
    figures += [("coarse_ratio", coarse_ratio), ("fine_ratio", fine_ratio),
                ("c_fixed_ff", c_fixed * 1e15), ("fixed_share_pct", 100 * c_fixed / c_target),
                ("varactor_count", len(units)), ("f_center_code", centre * 256 + centre_fine),
                ("fine_lsb_mhz", fine_lsb / 1e6), ("coarse_step_mhz", coarse_step / 1e6),
                ("fine_range_mhz", 255 * fine_lsb / 1e6), ("loop_gain", loop_gain)]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def main():
    header, netlist, workdir, seed = environment()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    units = varactors(dco_core_body(netlist))
    log(f"{len(units)} varactor instances in dco_core")
    if seed:
        sample_run(header, netlist, workdir, vdd)
    else:
        nominal_run(header, netlist, workdir, vdd, units)


if __name__ == "__main__":
    main()

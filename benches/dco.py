import dataclasses
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import bench  # noqa: E402
import dco_measure as measure  # noqa: E402
from bench import fail, log  # noqa: E402

# The code-to-frequency table is built by per-bit superposition, never by sweeping codes. Each
# bit's step is the large-signal capacitance of its units: .ac at six tank voltages across the
# measured swing (lp and ln driven in antiphase, bit lines held by their own drivers), weighted as
# the fundamental current of a sine of that amplitude. These decks hold the banks alone
# (varactors, drivers, bit-line wires): with lp and ln driven, the rest of the core adds nothing
# to a step and only slowed each operating point (same steps, a seventh of the time). Nominal runs
# take these steps at the swing and common mode of all bits 0 and of all bits 1 and interpolate
# between them by the share of the bank switched. Transients anchor the table: all bits 0 and all
# bits 1 fix 1/omega^2 = a + b S, a transient pair at the most critical coarse carry inside 4.90
# to 5.10 GHz and one at the code nearest 5 GHz check it, then these anchors fix a quadratic in S
# (each must lie within 8 MHz of it). overlap_mhz = min over adjacent coarse bands k, k+1 of which
# one reaches into 4.90 to 5.10 GHz of f(k, fine 255) - f(k+1, fine 0), from the table, and at the
# checked carry from the transients, whichever is smaller.
#
# Every transient starts from rest with a 10 mV kick across the tank, so each one shows start-up,
# and is read over its last T_READ once the period moves by at most 50 ppm between the two halves
# of that window. Each run pauses at T_STOP, checks its period in ngspice and resumes 1.5 ns at a
# time, at most 8 times, until the drift is under 30 ppm. The oscillator starts when its envelope
# first reaches 90 % of the final swing (1.3 to 3.7 ns after the 10 mV kick), the moment a run
# started near full swing starts from. The drift at 8 ns is the largest departure from the reading
# of the frequency over any 1 ns window from 8 ns after that start, stepped by 0.5 ns, so that a
# ringing settle counts at its peaks. The drift 8 ns after the kick itself is logged beside it.
# T_STOP lets the first of those windows end before the reading begins, or the bench fails.
# trap runs a resonance slow by about (w h)^2 / 12 (0.13 % at 5 GHz and 4 ps), so each window is
# corrected from its own accepted steps, and every frequency printed or handed on is the corrected
# one. The range ends run with the coil at Q = 10 and Q = 12 and the worse of each figure is
# printed. The carries and the pushing pair (every supply 30 mV up, at the code nearest 5 GHz) use
# Q = 10. Device voltages are the largest over the whole run. Nominal decks merge the identical
# parallel transistors of dco_core (merged_netlist).
#
# Sample runs (16 rows) take the steps under that sample's mismatch at the swing of one transient
# at coarse 32, fine 128, anchor the table to that transient with the coil's inductance, and print
# only the step figures: fine steps at the coarse code nearest 5 GHz, coarse steps at fine 128,
# each in its bank's mean frequency step.

COIL = bench.ROOT / "spice" / "coil.spice"
COIL_L = 0.9e-9
COIL_Q = 10
COIL_Q_HIGH = 12
COARSE_BITS = 6
FINE_BITS = 8
WINDOW = (4.90e9, 5.10e9)
TARGET = 5.000e9
STEP = 4e-12
SAMPLE_STEP = 8e-12
T_STOP = 16e-9
T_READ = 3e-9
EXTEND = T_READ / 2
EXTENSIONS = 8
CHECK_CYCLES = 5
CHECK_SHARE = 0.6
RETRIES = 1
RETRY_DELAY = 3e-9
SAMPLE_STOP = 6e-9
DRIFT_LIMIT = 50e-6
DRIFT_AT = 8e-9
DRIFT_SPAN = 1e-9
KICK = "PULSE(0 0.11m 10p 20p 20p 80p 1)"
KICK_LARGE = "PULSE(0 4m 10p 20p 20p 80p 1)"
POINTS = 6
SUPPLY_STEP = 0.03
LINE_STEP = 0.03
PAIR = ("xmn1", "xmn2", "xmp1", "xmp2")
PORTS = ["lp", "ln", "ib"] + [f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)] \
    + ["en", "vdd", "vss"]
DECK_NODES = {"lp": "lp", "ln": "ln", "ib": "ib_dco", "en": "en", "vdd": "vdd_dco", "vss": "0"}
TOP = (2 ** COARSE_BITS - 1, 2 ** FINE_BITS - 1)
BIT_LINES = [f"bc{b}" for b in range(COARSE_BITS)] + [f"bf{b}" for b in range(FINE_BITS)]


# NETLIST FACTS
def dco_core_text(netlist):
    text = pathlib.Path(netlist).read_text().lower()
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+dco_core\b.*?^\.ends", text, re.S | re.M)
    if not match:
        fail("subcircuit dco_core not found in the simulated netlist")
    return match.group(0)


INTERNAL_NODES = set()


def dco_core_body(netlist):
    body = [line.split(";")[0].split() for line in dco_core_text(netlist).splitlines()]
    INTERNAL_NODES.update(token for tokens in body if tokens and tokens[0][0] in "xcrl"
                          for token in tokens[1:5] if "=" not in token)
    return body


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


def deck_node(node):
    return DECK_NODES.get(node, node if node in PORTS else f"xdco.{node}")


def pair_terminals(body):
    """(gate, drain, source) of each pair device, as deck nodes."""
    found = {tokens[0]: tokens for tokens in body if tokens and tokens[0] in PAIR}
    missing = [name for name in PAIR if name not in found]
    if missing:
        fail(f"pair devices missing from dco_core: {', '.join(missing)}")
    return [(deck_node(found[n][2]), deck_node(found[n][1]), deck_node(found[n][3])) for n in PAIR]


def bank_core(netlist, folder, split=False):
    """The banks of dco_core alone: every varactor, bit-line driver and bit-line wire. The capacitance
    decks drive lp and ln, so the pair, tail and common-mode loop add nothing to a bit's step there
    and only slow each operating point. split puts the fine drivers' supplies on pins of their own:
    vfs feeds the PMOS of fine lines 0 to 6, vfm and vfmn the PMOS and NMOS of the fine MSB line."""
    name = "dco_bank_split" if split else "dco_bank"
    pins = " ".join(["lp", "ln"] + [f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)]
                    + ["vdd", "vss"] + (["vfs", "vfm", "vfmn"] if split else []))
    out = [f".subckt {name} {pins}"]
    for line in dco_core_text(netlist).splitlines():
        tokens = line.split(";")[0].split()
        if not tokens or tokens[0][0] not in "xcr":
            continue
        nodes = tokens[1:5] if tokens[0][0] == "x" else tokens[1:3]
        if not any(re.fullmatch(r"b[cf]\d+", node) for node in nodes):
            continue
        if split and re.fullmatch(r"xmdbf\d_[np]", tokens[0]):
            msb = tokens[0].startswith(f"xmdbf{FINE_BITS - 1}")
            if tokens[0].endswith("_p"):
                supply = "vfm" if msb else "vfs"
                tokens[3:5] = [supply, supply]
            elif msb:
                tokens[3] = "vfmn"
        out.append(" ".join(tokens))
    out.append(f".ends {name}")
    if len(varactors([line.split() for line in out])) != len(varactors(dco_core_body(netlist))):
        fail("bank extraction lost varactors")
    path = pathlib.Path(folder) / f"{name}.spice"
    path.write_text("\n".join(out) + "\n")
    return path


# DECKS
def coil(name, first, second, q):
    """Coil instance; a substrate return pin, where the model has one, goes to ground."""
    match = re.search(r"^\.subckt\s+coil\s+(.*)$", COIL.read_text().lower(), re.M)
    pins = [token for token in match.group(1).split() if "=" not in token] if match else []
    if len(pins) not in (2, 3):
        fail(f"subcircuit coil with two or three pins not found in {COIL}")
    return f"X{name} {first} {second}{' 0' if len(pins) == 3 else ''} coil q={q}"


def code_sources(coarse, fine, vdd):
    lines = []
    for bit in range(COARSE_BITS):
        lines.append(f"vc{bit} c{bit} 0 {vdd if (coarse >> bit) & 1 else 0}")
    for bit in range(FINE_BITS):
        lines.append(f"vf{bit} f{bit} 0 {vdd if (fine >> bit) & 1 else 0}")
    return lines


def circuit(header, netlist, coarse, fine, vdd):
    pins = " ".join([f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)])
    lines = [f".include {header}", f".include {netlist}", f".include {COIL}",
             f"vsupply vdd 0 {vdd}", f"vcore vdd_dco 0 {vdd}", f"ven en 0 {vdd}",
             "Xbias en ib_dco ib_div ib_buf vdd 0 bias",
             f"Xdco lp ln ib_dco {pins} en vdd_dco 0 dco_core"]
    lines += ["Xdivider lp ln ib_div en 0 div32 div64 vdd 0 divider", "Cdiv32 div32 0 10f", "Cdiv64 div64 0 10f",
              "Xoutbuf lp ln ib_buf en clk_p clk_n vdd 0 outbuf", "Cclk_p clk_p 0 70f", "Cclk_n clk_n 0 70f"]
    lines += code_sources(coarse, fine, vdd)
    # The divider's dynamic nodes float at DC and the bias enable inverter sits at its trip point
    # during source stepping: without these two lines some mismatch samples find no operating point.
    # At ff_cold the output buffer's bias branch stops gmin stepping with 1e12 shunts and the sparse
    # solver; 1e10 (0.1 nA a volt) with KLU converges in about 10 s.
    lines += [".options rshunt=1e10 klu", ".nodeset v(xbias.enb)=0"]
    return lines


def tank_nodeset(vdd):
    # at ff_cold source stepping found no operating point without these starting values
    guesses = {"lp": vdd - 0.6, "ln": vdd - 0.6, "xdco.top": vdd - 0.05, "xdco.gtop": 0.4, "xdco.vbn": 0.78}
    return ".nodeset " + " ".join(f"v({node})={value:.3f}" for node, value in guesses.items()
                                  if node in ("lp", "ln") or node[5:] in INTERNAL_NODES)


def probes(terminals):
    nodes = ["lp", "ln"] + [f"xdco.{line}" for line in BIT_LINES]
    for triple in terminals:
        nodes += [n for n in triple if n not in nodes and n != "0"]
    return nodes


def settle_lines(stop, step=STEP):
    """Pause the transient at stop and resume it EXTEND at a time, at most EXTENSIONS times, until the
    mean period of CHECK_CYCLES cycles moves by less than CHECK_SHARE of the drift gate between the
    two halves of the last T_READ. The bench applies the gate itself afterwards. A resumed run
    restarts with small steps, whose smaller trap error reads as a frequency step, so it also pauses
    half a window before stop: each half of every checked window then begins with a restart."""
    limit = stop + EXTENSIONS * EXTEND + 2 * step
    # trig-targ spans keep their digits: meas results pass through a seven-digit string
    check = [f"meas tran span{k} trig vd val=0 rise=1 td=$&{start} targ vd val=0 rise={CHECK_CYCLES + 1} td=$&{start}"
             for k, start in enumerate(["first", "middle"])]
    return [f"stop when time > {stop - T_READ / 2:.6g}", f"tran {step} {limit:.6g} 0 {step}",
            "delete all", f"stop when time > {stop:.6g}", "resume",
            f"let reach = {stop:.6g}", "let extended = 0",
            f"while extended < {EXTENSIONS}",
            f"let first = reach - {T_READ:.6g}", f"let middle = reach - {T_READ / 2:.6g}",
            "let vd = v(lp) - v(ln)"] + check + [
            "let drift = abs(span1 / span0 - 1)",
            f"if drift < {CHECK_SHARE * DRIFT_LIMIT:.6g}", "break", "end",
            f"let reach = reach + {EXTEND:.6g}", "delete all", "stop when time > $&reach", "resume",
            "let extended = extended + 1", "end"]


def transient_deck(header, netlist, coarse, fine, vdd, name, q, terminals, stop=T_STOP, kick=KICK, settle=True,
                   step=STEP):
    saved = " ".join(f"v({node})" for node in probes(terminals)) + " i(vcore)"
    lines = [f"* dco transient {name}"] + circuit(header, netlist, coarse, fine, vdd)
    # the divider's latches start from their balance point: a small kick, as its own bench does
    lines += [coil("coil", "lp", "ln", q), f"Ikick ln lp {kick}", f"Ikick_div xdivider.mn xdivider.mp {bench.DIVIDER_KICK}",
              tank_nodeset(vdd),
              ".options method=trap", f".save {saved}", ".control",
              "set wr_singlescale", "set wr_vecnames"]
    if settle:
        lines += settle_lines(stop, step)
    else:
        lines.append(f"tran {step} {stop + step / 4:.6g} 0 {step}")
    lines += [f"wrdata {name}.txt {saved}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_lines(common, amplitude, label):
    offsets, _ = measure.large_signal_points(amplitude, POINTS)
    lines = []
    for index, offset in enumerate(offsets):
        lines += [f"alter vlp dc = {common + offset:.6f}", f"alter vln dc = {common - offset:.6f}",
                  "ac lin 1 5e9 5e9", "let yp = imag(i(vlp))", "let yn = imag(i(vln))",
                  f"echo ROW {label} {index}", "print yp yn", "destroy all"]
    return lines


def bank_circuit(header, core, coarse, fine, vdd, common):
    split = core.stem.endswith("split")
    pins = " ".join([f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)])
    lines = [f".include {header}", f".include {core}", f"vsupply vdd 0 {vdd}",
             f"Xbank lp ln {pins} vdd 0{' vfs vfm vfmn' if split else ''} {core.stem}"]
    lines += code_sources(coarse, fine, vdd)
    return lines + [f"vlp lp 0 dc {common} ac 1 0", f"vln ln 0 dc {common} ac 1 180"]


def bank_deck(header, core, vdd, common, amplitude, name):
    lines = [f"* dco bank capacitance {name}"] + bank_circuit(header, core, 0, 0, vdd, common) + [".control"]
    configs = [("base", None)] + [(f"c{b}", f"vc{b}") for b in range(COARSE_BITS)] \
        + [(f"f{b}", f"vf{b}") for b in range(FINE_BITS)]
    for label, source in configs:
        if source:
            lines.append(f"alter {source} dc = {vdd}")
        lines += sweep_lines(common, amplitude, label)
        if source:
            lines.append(f"alter {source} dc = 0")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bit_line_deck(header, split, vdd, coarse, fine, common, amplitude):
    """Large-signal tank capacitance with the fine MSB line high and low, each moved by LINE_STEP,
    and at the centre code with every fine driver's supply moved by LINE_STEP."""
    msb = FINE_BITS - 1
    low_code, high_code = fine | (1 << msb), fine & ~(1 << msb)
    lines = ["* dco bit-line sensitivity"] + bank_circuit(header, split, coarse, fine, vdd, common)
    lines += [f"vfs vfs 0 {vdd}", f"vfm vfm 0 {vdd}", "vfmn vfmn 0 0", ".control"]
    lines += sweep_lines(common, amplitude, "centre")
    lines += [f"alter vfs dc = {vdd + LINE_STEP}", f"alter vfm dc = {vdd + LINE_STEP}"]
    lines += sweep_lines(common, amplitude, "supply")
    lines += [f"alter vfs dc = {vdd}", f"alter vfm dc = {vdd}"]
    lines += [f"alter vf{msb} dc = {vdd if (high_code >> msb) & 1 else 0}"]
    lines += sweep_lines(common, amplitude, "high")
    lines += [f"alter vfm dc = {vdd + LINE_STEP}"]
    lines += sweep_lines(common, amplitude, "high_moved")
    lines += [f"alter vfm dc = {vdd}", f"alter vf{msb} dc = {vdd if (low_code >> msb) & 1 else 0}"]
    lines += sweep_lines(common, amplitude, "low")
    lines += [f"alter vfmn dc = {LINE_STEP}"]
    lines += sweep_lines(common, amplitude, "low_moved")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def unit_deck(header, vdd, common, amplitude, coarse_unit, fine_unit):
    offsets, _ = measure.large_signal_points(amplitude, POINTS)
    lines = ["* varactor units", f".include {header}", f"vsupply vdd 0 {vdd}", f"von blon 0 {vdd}", "voff bloff 0 0"]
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


def gain_deck(header, netlist, vdd, common, codes):
    """Small-signal start-up gain -Re(Y core) / Re(Y coil) at each code's own frequency, for both coils."""
    lines = ["* dco start-up gain"] + circuit(header, netlist, *codes[0][:2], vdd)
    lines += [f"vlp lp 0 dc {common} ac 0.5 0", f"vln ln 0 dc {common} ac 0.5 180"]
    for q in (COIL_Q, COIL_Q_HIGH):
        lines += [coil(f"coil{q}", f"ca{q}", f"cb{q}", q), f"vca{q} ca{q} 0 dc 0 ac 0.5 0",
                  f"vcb{q} cb{q} 0 dc 0 ac 0.5 180"]
    lines.append(".control")
    for index, (coarse, fine, frequency) in enumerate(codes):
        for bit in range(COARSE_BITS):
            lines.append(f"alter vc{bit} dc = {vdd if (coarse >> bit) & 1 else 0}")
        for bit in range(FINE_BITS):
            lines.append(f"alter vf{bit} dc = {vdd if (fine >> bit) & 1 else 0}")
        lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}", f"echo ROW code {index}", "let gcore = real(-i(vlp))",
                  f"let gcoil = real(-i(vca{COIL_Q}))", f"let gcoilhigh = real(-i(vca{COIL_Q_HIGH}))",
                  "print gcore gcoil gcoilhigh", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def common_deck(header, netlist, vdd, coarse, fine):
    lines = ["* dco operating point"] + circuit(header, netlist, coarse, fine, vdd)
    lines += [coil("coil", "lp", "ln", COIL_Q), tank_nodeset(vdd), ".control", "op", "print v(lp) v(ln)", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# OUTPUT
def rows(output, names):
    table = {}
    blocks = re.split(r"(?m)^ROW ", output)[1:]
    for block in blocks:
        label, index = block.split()[:2]
        table[(label, int(index))] = [bench.printed(block, n)[0] for n in names]
    return table


def transient_figures(workdir, name, terminals, vdd, gated=True, small=True):
    """Figures of one transient, read over its last T_READ. A small run started from the 10 mV kick:
    it must grow to full swing, and its drift DRIFT_AT after it reaches 90 % of that swing is
    measured against the final reading.
    Device voltages are the largest over the whole run."""
    nodes = probes(terminals)
    waves = bench.waveforms(workdir / f"{name}.txt", nodes + ["current"])
    # ngspice writes the last time point twice
    keep = np.concatenate([[True], np.diff(waves["time"]) > 0])
    waves = {key: values[keep] for key, values in waves.items()}
    time, lp, ln, current = waves["time"], waves["lp"], waves["ln"], waves["current"]
    differential = lp - ln
    start = time[-1] - T_READ
    window = time >= start
    swing = 0.5 * (differential[window].max() - differential[window].min())
    early = (time > 0.13e-9) & (time < 0.22e-9)
    kick = float(np.abs(differential[early]).max())
    envelope = np.abs(differential)
    grown = np.nonzero((envelope >= 0.9 * swing) & (time > 0.4e-9))[0]
    if swing < 0.2 or not grown.size or (small and kick > 0.1 * swing):
        fail(f"{name}: no start-up from the kick ({kick * 1e3:.1f} mV kick, {swing:.3f} V swing)")
    started = float(time[grown[0]])
    if small and started + DRIFT_AT + DRIFT_SPAN > start:
        fail(f"{name}: the reading at {start * 1e9:.1f} ns begins before the drift's first window ends "
             f"(started at {started * 1e9:.2f} ns)")
    try:
        simulated = measure.window_frequency(time, differential, start)
        drift = measure.true_period_drift(time, differential, start)
        frequency = measure.true_frequency(time, differential, start, time[-1])
        drift_at = measure.largest_drift(time, differential, started + DRIFT_AT, DRIFT_SPAN, start) \
            if small else float("nan")
        drift_kick = measure.largest_drift(time, differential, DRIFT_AT, DRIFT_SPAN, start) \
            if small else float("nan")
    except ValueError as error:
        fail(f"{name}: {error} (no oscillation?)")
    gate_channel = 0.0
    for gate, drain, source in terminals:
        for other in (drain, source):
            other_wave = 0.0 if other == "0" else waves[other]
            gate_channel = max(gate_channel, float(np.abs(waves[gate] - other_wave).max()))
    lines = [waves[f"xdco.{line}"] for line in BIT_LINES]
    varactor = max(float(np.abs(side - line).max()) for side in (lp, ln) for line in lines + [vdd])
    figures = {"f": frequency, "f_sim": simulated, "drift": drift, "drift_at": drift_at,
               "cm": float(np.mean(0.5 * (lp + ln)[window])),
               "vmax": float(max(lp.max(), ln.max())),
               "swing": float(swing), "core_ma": float(-np.mean(current[window]) * 1e3),
               "kick_mv": kick * 1e3, "startup_ns": started * 1e9,
               "pair_vgc": gate_channel, "varactor_vgc": varactor,
               "bitline_max": float(max(line.max() for line in lines)), "stop_ns": float(time[-1] * 1e9)}
    log(f"{name}: read at {time[-1] * 1e9:.1f} ns, f {frequency / 1e9:.5f} GHz (trap {simulated / 1e9:.5f}, "
        f"{(frequency / simulated - 1) * 1e6:+.0f} ppm), period drift {drift * 1e6:+.1f} ppm over the last "
        f"{T_READ * 1e9:.1f} ns, " + (f"{drift_at * 1e6:+.1f} ppm {DRIFT_AT * 1e9:.0f} ns after the start "
                                       f"({drift_kick * 1e6:+.1f} ppm {DRIFT_AT * 1e9:.0f} ns after the kick), "
                                       if small else "")
        + f"cm {figures['cm']:.3f} V, "
        f"max {figures['vmax']:.3f} V, swing {figures['swing']:.3f} V, core current {figures['core_ma']:.3f} mA, "
        f"kick {kick * 1e3:.1f} mV, 90 % swing at {figures['startup_ns']:.2f} ns, pair {gate_channel:.3f} V, "
        f"varactor {varactor:.3f} V, bit line {figures['bitline_max']:.3f} V")
    if gated and abs(drift) > DRIFT_LIMIT:
        fail(f"{name}: not settled, period drift {drift * 1e6:.0f} ppm over the last {T_READ * 1e9:.1f} ns")
    return figures


def large_signal(output, labels, amplitude):
    _, weights = measure.large_signal_points(amplitude, POINTS)
    omega = 2 * np.pi * 5e9
    table = rows(output, ["yp", "yn"])
    differential = {}
    for label in labels:
        try:
            lp = [-table[(label, i)][0] / omega for i in range(POINTS)]
            ln = [table[(label, i)][1] / omega for i in range(POINTS)]
        except KeyError:
            fail(f"tank capacitance of {label} incomplete")
        differential[label] = 0.25 * (measure.large_signal_capacitance(lp, weights)
                                      + measure.large_signal_capacitance(ln, weights))
    return differential


def bank_steps(output, amplitude):
    labels = [f"c{b}" for b in range(COARSE_BITS)] + [f"f{b}" for b in range(FINE_BITS)]
    differential = large_signal(output, ["base"] + labels, amplitude)
    return [differential[label] - differential["base"] for label in labels]


class Table:
    """f(code) = 1 / (2 pi sqrt(a + b S + c S^2)), S the superposed bank capacitance.

    Each bit's step is interpolated between the sets measured at the swing of code 0 and of
    the top code, along the share of the bank switched, since the swing follows the tank C."""

    def __init__(self, steps_low, steps_high, coefficients):
        self.steps_low, self.steps_high = steps_low, steps_high
        self.coefficients = coefficients
        self.full = self._span(*TOP, 1.0)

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

    def at_span(self, span):
        a, b, c = self.coefficients
        return 1 / (2 * np.pi * np.sqrt(a + b * span + c * span ** 2))

    def frequency(self, coarse, fine):
        return self.at_span(self.capacitance(coarse, fine))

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
    # in pF and ps^2: in farads the S^2 column sits 26 decades below the first and lstsq drops it
    spans = np.array([table.capacitance(c, f) for c, f, _ in anchors]) * 1e12
    inverse = np.array([1e24 / (2 * np.pi * frequency) ** 2 for _, _, frequency in anchors])
    matrix = np.vstack([spans ** k for k in range(order)]).T
    solution, *_ = np.linalg.lstsq(matrix, inverse, rcond=None)
    coefficients = tuple(value * 1e-24 * 1e12 ** k for k, value in enumerate(solution)) + (0.0,) * (3 - order)
    table.coefficients = coefficients
    return table


# TRANSIENTS
@dataclasses.dataclass
class Run:
    name: str
    coarse: int
    fine: int
    q: float
    supply: float


SETTLE_STOP = (r"simulation interrupted",)


def run_transients(env, terminals, runs, figures):
    """Run and read the transients. The pause's five-cycle check scatters by about 10 ppm, so a run it
    let through can still miss the bench's gate: that run is repeated once, first paused
    RETRY_DELAY after its last reading, and the gate then holds or the bench fails."""
    stops = {}
    for attempt in range(RETRIES + 1):
        jobs = [(run.name, transient_deck(env.header, env.netlist, run.coarse, run.fine, run.supply, run.name,
                                          run.q, terminals, stop=stops.get(run.name, T_STOP)))
                for run in runs]
        bench.run_decks(env.folder, jobs, allow=SETTLE_STOP)
        again = []
        for run in runs:
            figures[run.name] = transient_figures(env.folder, run.name, terminals, run.supply,
                                                  gated=attempt == RETRIES)
            if abs(figures[run.name]["drift"]) > DRIFT_LIMIT:
                stops[run.name] = figures[run.name]["stop_ns"] * 1e-9 + RETRY_DELAY
                again.append(run)
        if not again:
            return
        log(f"{', '.join(run.name for run in again)}: over the drift gate after the pause; run again, "
            f"first paused {RETRY_DELAY * 1e9:.0f} ns later")
        runs = again


# NOMINAL RUN
def bit_line_sensitivity(env, table, centre, figures):
    split = bank_core(env.netlist, env.folder, split=True)
    amplitude = figures["swing"] / 2
    output = bench.run_deck(env.folder, "bit_line", bit_line_deck(
        env.header, split, env.vdd, *centre, figures["cm"], amplitude))
    labels = ["centre", "supply", "high", "high_moved", "low", "low_moved"]
    capacitance = large_signal(output, labels, amplitude)
    span = table.capacitance(*centre)
    result = {}
    for name, base, moved in (("supply", "centre", "supply"), ("high", "high", "high_moved"),
                              ("low", "low", "low_moved")):
        result[name] = (table.at_span(span + capacitance[moved] - capacitance[base])
                        - table.at_span(span)) / LINE_STEP
    return result


def start_up_gains(env, figures):
    common = mid_common(env, 0, 0)
    codes = [(0, 0, figures["low"]["f"]), (*TOP, figures["high"]["f"])]
    output = bench.run_deck(env.folder, "gain", gain_deck(env.header, env.netlist, env.vdd, common, codes))
    gain_rows = rows(output, ["gcore", "gcoil", "gcoilhigh"])
    gains = {}
    for index, end in enumerate(("low", "high")):
        try:
            gcore, gcoil, gcoil_high = gain_rows[("code", index)]
        except KeyError:
            fail(f"start-up gain of all bits {index} missing")
        gains[end] = (-gcore / gcoil, -gcore / gcoil_high)
        log(f"start-up gain, all bits {index}: {gains[end][0]:.3f} at Q = {COIL_Q}, "
            f"{gains[end][1]:.3f} at Q = {COIL_Q_HIGH}")
    return gains


def nominal_run(env):
    vdd, folder = env.vdd, env.folder
    body = dco_core_body(env.netlist)
    terminals = pair_terminals(body)
    units = varactors(body)
    log(f"{len(units)} varactor instances in dco_core")
    env = dataclasses.replace(env, netlist=bench.merged_netlist(env.netlist, folder))
    banks = bank_core(env.netlist, folder)

    # RANGE ENDS AT BOTH COILS
    ends = [Run("low", 0, 0, COIL_Q, vdd), Run("high", *TOP, COIL_Q, vdd),
            Run("low_q12", 0, 0, COIL_Q_HIGH, vdd), Run("high_q12", *TOP, COIL_Q_HIGH, vdd)]
    figures = {}
    run_transients(env, terminals, ends, figures)
    low, high = figures["low"], figures["high"]
    log(f"CPU after the range ends {bench.cpu_minutes():.2f} min")

    # BIT STEPS
    amplitude = {name: figures[name]["swing"] / 2 for name in ("low", "high")}
    common = 0.5 * (low["cm"] + high["cm"])
    mean_amplitude = 0.5 * (amplitude["low"] + amplitude["high"])
    outputs = bench.run_decks(folder, [
        ("bank_low", bank_deck(env.header, banks, vdd, low["cm"], amplitude["low"], "bank_low")),
        ("bank_high", bank_deck(env.header, banks, vdd, high["cm"], amplitude["high"], "bank_high")),
        ("unit", unit_deck(env.header, vdd, common, mean_amplitude, unit_parameters(units, "bc0"),
                           unit_parameters(units, "bf0")))])
    steps_low = bank_steps(outputs["bank_low"], amplitude["low"])
    steps_high = bank_steps(outputs["bank_high"], amplitude["high"])
    _, weights = measure.large_signal_points(mean_amplitude, POINTS)
    unit_rows = rows(outputs["unit"], ["con", "coff", "fon", "foff"])
    unit = {}
    for column, name in enumerate(["con", "coff", "fon", "foff"]):
        try:
            values = [-unit_rows[("unit", i)][column] / (2 * np.pi * 5e9) for i in range(POINTS)]
        except KeyError:
            fail("unit capacitance incomplete")
        unit[name] = measure.large_signal_capacitance(values, weights)

    table = fit_table(steps_low, steps_high, [(0, 0, low["f"]), (*TOP, high["f"])])
    inductance = table.coefficients[1]
    log(f"fit: slope {inductance * 1e9:.4f} nH (coil {COIL_L * 1e9:.2f} nH), "
        f"bit steps at code 0 {[round(c * 1e15, 3) for c in steps_low]} fF, "
        f"at the top code {[round(c * 1e15, 3) for c in steps_high]} fF (differential)")
    if not 0.7 * COIL_L < inductance < 1.3 * COIL_L:
        fail("the bank capacitance does not fit the transients: slope far from the coil's inductance")

    # CRITICAL CARRY AND THE CODE NEAREST 5 GHZ
    band_low, band_high = table.bands()
    touching = [k for k in range(2 ** COARSE_BITS - 1)
                if any(band_low[j] <= WINDOW[1] and band_high[j] >= WINDOW[0] for j in (k, k + 1))]
    if not touching:
        fail("no coarse band reaches 4.90 to 5.10 GHz")
    critical = min(touching, key=lambda k: band_high[k] - band_low[k + 1])
    centre = table.centre()
    second = [Run("carry_top", critical, 2 ** FINE_BITS - 1, COIL_Q, vdd),
              Run("carry_bottom", critical + 1, 0, COIL_Q, vdd)]
    reference = next((run.name for run in second if (run.coarse, run.fine) == centre), "centre")
    if reference == "centre":
        second.append(Run("centre", *centre, COIL_Q, vdd))
    second.append(Run("centre_pushed", *centre, COIL_Q, vdd + SUPPLY_STEP))
    run_transients(env, terminals, second, figures)
    log(f"CPU after the carry and pushing runs {bench.cpu_minutes():.2f} min")

    anchored = [run for run in second if run.supply == vdd]
    for run in anchored:
        measured = figures[run.name]["f"]
        log(f"{run.name}: coarse {run.coarse} fine {run.fine}: transient {measured / 1e9:.5f} GHz, "
            f"two-anchor table off by {(measured - table.frequency(run.coarse, run.fine)) / 1e6:+.2f} MHz")
    anchors = [(0, 0, low["f"]), (*TOP, high["f"])] + [(run.coarse, run.fine, figures[run.name]["f"])
                                                         for run in anchored]
    table = fit_table(steps_low, steps_high, anchors, order=3)
    for c, f, frequency in anchors:
        residual = frequency - table.frequency(c, f)
        log(f"anchor coarse {c} fine {f}: residual {residual / 1e6:+.3f} MHz")
        if abs(residual) > 8e6:
            fail(f"table misses the transient at coarse {c} fine {f} by {residual / 1e6:.2f} MHz")
    band_low, band_high = table.bands()
    write_table(folder / "dco_table.csv", band_low, band_high)
    try:
        overlap_table = measure.smallest_overlap(band_low, band_high, *WINDOW)
    except ValueError as error:
        fail(str(error))
    overlap_tran = figures["carry_top"]["f"] - figures["carry_bottom"]["f"]
    log(f"overlap: table {overlap_table / 1e6:.2f} MHz, transients at coarse {critical}/{critical + 1} "
        f"{overlap_tran / 1e6:.2f} MHz")
    pushing = (figures["centre_pushed"]["f"] - figures[reference]["f"]) / SUPPLY_STEP
    log(f"pushing at coarse {centre[0]} fine {centre[1]} ({figures[reference]['f'] / 1e9:.5f} GHz): "
        f"{pushing / 1e6:+.2f} MHz/V for +{SUPPLY_STEP * 1e3:.0f} mV on every supply")

    # SMALL-SIGNAL FIGURES
    sensitivity = bit_line_sensitivity(env, table, table.centre(), figures[reference])
    gains = start_up_gains(env, figures)

    final_centre = table.centre()
    fine_lsb = (table.frequency(final_centre[0], 255) - table.frequency(final_centre[0], 0)) / 255
    units_off = (63 * unit["coff"] + 255 * unit["foff"]) / 2
    c_tank_high = 1 / ((2 * np.pi * high["f"]) ** 2 * COIL_L)
    c_fixed = c_tank_high - units_off
    c_target = 1 / ((2 * np.pi * TARGET) ** 2 * COIL_L)
    every = list(figures)
    log(f"range: Q = {COIL_Q} {low['f'] / 1e9:.5f} to {high['f'] / 1e9:.5f} GHz, "
        f"Q = {COIL_Q_HIGH} {figures['low_q12']['f'] / 1e9:.5f} to {figures['high_q12']['f'] / 1e9:.5f} GHz")
    log(f"fine MSB line {sensitivity['high'] / 1e6:+.3f} (high) {sensitivity['low'] / 1e6:+.3f} (low) MHz/V, "
        f"fine drivers' supply {sensitivity['supply'] / 1e6:+.3f} MHz/V")
    log(f"CPU {bench.cpu_minutes():.2f} min")
    results = [("f_lo_ghz", max(low["f"], figures["low_q12"]["f"]) / 1e9),
               ("f_hi_ghz", min(high["f"], figures["high_q12"]["f"]) / 1e9),
               ("overlap_mhz", min(overlap_table, overlap_tran) / 1e6),
               ("tank_cm_min_v", min(figures[name]["cm"] for name in every)),
               ("tank_cm_max_v", max(figures[name]["cm"] for name in every)),
               ("swing_min_v", min(figures[name]["swing"] for name in every)),
               ("swing_max_v", max(figures[name]["swing"] for name in every)),
               ("v_max_v", max(figures[name]["vmax"] for name in every)),
               ("core_ma", max(figures[name]["core_ma"] for name in every)),
               ("startup_gain", min(min(pair) for pair in gains.values())),
               ("startup_gain_lo", min(gains["low"])), ("startup_gain_hi", min(gains["high"])),
               ("kick_mv", max(figures[name]["kick_mv"] for name in every)),
               ("startup_ns", max(figures[name]["startup_ns"] for name in every)),
               ("drift_8ns_ppm", max(abs(figures[name]["drift_at"]) * 1e6 for name in every)),
               ("drift_ppm", max(abs(figures[name]["drift"]) * 1e6 for name in every)),
               ("read_ns", max(figures[name]["stop_ns"] for name in every)),
               ("trap_correction_ppm", max((figures[name]["f"] / figures[name]["f_sim"] - 1) * 1e6
                                           for name in every)),
               ("pair_vgc_v", max(figures[name]["pair_vgc"] for name in every)),
               ("varactor_vgc_v", max(figures[name]["varactor_vgc"] for name in every)),
               ("bitline_max_v", max(figures[name]["bitline_max"] for name in every)),
               ("pushing_mhz_v", abs(pushing) / 1e6),
               ("bitline_msb_mhz_v", max(abs(sensitivity["high"]), abs(sensitivity["low"])) / 1e6),
               ("fine_supply_mhz_v", abs(sensitivity["supply"]) / 1e6),
               ("coarse_ratio", unit["con"] / unit["coff"]), ("fine_ratio", unit["fon"] / unit["foff"]),
               ("c_fixed_ff", c_fixed * 1e15), ("fixed_share_pct", 100 * c_fixed / c_target),
               ("varactor_count", len(units)),
               ("f_center_code", final_centre[0] * 256 + final_centre[1]),
               ("fine_lsb_mhz", fine_lsb / 1e6),
               ("coarse_step_mhz", (table.frequency(63, 0) - table.frequency(0, 0)) / 63 / 1e6),
               ("fine_range_mhz", 255 * fine_lsb / 1e6),
               ("core_ma_centre", figures[reference]["core_ma"])]
    unread = [name for name, value in results if not np.isfinite(value)]
    if unread:
        fail(f"figures not measured: {', '.join(unread)}")
    for name, value in results:
        print(f"{name} = {value:.6g}")


def mid_common(env, coarse, fine):
    output = bench.run_deck(env.folder, "common", common_deck(env.header, env.netlist, env.vdd, coarse, fine))
    return 0.5 * (bench.printed(output, "v(lp)")[0] + bench.printed(output, "v(ln)")[0])


def write_table(path, band_low, band_high):
    lines = ["coarse,fine,frequency_hz"]
    for coarse, (low, high) in enumerate(zip(band_low, band_high)):
        lines += [f"{coarse},0,{low:.1f}", f"{coarse},{2 ** FINE_BITS - 1},{high:.1f}"]
    path.write_text("\n".join(lines) + "\n")


# SAMPLE RUN
def sample_run(env):
    body = dco_core_body(env.netlist)
    terminals = pair_terminals(body)
    bench.run_deck(env.folder, "anchor", transient_deck(env.header, env.netlist, 32, 128, env.vdd, "anchor",
                                                        COIL_Q, terminals, stop=SAMPLE_STOP, kick=KICK_LARGE,
                                                        settle=False, step=SAMPLE_STEP))
    # The steps come from .ac at this run's swing and common mode. At 6 ns the common mode still sits
    # about 15 mV above its settled value (tt); the sample prints only step ratios within a bank.
    mid = transient_figures(env.folder, "anchor", terminals, env.vdd, gated=False, small=False)
    amplitude = mid["swing"] / 2
    output = bench.run_deck(env.folder, "bank", bank_deck(env.header, bank_core(env.netlist, env.folder), env.vdd,
                                                          mid["cm"], amplitude, "bank"))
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
    log(f"CPU {bench.cpu_minutes():.2f} min")
    print(f"step_min_lsb = {min(fine_min, coarse_min):.4f}")
    print(f"step_max_lsb = {max(fine_max, coarse_max):.4f}")


def main():
    env = bench.environment(needs=(COIL,))
    if env.seed:
        sample_run(env)
    else:
        nominal_run(env)


if __name__ == "__main__":
    main()

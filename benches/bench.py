import concurrent.futures
import os
import pathlib
import re
import resource
import subprocess
import sys
import tempfile
import threading
from dataclasses import dataclass

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
# the divider's master latch starts balanced; every deck that holds the divider kicks it one way
DIVIDER_KICK = "PULSE(0 100u 10p 10p 10p 200p 1)"
# a d_cosim deck whose logic did not load or stopped runs on with its outputs frozen, so those fail too
FAILED = re.compile(r"(?im)^.*(\berror\b|\bfatal\b|timestep too small|aborted|simulation interrupted"
                    r"|mismatched xspice/co-simulator|unable to open input file).*$")
NAME = pathlib.Path(sys.argv[0]).stem


def log(message):
    print(f"{NAME}: {message}", file=sys.stderr, flush=True)


def fail(message):
    log(message)
    sys.exit(1)


@dataclass
class Environment:
    header: str
    netlist: str
    folder: pathlib.Path
    vdd: float
    corner: str
    temp: float
    seed: str


# ENVIRONMENT
def environment(needs=()):
    """The sign-off's header, netlist and run folder, with a .spiceinit written there."""
    missing = [n for n in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(n)]
    if missing:
        fail("environment variable missing: " + ", ".join(missing))
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    for path in (header, netlist, *needs):
        if not pathlib.Path(path).is_file():
            fail(f"file missing: {path}")
    vdd = _number("SIGNOFF_VDD")
    if vdd is None:
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.M)
        if not match:
            fail("supply voltage not found in SIGNOFF_VDD or the header")
        vdd = float(match.group(1))
    temp = _number("SIGNOFF_TEMP")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    return Environment(header, netlist, folder, vdd, os.environ.get("SIGNOFF_CORNER", "tt"),
                       27.0 if temp is None else temp, os.environ.get("SIGNOFF_SEED", "").strip())


def _number(name):
    text = os.environ.get(name, "").strip()
    if not text:
        return None
    try:
        return float(text)
    except ValueError:
        fail(f"{name} is not a number: {text}")


def write_spiceinit(folder):
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    paths = [pdk / name for name in KIT_OSDI]
    for path in paths:
        if not path.is_file():
            fail(f"OSDI model missing: {path}")
    lines = SPICEINIT + [f"osdi {path}" for path in paths]
    pathlib.Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


# RUNNING
def run_deck(folder, name, text, timeout=None, allow=()):
    """Run one deck in folder with ngspice; returns its output, standard output then standard error,
    and logs its CPU time. Any ngspice error fails the bench, except on lines matching one of the
    regular expressions in allow (a deck's own stop, say)."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.cir").write_text(text)
    expired = threading.Event()
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.cir"], cwd=folder, stdout=out, stderr=err)

        def expire():
            expired.set()
            process.kill()

        timer = threading.Timer(timeout, expire) if timeout else None
        if timer:
            timer.start()
        # reaped here rather than by Popen, so that the deck's own CPU time is known
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        if timer:
            timer.cancel()
        if expired.is_set():
            fail(f"ngspice run {name} timed out after {timeout} s")
        output = ""
        for stream in (out, err):
            stream.seek(0)
            output += stream.read().decode(errors="replace")
    log(f"{name}: {usage.ru_utime + usage.ru_stime:.0f} s CPU")
    (folder / f"{name}.log").write_text(output)
    _check(folder, name, output, process.returncode, allow)
    return output


def _check(folder, name, output, returncode, allow):
    checked = output
    for pattern in allow:
        checked = re.sub(rf"(?m)^.*(?:{pattern}).*$", "", checked)
    bad = FAILED.search(checked)
    if returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {returncode}"
        fail(f"ngspice run {name} failed ({reason}); see {folder / (name + '.log')}")


def run_decks(folder, jobs, parallel=2, allow=()):
    """Run (name, text) decks, parallel at a time; returns {name: output}."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = {name: pool.submit(run_deck, folder, name, text, None, allow) for name, text in jobs}
        return {name: future.result() for name, future in futures.items()}


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# NETLIST
def merged_netlist(netlist, folder):
    """The netlist with each set of dco_core's kit transistors that share nodes, model and sizes written
    as one instance of multiplicity m. Parallel identical devices carry the same charge and current, so
    with no mismatch this is the same circuit; each PSP instance costs the same at every iteration,
    and the 636 varactors collapse to a few dozen. Mismatch samples keep the netlist as it is."""
    text = re.sub(r"\n\+", " ", pathlib.Path(netlist).read_text())
    match = re.search(r"^\.subckt\s+dco_core\b.*?^\.ends\b.*?$", text, re.S | re.M | re.I)
    if not match:
        fail("subcircuit dco_core not found in the simulated netlist")
    lines, first = [], {}
    for line in match.group(0).splitlines():
        tokens = line.split(";")[0].split()
        kit = len(tokens) > 5 and tokens[0][0] in "xX" and tokens[5].lower() in ("sg13_lv_pmos", "sg13_lv_nmos") \
            and not any(token.lower().startswith("m=") for token in tokens)
        if kit:
            key = " ".join(tokens[1:]).lower()
            if key in first:
                first[key][1] += 1
                continue
            first[key] = [len(lines), 1]
        lines.append(line)
    for index, count in first.values():
        if count > 1:
            lines[index] = f"{lines[index].split(';')[0].rstrip()} m={count}"
    path = pathlib.Path(folder) / "cells_merged.spice"
    path.write_text(text[:match.start()] + "\n".join(lines) + text[match.end():])
    log(f"dco_core: {sum(count for _, count in first.values())} kit transistors simulated as {len(first)}")
    return str(path)


# OUTPUT
def printed(output, name):
    """Every value that ngspice printed as 'name = value'."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", output)
    if not found:
        fail(f"value {name} missing from ngspice output")
    try:
        return [float(v) for v in found]
    except ValueError:
        fail(f"value {name} is not a number: {found}")


def waveforms(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames: time and each name."""
    path = pathlib.Path(path)
    if not path.is_file():
        fail(f"waveform missing: {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        fail(f"waveform garbled: {path} ({error})")
    if data.shape[1] != len(names) + 1 or data.shape[0] < 10:
        fail(f"waveform garbled: {path} has {data.shape} for {len(names)} signals")
    waves = {"time": data[:, 0]}
    waves.update({name: data[:, k + 1] for k, name in enumerate(names)})
    return waves


def label(probe):
    """Waveform name of an ngspice probe: v(node) and i(source) lose their brackets."""
    return re.sub(r"^[iv]\((.*)\)$", r"\1", probe)


# EDGES
def checked_waveform(time, values):
    """Time and values as float arrays; raises ValueError unless they match, hold two finite samples
    or more and time increases."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("waveform needs matching time and value arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise ValueError("waveform time does not increase")
    return time, values


def crossings(time, values, level, rising=True):
    """Interpolated times where the waveform passes level in one direction (a sample exactly at
    level counts as below it, so a rising and a falling crossing never share a sample)."""
    time, values = checked_waveform(time, values)
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges):
    """Mean frequency of same-direction edge times (least-squares slope of time against count)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise ValueError("fewer than three edges for a frequency")
    slope = np.polyfit(np.arange(edges.size), edges, 1)[0]
    if slope <= 0:
        raise ValueError("edges do not increase")
    return 1.0 / slope


def delays(sources, targets, limit=1e-9):
    """Median delay from each target edge back to the latest source edge before it, within limit."""
    sources = np.sort(np.asarray(sources, dtype=float))
    found = []
    for target in np.asarray(targets, dtype=float):
        before = sources[(sources < target) & (sources > target - limit)]
        if before.size:
            found.append(target - before[-1])
    if len(found) < 2:
        raise ValueError("fewer than two paired edges")
    return float(np.median(found))


def mean_power(time, current, vdd):
    """Mean power drawn through a supply source (ngspice current, negative when sourcing)."""
    time, current = checked_waveform(time, current)
    charge = np.sum(np.diff(time) * 0.5 * (current[1:] + current[:-1]))
    return -charge / (time[-1] - time[0]) * vdd

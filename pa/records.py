"""The long records of doc/records/: corners, runs, the board's parts, stress and the record files.

Records run outside sign-off, on the corner headers of `benches/blocks/kit_header.sh`
(build/kit_CORNER.spice), Magic's extracted pa_core with its fingers merged
(build/extracted/pa_core.merged.spice, `make extract`) and sign-off's ngspice start-up lines
(build/spiceinit/.spiceinit), through the decks of `pa.sim`.
"""
import concurrent.futures
import copy
import hashlib
import math
import os
import pathlib
import re
import resource
import subprocess
import sys
import threading
import time

import numpy as np

from pa import measure, sim, trim

EXTRACTED = sim.ROOT / "build" / "extracted" / "pa_core.merged.spice"
SPICEINIT = sim.ROOT / "build" / "spiceinit"
STARTUP_LINES = ["set ng_nomodcheck", "set ngbehavior=hsa"]
CIRCUIT = ("Magic's extracted pa_core with its fingers merged (build/extracted/pa_core.merged.spice), "
           "the other blocks as schematics")
# ngspice runs at once, one thread each; RECORD_WORKERS sets fewer while other runs share the machine
WORKERS = int(os.environ.get("RECORD_WORKERS", "3"))


class RecordError(RuntimeError):
    """A record that can't be made: a missing input, an unread line, a failed run."""


# CORNERS AND RUNS

def kit_corner(name, folder):
    """The corner `name` of build/kit_NAME.spice, on the extracted pa_core, running in `folder`."""
    header = sim.ROOT / "build" / f"kit_{name}.spice"
    try:
        text = header.read_text()
    except OSError as error:
        raise RecordError(f"no header for corner {name}: {error} (make all)") from error
    supplies = re.search(r"^\.param\s+vdd=(\S+)\s+vddh=(\S+)\s*$", text, re.M)
    temperature = re.search(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if not supplies or not temperature:
        raise RecordError(f"{header}: no supply or temperature line")
    if not EXTRACTED.is_file():
        raise RecordError(f"no {EXTRACTED} (make extract)")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    use_startup_lines()
    return sim.Corner({"SIGNOFF_CORNER": name, "SIGNOFF_VDD": supplies.group(1), "SIGNOFF_VDDH": supplies.group(2),
                       "SIGNOFF_TEMP": temperature.group(1), "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(EXTRACTED), "SIGNOFF_DIR": str(folder)})


def use_startup_lines():
    """Point ngspice at sign-off's start-up lines, which must be there."""
    init = SPICEINIT / ".spiceinit"
    try:
        lines = init.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"no ngspice start-up file: {error} (make build/spiceinit/.spiceinit)") from error
    missing = [line for line in STARTUP_LINES if line not in lines]
    if missing:
        raise RecordError(f"{init} lacks {', '.join(missing)}")
    os.environ["SPICE_USERINIT_DIR"] = str(SPICEINIT)


def with_board(corner, network=None, package=None, folder=None):
    """A copy of `corner` whose netlist carries its own network or package subcircuit (sim.cells keeps it)."""
    changed = copy.copy(corner)
    changed.netlist = "\n".join([corner.netlist] + [part for part in (network, package) if part])
    if folder is not None:
        changed.folder = pathlib.Path(folder)
        changed.folder.mkdir(parents=True, exist_ok=True)
    return changed


_SLOTS = threading.BoundedSemaphore(WORKERS)


def run(folder, name, text, vectors):
    """sim.run, waiting while WORKERS runs of this process are going."""
    with _SLOTS:
        return sim.run(folder, name, text, vectors)


def run_all(jobs):
    """Run (folder, name, deck, vectors) jobs, at most WORKERS at once; their records in order.

    Every job runs to its end; then the first failure, if any, is raised.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(jobs))) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


# the trim bench's conditions of the trim search
TRIM_VDD, TRIM_VDDH, TRIM_TEMP = 1.8, 3.3, 27


def trimmed_code(corner):
    """The trim bench's search (pa.trim) on the corner's process at 1.8 V, 3.3 V and 27 C: (code, readings)."""
    def read(trim_code):
        name = f"search{trim_code}"
        text = sim.top_deck(corner, name, trim.CRITERION_CODE, trim_code, TRIM_VDD, TRIM_VDDH, TRIM_TEMP,
                            sim.SETTLE_S, sim.PERIODS, ["v(out)"])
        record = run(corner.folder, name, text, ["time", "v(out)"])
        time = record["time"]
        return measure.dbm(measure.harmonic_power(time, record["v(out)"], 50.0, sim.CARRIER_HZ, time[-1],
                                                  sim.PERIODS))
    return trim.search(read)


# SETTLED RUNS

SETTLED_PROBES = ["v(out)", "i(vch)", "v(drain)", "v(xpa.vcasc)", "v(xpa.xcore.mid)", "v(vss)"]


def settled_job(corner, name, code, trim_code, duty=0.5, charge_tolerance=None):
    """A sim.top_deck run at the corner's conditions from a settled operating point, as a run_all job."""
    text = sim.top_deck(corner, name, code, trim_code, corner.vdd, corner.vddh, corner.temp, sim.SETTLE_S,
                        sim.PERIODS, SETTLED_PROBES, charge_tolerance, duty)
    return corner.folder, name, text, ["time"] + SETTLED_PROBES


def settled_figures(record, vdd):
    """Output power, drain efficiency, H2 and H3 at the load, VCASC and the stress peaks of a settled run.

    Power, efficiency, harmonics and VCASC over the last sim.PERIODS, peaks over the whole record.
    """
    time = record["time"]
    end = time[-1]
    f0 = sim.CARRIER_HZ
    harmonics = [measure.harmonic_power(time, record["v(out)"], 50.0, f0, end, sim.PERIODS, order=order)
                 for order in (1, 2, 3)]
    drain = vdd * -measure.mean_over(time, record["i(vch)"], f0, end, sim.PERIODS)
    return {
        "pout_dbm": measure.dbm(harmonics[0]),
        "de_pct": measure.drain_efficiency(harmonics[0], drain),
        "h2_dbc": 10 * math.log10(harmonics[1] / harmonics[0]),
        "h3_dbc": 10 * math.log10(harmonics[2] / harmonics[0]),
        "vcasc_v": measure.mean_over(time, record["v(xpa.vcasc)"], f0, end, sim.PERIODS),
        "vdg_max_v": measure.peak(time, record["v(drain)"] - record["v(xpa.vcasc)"], time[0], end),
        "vds_max_v": measure.peak(time, record["v(xpa.xcore.mid)"] - record["v(vss)"], time[0], end),
    }


def worst_of(figures, sense):
    """(sample, value) of the worst of {sample: value}: 'max' for a ceiling, 'min' for a floor."""
    if not figures:
        raise measure.MeasureError("no figures to choose from")
    value = measure.worst(figures.values(), sense)
    return next(sample for sample, figure in figures.items() if figure == value), value


def cpu_minutes():
    """CPU time of the finished child processes (the ngspice runs), in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# RECORD FILES

def _short_hash(path):
    try:
        return hashlib.sha1(pathlib.Path(path).read_bytes()).hexdigest()[:10]
    except OSError as error:
        raise RecordError(f"can't read {path}: {error}") from error


def _commit():
    """The commit of the work tree, and whether tracked files but the documents differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc"],
                             cwd=sim.ROOT, capture_output=True, text=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


# taken when a record starts, since its runs take long
STARTED_AT = _commit()


def header(target, script, board="benches/network.spice and benches/package.spice"):
    """The first line of a record: what generated it, on which circuit, network and package, at which commit."""
    parts = {"network": "benches/network.spice", "package": "benches/package.spice"}
    hashes = ", ".join(f"{name} {_short_hash(sim.ROOT / path)}" for name, path in parts.items())
    return (f"# generated by make {target} ({script}) on {CIRCUIT}; board: {board} (sha1 {hashes}); "
            f"commit {STARTED_AT}")


def finish(path, lines, started, note=""):
    """Add the CPU the record took, write it and print it; `started` is its time.time() at the start."""
    lines.append(f"cpu_minutes = {cpu_minutes():.1f} (wall {(time.time() - started) / 60:.1f} minutes, at most "
                 f"{WORKERS} runs at once{note})")
    write_record(path, lines)
    print("\n".join(lines))


def command(name, main, usage="FOLDER RECORD"):
    """Run a record's main(FOLDER, RECORD, ...) from the command line: exit 2 on a wrong call, 1 on a failure."""
    arguments = sys.argv[1:]
    least = len([word for word in usage.split() if not word.startswith("[")])
    if not least <= len(arguments) <= len(usage.split()):
        print(f"usage: {name}.py {usage}", file=sys.stderr)
        sys.exit(2)
    try:
        main(*arguments)
    except (sim.SimulationError, measure.MeasureError, RecordError, trim.TrimError) as error:
        print(f"{name} record failed: {error}", file=sys.stderr)
        sys.exit(1)


def write_record(path, lines):
    """Write a record's lines at once, only after every run and figure succeeded."""
    path = pathlib.Path(path)
    if len(lines) < 2 or not lines[0].startswith("# generated by make "):
        raise RecordError(f"{path}: a record needs its generated line and at least one figure")
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_suffix(".part")
    scratch.write_text("\n".join(lines) + "\n")
    scratch.replace(path)


# THE BOARD'S PARTS

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)


def spice_number(text):
    """A SPICE value with an optional scale letter: '18n', '5.8p', '2590', '1e-9'."""
    found = NUMBER.match(text)
    if not found:
        raise RecordError(f"not a value: {text!r}")
    scale = SCALES[found.group(2).lower()] if found.group(2) else 1.0
    return float(found.group(1)) * scale


def board_parts(text):
    """{name: (kind, node, node, value)} of the R, L and C lines of a board subcircuit file.

    Comments, blank lines, .subckt and .ends are passed over; any other line fails.
    """
    parts = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].lower() in (".subckt", ".ends"):
            continue
        kind = fields[0][0].upper()
        if kind not in "RLC" or len(fields) != 4:
            raise RecordError(f"line {number}: not a two-node R, L or C line: {line.strip()!r}")
        try:
            value = spice_number(fields[3])
        except RecordError as error:
            raise RecordError(f"line {number}: {error}") from None
        if value <= 0 or fields[0].upper() in parts:
            raise RecordError(f"line {number}: value not positive or name repeated: {line.strip()!r}")
        parts[fields[0].upper()] = (kind, fields[1], fields[2], value)
    if not parts:
        raise RecordError("no R, L or C lines")
    return parts


def rewrite_board(text, values):
    """The board file with the parts named in `values` set to those values; a value None drops the part."""
    parts = board_parts(text)
    unknown = [name for name in values if name.upper() not in parts]
    if unknown:
        raise RecordError(f"no part {', '.join(unknown)} in the board file")
    wanted = {name.upper(): value for name, value in values.items()}
    lines = []
    for line in text.splitlines():
        fields = line.split()
        name = fields[0].upper() if fields else ""
        if name in wanted and name in parts:
            if wanted[name] is None:
                continue
            kind, first, second, _ = parts[name]
            line = f"{fields[0]} {first} {second} {wanted[name]:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


INDUCTOR_SHARE = 0.02
CAPACITOR_STEP = 0.05e-12
SMALL_CAPACITOR = 10e-12


def tolerance_sample(parts, rng):
    """New values of every inductor (within ±2%) and every capacitor below 10 pF (within ±0.05 pF).

    Uniform over each band, drawn in the order of the names, so that a seed gives one sample.
    """
    values = {}
    for name in sorted(parts):
        kind, _, _, value = parts[name]
        if kind == "L":
            values[name] = value * (1 + rng.uniform(-INDUCTOR_SHARE, INDUCTOR_SHARE))
        elif kind == "C" and value < SMALL_CAPACITOR:
            values[name] = value + rng.uniform(-CAPACITOR_STEP, CAPACITOR_STEP)
    return values


# STRESS OF THE THIN-OXIDE DEVICES

THIN_OXIDE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_\w+)?$", re.I)
# pa_top's instances of the blocks whose thin-oxide devices carry the carrier
DRIVEN_BLOCKS = {"pa_predriver": "xpre", "pa_core": "xcore"}
TOP_INSTANCE = "xpa"


def _subcircuits(text):
    """{name: (ports, body lines)} of a netlist, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = {}
    for match in re.finditer(r"^\s*\.subckt\s+(\S+)([^\n]*)\n(.*?)^\s*\.ends\b", joined, re.I | re.M | re.S):
        ports = [port.lower() for port in match.group(2).split() if "=" not in port]
        found[match.group(1).lower()] = (ports, match.group(3).splitlines())
    return found


def thin_oxide_devices(netlist):
    """The thin-oxide MOS devices of pa_predriver and pa_core in a deck's cells, by their terminals.

    Returns {(drain, gate, source, body) vector names: [instance paths]}, with each node
    named as the vector of the deck's node: a port of pa_top as the deck's node of the same
    name (sim.rf_deck joins them so), an inner node by its path, v(xpa.xcore.mid).
    """
    circuits = _subcircuits(netlist)
    if "pa_top" not in circuits:
        raise RecordError("no pa_top in the netlist")
    top_ports, top_body = circuits["pa_top"]
    devices = {}
    for block, instance in DRIVEN_BLOCKS.items():
        if block not in circuits:
            raise RecordError(f"no {block} in the netlist")
        line = next((entry.split() for entry in top_body
                     if entry.split() and entry.split()[0].lower() == instance), None)
        if not line or line[-1].lower() != block:
            raise RecordError(f"pa_top has no instance {instance} of {block}")
        ports, body = circuits[block]
        joined = dict(zip(ports, [node.lower() for node in line[1:-1]]))
        if len(joined) != len(ports) or len(line) - 2 != len(ports):
            raise RecordError(f"{instance} in pa_top joins {len(line) - 2} nodes to {len(ports)} ports of {block}")

        def vector(node):
            node = node.lower()
            if node in joined:
                outer = joined[node]
                return f"v({outer})" if outer in top_ports else f"v({TOP_INSTANCE}.{outer})"
            return f"v({TOP_INSTANCE}.{instance}.{node})"

        for entry in body:
            fields = entry.split()
            models = [field for field in fields[1:] if THIN_OXIDE.match(field)]
            if not fields or not fields[0].lower().startswith("x") or not models:
                continue
            terminals = tuple(vector(node) for node in fields[1:5])
            devices.setdefault(terminals, []).append(f"{TOP_INSTANCE}.{instance}.{fields[0].lower()}")
    if not devices:
        raise RecordError("no thin-oxide devices found in pa_predriver and pa_core")
    return devices


def terminal_peaks(record, devices):
    """For each device's terminals, the largest voltage across any pair over the record.

    Returns [(peak in V, pair of vector names, instance paths)], highest first.
    """
    peaks = []
    for terminals, instances in devices.items():
        nodes = sorted(set(terminals))
        missing = [node for node in nodes if node not in record]
        if missing:
            raise measure.MeasureError(f"record lacks {', '.join(missing)}")
        best = None
        for index, first in enumerate(nodes):
            for second in nodes[index + 1:]:
                across = float(np.max(np.abs(record[first] - record[second])))
                if best is None or across > best[0]:
                    best = (across, (first, second))
        if best is None:
            raise measure.MeasureError(f"{instances[0]} has all its terminals on one node")
        peaks.append((best[0], best[1], instances))
    return sorted(peaks, key=lambda peak: -peak[0])


def device_label(instances):
    """An instance path, with how many more devices share its terminals."""
    more = len(instances) - 1
    return instances[0] + (f" (and {more} alike)" if more else "")

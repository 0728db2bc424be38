"""Decks and ngspice runs for the command benches."""
import math
import os
import pathlib
import re
import subprocess

import numpy as np

from pa import measure
from pa.measure import MeasureError, read_wrdata

ROOT = pathlib.Path(__file__).resolve().parent.parent
LEAVES = ["pa_predriver", "pa_core", "pa_dac", "pa_opamp", "pa_bias", "pa_ovp"]
BOARD_PARTS = ["package", "network"]
TOP_NETLIST = ROOT / "spice" / "pa_top.spice"
CARRIER_HZ = 915e6
CLOCK_HZ = 32e6
# Charge tolerance of RF runs that measure output power and voltage peaks. Against
# ngspice's default it moved mean supply currents by 0.3 to 0.5%, the second harmonic
# by 0.16 dB and code 1 by 0.6 dB, so runs that measure those keep the default.
CHARGE_TOLERANCE = 1e-13
DEFAULT_CHARGE_TOLERANCE = 1e-14
# Integration at the 22 ps maximum step. Against a 5 ps gear run at tt, gear read the
# drain-gate peak 95 mV (code 63) and 99 mV (code 36) low and power 0.05 to 0.06 dB low;
# the trapezoidal rule read them 4 and 18 mV and 0.007 and 0.016 dB low, with 14% fewer
# points. Below code 18 both read code 1 about 0.3 dB low, gear 0.07 dB nearer.
METHOD = "trap"
# ngspice's rshunt in every deck of pa_top: 1 pA a volt from every node to ground. Without it
# pa_ovp's reference stopped the whole-circuit wake-up at its start-up ("timestep too small" at
# ff_hot, a crawl at tt) in the trapezoidal and the gear rule alike, and left one mismatch sample
# of the range bench at ss_cold without an operating point; pa_ovp alone and the dac bench started
# cleanly. The currents these decks measure are milliamps; the idle bench, which measures
# microamps, does not carry it.
NODE_SHUNT_OHM = 1e12
# first guesses of the operating point of pa_ovp's reference, within about 0.25 V of its solution at
# every corner (gate_p sits 1.2 to 1.4 V below VDDH): at ss_cold two mismatch samples of the range
# bench found no operating point from ngspice's own start, even with the shunt, and found it from
# these; the corners' solutions did not move
OVP_NODESET = {"gate_p": -1.2, "gate_n": 1.9, "src_a": 0.72, "src_b": 0.75, "emit_b": 0.65, "casc": -1.9,
               "casc_a": -0.6, "casc_b": -0.6, "start": 0.02, "nbias": 0.95}
LOW_CODE_METHOD = "gear"
# T/50 of the carrier
MAX_STEP = "22p"
MAX_STEP_S = 22e-12
# relative error of a step read from a record
STEP_READING_TOLERANCE = 1e-4
# below this code the output is over 15 dB down, where the looser tolerance and the
# trapezoidal rule mislead
LOOSE_CHARGE_FROM = 18
# a run at one code starts from its operating point with the loop settled; 100 ns of
# carrier moved code 1 and code 63 by under 0.02 dB against 300 ns
SETTLE_S = 100e-9
PERIODS = 20


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed no result."""


class Corner:
    """The corner a command bench runs at, from the sign-off environment."""

    def __init__(self, environ=os.environ):
        try:
            self.name = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.vddh = float(environ["SIGNOFF_VDDH"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.header = pathlib.Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        except (KeyError, ValueError, OSError) as error:
            raise SimulationError(f"sign-off environment incomplete: {error}") from error


def conditions(header, vdd, vddh, temp):
    """The header with its supply and temperature lines replaced."""
    kept = [line for line in header.splitlines()
            if not re.match(r"\s*\.temp\b", line, re.I)
            and not re.match(r"\s*\.param\s+vddh?\s*=", line, re.I)]
    kept += [f".param vdd={vdd} vddh={vddh}", f".temp {temp}"]
    return "\n".join(kept) + "\n"


def cells(netlist):
    """The sign-off netlist plus pa_top and the project's leaf cells, package and network that it does not hold.

    A netlist that defines `package` or `network` itself (a record's variant of the board) keeps its own.
    """
    defined = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist, re.I | re.M)}
    parts = [netlist]
    for leaf in LEAVES:
        if leaf not in defined:
            parts.append((ROOT / "spice" / f"{leaf}.spice").read_text())
    parts.append(TOP_NETLIST.read_text())
    for board in BOARD_PARTS:
        if board not in defined:
            parts.append((ROOT / "benches" / f"{board}.spice").read_text())
    return "\n".join(parts)


def subckt_ports(text, name):
    """The ports of subcircuit `name` in `text`, continuation lines joined."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    found = re.search(rf"^[ \t]*\.subckt[ \t]+{re.escape(name)}\b([^\n]*)$", joined, re.I | re.M)
    if not found:
        raise SimulationError(f"no subcircuit {name}")
    ports = [port for port in found.group(1).split() if "=" not in port]
    if not ports:
        raise SimulationError(f"subcircuit {name} has no ports")
    return ports


def instance(label, name, text):
    """The instance line of subcircuit `name` (defined in `text`), each port on the node of its name."""
    return f"{label} {' '.join(subckt_ports(text, name))} {name}"


def run(folder, name, text, vectors):
    """Write and run one deck; return its wrdata columns.

    The deck must write `{name}.txt` with wrdata; any ngspice error fails.
    """
    return run_together(folder, [(name, text, vectors)])[0]


def log_is_clean(deck, log):
    """Whether an ngspice log shows no error, abort or interruption the deck did not ask for.

    A deck that pauses on purpose (`transient`) prints one interruption for each resume.
    """
    if re.search(r"^\s*Error\b|aborted", log, re.I | re.M):
        return False
    pauses = len(re.findall(r"^resume\s*$", deck, re.M))
    return len(re.findall(r"simulation interrupted", log, re.I)) <= pauses


def run_together(folder, decks):
    """Write and run several (name, text, vectors) decks at once, one ngspice each.

    Returns their wrdata columns in the same order; any failure fails all.
    """
    folder = pathlib.Path(folder)
    started = []
    for name, text, vectors in decks:
        deck = folder / f"{name}.spice"
        deck.write_text(text)
        record = folder / f"{name}.txt"
        if record.exists():
            record.unlink()
        log = open(folder / f"{name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        started.append((name, text, vectors, process, log))
    results = []
    for name, text, vectors, process, log in started:
        process.wait()
        log.close()
        if process.returncode != 0 or not log_is_clean(text, (folder / f"{name}.log").read_text()):
            results.append(SimulationError(f"{folder / name}.spice: ngspice failed, see {name}.log"))
            continue
        try:
            results.append(read_wrdata(folder / f"{name}.txt", vectors))
        except MeasureError as error:
            results.append(SimulationError(str(error)))
    for result in results:
        if isinstance(result, SimulationError):
            raise result
    return results


def run_batches(folder, decks, at_once):
    """run_together on `at_once` of the (name, text, vectors) decks at a time; their records in order."""
    if at_once < 1:
        raise SimulationError("at least one run at once")
    records = []
    for first in range(0, len(decks), at_once):
        records += run_together(folder, decks[first:first + at_once])
    return records


# The MCU drives the macro's pins from the same die, so in decks with the package its
# sources sit on the die's ground, VSS: on the board's ground, RF_IN's 50 ohm source and
# the gate capacitance it drives made a node so stiff that the VSS bonds' ringing at bias
# start-up stopped a wake-up run with "timestep too small".
DIE_GROUND = "VSS"


def pin_sources(prefix, value, width, vdd, ground=DIE_GROUND):
    """DC drive of a bus of VDD-level pins, each behind 1 kohm."""
    lines = []
    for bit in range(width):
        level = vdd if (value >> bit) & 1 else 0
        lines.append(f"V{prefix}{bit} {prefix}S{bit} {ground} {level}")
        lines.append(f"R{prefix}{bit} {prefix}S{bit} {prefix}{bit} 1k")
    return "\n".join(lines)


# RF_IN is a smooth square wave, vdd/2 (1 + tanh(k sin(w t - pi/2))): 10-90% edges of
# 2 atanh(0.8) / (k w), 48 ps at k = 8, like a 60 ps trapezoid's, but with no corners, so it
# sets no breakpoints. Against the trapezoid it took about a quarter fewer points, and moved
# code-63 power by 0.014 dB and code-1 power by 0.046 dB (tt, extracted core). A duty d other
# than 50% subtracts cos(pi d) from the sine, which moves the crossings of vdd/2 and slows the
# edges by the factor sin(pi d), 1.2% at 45 and 55%.
CARRIER_SHARPNESS = 8


def duty_threshold(duty):
    """The level of the sine that RF_IN's wave crosses at vdd/2, so that it is high for `duty` of a period."""
    if not 0.0 < duty < 1.0:
        raise SimulationError(f"RF_IN duty {duty} outside 0 to 1")
    # rounded, so that 50% gives no shift at all
    return round(math.cos(math.pi * duty), 12)


def carrier_level(time, vdd, start=0.0, duty=0.5):
    """RF_IN's open-circuit voltage at `time` (seconds): low until `start`, then the carrier."""
    omega = 2 * math.pi * CARRIER_HZ
    phase = omega * (np.asarray(time, dtype=float) - start) - math.pi / 2
    level = vdd / 2 * (1 + np.tanh(CARRIER_SHARPNESS * (np.sin(phase) - duty_threshold(duty))))
    return np.where(np.asarray(time) < start, 0.0, level)


def carrier(vdd, start=0.0, duty=0.5, ground=DIE_GROUND):
    """RF_IN from a 50 ohm source, the carrier of `carrier_level`, held low until `start`."""
    omega = 2 * math.pi * CARRIER_HZ
    shift = duty_threshold(duty)
    sine = f"sin({omega:.10g}*(time-{start:.10g})-{math.pi / 2:.10f})"
    if shift:
        sine = f"({sine}-({shift:.10g}))"
    wave = f"{vdd / 2:g}*(1+tanh({CARRIER_SHARPNESS}*{sine}))"
    if start > 0:
        wave = f"time < {start:.10g} ? 0 : {wave}"
    return f"""BRF RFS {ground} V = {wave}
RRF RFS RF_IN 50"""


# the matched load at the network's port OUT
LOAD_50 = "RLOAD OUT 0 50"


def board(load=LOAD_50):
    """The package between the die's DRAIN, VDD and VSS and the board, then the board's network
    from the choke's supply into `load`, the lines of a load at OUT (LOAD_50 or a Load's)."""
    return f"""XPKG DRAIN VDD VSS DRAIN_BOARD VDD_BOARD package
XNET DRAIN_BOARD OUT SUPPLY 0 network
{load}"""


class Load:
    """A board load at OUT: a resistor behind a series inductor or capacitor, from its impedance at f0.

    `lines` replace LOAD_50; the resistor's voltage is v(`node`), and its resistance `resistance`.
    """

    def __init__(self, impedance, frequency=CARRIER_HZ):
        impedance = complex(impedance)
        if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance.real <= 0:
            raise SimulationError(f"load {impedance} ohm has no positive, finite resistance")
        self.impedance = impedance
        self.resistance = impedance.real
        omega = 2 * math.pi * frequency
        reactance = impedance.imag
        # below a milliohm the series part is left out
        if abs(reactance) < 1e-3:
            self.node = "OUT"
            self.series = None
            self.lines = f"RLOAD OUT 0 {self.resistance:.6g}"
            return
        self.node = "LOAD"
        if reactance > 0:
            self.series = ("L", reactance / omega)
            part = f"LLOAD OUT LOAD {reactance / omega:.6g}"
        else:
            self.series = ("C", -1 / (omega * reactance))
            part = f"CLOAD OUT LOAD {-1 / (omega * reactance):.6g}"
        self.lines = f"{part}\nRLOAD LOAD 0 {self.resistance:.6g}"


def ovp_nodeset(vddh, instance="xpa.xovp"):
    """The .nodeset line of pa_ovp's reference in pa_top `instance`: a negative entry is below VDDH."""
    guesses = {node: vddh + value if value < 0 else value for node, value in OVP_NODESET.items()}
    return ".nodeset " + " ".join(f"v({instance}.{node})={value:.3g}" for node, value in guesses.items())


def rf_deck(title, corner, vdd, vddh, temp, drive, stop, start, probes, name, parts="",
            charge_tolerance=CHARGE_TOLERANCE, method=METHOD, coarse_until=0.0, fine=None, load=LOAD_50,
            node_shunt=NODE_SHUNT_OHM):
    """pa_top through the package into the network and `load` (LOAD_50 unless given), driven by `drive`.

    The die's supply and ground are VDD and VSS, behind the package's bonds; the
    supplies and the load sit on the board's ground, node 0, and the pins' sources on
    the die's (DIE_GROUND). `drive` holds the sources of RF_IN, RF_EN, BIAS_EN, CODE and
    TRIM (or what drives them) and the load of OVP; `parts` holds any further subcircuits. Records `probes` from `start` to
    `stop` into `{name}.txt`. Before `coarse_until`, which must precede the carrier,
    or outside the `fine` windows, only the truncation error and the sources' breakpoints
    set the step. Each pin of pa_top sits on the node of its name. `node_shunt`, in ohms, sets
    ngspice's rshunt (NODE_SHUNT_OHM unless given; None for none).
    """
    body = f"""{parts}
VDD VDD_BOARD 0 {vdd}
VDDH VDDH 0 {vddh}
VCH SUPPLY 0 {vdd}
{drive}
{instance("XPA", "pa_top", TOP_NETLIST.read_text())}
{ovp_nodeset(vddh)}
{board(load)}
"""
    xspice = re.search(r"^a\S*\s", body, re.I | re.M)
    saved = " ".join(probes)
    # XSPICE devices lower trtol to 1 unless xtrtol says otherwise, doubling the points
    xspice_tolerance = "set xtrtol=7\n" if xspice else ""
    return f"""{title}
{conditions(corner.header, vdd, vddh, temp)}
{cells(corner.netlist)}
{body}
.save {saved}
.control
set num_threads=1
{xspice_tolerance}option klu{f" rshunt={node_shunt:g}" if node_shunt else ""}
option method={method} chgtol={charge_tolerance:g}
{transient(stop, start, coarse_until, fine)}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
.endc
.end
"""


def core_deck(corner, parts, vcasc, name, probes, settle, periods, title, load=LOAD_50):
    """pa_predriver and pa_core through the package into the network and `load` (LOAD_50 unless given).

    VCASC is held from a source on the die's ground, which stands for the buffer's
    output behind its isolation resistor. Records
    `probes` over the last periods (and two more) into `{name}.txt`.
    """
    vdd = corner.vdd
    period = 1 / CARRIER_HZ
    stop = settle + periods * period
    start = stop - (periods + 2) * period
    saved = " ".join(probes)
    return f"""{title}
{corner.header}
{parts}
VDD VDD_BOARD 0 {vdd}
VCH SUPPLY 0 {vdd}
VRE RES VSS {vdd}
RRE RES RF_EN 1k
{carrier(vdd)}
XPRE RF_IN RF_EN DRV VDD VSS pa_predriver
* the buffer's output behind its isolation resistor
VCG GATES VSS {vcasc:.6f}
XISO GATES VCASC VSS sky130_fd_pr__res_high_po w=5 l=1.5
VPD PDS VSS 0
RPD PDS PD_H 1k
XCORE DRV VCASC PD_H DRAIN VDD VSS pa_core
{board(load)}
.save {saved}
.control
set num_threads=1
option klu method=trap chgtol=1e-13
{transient(stop, start)}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
.endc
.end
"""


def transient(stop, start, coarse_until=0.0, fine=None):
    """The control lines of the transient: a MAX_STEP maximum step, from `coarse_until` on.

    ngspice holds one maximum step for a whole run, but sets it again on a resume, from
    tstep once nostepsizelimit is unset: the run pauses at `coarse_until` and goes on at
    MAX_STEP. In a wake-up to code 8 this took 50,000 points in place of 125,000, and the
    figures agreed to every printed digit. In place of `coarse_until`, `fine` may list the
    (from, until) windows of MAX_STEP steps; outside them only the truncation error and the
    sources' breakpoints set the step.
    """
    if fine is None:
        if coarse_until <= 0:
            return f"tran 2p {stop} {start} {MAX_STEP}"
        fine = [(coarse_until, stop)]
    edges = [edge for window in fine for edge in window]
    if not (0 < edges[0] and all(low < high for low, high in zip(edges, edges[1:])) and edges[-1] <= stop):
        raise SimulationError(f"fine windows {fine} do not rise within 0 to {stop:.4g} s")
    lines = ["set nostepsizelimit", f"stop when time > {edges[0]:.10g}", f"tran {MAX_STEP} {stop} {start}"]
    for index, (_, until) in enumerate(fine):
        lines += ["unset nostepsizelimit", "delete all"]
        if until < stop:
            lines += [f"stop when time > {until:.10g}", "resume", "set nostepsizelimit", "delete all"]
            if index + 1 < len(fine):
                lines.append(f"stop when time > {fine[index + 1][0]:.10g}")
        lines.append("resume")
    return "\n".join(lines)


def check_fine_steps(time, since, until):
    """Fail unless the record runs from `since` to `until` with time points at most MAX_STEP apart."""
    time = np.asarray(time, dtype=float)
    later = time[time >= since]
    if len(later) < 2 or time[0] > since:
        raise SimulationError(f"no record from {since:.4g} s on")
    if time[-1] < until * (1 - 1e-9):
        raise SimulationError(f"the record ends at {time[-1]:.4g} s, before {until:.4g} s")
    widest = float(np.max(np.diff(later)))
    # wrdata prints time to ten digits, so at 5 us a 22 ps step can read 0.1 fs long
    if widest > MAX_STEP_S * (1 + STEP_READING_TOLERANCE):
        raise SimulationError(f"a step of {widest:.3g} s after {since:.4g} s, over the {MAX_STEP} maximum")


def numerics_at(code):
    """(integration method, charge tolerance) of a run that measures output power at `code`."""
    if code >= LOOSE_CHARGE_FROM:
        return METHOD, CHARGE_TOLERANCE
    return LOW_CODE_METHOD, DEFAULT_CHARGE_TOLERANCE


# where no sequencer runs, its OVP input pin and wire load pa_ovp's output
SEQUENCER_OVP_INPUT = "COVP OVP VSS 5f"


def top_deck(corner, name, code, trim_code, vdd, vddh, temp, settle, periods, probes,
             charge_tolerance=None, duty=0.5):
    """pa_top and the network at one code and trim, carrier on from a settled operating point.

    Records `probes` over the last periods (and two more) into `{name}.txt`. The
    integration method follows `code`, and so does the charge tolerance unless given.
    RF_IN is high for `duty` of each period.
    """
    method, code_tolerance = numerics_at(code)
    if charge_tolerance is None:
        charge_tolerance = code_tolerance
    period = 1 / CARRIER_HZ
    stop = settle + periods * period
    start = stop - (periods + 2) * period
    drive = f"""VBE BES VSS {vdd}
RBE BES BIAS_EN 1k
VRE RES VSS {vdd}
RRE RES RF_EN 1k
{pin_sources("CODE", code, 6, vdd)}
{pin_sources("TRIM", trim_code, 4, vdd)}
{carrier(vdd, duty=duty)}
{SEQUENCER_OVP_INPUT}"""
    return rf_deck(f"{name}: code {code}, trim {trim_code}", corner, vdd, vddh, temp, drive, stop, start, probes,
                   name, charge_tolerance=charge_tolerance, method=method)


def output_at_code(corner, code, trim_code, name=None, charge_tolerance=None):
    """Output power at the fundamental and drain supply power (W) at one code and trim.

    At the corner's supplies and temperature, after SETTLE_S of carrier, over PERIODS.
    """
    power, drain, _ = _code_run(corner, code, trim_code, name, charge_tolerance, [])
    return power, drain


def output_and_gate_at_code(corner, code, trim_code, name=None, charge_tolerance=None):
    """As output_at_code, and the cascode gate voltage averaged over the same periods: (W, W, V)."""
    power, drain, averages = _code_run(corner, code, trim_code, name, charge_tolerance, ["v(xpa.vcasc)"])
    return power, drain, averages["v(xpa.vcasc)"]


def _code_run(corner, code, trim_code, name, charge_tolerance, averaged):
    name = name or f"code{code}_trim{trim_code}"
    vectors = ["time", "v(out)", "i(vch)"] + averaged
    text = top_deck(corner, name, code, trim_code, corner.vdd, corner.vddh, corner.temp, SETTLE_S, PERIODS,
                    vectors[1:], charge_tolerance)
    return code_figures(run(corner.folder, name, text, vectors), corner.vdd, averaged)


def code_figures(record, vdd, averaged=(), periods=PERIODS):
    """Output power at the fundamental in 50 ohm and drain supply power (W), and the mean of
    each vector of `averaged`, over the record's last periods.

    VCH feeds the drain at `vdd`; ngspice counts its current positive into its + node.
    """
    time = record["time"]
    end = time[-1]
    power = measure.harmonic_power(time, record["v(out)"], 50.0, CARRIER_HZ, end, periods)
    drain = vdd * -measure.mean_over(time, record["i(vch)"], CARRIER_HZ, end, periods)
    averages = {vector: measure.mean_over(time, record[vector], CARRIER_HZ, end, periods) for vector in averaged}
    return power, drain, averages


# SEQUENCER TIMING

def bias_clocks(source):
    """Clock periods of the sequencer's BIAS state, from its RTL."""
    found = re.search(r"BIAS_LAST\s*=\s*\d*'d(\d+)", source)
    if not found:
        raise SimulationError("no BIAS_LAST in rtl/pa_sequencer.sv")
    return int(found.group(1)) + 1


def rf_enable_time(bias_length, clock_delay, enable, clock_hz=CLOCK_HZ):
    """When the sequencer raises RF_EN after EN rises.

    The clock gate opens for the first clock edge after EN; that edge and the next
    fill the two-stage synchroniser, the third enters BIAS, and RF_EN rises with
    the edge that ends BIAS.
    """
    period = 1 / clock_hz
    first = clock_delay + math.ceil((enable - clock_delay) / period) * period
    if first - enable < 0.1 * period:
        raise SimulationError("EN rises too close to a clock edge for a known start")
    return first + (2 + bias_length) * period


def check_operating_points(log):
    """Fail on an operating point that only ngspice's transient fallback reached.

    Such a point can leave a latch metastable, so its figures are not the circuit's.
    """
    if re.search(r"transient op", log, re.I):
        raise SimulationError("an operating point needed ngspice's transient fallback")

"""VSWR bench: VSWR 3:1 at the network's port OUT at top code, trim 15.

Phase search: pa_predriver and the extracted pa_core with VCASC held at its code-63, trim-15
value (sim.core_deck, VCASC from the core bench's control run) into a load of |Gamma| 0.5 at
12 phases, steady state without the sequencer. Wake-up: at the worst phase, and at the
second-worst within SECOND_WITHIN_V of it, EN to code 63 with the sequencer in d_cosim taking
pa_ovp's OVP, through the back-off (wakeup.wake_deck with the load swapped).
"""
import argparse
import sys

import numpy as np

from pa import measure, sim

sys.path.insert(0, str(sim.ROOT / "benches"))
import core  # noqa: E402
import wakeup  # noqa: E402

TOP_CODE = 63
HIGHEST_TRIM = 15
# VSWR 3:1
GAMMA = 0.5
PHASES = range(0, 360, 30)
SECOND_WITHIN_V = 0.1
# ngspice runs at once
AT_ONCE = 2
STRESS_LIMIT_V = 5.5

# PHASE SEARCH
# at ff_hot the peak over 20 periods ending 66 ns or more after the carrier's start stood within
# 10 mV of its value at 400 ns at every phase (doc/design-notes.md); these end at 82 ns
SETTLE_S = 60e-9
PERIODS = 20
PHASE_PROBES = ["v(drain)", "v(vcasc)"]

# WAKE-UP
# OVP reaches the code through the two-stage synchroniser and its register
SYNC_CLOCKS = 3
# codes the ramp runs past the trip before the back-off starts, and again before OVP falls
WORST_OVERSHOOT = 4
# carrier periods recorded after the back-off can end, about 0.5 us
AFTER_BACKOFF_PERIODS = 458
CODE_PINS = [f"v(code{bit})" for bit in range(6)]
WAKE_PROBES = ["v(drain)", "v(xpa.vcasc)", "v(ovp)", "v(limit)"] + CODE_PINS


def mismatch_load(phase, gamma=GAMMA):
    """The board load of |Gamma| `gamma` (GAMMA unless given) at `phase` degrees at OUT."""
    return sim.Load(measure.load_impedance(measure.phase_gamma(gamma, phase)))


def phase_name(phase):
    return f"phase_{phase:03d}"


def phase_deck(corner, parts, vcasc, phase):
    load = mismatch_load(phase)
    return sim.core_deck(corner, parts, vcasc, phase_name(phase), PHASE_PROBES, SETTLE_S, PERIODS,
                         f"vswr bench: VSWR 3:1 at {phase} degrees, VCASC {vcasc:.4f} V", load.lines)


def phase_figures(records):
    """Drain-gate peak over the last PERIODS of each phase's record, the worst phase, and how much the
    peak of the last half of that window differs from the first half's, worst over the phases.

    `records` maps each phase to its record. Returns (figures, phases to wake up at).
    """
    if not records:
        raise measure.MeasureError("no phase records")
    peaks, drift = {}, []
    for phase, record in sorted(records.items()):
        time = record["time"]
        end = time[-1]
        period = 1 / sim.CARRIER_HZ
        stress = record["v(drain)"] - record["v(vcasc)"]
        peaks[phase] = measure.peak(time, stress, end - PERIODS * period, end)
        middle = end - PERIODS // 2 * period
        drift.append(abs(measure.peak(time, stress, middle, end)
                         - measure.peak(time, stress, end - PERIODS * period, middle)))
    worst = measure.worst_phases(peaks, SECOND_WITHIN_V)
    figures = {f"vdg_{phase_name(phase)}_v": peak for phase, peak in peaks.items()}
    figures["worst_phase_deg"] = worst[0]
    figures["vdg_phase_worst_v"] = peaks[worst[0]]
    figures["vdg_phase_drift_mv"] = max(drift) * 1e3
    return figures, worst


def wake_times(overshoot=WORST_OVERSHOOT):
    """(the latest the back-off can end, the record's stop), both from the clock and the worst overshoot.

    The code reaches 63 TOP_CODE clocks after RF_EN at the latest; a trip there is seen
    SYNC_CLOCKS later, and the code steps down a clock a code while OVP stays high, at most
    twice `overshoot` codes (WORST_OVERSHOOT unless given). The record runs
    AFTER_BACKOFF_PERIODS more.
    """
    clock = 1 / sim.CLOCK_HZ
    bias_length = sim.bias_clocks((sim.ROOT / "rtl" / "pa_sequencer.sv").read_text())
    rf_enable = sim.rf_enable_time(bias_length, wakeup.CLOCK_DELAY_S, wakeup.EN_RISE_S)
    backoff_end = rf_enable + (TOP_CODE + SYNC_CLOCKS + 2 * overshoot) * clock
    return backoff_end, backoff_end + AFTER_BACKOFF_PERIODS / sim.CARRIER_HZ


def check_protection(top_text, cosim_text):
    """Fail unless pa_top (in `top_text`) has the OVP port and the sequencer's wrapper (in `cosim_text`)
    takes OVP and gives LIMIT."""
    top = sim.subckt_ports(top_text, "pa_top")
    cosim = sim.subckt_ports(cosim_text, "pa_sequencer_cosim")
    missing = [f"pa_top {port}" for port in ["OVP"] if port not in top]
    missing += [f"pa_sequencer_cosim {port}" for port in ["OVP", "LIMIT"] if port not in cosim]
    if missing:
        raise sim.SimulationError(f"the wake-up part needs the over-voltage ports: no {', '.join(missing)}")


def wake_deck(corner, phase, start, stop, gamma=GAMMA, name=None):
    load = mismatch_load(phase, gamma)
    probes = WAKE_PROBES + [f"v({load.node.lower()})"]
    return wakeup.wake_deck(corner, TOP_CODE, stop - wakeup.EN_RISE_S, start, probes=probes,
                            name=name or f"wake_{phase:03d}", load=load.lines), ["time"] + probes


def wake_figures(record, load, vdd, start, backoff_end, stop):
    """Figures of one wake-up into `load`: the drain-gate peak over the last PERIODS and over the
    whole record, the time above STRESS_LIMIT_V, the code and LIMIT at the end and the power
    into the load's resistor over the last PERIODS.

    The record must run to `stop` in fine steps from `start`, and the code pins must hold
    their levels from `backoff_end` on.
    """
    time = record["time"]
    sim.check_fine_steps(time, start, stop)
    end = time[-1]
    stress = record["v(drain)"] - record["v(xpa.vcasc)"]
    late = time >= backoff_end
    if not np.any(late):
        raise measure.MeasureError("the record ends before the back-off can end")
    pins = [record[pin] for pin in CODE_PINS]
    for bit, pin in enumerate(pins):
        levels = {measure.logic_level(value, vdd) for value in (pin[late].min(), pin[late].max())}
        if len(levels) > 1:
            raise measure.MeasureError(f"CODE{bit} changes after {backoff_end * 1e9:.0f} ns, where the "
                                       f"back-off must have ended")
    power = measure.harmonic_power(time, record[f"v({load.node.lower()})"], load.resistance, sim.CARRIER_HZ, end,
                                   PERIODS)
    return {
        "vdg_after_backoff_v": measure.peak(time, stress, end - PERIODS / sim.CARRIER_HZ, end),
        "time_over_5v5_ns": measure.time_above(time, stress, STRESS_LIMIT_V, time[0], end) * 1e9,
        "code_final": measure.code_from_pins([pin[-1] for pin in pins], vdd),
        "limit_final": measure.logic_level(record["v(limit)"][-1], vdd),
        "pout_dbm": measure.dbm(power),
        "vdg_max_v": measure.peak(time, stress, time[0], end),
    }


# the worse of several wake-ups: the larger stress, the lower code and power, LIMIT if any
WORSE = {"vdg_after_backoff_v": "max", "time_over_5v5_ns": "max", "code_final": "min", "limit_final": "max",
         "pout_dbm": "min", "vdg_max_v": "max"}


def worst_wake(by_phase):
    """Each wake-up's figures under its phase, and the worst of each over them under its own name."""
    if not by_phase:
        raise measure.MeasureError("no wake-up figures")
    figures = {}
    for name, sense in WORSE.items():
        figures[name] = measure.worst([each[name] for each in by_phase.values()], sense)
    for phase, each in sorted(by_phase.items()):
        for name, value in each.items():
            figures[at_phase(name, phase)] = value
    return figures


def at_phase(name, phase):
    """A figure's name with the phase before its unit: vdg_max_phase_270_v, code_final_phase_270."""
    stem, _, unit = name.rpartition("_")
    if unit in ("v", "ns", "dbm"):
        return f"{stem}_{phase_name(phase)}_{unit}"
    return f"{name}_{phase_name(phase)}"


def main(wake):
    corner = sim.Corner()
    parts = sim.cells(corner.netlist)
    control = sim.run(corner.folder, "control", core.control_deck(corner, parts), ["time", "v(vcasc)"])
    vcasc = core.settled_gate(control)
    decks = [(phase_name(phase), phase_deck(corner, parts, vcasc, phase), ["time"] + PHASE_PROBES)
             for phase in PHASES]
    records = dict(zip(PHASES, sim.run_batches(corner.folder, decks, AT_ONCE)))
    figures, worst = phase_figures(records)
    print(f"vcasc_v = {vcasc:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not wake:
        return
    check_protection(sim.TOP_NETLIST.read_text(), wakeup.COSIM.read_text())
    start = wakeup.carrier_start()
    backoff_end, stop = wake_times()
    decks = [(f"wake_{phase:03d}", *wake_deck(corner, phase, start, stop)) for phase in worst]
    woken = sim.run_batches(corner.folder, decks, AT_ONCE)
    by_phase = {phase: wake_figures(record, mismatch_load(phase), corner.vdd, start, backoff_end, stop)
                for phase, record in zip(worst, woken)}
    for name, value in worst_wake(by_phase).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--phases-only", action="store_true",
                        help="the phase search alone, without the wake-up at the worst phases")
    arguments = parser.parse_args()
    try:
        main(not arguments.phases_only)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"vswr bench failed: {error}", file=sys.stderr)
        sys.exit(1)

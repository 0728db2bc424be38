"""Load mismatch: the load from Gamma, time above a level, codes from pins and the VSWR bench's figures."""
import math
import sys

import numpy as np
import pytest

from pa import measure, sim

sys.path.insert(0, str(sim.ROOT / "benches"))
import vswr  # noqa: E402

F0 = sim.CARRIER_HZ
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0


def carrier_time(periods, points=256, start=0.0):
    return start + np.arange(periods * points + 1) * PERIOD / points


class Corner:
    header = ".temp 85\n.param vdd=1.98 vddh=3.6\n"
    netlist = ""
    vdd, vddh, temp = 1.98, 3.6, 85


# THE LOAD

@pytest.mark.parametrize("degrees, impedance", [(0, 150), (180, 50 / 3), (90, 30 + 40j), (270, 30 - 40j)])
def test_load_impedance_known_answers(degrees, impedance):
    assert measure.load_impedance(measure.phase_gamma(0.5, degrees)) == pytest.approx(impedance, abs=1e-9)


def test_load_impedance_refuses_an_active_or_garbled_gamma():
    for gamma in (1.0, 0.8 + 0.8j, float("nan"), complex(0.1, float("inf"))):
        with pytest.raises(measure.MeasureError):
            measure.load_impedance(gamma)
    with pytest.raises(measure.MeasureError):
        measure.load_impedance(0.5, reference=0)


def test_load_lines_inductive_capacitive_and_real():
    inductive = sim.Load(30 + 40j)
    assert inductive.lines == "LLOAD OUT LOAD 6.95759e-09\nRLOAD LOAD 0 30"
    assert (inductive.node, inductive.resistance) == ("LOAD", 30)
    capacitive = sim.Load(30 - 40j)
    assert capacitive.lines == "CLOAD OUT LOAD 4.3485e-12\nRLOAD LOAD 0 30"
    real = sim.Load(150)
    assert (real.lines, real.node) == ("RLOAD OUT 0 150", "OUT")
    for impedance in (-30 + 40j, 0, complex(float("nan"), 1)):
        with pytest.raises(sim.SimulationError):
            sim.Load(impedance)


def test_load_impedance_of_its_parts_at_the_carrier():
    for degrees in vswr.PHASES:
        load = vswr.mismatch_load(degrees)
        kind, value = load.series or ("R", None)
        reactance = {"L": lambda: OMEGA * value, "C": lambda: -1 / (OMEGA * value), "R": lambda: 0.0}[kind]()
        expected = measure.load_impedance(measure.phase_gamma(0.5, degrees))
        assert complex(load.resistance, reactance) == pytest.approx(expected, abs=1e-6)
        # VSWR 3:1 from the parts
        gamma = abs((complex(load.resistance, reactance) - 50) / (complex(load.resistance, reactance) + 50))
        assert (1 + gamma) / (1 - gamma) == pytest.approx(3.0, abs=1e-6)


def test_decks_swap_the_matched_load():
    load = sim.Load(30 - 40j)
    plain = sim.core_deck(Corner, "", 1.6, "run", ["v(drain)"], 60e-9, 20, "t")
    assert "RLOAD OUT 0 50\n" in plain
    swapped = sim.core_deck(Corner, "", 1.6, "run", ["v(drain)"], 60e-9, 20, "t", load.lines)
    assert "RLOAD OUT 0 50" not in swapped and "CLOAD OUT LOAD 4.3485e-12\nRLOAD LOAD 0 30\n" in swapped
    top = sim.top_deck(Corner, "run", 63, 15, 1.98, 3.6, 85, 60e-9, 20, ["v(out)"])
    assert "RLOAD OUT 0 50\n" in top
    text, vectors = vswr.wake_deck(Corner, 270, 1.675e-6, 4.5e-6)
    assert "RLOAD OUT 0 50" not in text and "CLOAD OUT LOAD 4.3485e-12\nRLOAD LOAD 0 30\n" in text
    assert vectors[0] == "time" and "v(load)" in vectors and "v(limit)" in vectors
    assert "\nXSEQ CLK RST_N EN " in text and "\nXPA RF_IN RF_EN BIAS_EN " in text
    # the decks of pa_top carry the node shunt, the core's alone do not
    assert "rshunt=1e+12" in text and "rshunt=1e+12" in top and "rshunt" not in plain


# PORTS

def test_subckt_ports_join_continuations_and_drop_parameters():
    text = "* x\n.subckt top A B\n+ C D w=2\nR1 A B 1\n.ends top\n.SUBCKT other E\n.ends"
    assert sim.subckt_ports(text, "top") == ["A", "B", "C", "D"]
    assert sim.instance("X1", "top", text) == "X1 A B C D top"
    with pytest.raises(sim.SimulationError):
        sim.subckt_ports(text, "absent")
    with pytest.raises(sim.SimulationError):
        sim.subckt_ports(".subckt bare\n.ends", "bare")


def test_wake_up_part_needs_the_over_voltage_ports():
    top = ".subckt pa_top RF_IN RF_EN\n+ OVP DRAIN VDD VDDH VSS\n.ends"
    cosim = ".subckt pa_sequencer_cosim CLK RST_N EN OVP TARGET0\n+ READY LIMIT VDD VSS\n.ends"
    vswr.check_protection(top, cosim)
    with pytest.raises(sim.SimulationError, match="pa_top OVP"):
        vswr.check_protection(top.replace(" OVP", ""), cosim)
    with pytest.raises(sim.SimulationError, match="pa_sequencer_cosim LIMIT"):
        vswr.check_protection(top, cosim.replace(" LIMIT", ""))


# TIME ABOVE A LEVEL

def test_time_above_a_ramp_and_a_sine():
    time = np.linspace(0, 1e-6, 11)
    ramp = np.linspace(0, 1, 11)
    # only the last three quarters of a rising ramp lie above a quarter
    assert measure.time_above(time, ramp, 0.25, 0, 1e-6) == pytest.approx(0.75e-6, rel=1e-9)
    assert measure.time_above(time, ramp, 0.25, 0.5e-6, 1e-6) == pytest.approx(0.5e-6, rel=1e-9)
    assert measure.time_above(time, ramp, 2.0, 0, 1e-6) == 0.0
    fine = carrier_time(10)
    # a third of each period above half the amplitude
    assert measure.time_above(fine, np.sin(OMEGA * fine), 0.5, 0, fine[-1]) == pytest.approx(
        10 * PERIOD / 3, rel=1e-4)


def test_time_above_outside_the_record_or_garbled_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(measure.MeasureError):
        measure.time_above(time, time, 0.5, 0, 2e-6)
    with pytest.raises(measure.MeasureError):
        measure.time_above(time, time, 0.5, 0.6e-6, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.time_above(time, np.full(11, np.nan), 0.5, 0, 1e-6)


# CODE FROM PINS

def test_code_from_pins_least_significant_first():
    assert measure.code_from_pins([1.98, 0.0, 1.9, 0.05, 0.0, 1.98], 1.98) == 37
    assert measure.code_from_pins([1.98] * 6, 1.98) == 63
    assert measure.code_from_pins([0.1] * 6, 1.98) == 0
    assert measure.logic_level(1.5, 1.98) == 1 and measure.logic_level(0.3, 1.98) == 0


def test_code_from_pins_garbled_fails():
    for pins in ([1.98, 0.99, 0, 0, 0, 0], [1.98, float("nan"), 0, 0, 0, 0], [1.98, None, 0, 0, 0, 0], []):
        with pytest.raises(measure.MeasureError):
            measure.code_from_pins(pins, 1.98)


# WORST PHASES

@pytest.mark.parametrize("order", [1, -1])
def test_worst_phases_in_either_order(order):
    peaks = dict(list({0: 3.0, 90: 4.6, 180: 4.2, 270: 5.4, 300: 4.9}.items())[::order])
    assert measure.worst_phases(peaks, 0.1) == [270]
    peaks[300] = 5.35
    assert measure.worst_phases(peaks, 0.1) == [270, 300]
    peaks[300] = 5.5
    assert measure.worst_phases(peaks, 0.1) == [300, 270]


def test_worst_phases_missing_or_too_few_fail():
    for peaks in ({0: 3.0, 90: float("nan")}, {0: 3.0, 90: None}, {0: 3.0}, {}):
        with pytest.raises(measure.MeasureError):
            measure.worst_phases(peaks, 0.1)


# PHASE FIGURES

def phase_record(amplitude, growth=0.0, vcasc=1.6):
    time = carrier_time(22)
    # the amplitude rises by `growth` in the last ten periods
    swing = amplitude + np.where(time > time[-1] - 10 * PERIOD, growth, 0.0)
    return {"time": time, "v(drain)": 1.98 + swing * np.sin(OMEGA * time), "v(vcasc)": vcasc + 0 * time}


@pytest.mark.parametrize("order", [1, -1])
def test_phase_figures_known_answers_in_either_order(order):
    amplitudes = {phase: 3.0 + phase / 1000 for phase in vswr.PHASES}
    amplitudes[270] = 3.5
    records = {phase: phase_record(amplitude, growth=0.004 if phase == 90 else 0.0)
               for phase, amplitude in list(amplitudes.items())[::order]}
    figures, worst = vswr.phase_figures(records)
    assert worst == [270]
    # drain 1.98 V plus the amplitude, less the 1.6 V gate
    assert figures["vdg_phase_270_v"] == pytest.approx(3.88, abs=1e-4)
    assert figures["vdg_phase_000_v"] == pytest.approx(3.38, abs=1e-4)
    assert figures["vdg_phase_330_v"] == pytest.approx(3.71, abs=1e-4)
    assert figures["vdg_phase_090_v"] == pytest.approx(3.474, abs=1e-4)
    assert figures["worst_phase_deg"] == 270 and figures["vdg_phase_worst_v"] == pytest.approx(3.88, abs=1e-4)
    assert figures["vdg_phase_drift_mv"] == pytest.approx(4.0, abs=0.05)
    assert list(figures)[:12] == [f"vdg_phase_{phase:03d}_v" for phase in vswr.PHASES]


def test_phase_figures_second_within_a_tenth():
    records = {phase: phase_record(3.0) for phase in vswr.PHASES}
    records[240] = phase_record(3.45)
    records[270] = phase_record(3.5)
    assert vswr.phase_figures(records)[1] == [270, 240]


# WAKE-UP FIGURES

BACKOFF_END = 4.0e-6
STOP = BACKOFF_END + 100 * PERIOD


def wake_record(code_after=(1, 0, 1, 1, 1, 1), late_change=False):
    time = carrier_time(200, start=STOP - 200 * PERIOD)
    vdd = 1.98
    # over 5.5 V for 30 periods early on, then backed off
    amplitude = np.where(time < BACKOFF_END - 50 * PERIOD, 4.0, np.where(time < BACKOFF_END, 2.5, 2.0))
    drain = vdd + amplitude * np.sin(OMEGA * time)
    vcasc = 0.4 + 0 * time
    record = {"time": time, "v(drain)": drain, "v(xpa.vcasc)": vcasc, "v(ovp)": 0 * time,
              "v(limit)": np.where(time > BACKOFF_END - 60 * PERIOD, vdd, 0.0),
              # 40 ohm of load resistance with 2 V across it
              "v(load)": 2.0 * np.sin(OMEGA * time - 0.3)}
    for bit in range(6):
        level = np.where(time < BACKOFF_END - 40 * PERIOD, vdd, vdd * code_after[bit])
        if late_change and bit == 1:
            level = np.where(time > BACKOFF_END + 10 * PERIOD, vdd, level)
        record[f"v(code{bit})"] = level
    return record


class FortyOhm:
    node = "LOAD"
    resistance = 40.0


def test_wake_figures_known_answers():
    record = wake_record()
    start = record["time"][0]
    figures = vswr.wake_figures(record, FortyOhm, 1.98, start, BACKOFF_END, STOP)
    # 1.98 + 2.0 - 0.4 V after the back-off, 1.98 + 4.0 - 0.4 V at first
    assert figures["vdg_after_backoff_v"] == pytest.approx(3.58, abs=1e-3)
    assert figures["vdg_max_v"] == pytest.approx(5.58, abs=1e-3)
    # 1.98 + 4 sin - 0.4 above 5.5 V: sin above 0.98, for 2 acos(0.98) / (2 pi) of each of 50 periods
    share = 2 * math.acos(0.98) / (2 * math.pi)
    assert figures["time_over_5v5_ns"] == pytest.approx(50 * PERIOD * share * 1e9, rel=0.02)
    assert figures["code_final"] == 61
    assert figures["limit_final"] == 1
    # 2 V peak across 40 ohm: 50 mW
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(50), abs=1e-3)


def test_wake_figures_code_moving_after_the_back_off_fails():
    record = wake_record(late_change=True)
    with pytest.raises(measure.MeasureError, match="CODE1"):
        vswr.wake_figures(record, FortyOhm, 1.98, record["time"][0], BACKOFF_END, STOP)


def test_wake_figures_short_or_coarse_record_fails():
    record = wake_record()
    with pytest.raises(sim.SimulationError):
        vswr.wake_figures(record, FortyOhm, 1.98, record["time"][0], BACKOFF_END, STOP + 10 * PERIOD)
    coarse = {name: values[::8] for name, values in record.items()}
    with pytest.raises(sim.SimulationError):
        vswr.wake_figures(coarse, FortyOhm, 1.98, coarse["time"][0], BACKOFF_END, STOP)


def test_wake_figures_garbled_limit_fails():
    record = wake_record()
    record["v(limit)"] = record["v(limit)"] * 0 + 0.99
    with pytest.raises(measure.MeasureError):
        vswr.wake_figures(record, FortyOhm, 1.98, record["time"][0], BACKOFF_END, STOP)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_wake_in_either_order(order):
    first = {"vdg_after_backoff_v": 5.2, "time_over_5v5_ns": 40.0, "code_final": 55, "limit_final": 1,
             "pout_dbm": 14.1, "vdg_max_v": 5.9}
    second = {"vdg_after_backoff_v": 5.3, "time_over_5v5_ns": 10.0, "code_final": 58, "limit_final": 0,
              "pout_dbm": 13.8, "vdg_max_v": 5.7}
    figures = vswr.worst_wake(dict(list({270: first, 240: second}.items())[::order]))
    assert figures["vdg_after_backoff_v"] == 5.3 and figures["time_over_5v5_ns"] == 40.0
    assert figures["code_final"] == 55 and figures["limit_final"] == 1
    assert figures["pout_dbm"] == 13.8 and figures["vdg_max_v"] == 5.9
    assert figures["vdg_after_backoff_phase_270_v"] == 5.2 and figures["code_final_phase_240"] == 58
    assert figures["pout_phase_240_dbm"] == 13.8 and figures["time_over_5v5_phase_270_ns"] == 40.0


def test_worst_wake_missing_fails():
    with pytest.raises(measure.MeasureError):
        vswr.worst_wake({})
    with pytest.raises(measure.MeasureError):
        vswr.worst_wake({270: {name: float("nan") for name in vswr.WORSE}})


def test_wake_times_from_the_clock_and_the_overshoot():
    backoff_end, stop = vswr.wake_times()
    # RF_EN at 1692.5 ns, 63 codes, 3 clocks of synchroniser and 8 codes of overshoot at 31.25 ns
    assert backoff_end == pytest.approx(1692.5e-9 + 74 * 31.25e-9, abs=1e-12)
    assert stop - backoff_end == pytest.approx(458 * PERIOD, abs=1e-15)
    assert stop == pytest.approx(4505.546e-9, abs=1e-12)


def test_run_batches_refuses_no_runs_at_once(tmp_path):
    with pytest.raises(sim.SimulationError):
        sim.run_batches(tmp_path, [], 0)

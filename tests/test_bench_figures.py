"""Known answers of the benches' figure code on synthetic records."""
import math

import numpy as np
import pytest

from benches import core, dac_post, model as model_bench, range as range_bench, startup_post, sweep, wakeup
from benches import trim as trim_bench
from pa import measure, model, sim

F0 = sim.CARRIER_HZ
PERIOD = 1 / F0
OMEGA = 2 * math.pi * F0


def carrier_time(periods, points=256, start=0.0):
    return start + np.arange(periods * points + 1) * PERIOD / points


def parsed(lines):
    """{name: value} of printed lines, each exactly 'name = value'."""
    figures = {}
    for line in lines:
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# DRAIN POWER (pa.sim)

def test_code_figures_power_drain_and_means():
    time = carrier_time(30)
    record = {"time": time, "v(out)": 2.0 * np.sin(OMEGA * time),
              # 50 mA out of the drain supply, counted negative into its + node
              "i(vch)": -0.05 + 0.02 * np.sin(OMEGA * time),
              "v(xpa.vcasc)": 1.5 + 0.01 * np.sin(OMEGA * time)}
    power, drain, averages = sim.code_figures(record, 1.62, ["v(xpa.vcasc)"])
    assert power == pytest.approx(0.04, rel=1e-3)
    assert drain == pytest.approx(1.62 * 0.05, rel=1e-4)
    assert averages == {"v(xpa.vcasc)": pytest.approx(1.5, abs=1e-5)}


# TRIM BENCH

def trim_record(vdd):
    time = carrier_time(30)
    phase = OMEGA * time
    # the gate crosses VDD/2 rising at phase 7 pi / 6, where the drain is 0.75 V below VDD
    gate = vdd / 2 * (1 - np.cos(phase - 2 * math.pi / 3))
    # the die's ground bounces on its bonds; drain and gate are read against it
    bounce = 0.2 * np.sin(3 * phase + 1.0)
    return {"time": time,
            "v(out)": 2.0 * np.sin(phase) + 0.4 * np.sin(2 * phase + 0.3) + 0.1 * np.cos(3 * phase),
            "v(drain)": vdd + 1.5 * np.sin(phase) + bounce,
            "v(vss)": bounce,
            "i(vch)": -0.05 + 0.03 * np.sin(phase),
            "i(vdd)": -0.002 + 0.001 * np.cos(phase),
            "i(vddh)": -0.0005 * np.ones_like(time),
            "v(xpa.vcasc)": 1.5 + 0.01 * np.sin(phase),
            "v(xpa.xcore.gate)": gate + bounce}


def test_trim_figures_known_answers():
    vdd, vddh = 1.62, 3.0
    figures = trim_bench.figures(trim_record(vdd), vdd, vddh)
    # 2 V into 50 ohm: 40 mW; drain 1.62 V x 50 mA
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(40), abs=1e-3)
    assert figures["de_pct"] == pytest.approx(100 * 0.04 / (1.62 * 0.05), rel=1e-3)
    # harmonics of 0.4 V and 0.1 V against 2 V, power ratios
    assert figures["h2_dbc"] == pytest.approx(10 * math.log10(0.04), abs=0.01)
    assert figures["h3_dbc"] == pytest.approx(10 * math.log10(0.0025), abs=0.01)
    assert figures["p_vdd_mw"] == pytest.approx(1.62 * 2.0, rel=1e-4)
    assert figures["p_vddh_mw"] == pytest.approx(3.0 * 0.5, rel=1e-4)
    assert figures["p_ctrl_mw"] == pytest.approx(1.62 * 2.0 + 3.0 * 0.5, rel=1e-4)
    assert figures["i_vdd_ma"] == pytest.approx(2.0, rel=1e-4)
    assert figures["i_choke_ma"] == pytest.approx(50.0, rel=1e-4)
    assert figures["i_vddh_ma"] == pytest.approx(0.5, rel=1e-4)
    assert figures["vd_peak_v"] == pytest.approx(vdd + 1.5, abs=1e-3)
    assert figures["vd_turnon_v"] == pytest.approx(vdd - 0.75, abs=2e-3)
    assert figures["vcasc_v"] == pytest.approx(1.5, abs=1e-5)


def test_trim_report_names_order_and_values():
    vdd, vddh = 1.62, 3.0
    final = trim_bench.figures(trim_record(vdd), vdd, vddh)
    untrimmed = dict(final, pout_dbm=14.2)
    lines = trim_bench.report(final, untrimmed, 11, 0.45)
    assert [line.split(" = ")[0] for line in lines] == [
        "pout_dbm", "de_pct", "h2_dbc", "h3_dbc", "p_vdd_mw", "p_vddh_mw", "p_ctrl_mw", "i_vdd_ma",
        "i_choke_ma", "i_vddh_ma", "vd_peak_v",
        "vd_turnon_v", "vcasc_v", "pout_untrimmed_dbm", "trim_code", "trim_step_db"]
    printed = parsed(lines)
    assert printed["pout_dbm"] == pytest.approx(final["pout_dbm"], abs=1e-4)
    assert printed["pout_untrimmed_dbm"] == 14.2
    assert printed["trim_code"] == 11
    assert printed["trim_step_db"] == 0.45


def test_trim_criterion_step():
    readings = {9: 12.1, 10: 12.5, 11: 12.96, 0: 8.0, 1: 8.4}
    assert trim_bench.criterion_step(11, readings.__getitem__) == pytest.approx(0.46)
    assert trim_bench.criterion_step(0, readings.__getitem__) == pytest.approx(0.4)


# SWEEP AND RANGE BENCHES

POWERS = {0: -30.0, 1: -25.0, 9: -10.0, 18: 0.0, 27: 5.0, 36: 9.0, 45: 10.0, 54: 11.2, 63: 11.5}


def test_sweep_trim_figures():
    figures = sweep.trim_figures(POWERS)
    assert figures["range_db"] == pytest.approx(36.5)
    assert figures["rise_min_db"] == pytest.approx(0.3)
    assert figures["rise_top_db"] == pytest.approx(0.3)
    # 5.5 dBm lies an eighth of the way from code 27 to 36
    assert figures["backoff_code"] == 28


@pytest.mark.parametrize("first,second", [((40.0, 0.5, 30.0), (35.0, 0.2, 25.0)),
                                          ((35.0, 0.2, 25.0), (40.0, 0.5, 30.0))])
def test_sweep_report_takes_the_least_over_trims_in_either_order(first, second):
    found = {}
    for trim_code, (range_db, rise, efficiency) in zip((14, 15), (first, second)):
        figures = {"range_db": range_db, "rise_min_db": rise, "rise_top_db": 0.4, "backoff_code": 28,
                   "de_backoff_pct": efficiency}
        found[trim_code] = (POWERS, figures)
    lines = sweep.report(found)
    printed = parsed(lines)
    assert printed["range_db"] == 35.0
    assert printed["rise_min_db"] == 0.2
    assert printed["de_backoff_pct"] == 25.0
    assert printed["range_trim14_db"] == first[0] and printed["range_trim15_db"] == second[0]
    assert printed["pout_trim15_code63_dbm"] == 11.5
    assert printed["backoff_code_trim14"] == 28
    assert len(lines) == len(printed) == 2 * (len(sweep.CODES) + 4) + 3


def test_range_figures():
    figures = range_bench.figures(1e-6, 0.02)
    assert figures["pout_code1_dbm"] == pytest.approx(-30.0)
    assert figures["pout_code63_dbm"] == pytest.approx(13.0103, abs=1e-4)
    assert figures["range_db"] == pytest.approx(43.0103, abs=1e-4)


# WAKE-UP BENCH

ENABLE = wakeup.EN_RISE_S
STEP = 0.5e-6


def wake_records(tail_periods=60):
    """VCASC steps from 0.6 to 1.2 V at STEP; the output is 0.2 V before it, 1 V for 30 periods
    after it and 1.2 V from then on; the settled reference gives 1.1 V."""
    time = carrier_time(round((STEP - ENABLE) / PERIOD) + tail_periods, start=ENABLE)
    time = np.concatenate(([0.0], time))
    phase = OMEGA * time
    amplitude = np.where(time < STEP, 0.2, np.where(time < STEP + 30 * PERIOD, 1.0, 1.2))
    vcasc = np.where(time < STEP, 0.6, 1.2)
    wake = {"time": time, "v(out)": amplitude * np.sin(phase), "v(xpa.vcasc)": vcasc,
            "v(drain)": 1.8 + 3.0 * np.sin(phase), "v(xpa.xcore.mid)": 0.5 + 0.3 * np.sin(phase),
            # the die's ground bounces behind the package
            "v(vss)": -0.1 * np.sin(phase), "v(limit)": np.zeros_like(time)}
    ref_time = carrier_time(30)
    # the gate rides on the die's ground, which bounces by more than the ripple
    bounce = 0.03 * np.sin(2 * OMEGA * ref_time)
    reference = {"time": ref_time, "v(out)": 1.1 * np.sin(OMEGA * ref_time),
                 "v(xpa.vcasc)": 1.2 + 0.005 * np.sin(OMEGA * ref_time) + bounce, "v(vss)": bounce}
    return reference, wake


def test_wakeup_figures_known_answers():
    reference, wake = wake_records()
    figures = wakeup.figures(reference, wake, ENABLE, wake["time"][-1], 1.8)
    # the one-period average of VCASC enters the 10 mV band one period after the step, less 1/60
    assert figures["settle_us"] == pytest.approx((STEP + PERIOD * 59 / 60 - ENABLE) * 1e6, abs=PERIOD / 32 * 1e6)
    assert figures["pout_ref_dbm"] == pytest.approx(10 * math.log10(12.1), abs=1e-3)
    # the 20 periods after the settling point carry 1 V, the record's end 1.2 V
    assert figures["pout_woken_dbm"] == pytest.approx(10.0, abs=1e-3)
    assert figures["pout_err_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-3)
    assert figures["pout_err_db"] == pytest.approx(abs(figures["pout_woken_dbm"] - figures["pout_ref_dbm"]))
    assert figures["pout_dbm"] == pytest.approx(10 * math.log10(14.4), abs=1e-3)
    assert figures["vds_switch_max_v"] == pytest.approx(0.9, abs=1e-3)
    # drain less gate: 4.8 - 0.6 V before the step
    assert figures["vdg_cascode_max_v"] == pytest.approx(4.2, abs=1e-3)
    assert figures["vcasc_final_v"] == pytest.approx(1.2, abs=1e-5)
    assert figures["vcasc_ripple_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["limit_high"] == 0


def test_wakeup_limit_rising_once_counts():
    reference, wake = wake_records()
    # one sample at 1.0 V against the die's ground, above half of 1.8 V
    wake["v(limit)"][len(wake["time"]) // 2] = 1.0 + wake["v(vss)"][len(wake["time"]) // 2]
    assert wakeup.figures(reference, wake, ENABLE, wake["time"][-1], 1.8)["limit_high"] == 1
    # 0.8 V stays below it
    wake["v(limit)"][len(wake["time"]) // 2] = 0.8 + wake["v(vss)"][len(wake["time"]) // 2]
    assert wakeup.figures(reference, wake, ENABLE, wake["time"][-1], 1.8)["limit_high"] == 0


def test_wakeup_record_ending_before_the_window_fails():
    reference, wake = wake_records(tail_periods=15)
    with pytest.raises(measure.MeasureError, match="settling point"):
        wakeup.figures(reference, wake, ENABLE, wake["time"][-1], 1.8)


def test_wakeup_coarse_steps_after_the_carrier_fail():
    reference, wake = wake_records()
    with pytest.raises(sim.SimulationError):
        wakeup.figures(reference, wake, 0.0, wake["time"][-1], 1.8)


# DAC AND START-UP POST SCRIPTS

def test_dac_figures_of_a_staircase():
    steps = np.full(63, 0.0175)
    steps[10], steps[40] = 0.012, 0.025
    levels = 0.6 + np.concatenate(([0.0], np.cumsum(steps)))
    time = np.linspace(0, 64 * dac_post.CODE_S, 64 * 600 + 1)
    code = np.minimum((time / dac_post.CODE_S).astype(int), 63)
    record = {"time": time, "v(xpa.vcasc)": levels[code], "v(xpa.vtr)": np.full_like(time, 0.598)}
    figures = dac_post.figures(record)
    assert figures["step_min_mv"] == pytest.approx(12.0, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(25.0, abs=1e-6)
    assert figures["vcasc_code0_v"] == pytest.approx(0.6)
    assert figures["vcasc_code63_v"] == pytest.approx(levels[-1])
    assert figures["code0_above_replica_mv"] == pytest.approx(2.0, abs=1e-6)


def startup_record(taus):
    time = np.arange(0, 3001) * 1e-9
    record = {"time": time, "i(vddhz)": np.full_like(time, -2e-9)}
    since = np.maximum(time - startup_post.EVENT_S, 0)
    for (wire, tau), final in zip(zip(startup_post.WIRES, taus), (5e-6, 6e-6, 7e-6, 8e-6)):
        record[wire] = -final * (1 - np.exp(-since / tau))
    return record


@pytest.mark.parametrize("taus,worst", [((100e-9, 150e-9, 60e-9, 80e-9), 150e-9),
                                        ((150e-9, 100e-9, 80e-9, 60e-9), 150e-9),
                                        ((60e-9, 80e-9, 100e-9, 150e-9), 150e-9)])
def test_startup_figures_take_the_slowest_wire(taus, worst):
    figures = startup_post.figures(startup_record(taus))
    for (wire, tau), final in zip(zip(startup_post.WIRES, taus), (5.0, 6.0, 7.0, 8.0)):
        name = wire[2:-1]
        # 5% of the final current is left after tau ln 20
        assert figures[f"settle_{name}_us"] == pytest.approx(tau * math.log(20) * 1e6, abs=2e-3)
        assert figures[f"final_{name}_ua"] == pytest.approx(final, rel=1e-6)
    assert figures["settle_us"] == pytest.approx(worst * math.log(20) * 1e6, abs=2e-3)
    assert figures["iq_vddh_novdd_ua"] == pytest.approx(0.002)


def test_startup_without_a_reference_current_fails():
    record = startup_record((100e-9, 150e-9, 60e-9, 80e-9))
    record["i(vir)"] = np.zeros_like(record["time"])
    with pytest.raises(measure.MeasureError, match="no reference current"):
        startup_post.figures(record)


# MODEL AND CORE BENCHES

@pytest.mark.parametrize("modelled,expected", [([10.3, 4.5], 0.5), ([9.5, 5.3], 0.5), ([10.5, 4.7], 0.5)])
def test_model_largest_error_of_either_sign_in_either_order(modelled, expected):
    assert model_bench.largest_error(modelled, [10.0, 5.0]) == pytest.approx(expected)


def test_model_largest_error_refuses_unequal_codes():
    with pytest.raises(measure.MeasureError):
        model_bench.largest_error([10.0, 5.0, 1.0], [10.0, 5.0])


def test_model_code_lines():
    lines = model_bench.code_lines(1.8, [12, 63], [0.84, 1.66], [1e-4, 0.04], [0.01, 0.064], [-10.3, 16.2],
                                   [6e-3, 0.036])
    printed = parsed(lines)
    assert printed["vcasc_code12_v"] == 0.84
    assert printed["pout_code12_dbm"] == pytest.approx(-10.0)
    assert printed["pout_code63_dbm"] == pytest.approx(16.0206, abs=1e-4)
    assert printed["model_code63_dbm"] == 16.2
    assert printed["de_code12_pct"] == pytest.approx(1.0)
    assert printed["de_code63_pct"] == pytest.approx(62.5)
    assert printed["model_de_code63_pct"] == pytest.approx(float(model.efficiency_pct(16.2, 1.8, 0.036)), rel=1e-3)
    assert len(lines) == 10


def test_core_figures_and_settled_gate():
    time = carrier_time(30)
    phase = OMEGA * time
    # both peaks are higher before the last 20 periods
    early = np.where(time < 10 * PERIOD, 1.0, 0.0)
    mid = 0.4 + 0.3 * np.sin(phase) + 0.5 * early
    record = {"time": time, "v(xcore.mid)": mid, "v(drain)": 1.8 + 4.0 * np.sin(phase) + early,
              "v(out)": 2.0 * np.sin(phase), "v(vcasc)": 1.6 - 0.2 * np.sin(phase), "v(vss)": 0.1 * np.sin(phase)}
    figures = core.carrier_figures(record, 1.62)
    assert figures == {"vds_switch_max_v": pytest.approx(0.6, abs=1e-3), "vcasc_v": 1.62,
                       "vd_peak_v": pytest.approx(5.8, abs=1e-3), "vdg_peak_v": pytest.approx(4.4, abs=1e-3),
                       "pout_dbm": pytest.approx(16.0206, abs=1e-3)}
    slow = np.linspace(0, core.CONTROL_S, 8001)
    assert core.settled_gate({"time": slow, "v(vcasc)": 1.6 + 0 * slow}) == pytest.approx(1.6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        core.settled_gate({"time": slow, "v(vcasc)": 1.6 * slow / slow[-1]})

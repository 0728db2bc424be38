import math

import numpy as np
import pytest

from pa import measure, sim

HEADER = """* run at tt
.param MC_MM_SWITCH=0
.include models.spice
.temp 27
.param vdd=1.8
.param vddh=3.3
.include cells.spice
"""


def test_conditions_replace_supplies_and_temperature():
    text = sim.conditions(HEADER, 1.62, 3.0, -40)
    lines = text.splitlines()
    assert ".param vdd=1.62 vddh=3.0" in lines
    assert ".temp -40" in lines
    assert ".temp 27" not in lines
    assert ".param vdd=1.8" not in lines and ".param vddh=3.3" not in lines
    assert ".param MC_MM_SWITCH=0" in lines
    assert ".include cells.spice" in lines


def test_conditions_keep_one_setting_of_each():
    text = sim.conditions(HEADER, 1.98, 3.6, 85)
    assert text.count(".temp") == 1
    assert text.count("vddh=") == 1


def test_corner_without_signoff_environment_fails():
    with pytest.raises(sim.SimulationError):
        sim.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "1.8"})
    with pytest.raises(sim.SimulationError):
        sim.Corner({"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "x", "SIGNOFF_VDDH": "3.3", "SIGNOFF_TEMP": "27",
                    "SIGNOFF_HEADER": "/absent", "SIGNOFF_NETLIST": "/absent", "SIGNOFF_DIR": "."})



class Corner:
    header = ".temp 85\n.param vdd=1.98 vddh=3.6\n"
    netlist = ".subckt pa_core DRV VCASC PD_H DRAIN VDD VSS\n.ends pa_core\n"


# SEQUENCER TIMING

def test_bias_clocks_from_the_rtl():
    assert sim.bias_clocks("localparam logic [5:0] BIAS_LAST = 6'd47;  // 48 clocks") == 48
    with pytest.raises(sim.SimulationError):
        sim.bias_clocks("localparam logic [5:0] BIAS_END = 6'd47;")


def test_rf_enable_time_known_answer():
    # an Icarus run of pa_sequencer with these edges raised RF_EN at 1692.5 ns
    assert sim.rf_enable_time(48, 5e-9, 100e-9) == pytest.approx(1692.5e-9, abs=1e-12)
    # EN one clock later moves RF_EN one clock later; a longer BIAS state, one clock a count
    assert sim.rf_enable_time(48, 5e-9, 131.25e-9) == pytest.approx(1723.75e-9, abs=1e-12)
    assert sim.rf_enable_time(49, 5e-9, 100e-9) == pytest.approx(1723.75e-9, abs=1e-12)


def test_rf_enable_time_refuses_en_at_a_clock_edge():
    with pytest.raises(sim.SimulationError):
        sim.rf_enable_time(48, 5e-9, 129.5e-9)


# DECKS

def test_rf_deck_options_and_xspice_tolerance():
    plain = sim.top_deck(Corner, "run", 63, 15, 1.8, 3.3, 27, 100e-9, 20, ["v(out)"])
    assert "option klu" in plain
    assert "option method=trap chgtol=1e-13" in plain
    assert "xtrtol" not in plain
    assert ".temp 27" in plain and ".temp 85" not in plain
    assert ".save v(out)\n" in plain
    fine = sim.top_deck(Corner, "run", 1, 15, 1.8, 3.3, 27, 100e-9, 20, ["v(out)"], 1e-14)
    assert "chgtol=1e-14" in fine
    logic = sim.rf_deck("t", Corner, 1.8, 3.3, 27, sim.carrier(1.8, 1e-6), 2e-6, 0, ["v(out)"], "run",
                        "Aseq [a] [b] sequencer\n")
    assert "set xtrtol=7" in logic
    assert "time < 1e-06 ? 0 : 0.9*(1+tanh(8*sin(" in logic
    # every deck of pa_top carries the node shunt, unless told otherwise
    assert "option klu rshunt=1e+12\n" in plain and "option klu rshunt=1e+12\n" in logic
    assert "\n.nodeset v(xpa.xovp.gate_p)=2.1 v(xpa.xovp.gate_n)=1.9 " in plain
    assert " v(xpa.xovp.casc)=1.4 v(xpa.xovp.casc_a)=2.7 " in plain
    bare = sim.rf_deck("t", Corner, 1.8, 3.3, 27, "", 2e-6, 0, ["v(out)"], "run", node_shunt=None)
    assert "rshunt" not in bare and "option klu\n" in bare


# CARRIER

def test_carrier_edges_period_and_duty():
    period = 1 / sim.CARRIER_HZ
    time = np.arange(0, 4 * period, 0.05e-12)
    level = sim.carrier_level(time, 1.8)
    rising = time[1:][(level[:-1] < 0.9) & (level[1:] >= 0.9)]
    assert np.diff(rising) == pytest.approx(period, rel=1e-4)
    first = rising[0]
    # 10-90% of the first rising edge: 2 atanh(0.8) / (8 w)
    edge = (time > first - period / 4) & (time < first + period / 4)
    low = time[edge][np.argmax(level[edge] >= 0.18)]
    high = time[edge][np.argmax(level[edge] >= 1.62)]
    assert high - low == pytest.approx(47.8e-12, abs=1e-12)
    assert np.mean(level > 0.9) == pytest.approx(0.5, abs=1e-3)


def test_carrier_held_low_until_its_start():
    period = 1 / sim.CARRIER_HZ
    start = 1e-6
    assert sim.carrier_level([start - 1e-12, start], 1.8, start) == pytest.approx([0.0, 0.0], abs=1e-6)
    # the first rising crossing a quarter period after the start
    time = np.arange(start, start + period, 0.05e-12)
    level = sim.carrier_level(time, 1.8, start)
    assert time[np.argmax(level >= 0.9)] == pytest.approx(start + period / 4, abs=0.1e-12)


def test_carrier_deck_line_is_the_same_wave():
    start = 1e-6
    line = sim.carrier(1.8, start).splitlines()[0]
    expression = line.split("V = ", 1)[1]
    condition, wave = expression.split(" ? 0 : ")
    for time in [start - 0.3e-9, start + 0.1e-9, start + 0.27e-9, start + 0.55e-9, start + 0.8e-9]:
        value = eval(wave, {"tanh": math.tanh, "sin": math.sin, "time": time})
        expected = float(sim.carrier_level(time, 1.8, start))
        if time < start:
            assert eval(condition, {"time": time})
            assert expected == 0.0
        else:
            assert value == pytest.approx(expected, abs=1e-9)


def test_low_codes_keep_gear_and_the_default_charge_tolerance():
    for code, numerics in [(0, "gear chgtol=1e-14"), (17, "gear chgtol=1e-14"), (18, "trap chgtol=1e-13"),
                           (63, "trap chgtol=1e-13")]:
        deck = sim.top_deck(Corner, "run", code, 15, 1.8, 3.3, 27, 100e-9, 20, ["v(out)"])
        assert f"option method={numerics}\n" in deck
    fine = sim.top_deck(Corner, "run", 63, 15, 1.8, 3.3, 27, 100e-9, 20, ["v(out)"], 1e-14)
    assert "option method=trap chgtol=1e-14\n" in fine


def test_operating_point_fallback_fails():
    sim.check_operating_points("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    with pytest.raises(sim.SimulationError):
        sim.check_operating_points("Note: Transient op started\nNote: Transient op finished successfully\n")


# STAIRCASES

def test_step_levels_of_a_staircase():
    hold = 0.6e-6
    time = np.linspace(0, 64 * hold, 64 * 400 + 1)
    code = np.minimum(np.floor(time / hold), 63)
    # each step settles from the last level with a 20 ns time constant
    since = time - code * hold
    values = 0.6 + 0.025 * code - 0.025 * np.exp(-since / 20e-9)
    levels = measure.step_levels(time, values, hold, 64)
    assert levels[0] == pytest.approx(0.6, abs=1e-6)
    assert levels[63] == pytest.approx(0.6 + 0.025 * 63, abs=1e-6)
    assert np.diff(levels).min() == pytest.approx(0.025, rel=1e-4)


def test_step_levels_short_or_bad_record_fails():
    hold = 0.6e-6
    time = np.linspace(0, 63 * hold, 1000)
    with pytest.raises(measure.MeasureError):
        measure.step_levels(time, time, hold, 64)
    with pytest.raises(measure.MeasureError):
        measure.step_levels(time, time, -hold, 10)
    sparse = np.array([0.0, 64 * hold])
    with pytest.raises(measure.MeasureError):
        measure.step_levels(sparse, sparse, hold, 64)


# TRANSIENT

def test_transient_coarse_until_pauses_and_resumes_at_the_fine_step():
    assert sim.transient(2e-6, 0) == "tran 2p 2e-06 0 22p"
    lines = sim.transient(5e-6, 0, 1.6e-6).splitlines()
    assert lines == ["set nostepsizelimit", "stop when time > 1.6e-06", "tran 22p 5e-06 0",
                     "unset nostepsizelimit", "delete all", "resume"]


def test_check_fine_steps():
    fine = np.concatenate([[0.0, 1e-9, 2e-9], 2e-9 + np.arange(1, 200) * 20e-12])
    end = fine[-1]
    sim.check_fine_steps(fine, 2e-9, end)
    with pytest.raises(sim.SimulationError):
        sim.check_fine_steps(fine, 0.5e-9, end)
    coarse = fine.copy()
    coarse[150:] += 10e-12
    with pytest.raises(sim.SimulationError):
        sim.check_fine_steps(coarse, 2e-9, coarse[-1])
    with pytest.raises(sim.SimulationError):
        sim.check_fine_steps(fine, 1e-6, 2e-6)
    # a record cut short
    with pytest.raises(sim.SimulationError):
        sim.check_fine_steps(fine, 2e-9, end + 1e-9)


def test_check_fine_steps_reads_time_to_ten_digits():
    # 22 ps steps near 4.7 us, as wrdata prints them
    steps = np.round(4.7e-6 + np.arange(100) * 22e-12, 16)
    sim.check_fine_steps(steps, steps[0], steps[-1])
    longer = steps.copy()
    longer[60:] += 0.1e-12
    with pytest.raises(sim.SimulationError):
        sim.check_fine_steps(longer, steps[0], longer[-1])


def test_log_is_clean_allows_only_the_pauses_asked_for():
    paused = sim.transient(5e-6, 0, 1.6e-6)
    plain = sim.transient(5e-6, 0)
    interrupted = "tran simulation interrupted\nNo. of Data Rows : 10\n"
    assert sim.log_is_clean(paused, interrupted)
    assert not sim.log_is_clean(plain, interrupted)
    assert not sim.log_is_clean(paused, interrupted * 2)
    assert sim.log_is_clean(plain, "No. of Data Rows : 10\n")
    assert not sim.log_is_clean(paused, "Error: no such vector\n")
    assert not sim.log_is_clean(plain, "simulation aborted\n")

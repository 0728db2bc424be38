import math

import numpy as np
import pytest

from benches import trim as trim_bench
from pa import measure, trim

STEP_DB = 0.4


def rising(code):
    return 10.0 + STEP_DB * code


# KNOWN ANSWERS

@pytest.mark.parametrize("target,expected", [(10.0, 0), (10.05, 1), (12.0, 5), (12.01, 6), (16.0, 15)])
def test_finds_smallest_code_reaching_target(target, expected):
    code, readings = trim.search(rising, target)
    assert code == expected
    assert readings[code] >= target
    if code > 0:
        assert rising(code - 1) < target


def test_reads_at_most_six_codes_each_once():
    calls = []

    def counted(code):
        calls.append(code)
        return rising(code)

    code, readings = trim.search(counted, 12.0)
    assert code == 5
    assert calls[0] == 15
    assert len(calls) == len(set(calls)) <= 6
    assert list(readings) == calls


def test_default_target_is_the_design_target():
    code, _ = trim.search(lambda code: trim.TARGET_DBM - 2.0 + STEP_DB * code)
    assert code == 5


def test_code_zero_within_one_step_of_target():
    # trim 0 reaches the target by less than one step: the part needs trim 0
    code, _ = trim.search(rising, 9.7)
    assert code == 0


# MEASUREMENT ERROR

@pytest.mark.parametrize("seed", range(20))
def test_error_within_stated_bound_moves_code_by_at_most_one(seed):
    generator = np.random.default_rng(seed)
    errors = generator.uniform(-trim.MEASUREMENT_ERROR_DB, trim.MEASUREMENT_ERROR_DB, trim.TRIM_CODES)
    for target in np.arange(10.5, 15.5, 0.13):
        exact, _ = trim.search(rising, target)
        noisy, _ = trim.search(lambda code: rising(code) + errors[code], target)
        assert abs(noisy - exact) <= 1


# OUT OF REACH

def test_target_above_trim_15_fails():
    with pytest.raises(trim.TrimError, match="out of reach"):
        trim.search(rising, 16.01)


def test_target_far_below_trim_0_fails():
    with pytest.raises(trim.TrimError, match="out of reach"):
        trim.search(rising, 9.5)


def test_reading_out_of_order_fails():
    # trim 7 reads far above trim 15, as a part whose power falls with V_FS would
    with pytest.raises(trim.TrimError, match="fall"):
        trim.search(lambda code: 20.0 if code == 7 else rising(code), 12.0)


# MISSING OR GARBLED READINGS

@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "12.3", True, [12.3]])
def test_garbled_or_missing_reading_fails(bad):
    def reading(code):
        return bad if code == 7 else rising(code)

    with pytest.raises(trim.TrimError, match="no usable reading"):
        trim.search(reading, 12.0)


def test_missing_top_reading_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda code: None, 12.0)


# DRAIN AT TURN-ON

def switching(periods=4, points=1000):
    time = np.linspace(0, periods * 1e-9, periods * points + 1)
    phase = 2 * math.pi * 1e9 * time
    # the gate rises through 0.9 V at 0.25 ns in each period and falls at 0.75 ns
    gate = 0.9 - 0.9 * np.cos(phase)
    drain = 2.0 + np.sin(phase)
    return time, gate, drain


def test_turn_on_voltage_reads_drain_at_rising_gate():
    time, gate, drain = switching()
    assert trim_bench.turn_on_voltage(time, gate, drain, 0.9, 0.1e-9) == pytest.approx(3.0, abs=1e-3)


def test_turn_on_voltage_ignores_falling_gate():
    time, gate, drain = switching()
    assert trim_bench.turn_on_voltage(time, -gate, drain, -0.9, 0.1e-9) == pytest.approx(1.0, abs=1e-3)


def test_turn_on_voltage_without_crossing_fails():
    time, _, drain = switching()
    with pytest.raises(measure.MeasureError):
        trim_bench.turn_on_voltage(time, np.zeros_like(time), drain, 0.9, 0.0)

import math
import os
import pathlib
import subprocess
import sys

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


# READINGS FILE AND COMMAND

CASES = pathlib.Path(__file__).parent / "cases" / "trim"


def run_command(path):
    return subprocess.run([sys.executable, "-m", "pa.trim", str(path)], capture_output=True, text=True,
                          cwd=pathlib.Path(__file__).parent.parent)


def test_command_prints_known_trim():
    result = run_command(CASES / "part_known.txt")
    assert result.returncode == 0
    assert result.stdout == "trim_code = 11\n"


def test_command_runs_from_any_folder(tmp_path):
    # the installed package (python3 -m pip install -e .), not the project's root on the path
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "-m", "pa.trim", str(CASES / "part_known.txt")], capture_output=True,
                            text=True, cwd=tmp_path, env=environment)
    assert result.returncode == 0, f"{result.stderr}(set up with: python3 -m pip install -e .)"
    assert result.stdout == "trim_code = 11\n"


def test_noisy_readings_within_stated_error_move_code_by_at_most_one():
    result = run_command(CASES / "part_noisy.txt")
    assert result.returncode == 0
    assert result.stdout == "trim_code = 12\n"


def test_command_fails_on_target_out_of_reach():
    result = run_command(CASES / "part_short.txt")
    assert result.returncode == 1
    assert "out of reach" in result.stderr
    assert "trim_code" not in result.stdout


@pytest.mark.parametrize("name,message", [("part_garbled.txt", "not a trim code"),
                                          ("part_partial.txt", "trim 7 not read"),
                                          ("no_such_part.txt", "No such file")])
def test_command_fails_on_garbled_partial_or_missing_file(name, message):
    result = run_command(CASES / name)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("text,message", [("", "no readings"), ("# nothing\n", "no readings"),
                                          ("15\n", "expected a trim code"), ("15 14.4 dBm\n", "expected"),
                                          ("16 14.4\n", "outside"), ("-1 14.4\n", "outside"),
                                          ("15 14.4\n15 14.5\n", "twice"), ("15 nan\n", "no usable"),
                                          ("x 14.4\n", "not a trim code")])
def test_garbled_readings_fail(text, message):
    with pytest.raises(trim.TrimError, match=message):
        trim.parse_readings(text)


def test_readings_in_any_order_give_the_same_code():
    lines = (CASES / "part_noisy.txt").read_text().splitlines()
    forward = trim.trim_from_readings(trim.parse_readings("\n".join(lines)))
    backward = trim.trim_from_readings(trim.parse_readings("\n".join(reversed(lines))))
    assert forward == backward == 12


def test_file_search_equals_bench_search():
    readings = trim.parse_readings((CASES / "part_noisy.txt").read_text())
    assert trim.trim_from_readings(readings) == trim.search(readings.__getitem__)[0]

import math

import numpy as np
import pytest

from pa import measure

FREQUENCY = 915e6
PERIOD = 1 / FREQUENCY


def carrier(periods=40, points=200, amplitude=3.0, second=0.0, offset=0.0, jitter=True):
    count = periods * points
    time = np.linspace(0, periods * PERIOD, count + 1)
    if jitter:
        # uneven steps as in a transient record
        time[1:-1] += (np.sin(np.arange(1, count)) * 0.2) * PERIOD / points
    values = offset + amplitude * np.sin(2 * math.pi * FREQUENCY * time + 0.3)
    values += second * np.cos(4 * math.pi * FREQUENCY * time)
    return time, values


# SPECTRAL

def test_fundamental_power_known_answer():
    time, volts = carrier(amplitude=3.0, second=0.5, offset=1.0)
    power = measure.harmonic_power(time, volts, 50.0, FREQUENCY, time[-1], 20)
    assert power == pytest.approx(9.0 / 100, rel=2e-3)
    assert measure.dbm(power) == pytest.approx(10 * math.log10(90), abs=0.01)


def test_second_harmonic_separated_from_fundamental():
    time, volts = carrier(amplitude=3.0, second=0.3)
    second = measure.harmonic_power(time, volts, 50.0, FREQUENCY, time[-1], 20, order=2)
    assert second == pytest.approx(0.09 / 100, rel=1e-2)


def test_power_doubles_with_half_resistance():
    time, volts = carrier()
    high = measure.harmonic_power(time, volts, 100.0, FREQUENCY, time[-1], 20)
    low = measure.harmonic_power(time, volts, 50.0, FREQUENCY, time[-1], 20)
    assert low / high == pytest.approx(2.0, rel=1e-6)


def test_window_outside_record_fails():
    time, volts = carrier(periods=10)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_power(time, volts, 50.0, FREQUENCY, time[-1], 20)


def test_bad_inputs_fail():
    time, volts = carrier()
    with pytest.raises(measure.MeasureError):
        measure.harmonic_power(time, volts, 0.0, FREQUENCY, time[-1], 20)
    with pytest.raises(measure.MeasureError):
        measure.dbm(0.0)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_amplitude(time, volts, FREQUENCY, time[-1], 20, order=0)


# POWER

def test_supply_power_and_efficiency_sign():
    time, volts = carrier(amplitude=0.0, offset=1.8)
    current = 0.02 + 0.01 * np.sin(2 * math.pi * FREQUENCY * time)
    power = measure.supply_power(time, volts, current, FREQUENCY, time[-1], 20)
    assert power == pytest.approx(0.036, rel=1e-3)
    assert measure.drain_efficiency(0.018, power) == pytest.approx(50.0, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.drain_efficiency(0.018, -power)


def test_mean_over_known_answer():
    time, volts = carrier(amplitude=3.0, second=0.5, offset=1.25)
    assert measure.mean_over(time, volts, FREQUENCY, time[-1], 20) == pytest.approx(1.25, abs=2e-3)


def test_mean_over_a_pulse_follows_its_duty():
    # a 0 to 2 V pulse high for a quarter of each period averages 0.5 V, not 1 V
    time = np.linspace(0, 30 * PERIOD, 30 * 400 + 1)
    phase = (time / PERIOD) % 1.0
    volts = np.where(phase < 0.25, 2.0, 0.0)
    assert measure.mean_over(time, volts, FREQUENCY, time[-1], 20) == pytest.approx(0.5, abs=0.01)


def test_mean_over_keeps_the_sign_of_a_supply_current():
    # ngspice gives a supply's current as negative when it delivers power
    time, _ = carrier()
    current = -0.025 + 0.01 * np.sin(2 * math.pi * FREQUENCY * time)
    drawn = -measure.mean_over(time, current, FREQUENCY, time[-1], 20)
    assert drawn == pytest.approx(0.025, rel=1e-3)
    assert measure.drain_efficiency(0.02, 1.8 * drawn) == pytest.approx(100 * 0.02 / 0.045, rel=1e-3)


def test_mean_over_window_outside_record_fails():
    time, volts = carrier(periods=10)
    with pytest.raises(measure.MeasureError):
        measure.mean_over(time, volts, FREQUENCY, time[-1], 20)


# TIME

def test_settling_time_of_an_exponential():
    time = np.linspace(0, 5e-6, 50001)
    values = 2.0 - np.exp(-time / 0.5e-6)
    delay = measure.settling_time(time, values, 2.0, 0.01, 0.0)
    assert delay == pytest.approx(0.5e-6 * math.log(100), rel=1e-3)


def test_settling_counts_from_the_start_time():
    time = np.linspace(0, 5e-6, 50001)
    start = 1e-6
    values = np.where(time < start, 0.0, 2.0 - 2.0 * np.exp(-(time - start) / 0.2e-6))
    delay = measure.settling_time(time, values, 2.0, 0.01, start)
    assert delay == pytest.approx(0.2e-6 * math.log(200), rel=1e-3)


def test_settling_of_a_falling_edge():
    time = np.linspace(0, 5e-6, 50001)
    values = 1.0 + np.exp(-time / 0.5e-6)
    delay = measure.settling_time(time, values, 1.0, 0.01, 0.0)
    assert delay == pytest.approx(0.5e-6 * math.log(100), rel=1e-3)


def test_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    values = 2.0 - np.exp(-time / 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, values, 2.0, 0.01, 0.0)


def test_period_average_removes_the_carrier():
    time, volts = carrier(periods=60, amplitude=0.05, offset=1.5)
    ends, average = measure.period_average(time, volts, FREQUENCY, 10 * PERIOD, 50 * PERIOD)
    assert np.max(np.abs(average - 1.5)) < 2e-4
    assert ends[0] == pytest.approx(10 * PERIOD, rel=1e-3)


def test_period_average_follows_a_ramp_half_a_period_late():
    time = np.linspace(0, 60 * PERIOD, 60 * 200 + 1)
    slope = 1e6
    volts = slope * time + 0.05 * np.sin(2 * math.pi * FREQUENCY * time)
    ends, average = measure.period_average(time, volts, FREQUENCY, 10 * PERIOD, 50 * PERIOD)
    expected = slope * (ends - PERIOD / 2)
    assert np.max(np.abs(average - expected)) < 1e-4


def test_period_average_outside_record_fails():
    time, volts = carrier(periods=20)
    with pytest.raises(measure.MeasureError):
        measure.period_average(time, volts, FREQUENCY, 0.5 * PERIOD, 10 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.period_average(time, volts, FREQUENCY, 10 * PERIOD, 5 * PERIOD)


def test_settling_of_a_ringing_signal_counts_the_last_exit():
    # the first entry into the band comes at about 0.1 us; the ringing leaves it again until later
    time = np.linspace(0, 5e-6, 100001)
    tau, frequency = 0.4e-6, 5e6
    values = 1.0 - np.exp(-time / tau) * np.cos(2 * math.pi * frequency * time)
    delay = measure.settling_time(time, values, 1.0, 0.01, 0.0)
    envelope_exit = tau * math.log(100)
    assert delay < envelope_exit
    assert delay > envelope_exit - 1 / frequency
    band = np.abs(values - 1.0) <= 0.01
    assert np.all(band[time >= delay])
    assert not band[np.searchsorted(time, delay) - 2]


def test_peak_in_window():
    time = np.linspace(0, 1.0, 1001)
    values = np.sin(2 * math.pi * time)
    assert measure.peak(time, values, 0.0, 1.0) == pytest.approx(1.0, abs=1e-4)
    assert measure.peak(time, values, 0.5, 1.0) == pytest.approx(0.0, abs=1e-2)
    with pytest.raises(measure.MeasureError):
        measure.peak(time, values, 2.0, 3.0)


def test_ever_above_sees_one_sample_and_not_the_level_itself():
    assert measure.ever_above([0.0, 0.0, 1.8, 0.0], 0.9) == 1
    assert measure.ever_above([0.0, 0.9, 0.5], 0.9) == 0
    # a negative swing is not high
    assert measure.ever_above([-1.8, 0.0], 0.9) == 0


@pytest.mark.parametrize("values", [[], [0.0, float("nan")]])
def test_ever_above_missing_or_garbled_fails(values):
    with pytest.raises(measure.MeasureError):
        measure.ever_above(values, 0.9)


def test_worst_in_both_orders():
    assert measure.worst([3.0, 1.0], "min") == 1.0
    assert measure.worst([1.0, 3.0], "min") == 1.0
    assert measure.worst([3.0, 1.0], "max") == 3.0
    assert measure.worst([1.0, 3.0], "max") == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "min")
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0], "median")


# RECORDS

def test_read_wrdata(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out) i(vch)\n 0 1 2\n 1e-9 2 3\n")
    columns = measure.read_wrdata(path, ["v(out)", "I(VCH)"])
    assert list(columns["v(out)"]) == [1.0, 2.0]


def test_read_wrdata_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(out)"])
    path = tmp_path / "run.txt"
    path.write_text(" time v(out)\n 0 1\n 1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)"])
    path.write_text(" time v(out)\n 0 1\n 1e-9\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)"])
    path.write_text(" time v(out)\n 0 1\n 1e-9 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(drain)"])
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)"])


# POWER OVER THE CODES

def test_smallest_rise_finds_the_flattest_pair_and_a_fall():
    codes = [0, 9, 18, 27]
    assert measure.smallest_rise(codes, [-30.0, -10.0, 5.0, 5.5]) == pytest.approx(0.5)
    assert measure.smallest_rise(codes, [-30.0, -10.0, 5.5, 5.0]) == pytest.approx(-0.5)
    assert measure.smallest_rise(codes, [-30.0, -29.8, 5.0, 15.0]) == pytest.approx(0.2)


def test_backoff_code_interpolates_in_db():
    codes = [0, 9, 18, 27, 36]
    # 6 dB below 12 dBm is 6 dBm, a third of the way from code 18 (4 dBm) to 27 (10 dBm): 21
    assert measure.backoff_code(codes, [-30.0, -5.0, 4.0, 10.0, 12.0], 6.0) == 21
    assert measure.backoff_code(codes, [-30.0, -5.0, 4.0, 10.0, 12.0], 2.0) == 27


@pytest.mark.parametrize("codes, powers", [
    ([0, 9], [1.0]),
    ([9, 0], [1.0, 2.0]),
    ([0, 9], [1.0, float("nan")]),
    ([0], [1.0]),
])
def test_code_powers_garbled_fail(codes, powers):
    with pytest.raises(measure.MeasureError):
        measure.smallest_rise(codes, powers)
    with pytest.raises(measure.MeasureError):
        measure.backoff_code(codes, powers, 6.0)


def test_backoff_code_out_of_range_fails():
    with pytest.raises(measure.MeasureError):
        measure.backoff_code([0, 9, 18], [10.0, 11.0, 12.0], 6.0)


# PRINTED FIGURES

KNOWN_LOG = """search: trim 15 gives 14.2 dBm at code 45, 1.8 V, 27 C
pout_dbm = 15.34
de_pct = 62.2
trim_code = 11
qdd_mean            =  1.234000e-15 from=  6.875000e-08 to=  1.000000e-07
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
de_pct = 62.2
"""


def test_read_figures_of_a_known_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(KNOWN_LOG)
    figures = measure.read_figures(log, ["pout_dbm", "trim_code"])
    assert figures == {"pout_dbm": 15.34, "de_pct": 62.2, "trim_code": 11.0, "qdd_mean": 1.234e-15}


@pytest.mark.parametrize("line", ["note = none", "pout_dbm = ", "pout_dbm = nan", "pout_dbm = 15.3 dBm",
                                  "iq_ua = $&iq", "pout_dbm = 15.3 15.4"])
def test_read_figures_garbled_line_fails(tmp_path, line):
    log = tmp_path / "command.log"
    log.write_text(KNOWN_LOG + line + "\n")
    with pytest.raises(measure.MeasureError, match="garbled"):
        measure.read_figures(log)


def test_read_figures_twice_with_different_values_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(KNOWN_LOG + "de_pct = 62.3\n")
    with pytest.raises(measure.MeasureError, match="de_pct"):
        measure.read_figures(log)


def test_read_figures_missing_name_or_file_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(KNOWN_LOG)
    with pytest.raises(measure.MeasureError, match="h2_dbc"):
        measure.read_figures(log, ["pout_dbm", "h2_dbc"])
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.read_figures(tmp_path / "absent.log")
    log.write_text("trim bench failed: ngspice failed\n")
    with pytest.raises(measure.MeasureError, match="no figures"):
        measure.read_figures(log)

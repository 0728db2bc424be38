import importlib.util
import math
import sys

import numpy as np
import pytest

from pa import measure, records, sim

sys.path.insert(0, str(sim.ROOT / "benches"))


def load(name):
    spec = importlib.util.spec_from_file_location(name, sim.ROOT / "benches" / "records" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


powerdown = load("powerdown")
tolerance = load("tolerance")
package = load("package")
macro = load("macro")
backoff = load("backoff")


# RF_IN DUTY AND THE DECKS

@pytest.mark.parametrize("duty", [0.45, 0.5, 0.55])
def test_carrier_duty_known_answer(duty):
    period = 1 / sim.CARRIER_HZ
    time = np.arange(0, 4 * period, 0.05e-12)
    level = sim.carrier_level(time, 1.8, duty=duty)
    assert np.mean(level > 0.9) == pytest.approx(duty, abs=1e-3)
    # the same period, and the edges still about 48 ps
    rising = time[1:][(level[:-1] < 0.9) & (level[1:] >= 0.9)]
    assert np.diff(rising) == pytest.approx(period, rel=1e-4)
    assert level.max() == pytest.approx(1.8, abs=1e-3) and level.min() == pytest.approx(0.0, abs=1e-3)


def test_carrier_duty_deck_line_is_the_same_wave():
    expression = sim.carrier(1.8, duty=0.55).splitlines()[0].split("V = ", 1)[1]
    for time in [0.1e-9, 0.27e-9, 0.55e-9, 0.8e-9, 1.0e-9]:
        value = eval(expression, {"tanh": math.tanh, "sin": math.sin, "time": time})
        assert value == pytest.approx(float(sim.carrier_level(time, 1.8, duty=0.55)), abs=1e-9)
    assert sim.carrier(1.8) == sim.carrier(1.8, duty=0.5)
    for duty in (0.0, 1.0, -0.5):
        with pytest.raises(sim.SimulationError):
            sim.carrier(1.8, duty=duty)


def test_transient_fine_windows():
    lines = sim.transient(7e-6, 0, fine=[(1.6e-6, 2.9e-6), (3.8e-6, 4.2e-6)]).splitlines()
    assert lines == ["set nostepsizelimit", "stop when time > 1.6e-06", "tran 22p 7e-06 0",
                     "unset nostepsizelimit", "delete all", "stop when time > 2.9e-06", "resume",
                     "set nostepsizelimit", "delete all", "stop when time > 3.8e-06", "resume",
                     "unset nostepsizelimit", "delete all", "stop when time > 4.2e-06", "resume",
                     "set nostepsizelimit", "delete all", "resume"]
    assert sim.log_is_clean("\n".join(lines), "simulation interrupted\n" * 4)
    # one window to the end is the wake-up's coarse_until
    assert sim.transient(5e-6, 0, fine=[(1.6e-6, 5e-6)]) == sim.transient(5e-6, 0, 1.6e-6)
    for windows in ([(1.6e-6, 8e-6)], [(2.9e-6, 1.6e-6)], [(1e-6, 3e-6), (2e-6, 4e-6)], [(0.0, 1e-6)]):
        with pytest.raises(sim.SimulationError):
            sim.transient(7e-6, 0, fine=windows)


def test_wake_deck_with_en_and_reset_falling():
    import wakeup

    class Corner:
        header = ".temp 85\n.param vdd=1.98 vddh=3.6\n"
        netlist = ""
        vdd, vddh, temp = 1.98, 3.6, 85
    plain = wakeup.wake_deck(Corner, 63, 5e-6, 1.675e-6)
    assert "VEN ENS VSS PWL(0 0 1e-07 0 1.002e-07 1.98)\n" in plain
    falling = wakeup.wake_deck(Corner, 63, 5e-6, 1.675e-6, en_fall=2.7e-6, reset_fall=4.0e-6, name="down",
                               fine=[(1.67e-6, 4.3e-6)], extra=".option rshunt=1e12\n")
    assert "VEN ENS VSS PWL(0 0 1e-07 0 1.002e-07 1.98 2.7e-06 1.98 2.7002e-06 0)\n" in falling
    assert "VRS RSS VSS PWL(0 0 50n 0 50.2n 1.98 4e-06 1.98 4.0002e-06 0)\n" in falling
    assert "stop when time > 4.3e-06" in falling and "wrdata down.txt" in falling
    assert "stop when time > 1.67e-06" in falling and ".option rshunt=1e12" in falling


# POWER-DOWN FIGURES

def powerdown_record(off=3.0e-6, ring_tau=20e-9, peak=4.0):
    f0 = sim.CARRIER_HZ
    time = np.arange(0, 6e-6, 20e-12)
    on = time < off
    vcasc = np.where(time < 1.7e-6, 0.5, 1.6)
    vcasc = np.where(on, vcasc, 1.6 * np.exp(-(time - off) / 2.5e-6))
    envelope = np.where(on, np.where(time < 1.7e-6, 0.0, peak), peak * np.exp(-(time - off) / ring_tau))
    swing = envelope * np.sin(2 * math.pi * f0 * time)
    drain = 1.98 + swing
    record = {"time": time, "v(drain)": drain, "v(xpa.vcasc)": vcasc, "v(vss)": np.zeros_like(time),
              "v(xpa.xcore.mid)": np.where(on, 0.9, 0.3), "v(rf_en)": np.where(on & (time > 1.69e-6), 1.98, 0.0),
              "v(a)": np.where(time < 2.0e-6, 1.9, np.where(on, 1.2, 1.5)), "v(b)": np.zeros_like(time),
              "v(vdd)": 1.98 + np.where(on, 0.05, 0.1) * np.sin(2 * math.pi * f0 * time)}
    return record


def test_powerdown_figures_known_answer():
    record = powerdown_record()
    devices = {("v(a)", "v(b)", "v(b)", "v(b)"): ["x.one"]}
    result, peaks = powerdown.figures(record, devices, 1.98, 1.6925e-6, 2.8e-6, [(1.6e-6, 6e-6)])
    assert result["rf_en_off_us"] == pytest.approx(3.0, abs=1e-4)
    assert result["vdg_cascode_max_v"] == pytest.approx(1.98 + 4.0 - 1.6, abs=0.01)
    assert result["vdg_cascode_max_at_us"] < 3.0
    assert result["vds_switch_max_v"] == pytest.approx(0.9)
    assert result["vds_switch_max_after_off_v"] == pytest.approx(0.3)
    # 4 V decaying with 20 ns to 50 mV: 20 ns ln(80), within a period
    assert result["drain_ringdown_ns"] == pytest.approx(20 * math.log(80), abs=1.2)
    assert result["vcasc_code0_v"] == pytest.approx(0.5)
    assert result["vcasc_end_v"] == pytest.approx(1.6 * math.exp(-3.0 / 2.5), rel=1e-3)
    # from 100 ns before the fall: the 1.9 V before 2 us is left out
    assert result["thin_oxide_max_v"] == pytest.approx(1.5)
    assert result["thin_oxide_max_before_fall_v"] == pytest.approx(1.2)
    assert result["vdd_vss_max_v"] == pytest.approx(2.08, abs=1e-3)
    assert result["vdd_vss_max_before_fall_v"] == pytest.approx(2.03, abs=1e-3)
    assert "thin oxide at most 1.98 V: met" in powerdown.verdicts(result)
    # a peak outside the fine windows is left out
    record["v(drain)"][(record["time"] > 3.5e-6) & (record["time"] < 3.6e-6)] = 9.0
    windows = [(1.6e-6, 3.4e-6), (3.7e-6, 6e-6)]
    assert powerdown.figures(record, devices, 1.98, 1.6925e-6, 2.8e-6, windows)[0]["vdg_cascode_max_v"] < 5
    assert "0.018 V under code 0's level at the end, not yet 0.2 V below" in powerdown.verdicts(result)


def test_powerdown_verdicts_flag_a_missed_limit():
    result = {"thin_oxide_max_v": 2.1, "vdg_cascode_max_v": 5.6, "vcasc_code0_v": 0.5, "vcasc_end_v": 0.45}
    words = powerdown.verdicts(result)
    assert "thin oxide at most 1.98 V: MISSED" in words and "drain-gate at most 5.5 V: MISSED" in words
    assert "not yet 0.2 V below" in words
    result.update(vcasc_end_v=0.25, thin_oxide_max_v=1.9, vdg_cascode_max_v=5.4)
    words = powerdown.verdicts(result)
    assert "1.98 V: met" in words and "5.5 V: met" in words and "0.250 V under" in words and "fallen well" in words


def test_powerdown_figures_fail_without_rf_en_falling():
    record = powerdown_record()
    record["v(rf_en)"] = np.full_like(record["time"], 1.98)
    with pytest.raises(measure.MeasureError):
        powerdown.figures(record, {("v(a)", "v(b)", "v(b)", "v(b)"): ["x"]}, 1.98, 1.6925e-6, 2.8e-6,
                          [(1.6e-6, 6e-6)])


def test_powerdown_schedule_follows_the_sequencer():
    cases = powerdown.schedule()
    en_fall, _, en_off, en_start, en_fine, en_stop = cases["en_low_at_code32"]
    _, reset_fall, reset_off, reset_start, reset_fine, reset_stop = cases["rst_n_low_in_on"]
    clock = 1 / sim.CLOCK_HZ
    lead = 2 / sim.CARRIER_HZ
    # RF_EN at 1692.5 ns; code 32 a clock a code later
    assert en_fall == pytest.approx(1692.5e-9 + 32.25 * clock)
    assert en_off - en_fall == pytest.approx((2.75 + 35) * clock)
    assert reset_fall == pytest.approx(1692.5e-9 + 74.25 * clock) and reset_off == reset_fall
    # the carrier 200 ns ahead of the fall, fine steps around both falls and RF_EN's
    assert en_start == pytest.approx(en_fall - 200e-9) and reset_start == pytest.approx(reset_fall - 200e-9)
    assert np.ravel(en_fine) == pytest.approx([en_start - lead, en_fall + 250e-9, en_off - 100e-9, en_off + 300e-9])
    assert np.ravel(reset_fine) == pytest.approx([reset_start - lead, reset_fall + 300e-9])
    assert en_stop == pytest.approx(en_off + 1e-6) and reset_stop == pytest.approx(reset_fall + 2e-6)


# TOLERANCE

def test_tolerance_samples_repeat_and_start_from_the_shipped_parts():
    shipped = (sim.ROOT / "benches" / "network.spice").read_text()
    parts, first = tolerance.samples(shipped, 3)
    _, second = tolerance.samples(shipped, 3)
    assert first == second and [label for label, _ in first] == ["shipped", "s01", "s02", "s03"]
    assert first[0][1] == {} and tolerance.deviation(parts, {}) == "as shipped"
    assert tolerance.deviation(parts, {"L0": 15.3e-9, "C0": 5.77e-12}) == "C0 -30.0fF L0 +2.00%"
    _, other = tolerance.samples(shipped, 3, seed=1)
    assert other[1] != first[1]


def settled(power_dbm):
    f0 = sim.CARRIER_HZ
    time = np.arange(0, 24 / f0, 1 / f0 / 200)
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (power_dbm / 10))
    return {"time": time, "v(out)": amplitude * np.cos(2 * math.pi * f0 * time), "i(vch)": np.full_like(time, -0.05),
            "v(drain)": np.full_like(time, 4.0), "v(xpa.vcasc)": np.full_like(time, 1.0),
            "v(xpa.xcore.mid)": np.full_like(time, 0.8), "v(vss)": np.zeros_like(time)}


def test_tolerance_sample_figures_rise_has_its_sign():
    result = tolerance.sample_figures(settled(15.0), settled(13.4), settled(13.1), settled(13.6), 1.98, 1.62)
    assert result["pout_trimmed_dbm"] == pytest.approx(13.4, abs=1e-3)
    assert result["rise_54_63_db"] == pytest.approx(0.5, abs=1e-3)
    assert result["vdg_max_v"] == pytest.approx(3.0)
    swapped = tolerance.sample_figures(settled(15.0), settled(13.4), settled(13.6), settled(13.1), 1.98, 1.62)
    assert swapped["rise_54_63_db"] == pytest.approx(-0.5, abs=1e-3)


# PACKAGE AND MACRO

def test_without_package_has_bonds_of_1_fh_and_no_pad():
    parts = records.board_parts(package.without_package((sim.ROOT / "benches" / "package.spice").read_text()))
    assert {name: part[3] for name, part in parts.items() if part[0] == "L"} == {
        "LDR": pytest.approx(1e-15), "LVD": pytest.approx(1e-15), "LVS": pytest.approx(1e-15)}
    assert not any(part[0] == "C" for part in parts.values())
    assert parts["RDR"][3] == pytest.approx(0.12)


def test_supply_swings_known_answer():
    time = np.linspace(0, 1e-9, 101)
    vss = 0.05 * np.sin(2e10 * time)
    record = {"v(vss)": vss, "v(vdd)": 1.62 + 0.1 * np.sin(2e10 * time + 1) + vss}
    swings = package.supply_swings(record)
    assert swings["vss_pp_mv"] == pytest.approx(100, abs=0.5)
    assert swings["vdd_vss_pp_mv"] == pytest.approx(200, abs=1)


def test_rail_current_known_answer():
    time = np.linspace(0, 300e-9, 3001)
    for current in (0.25e-6, 0.5e-6):
        # the meter of a rail giving `current`: 1 pF and 1 Gohm, charged negative
        meter = -current * 1e9 * (1 - np.exp(-time / 1e-3))
        assert macro.rail_current(time, meter, 100e-9, 156.25e-9) == pytest.approx(current, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        macro.rail_current(time, meter, 200e-9, 156.25e-9)


# BACK-OFF

def test_first_above_and_the_trip_from_the_pins():
    time = np.arange(10) * 1e-9
    assert backoff.first_above(time, [0, 0, 0.5, 1.9, 0, 1.9, 0, 0, 0, 0], 0.9) == pytest.approx(3e-9)
    assert backoff.first_above(time, np.zeros(10), 0.9) is None
    vdd = 1.8
    ovp = np.where(time >= 4e-9, vdd, 0.0)
    # code 45 = 101101 on CODE0 .. CODE5 from 4 ns on, code 2 before
    bits_after, bits_before = [1, 0, 1, 1, 0, 1], [0, 1, 0, 0, 0, 0]
    record = {"time": time + backoff.wakeup.EN_RISE_S, "v(ovp)": ovp}
    for bit in range(6):
        record[f"v(code{bit})"] = np.where(time >= 4e-9, bits_after[bit], bits_before[bit]) * vdd
    figures = backoff.trip_figures(record, vdd)
    assert figures["trip_ns"] == pytest.approx(4.0)
    assert figures["code_at_trip"] == 45
    record["v(ovp)"] = np.zeros(10)
    assert backoff.trip_figures(record, vdd) == {"trip_ns": None, "code_at_trip": None}


def test_vswr_ratio():
    assert backoff.vswr_ratio(0.5) == pytest.approx(3.0)
    assert backoff.vswr_ratio(0.6) == pytest.approx(4.0)

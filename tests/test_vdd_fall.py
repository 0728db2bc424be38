import importlib.util
import pathlib

import numpy as np
import pytest

from pa import measure

SPEC = importlib.util.spec_from_file_location(
    "vdd_fall", pathlib.Path(__file__).resolve().parent.parent / "benches" / "records" / "vdd_fall.py")
vdd_fall = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(vdd_fall)


def record(trip_s=1.0e-6, surge_s=None):
    time = np.linspace(0, 2e-6, 20001)
    vdd = np.clip(1.62 - 0.8e6 * np.maximum(time - 0.1e-6, 0), 0, None)
    current = np.full_like(time, -0.024)
    current[time > trip_s] = -0.0001
    if surge_s is not None:
        current[(time > surge_s) & (time < surge_s + 50e-9)] = -0.08
    gate = np.where(time > trip_s, 0.0, 1.0)
    pd_h = np.where(time > trip_s, 3.3, 0.0)
    # the die's VSS 50 mV above the board's ground, which the gate and PD_H are referred to
    vss = np.full_like(time, 0.05)
    return {"time": time, "v(vdd_board)": vdd, "i(vdd)": current, "v(xpa.xcore.gate)": gate + vss,
            "v(xpa.pd_h)": pd_h + vss, "v(vss)": vss}


def test_known_trip_and_currents():
    result = vdd_fall.figures(record())
    assert result["vdd_at_pd_h_v"] == pytest.approx(1.62 - 0.8 * 0.9, abs=0.01)
    assert result["current_max_after_trip_ma"] == pytest.approx(0.1, rel=0.01)
    assert result["gate_max_after_trip_v"] == pytest.approx(0.0, abs=1e-12)
    assert result["current_max_ma"] == pytest.approx(24, rel=0.01)


def test_surge_after_trip_is_seen():
    result = vdd_fall.figures(record(surge_s=1.5e-6))
    assert result["current_max_after_trip_ma"] == pytest.approx(80, rel=0.01)


def test_no_trip_fails():
    data = record()
    data["v(xpa.pd_h)"] = data["v(vss)"].copy()
    with pytest.raises(measure.MeasureError):
        vdd_fall.figures(data)


def test_deck_follows_the_board_and_sim():
    class Corner:
        header = ".temp 85\n.param vdd=1.98 vddh=3.6\n"
        netlist = ""
        vddh = 3.6
        temp = 85
    text = vdd_fall.deck(Corner, "fall")
    assert "XPKG DRAIN VDD VSS DRAIN_BOARD VDD_BOARD package" in text
    assert ".subckt network" in text and ".subckt package" in text
    assert "VDD VDD_BOARD 0 PWL(0 1.62 1e-07 1.62 2.1e-06 0)" in text
    assert "BRF RFS 0 V = v(VDD_BOARD)*(0.5*(1+tanh(" in text
    assert ".param vdd=1.62 vddh=3.6" in text

import pytest

from pa import sim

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

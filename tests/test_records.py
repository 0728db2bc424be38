import math
import types

import numpy as np
import pytest

from pa import measure, records, sim

NETWORK = (sim.ROOT / "benches" / "network.spice").read_text()
PACKAGE = (sim.ROOT / "benches" / "package.spice").read_text()


# VALUES AND THE BOARD'S PARTS

def test_spice_numbers():
    assert records.spice_number("18n") == pytest.approx(18e-9)
    assert records.spice_number("5.8p") == pytest.approx(5.8e-12)
    assert records.spice_number("2590") == 2590
    assert records.spice_number("1e-9") == pytest.approx(1e-9)
    assert records.spice_number("2MEG") == pytest.approx(2e6)
    assert records.spice_number(".47p") == pytest.approx(0.47e-12)
    for garbled in ["n18", "18q", "1.2.3p", "", "p"]:
        with pytest.raises(records.RecordError):
            records.spice_number(garbled)


def test_board_parts_of_the_shipped_network():
    parts = records.board_parts(NETWORK)
    assert parts["LRFC"] == ("L", "SUPPLY", "DRAIN", pytest.approx(18e-9))
    assert parts["C0"][3] == pytest.approx(5.8e-12)
    assert parts["RRFC"][0] == "R"
    assert sorted(name for name, part in parts.items() if part[0] == "L") == ["L0", "LF2", "LF3", "LRFC"]
    assert sorted(name for name, part in parts.items() if part[0] == "C") == ["C0", "CF1", "CF2", "CF3"]


@pytest.mark.parametrize("line", ["L0 DRAIN N1", "L0 DRAIN N1 15n Q=25", "X1 A B C network", "L9 A B 15x",
                                  "+ 15n", "C9 A B -1p", "L0 A B 2n"])
def test_board_parts_fail_on_a_line_they_cannot_read(line):
    with pytest.raises(records.RecordError):
        records.board_parts(NETWORK.replace(".ends network", f"{line}\n.ends network"))


def test_board_parts_fail_on_an_empty_file():
    with pytest.raises(records.RecordError):
        records.board_parts("* nothing\n.subckt network A B\n.ends network\n")


def test_rewrite_board_sets_and_drops_parts():
    text = records.rewrite_board(PACKAGE, {"LDR": 1e-15, "cpad": None})
    parts = records.board_parts(text)
    assert parts["LDR"][3] == pytest.approx(1e-15)
    assert "CPAD" not in parts
    assert parts["LVD"][3] == pytest.approx(1e-9)
    assert text.count("\n") == PACKAGE.count("\n") - 1
    with pytest.raises(records.RecordError):
        records.rewrite_board(PACKAGE, {"LXX": 1e-9})


def test_tolerance_sample_stays_in_its_bands_and_repeats():
    parts = records.board_parts(NETWORK + "CBIG A B 22p\n")
    draws = [records.tolerance_sample(parts, np.random.default_rng(seed)) for seed in range(400)]
    assert records.tolerance_sample(parts, np.random.default_rng(7)) == draws[7]
    inductors = np.array([[draw[name] / parts[name][3] - 1 for name in ("L0", "LRFC")] for draw in draws])
    capacitors = np.array([draw["C0"] - parts["C0"][3] for draw in draws])
    # uniform over ±2% and ±0.05 pF: the extremes near the band's edges, none past them
    assert 0.019 < np.abs(inductors).max() <= 0.02
    assert inductors.min() < -0.019 and inductors.max() > 0.019
    assert 0.048e-12 < np.abs(capacitors).max() <= 0.05e-12
    assert all("CBIG" not in draw and "RRFC" not in draw for draw in draws)


# THIN-OXIDE DEVICES

TOP = """.subckt pa_top RF_IN RF_EN DRAIN VDD VSS
XPRE RF_IN RF_EN DRV VDD VSS pa_predriver
XCORE DRV VCASC DRAIN VDD VSS pa_core
.ends pa_top
.subckt pa_predriver IN EN OUT VDD VSS
XN1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XP1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
XR1 IN EN VSS sky130_fd_pr__res_high_po w=1 l=2
.ends pa_predriver
.subckt pa_core DRV VCASC DRAIN VDD VSS
XSW mid gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XSW2 mid gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15
XCAS DRAIN VCASC mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XN2 gate DRV
+ VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends pa_core
"""


def test_thin_oxide_devices_by_their_vectors():
    devices = records.thin_oxide_devices(TOP)
    assert devices == {
        ("v(xpa.drv)", "v(rf_in)", "v(vss)", "v(vss)"): ["xpa.xpre.xn1"],
        ("v(xpa.drv)", "v(rf_in)", "v(vdd)", "v(vdd)"): ["xpa.xpre.xp1"],
        ("v(xpa.xcore.mid)", "v(xpa.xcore.gate)", "v(vss)", "v(vss)"): ["xpa.xcore.xsw", "xpa.xcore.xsw2"],
        ("v(xpa.xcore.gate)", "v(xpa.drv)", "v(vss)", "v(vss)"): ["xpa.xcore.xn2"],
    }


def test_thin_oxide_devices_of_the_project_cover_both_blocks():
    devices = records.thin_oxide_devices(sim.cells(""))
    instances = {instance for group in devices.values() for instance in group}
    assert {"xpa.xcore.xsw", "xpa.xcore.xn2", "xpa.xcore.xp2", "xpa.xpre.xna", "xpa.xpre.xp1"} <= instances
    assert not any("xcas" in instance for instance in instances)


def test_thin_oxide_devices_fail_without_their_blocks():
    with pytest.raises(records.RecordError):
        records.thin_oxide_devices(TOP.replace(".subckt pa_top", ".subckt other_top"))
    with pytest.raises(records.RecordError):
        records.thin_oxide_devices(TOP.replace("XCORE DRV", "XCORX DRV"))


def test_terminal_peaks_known_answer_and_order():
    time = np.linspace(0, 1e-9, 101)
    record = {"v(a)": np.sin(2e10 * time), "v(b)": np.zeros_like(time), "v(c)": 0.5 * np.ones_like(time),
              "v(d)": -np.ones_like(time)}
    first = {("v(a)", "v(b)", "v(b)", "v(b)"): ["x.one"], ("v(c)", "v(d)", "v(b)", "v(b)"): ["x.two"]}
    second = dict(reversed(list(first.items())))
    for devices in (first, second):
        peaks = records.terminal_peaks(record, devices)
        assert [peak[2] for peak in peaks] == [["x.two"], ["x.one"]]
        assert peaks[0][0] == pytest.approx(1.5)
        assert peaks[0][1] == ("v(c)", "v(d)")
        assert peaks[1][0] == pytest.approx(np.abs(np.sin(2e10 * time)).max())
    with pytest.raises(measure.MeasureError):
        records.terminal_peaks(record, {("v(a)", "v(z)", "v(b)", "v(b)"): ["x.three"]})


# SETTLED RUNS

def test_settled_figures_known_answer():
    f0 = sim.CARRIER_HZ
    time = np.arange(0, 24 / f0, 1 / f0 / 400)
    out = 10 * np.cos(2 * math.pi * f0 * time) + 1 * np.cos(4 * math.pi * f0 * time) + 0.1 * np.sin(6 * math.pi * f0 * time)
    record = {"time": time, "v(out)": out, "i(vch)": np.full_like(time, -0.5),
              "v(drain)": 3 + 2 * np.sin(2 * math.pi * f0 * time), "v(xpa.vcasc)": np.full_like(time, 1.5),
              "v(xpa.xcore.mid)": 0.2 + 0.4 * np.cos(2 * math.pi * f0 * time), "v(vss)": np.full_like(time, 0.1)}
    result = records.settled_figures(record, 2.0)
    assert result["pout_dbm"] == pytest.approx(10 * math.log10(1e3 * 100 / 100), abs=0.01)
    assert result["de_pct"] == pytest.approx(100, rel=0.01)
    assert result["h2_dbc"] == pytest.approx(-20, abs=0.05)
    assert result["h3_dbc"] == pytest.approx(-40, abs=0.05)
    assert result["vcasc_v"] == pytest.approx(1.5)
    assert result["vdg_max_v"] == pytest.approx(3.5, abs=1e-3)
    assert result["vds_max_v"] == pytest.approx(0.5, abs=1e-3)
    del record["i(vch)"]
    with pytest.raises(KeyError):
        records.settled_figures(record, 2.0)


def test_worst_of_both_orders():
    assert records.worst_of({"s01": 4.1, "s02": 4.3}, "max") == ("s02", 4.3)
    assert records.worst_of({"s02": 4.3, "s01": 4.1}, "max") == ("s02", 4.3)
    assert records.worst_of({"s01": 4.1, "s02": 4.3}, "min") == ("s01", 4.1)
    assert records.worst_of({"s02": 4.3, "s01": 4.1}, "min") == ("s01", 4.1)
    with pytest.raises(measure.MeasureError):
        records.worst_of({}, "max")
    with pytest.raises(measure.MeasureError):
        records.worst_of({"s01": float("nan"), "s02": 1.0}, "max")


# CORNERS AND BOARDS

def test_with_board_keeps_its_own_network(tmp_path):
    corner = types.SimpleNamespace(netlist=".subckt pa_core DRV VCASC PD_H DRAIN VDD VSS\n.ends pa_core\n",
                                   folder=tmp_path)
    network = records.rewrite_board(NETWORK, {"C0": 5.85e-12})
    changed = records.with_board(corner, network, folder=tmp_path / "s01")
    cells = sim.cells(changed.netlist)
    assert cells.count(".subckt network") == 1 and "C0 N2 N3 5.85e-12" in cells
    assert cells.count(".subckt package") == 1
    assert changed.folder.is_dir() and corner.folder == tmp_path
    assert sim.cells(corner.netlist).count("C0 N2 N3 5.8p") == 1


def test_kit_corner_fails_without_its_header(tmp_path):
    with pytest.raises(records.RecordError):
        records.kit_corner("nokit", tmp_path)


# RECORD FILES

def test_header_names_target_circuit_and_board():
    line = records.header("duty", "benches/records/duty.py")
    assert line.startswith("# generated by make duty (benches/records/duty.py) on Magic's extracted pa_core")
    assert "fingers merged" in line and "network" in line and "package" in line and "commit " in line


def test_write_record_needs_its_generated_line_and_a_figure(tmp_path):
    path = tmp_path / "r.txt"
    with pytest.raises(records.RecordError):
        records.write_record(path, ["# generated by make duty (x)"])
    with pytest.raises(records.RecordError):
        records.write_record(path, ["figure = 1"] * 2)
    assert not path.exists()
    records.write_record(path, ["# generated by make duty (x)", "figure = 1"])
    assert path.read_text() == "# generated by make duty (x)\nfigure = 1\n"


def test_command_exits_on_a_wrong_call_and_on_a_failure(monkeypatch, capsys):
    def failing(folder, output, count="3"):
        raise records.RecordError(f"no run in {folder}")
    monkeypatch.setattr("sys.argv", ["x.py", "a"])
    with pytest.raises(SystemExit) as stop:
        records.command("x", failing, "FOLDER RECORD [SAMPLES]")
    assert stop.value.code == 2
    monkeypatch.setattr("sys.argv", ["x.py", "a", "b", "4"])
    with pytest.raises(SystemExit) as stop:
        records.command("x", failing, "FOLDER RECORD [SAMPLES]")
    assert stop.value.code == 1 and "x record failed: no run in a" in capsys.readouterr().err
    called = []
    monkeypatch.setattr("sys.argv", ["x.py", "a", "b"])
    records.command("x", lambda folder, output: called.append((folder, output)))
    assert called == [("a", "b")]


def test_finish_adds_the_cpu_line(tmp_path, capsys):
    path = tmp_path / "r.txt"
    records.finish(path, ["# generated by make x (y)", "figure = 1"], 0.0)
    lines = path.read_text().splitlines()
    assert lines[-1].startswith("cpu_minutes = ") and "runs at once" in lines[-1]
    assert capsys.readouterr().out.startswith("# generated by make x")

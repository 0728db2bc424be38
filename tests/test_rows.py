import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("rows", ROOT / "benches" / "blocks" / "rows.py")
rows = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rows)

ROWS = """# BENCH FIGURE LOW HIGH SOURCE
core_block pout_dbm 12 - specification, peak power
core_block vdg_max - 5.5 specification, stress
dac_block offset_mv -13 13 architecture, replicas
"""


def judge(logs):
    return rows.judge(rows.read_rows(ROWS), logs)


def test_figures_within_their_rows_pass():
    lines, passed = judge({"b/core_block.log": "pout_dbm            =  1.59020e+01\nvdg_max = 4.9 at= 1e-9\n"})
    assert passed
    assert "core_block pout_dbm = 15.902, at least 12 (specification, peak power): met" in lines


def test_each_side_of_a_row_fails():
    assert not judge({"core_block.log": "pout_dbm = 11.99\nvdg_max = 4.9\n"})[1]
    assert not judge({"core_block.log": "pout_dbm = 15\nvdg_max = 5.51\n"})[1]
    assert not judge({"dac_block.log": "offset_mv = -13.5\n"})[1]
    assert not judge({"dac_block.log": "offset_mv = 13.5\n"})[1]
    assert judge({"dac_block.log": "offset_mv = -12.5\n"})[1]


def test_the_last_printed_value_counts_in_either_order():
    assert not judge({"core_block.log": "vdg_max = 4.9\npout_dbm = 15\nvdg_max = 6.3\n"})[1]
    assert judge({"core_block.log": "vdg_max = 6.3\npout_dbm = 15\nvdg_max = 4.9\n"})[1]


def test_missing_or_garbled_figure_fails():
    assert not judge({"core_block.log": "pout_dbm = 15\n"})[1]
    assert not judge({"core_block.log": "pout_dbm = failed\nvdg_max = 4.9\n"})[1]
    assert not judge({"core_block.log": "pout_dbm = nan\nvdg_max = 4.9\n"})[1]


def test_bench_without_rows_fails():
    lines, passed = judge({"opamp_block.log": "pm_deg = 70\n"})
    assert not passed and lines == ["opamp_block: no rows"]


def test_unreadable_row_fails():
    with pytest.raises(rows.RowError):
        rows.read_rows("core_block pout_dbm twelve - specification\n")
    with pytest.raises(rows.RowError):
        rows.read_rows("core_block pout_dbm - - specification\n")
    with pytest.raises(rows.RowError):
        rows.read_rows("core_block pout_dbm 12\n")


def test_main_exits_one_on_a_miss(tmp_path, capsys):
    (tmp_path / "rows.txt").write_text(ROWS)
    (tmp_path / "core_block.log").write_text("pout_dbm = 11\nvdg_max = 4\n")
    assert rows.main([str(tmp_path / "rows.txt"), str(tmp_path / "core_block.log")]) == 1
    assert "MISSED" in capsys.readouterr().out
    assert rows.main([str(tmp_path / "rows.txt"), str(tmp_path / "missing.log")]) == 1

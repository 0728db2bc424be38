import importlib.util
import pathlib

import pytest

from pa import model

SPEC = importlib.util.spec_from_file_location(
    "model_codes", pathlib.Path(__file__).resolve().parent.parent / "benches" / "records" / "model_codes.py")
model_codes = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_codes)

KNOWN = model.Parameters(vt=0.82, beta=1.1, n=1.7, theta=2.6, rsw=1.03, veq=2.8, rs=35.0, ratio=2.1, ifeed=8e-4)


def write_logs(folder, corners, finished=True):
    paths = []
    for corner in corners:
        run = folder / "spec" / "model" / corner
        run.mkdir(parents=True)
        lines = ["trim = 11", "vdd_v = 1.8", "temp_c = 27"] + model.printed_figures(KNOWN, 0.64, 1.02)
        if finished:
            lines.append("err_max_db = 0.26")
        (run / "command.log").write_text("\n".join(lines) + "\n")
        paths.append(run / "command.log")
    return paths


def test_logs_of_every_corner_read_back(tmp_path):
    figures, sources = model_codes.read_logs(write_logs(tmp_path, model_codes.CORNERS))
    params, vt_rep, v_fs = model.from_figures(figures["ss_hot"])
    assert params.ifeed == pytest.approx(8e-4)
    assert v_fs == pytest.approx(1.02)
    assert "ss_hot" in sources["ss_hot"]


def test_a_missing_corner_or_an_unfinished_run_fails(tmp_path):
    with pytest.raises(model.FitError):
        model_codes.read_logs(write_logs(tmp_path / "three", model_codes.CORNERS[:3]))
    with pytest.raises(model.FitError):
        model_codes.read_logs(write_logs(tmp_path / "unfinished", model_codes.CORNERS, finished=False))
    with pytest.raises(model.FitError):
        model_codes.read_logs([tmp_path / "absent" / "spec" / "model" / "tt" / "command.log"])


def test_a_garbled_figure_fails(tmp_path):
    paths = write_logs(tmp_path, model_codes.CORNERS)
    paths[2].write_text(paths[2].read_text() + "veq_v = 2.8 V\n")
    with pytest.raises(model.FitError, match="garbled"):
        model_codes.read_logs(paths)

import importlib.util
import pathlib

import matplotlib.image
import numpy as np
import pytest

from pa import sim

SPEC = importlib.util.spec_from_file_location("plots", pathlib.Path(__file__).parent.parent / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)


def test_missing_record_fails(tmp_path):
    with pytest.raises(plots.RecordError):
        plots.bench_folder(tmp_path, "wakeup", "tt")


def model_text(corners):
    return "".join(f"{corner} {code} {0.6 + code / 63:.4f} {code / 4:.2f} {code:.1f}\n"
                   for corner in corners for code in (0, 63))


def test_model_codes_by_corner(tmp_path):
    record = tmp_path / "model_codes.txt"
    record.write_text("# from the model\n" + model_text(plots.CORNERS))
    rows = plots.model_codes(record)
    assert rows["ss_hot"][1].tolist() == pytest.approx([63, 1.6, 15.75, 63.0])


@pytest.mark.parametrize("text", [model_text(["tt", "ss_cold", "ss_hot"]),
                                  model_text(plots.CORNERS) + "tt 1 0.6 x 3\n",
                                  model_text(plots.CORNERS) + "tt 1 0.6\n"])
def test_model_codes_missing_corner_or_garbled_fails(tmp_path, text):
    record = tmp_path / "model_codes.txt"
    record.write_text(text)
    with pytest.raises(plots.RecordError):
        plots.model_codes(record)


def test_envelope_of_a_known_carrier():
    # 1 V amplitude into 50 ohm is 10 mW (10 dBm), and the gate's mean is its offset
    time = np.linspace(0, 40 / sim.CARRIER_HZ, 40 * 256 + 1)
    out = np.sin(2 * np.pi * sim.CARRIER_HZ * time)
    gate = 1.2 + 0.05 * np.sin(2 * np.pi * sim.CARRIER_HZ * time)
    ends, powers, gates = plots.envelope(time, out, gate)
    assert len(ends) == 9
    assert powers == pytest.approx(10.0, abs=0.01)
    assert gates == pytest.approx(1.2, abs=1e-3)
    # half the amplitude is 6 dB less
    assert plots.envelope(time, out / 2, gate)[1] == pytest.approx(10.0 - 6.02, abs=0.01)


def synthetic_run(folder):
    """A run folder with the model bench's figures and a short wake-up record at each corner."""
    period = 1 / sim.CARRIER_HZ
    time = np.arange(200 * 64 + 1) * period / 64
    phase = 2 * np.pi * sim.CARRIER_HZ * time
    ramp = np.minimum(time / time[-1] * 2, 1.0)
    for corner in plots.CORNERS:
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        model.joinpath("command.log").write_text(
            "trim = 11\n" + "".join(f"pout_code{code}_dbm = {code / 4:.2f}\nde_code{code}_pct = {code:.1f}\n"
                                    for code in (12, 36, 63)))
        wake = folder / "spec" / "wakeup" / corner
        wake.mkdir(parents=True)
        columns = np.column_stack([time, ramp * np.sin(phase), 0.6 + ramp, 1.8 + 3 * ramp * np.sin(phase),
                                   0.4 + 0.3 * np.sin(phase)])
        np.savetxt(wake / "wakeup.txt", columns, header=" ".join(plots.WAKE_VECTORS), comments="")


def test_plots_are_readable_and_their_titles_true(tmp_path):
    run = tmp_path / "run"
    synthetic_run(run)
    record = tmp_path / "model_codes.txt"
    record.write_text(model_text(plots.CORNERS))
    out = tmp_path / "plots"
    out.mkdir()
    assert plots.main([str(run), "--label", "test run", "--model-record", str(record), "--out", str(out)]) == 0
    for name in ["power_code", "wakeup", "waveforms"]:
        height, width = matplotlib.image.imread(out / f"{name}.png").shape[:2]
        assert width >= 1200 and height >= 700
    power = plots.power_code(run, record, "test run", out / "power_code.png")
    assert "lines: Verilog-A model, model_codes.txt" in power and power.endswith("\ntest run")
    for title in (plots.wakeup(run, "test run", out / "wakeup.png"),
                  plots.waveforms(run, "test run", out / "waveforms.png")):
        assert "model" not in title and title.endswith("\ntest run")


def test_plots_of_a_run_without_records_fail(tmp_path):
    record = tmp_path / "model_codes.txt"
    record.write_text(model_text(plots.CORNERS))
    assert plots.main([str(tmp_path), "--label", "test run", "--model-record", str(record), "--out",
                       str(tmp_path)]) == 1

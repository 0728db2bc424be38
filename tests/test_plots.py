import importlib.util
import pathlib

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

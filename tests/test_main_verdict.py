import pytest

from benches import main_verdict
from pa import measure

LOG = """settle_us = {settle}
pout_dbm = 9.31
pout_err_db = {error}
pout_ref_dbm = 9.2
pout_woken_dbm = {woken}
vds_switch_max_v = 0.61
"""


def write(folder, settle=2.8, woken=8.79, error=None):
    log = folder / "command.log"
    error = abs(woken - 9.2) if error is None else error
    log.write_text(LOG.format(settle=settle, error=f"{error:.6g}", woken=woken))
    return log


def test_limits_are_the_rows_of_the_specification():
    assert main_verdict.limits() == {"settle_us": 5.0, "pout_err_db": 1.0}


@pytest.mark.parametrize("settle,woken,code,word", [(2.8, 8.79, 0, "PASS"), (5.0, 8.2, 0, "PASS"),
                                                    (5.05, 8.79, 1, "FAIL"), (2.8, 8.1, 1, "FAIL"),
                                                    (2.8, 10.3, 1, "FAIL")])
def test_verdict_against_the_rows(tmp_path, capsys, settle, woken, code, word):
    assert main_verdict.main([str(write(tmp_path, settle, woken))]) == code
    printed = capsys.readouterr().out.splitlines()
    assert len(printed) == 1
    assert printed[0].startswith(f"main job {word}: VCASC within 10 mV {settle:.2f} us after EN (at most 5 us)")
    assert f"{woken:.2f} dBm against 9.20 dBm settled, {abs(woken - 9.2):.3g} dB apart (at most 1 dB)" in printed[0]


def test_missing_or_garbled_log_fails(tmp_path, capsys):
    assert main_verdict.main([str(tmp_path / "absent.log")]) == 1
    log = write(tmp_path)
    log.write_text(log.read_text() + "settle_us = x\n")
    assert main_verdict.main([str(log)]) == 1
    log.write_text("wakeup bench failed: ngspice failed\n")
    assert main_verdict.main([str(log)]) == 1
    assert all(line.startswith("main job FAIL: no verdict") for line in capsys.readouterr().out.splitlines())


def test_error_not_read_from_the_two_powers_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="pout_err_db"):
        main_verdict.verdict(measure.read_figures(write(tmp_path, error=0.09)), {"settle_us": 5, "pout_err_db": 1})

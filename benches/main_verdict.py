"""Verdict of the main job (make wakeup) from the wake-up bench's printed figures.

The job must settle VCASC and give the settled run's output power as the rows wakeup_time
and wakeup_power of the specification ask:

    python3 benches/main_verdict.py RUN/spec/wakeup_quick/tt/command.log

prints one line, 'main job PASS: ...' or 'main job FAIL: ...', and exits 1 on FAIL.
"""
import pathlib
import sys
import tomllib

from pa import measure

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "pa.limits.toml"
# figure: the specification's row on it
ROWS = {"settle_us": "wakeup_time", "pout_err_db": "wakeup_power"}
FIGURES = list(ROWS) + ["pout_woken_dbm", "pout_ref_dbm"]
# pout_err_db against the difference of the two printed powers, each rounded to 6 digits
ROUNDING_DB = 2e-3


def limits(path=LIMITS):
    """{figure: ceiling} of the rows in ROWS."""
    try:
        with open(path, "rb") as handle:
            rows = {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"can't read the specification's limits: {error}") from error
    try:
        return {figure: float(rows[row]["max"]) for figure, row in ROWS.items()}
    except KeyError as error:
        raise measure.MeasureError(f"{path}: no ceiling for {error}") from None


def verdict(figures, ceilings):
    """(passed, line) of the job's figures against the ceilings."""
    settle, error = figures["settle_us"], figures["pout_err_db"]
    woken, settled = figures["pout_woken_dbm"], figures["pout_ref_dbm"]
    if abs(abs(woken - settled) - error) > ROUNDING_DB:
        raise measure.MeasureError(f"pout_err_db {error:g} is not |pout_woken_dbm - pout_ref_dbm| "
                                   f"({woken:g} and {settled:g} dBm)")
    passed = settle <= ceilings["settle_us"] and error <= ceilings["pout_err_db"]
    line = (f"main job {'PASS' if passed else 'FAIL'}: VCASC within 10 mV {settle:.2f} us after EN "
            f"(at most {ceilings['settle_us']:g} us); output power over the 20 periods after settling "
            f"{woken:.2f} dBm against {settled:.2f} dBm settled, {error:.3g} dB apart "
            f"(at most {ceilings['pout_err_db']:g} dB)")
    return passed, line


def main(argv):
    if len(argv) != 1:
        print("usage: main_verdict.py COMMAND.log", file=sys.stderr)
        return 2
    try:
        passed, line = verdict(measure.read_figures(argv[0], FIGURES), limits())
    except measure.MeasureError as error:
        print(f"main job FAIL: no verdict from the wake-up bench's figures: {error}")
        return 1
    print(line)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Full-scale trim, once per part at 1.8 V and 27 C.

As a command, reads a part's readings from a file and prints its trim code:

    python3 -m pa.trim READINGS

Each line of READINGS is a trim code and the output power in dBm read at
CRITERION_CODE, 1.8 V and 27 C with that trim; '#' starts a comment. Where the
search needs a trim code that the file lacks, the command names it and fails, so a
tester can read trim 15 first and add the codes it asks for.
"""
import argparse
import math
import numbers
import sys

TRIM_CODES = 16
# Power at top code is flat against V_FS above the cascode's knee, so the criterion is
# read at a middle code, where the cascode is in saturation and power rises about
# 0.45 dB a trim step. The target lands on trim 11 at tt (V_FS about 1.02 V), where the
# top nine codes rise by about 0.8 dB. With the 53 ohm drain load the knee (a 0.5 dB
# rise) lies at about 1.11 V, beyond what trim 15 gives a part with V_FS 3 sigma low,
# so top code sits below it.
CRITERION_CODE = 45
TARGET_DBM = 12.75
MEASUREMENT_ERROR_DB = 0.2


class TrimError(ValueError):
    """The search could not find a trim code."""


def _checked(trim_code, reading):
    if isinstance(reading, bool) or not isinstance(reading, numbers.Real) or not math.isfinite(reading):
        raise TrimError(f"no usable reading at trim {trim_code}: {reading!r}")
    return float(reading)


def search(read_dbm, target_dbm=TARGET_DBM):
    """Smallest trim code whose reading reaches the target.

    read_dbm(trim) measures or simulates output power in dBm at CRITERION_CODE. The
    readings must rise with the trim code. Returns (code, readings), where readings
    maps each trim code read to its dBm value, in the order read.

    Fails when a reading is missing or garbled, when readings fall with the trim
    code by more than two measurement errors, or when the target lies outside the
    range: trim 15 below it, or trim 0 above it by more than the step from trim 0
    to trim 1.
    """
    readings = {}

    def read(trim_code):
        if trim_code not in readings:
            readings[trim_code] = _checked(trim_code, read_dbm(trim_code))
        return readings[trim_code]

    top = TRIM_CODES - 1
    if read(top) < target_dbm:
        raise TrimError(f"target {target_dbm} dBm out of reach: trim {top} reads {readings[top]:.3f} dBm")

    # BISECTION
    low, high = 0, top
    while low < high:
        middle = (low + high) // 2
        if read(middle) >= target_dbm:
            high = middle
        else:
            low = middle + 1

    if high == 0:
        step = read(1) - read(0)
        if read(0) - step >= target_dbm:
            raise TrimError(f"target {target_dbm} dBm out of reach: trim 0 reads {readings[0]:.3f} dBm, "
                            f"more than one step above it")

    ordered = sorted(readings)
    for lower, upper in zip(ordered, ordered[1:]):
        if readings[upper] < readings[lower] - 2 * MEASUREMENT_ERROR_DB:
            raise TrimError(f"readings fall with the trim code: trim {lower} reads {readings[lower]:.3f} dBm, "
                            f"trim {upper} reads {readings[upper]:.3f} dBm")
    return high, readings


# READINGS FROM A FILE

def parse_readings(text):
    """{trim code: dBm} from the lines of a readings file."""
    readings = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise TrimError(f"line {number}: expected a trim code and a reading in dBm: {line.strip()!r}")
        try:
            trim_code, reading = int(fields[0]), float(fields[1])
        except ValueError:
            raise TrimError(f"line {number}: not a trim code and a number: {line.strip()!r}") from None
        if not 0 <= trim_code < TRIM_CODES:
            raise TrimError(f"line {number}: trim code {trim_code} outside 0 to {TRIM_CODES - 1}")
        if trim_code in readings:
            raise TrimError(f"line {number}: trim code {trim_code} read twice")
        readings[trim_code] = _checked(trim_code, reading)
    if not readings:
        raise TrimError("no readings")
    return readings


def trim_from_readings(readings, target_dbm=TARGET_DBM):
    """The trim code of a part from its readings, by the same search as the trim bench."""
    def read(trim_code):
        if trim_code not in readings:
            raise TrimError(f"trim {trim_code} not read: read output power at code {CRITERION_CODE}, "
                            f"1.8 V and 27 C with trim {trim_code}, and add it")
        return readings[trim_code]

    code, _ = search(read, target_dbm)
    return code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa.trim", description="Trim code of a part from its readings.")
    parser.add_argument("readings", help="file of lines 'TRIM DBM', output power at code "
                                         f"{CRITERION_CODE}, 1.8 V and 27 C")
    parser.add_argument("--target", type=float, default=TARGET_DBM, help="target in dBm (default %(default)s)")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.readings, encoding="utf-8") as handle:
            text = handle.read()
        code = trim_from_readings(parse_readings(text), arguments.target)
    except (OSError, UnicodeDecodeError, TrimError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

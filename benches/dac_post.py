"""DAC figures from the record of benches/dac.spice."""
import os
import pathlib
import sys

import numpy as np

from pa import measure

# the deck holds each code for 1 us, from code 0 at t = 0
CODE_S = 1e-6
CODES = 64
# average over the last fifth of each step
SAMPLE_SHARE = 0.2


def code_levels(time, values):
    levels = []
    for code in range(CODES):
        end = (code + 1) * CODE_S
        selected = (time >= end - SAMPLE_SHARE * CODE_S) & (time <= end)
        if not np.any(selected):
            raise measure.MeasureError(f"no samples at code {code}")
        levels.append(float(np.mean(values[selected])))
    return np.array(levels)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_wrdata(folder / "dac.txt", ["v(xpa.vcasc)", "v(xpa.vtr)"])
    time = record["time"]
    if time[-1] < CODES * CODE_S - 1e-12:
        raise measure.MeasureError("record ends before the last code")
    vcasc = code_levels(time, record["v(xpa.vcasc)"])
    vtr = code_levels(time, record["v(xpa.vtr)"])
    steps = np.diff(vcasc)
    print(f"step_min_mv = {steps.min() * 1e3:.6g}")
    print(f"step_max_mv = {steps.max() * 1e3:.6g}")
    print(f"vcasc_code0_v = {vcasc[0]:.6g}")
    print(f"vcasc_code63_v = {vcasc[-1]:.6g}")
    print(f"code0_above_replica_mv = {(vcasc[0] - vtr[0]) * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"dac figures failed: {error}", file=sys.stderr)
        sys.exit(1)

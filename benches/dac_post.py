"""DAC figures from the record of benches/dac.spice."""
import os
import pathlib
import sys

import numpy as np

from pa import measure, sim

# the deck holds each code for 0.6 us, from code 0 at t = 0
CODE_S = 0.6e-6
CODES = 64
VECTORS = ["v(xpa.vcasc)", "v(xpa.vtr)"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        log = (folder / "run.log").read_text()
    except OSError as error:
        raise measure.MeasureError(f"can't read the deck's log: {error}") from error
    sim.check_operating_points(log)
    record = measure.read_wrdata(folder / "dac.txt", VECTORS)
    for name, value in figures(record).items():
        print(f"{name} = {value:.6g}")


def figures(record):
    """Steps of VCASC over the 64 codes (mV), its ends (V) and code 0 above the replica (mV)."""
    vcasc = measure.step_levels(record["time"], record["v(xpa.vcasc)"], CODE_S, CODES)
    vtr = measure.step_levels(record["time"], record["v(xpa.vtr)"], CODE_S, CODES)
    steps = np.diff(vcasc)
    return {
        "step_min_mv": steps.min() * 1e3,
        "step_max_mv": steps.max() * 1e3,
        "vcasc_code0_v": vcasc[0],
        "vcasc_code63_v": vcasc[-1],
        "code0_above_replica_mv": (vcasc[0] - vtr[0]) * 1e3,
    }

if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, sim.SimulationError) as error:
        print(f"dac figures failed: {error}", file=sys.stderr)
        sys.exit(1)

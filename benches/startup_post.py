"""Start-up figures from the record of benches/startup.spice."""
import os
import pathlib
import sys

import numpy as np

from pa import measure

# the deck raises BIAS_EN and starts the VDDH ramp at 0.5 us
EVENT_S = 0.5e-6
FINAL_S = 0.5e-6
TOLERANCE = 0.05
WIRES = {"i(vie)": "enable", "i(vir)": "ramp", "i(vibe)": "enable", "i(vibr)": "ramp"}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    record = measure.read_wrdata(folder / "startup.txt", list(WIRES) + ["i(vddhz)"])
    for name, value in figures(record).items():
        print(f"{name} = {value:.6g}")


def figures(record):
    """Settling time (us) and final current (uA) of each bias wire, the worst settling, and the
    VDDH current of the copy with VDD at 0 V (uA)."""
    time = record["time"]
    end = time[-1]
    found, settles = {}, []
    for wire, case in WIRES.items():
        current = record[wire]
        final = float(np.mean(current[time >= end - FINAL_S]))
        if abs(final) < 1e-7:
            raise measure.MeasureError(f"{wire} ({case}) ends at {final:.3g} A: no reference current")
        settle = measure.settling_time(time, current, final, TOLERANCE * abs(final), EVENT_S)
        settles.append(settle)
        name = wire[2:-1]
        found[f"settle_{name}_us"] = settle * 1e6
        found[f"final_{name}_ua"] = abs(final) * 1e6
    found["settle_us"] = measure.worst(settles, "max") * 1e6
    # the copy with VDD at 0 V, over the last 2 us
    found["iq_vddh_novdd_ua"] = -float(np.mean(record["i(vddhz)"][time >= end - 2e-6])) * 1e6
    return found

if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"startup figures failed: {error}", file=sys.stderr)
        sys.exit(1)

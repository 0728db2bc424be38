"""Figures of the VDD-fall record: supply current and switch gate as VDD falls."""
import sys

import numpy as np

from pa import measure, sim

WINDOW_S = 10e-9


def figures(record):
    time = record["time"]
    vdd = record["v(vdd)"]
    current = -record["i(vdd)"]
    gate = record["v(xpa.xcore.gate)"]
    pd_h = record["v(xpa.pd_h)"]
    steps = np.arange(time[0] + WINDOW_S, time[-1], WINDOW_S)
    averages = []
    for end in steps:
        inside = (time > end - WINDOW_S) & (time <= end)
        averages.append((end, float(np.mean(vdd[inside])), float(np.mean(current[inside])),
                         float(np.max(gate[inside]))))
    high = pd_h.max() / 2
    raised = np.nonzero(pd_h > high)[0]
    if len(raised) == 0:
        raise measure.MeasureError("PD_H never rose")
    trip_time = time[raised[0]]
    after = [row for row in averages if row[0] > trip_time + 20e-9]
    if not after:
        raise measure.MeasureError("record ends at the trip")
    return {
        "vdd_at_pd_h_v": float(np.interp(trip_time, time, vdd)),
        "current_max_after_trip_ma": max(row[2] for row in after) * 1e3,
        "gate_max_after_trip_v": max(row[3] for row in after),
        "current_max_ma": max(row[2] for row in averages if row[0] > 200e-9) * 1e3,
    }


def main():
    for path in sys.argv[1:]:
        record = measure.read_wrdata(path, ["v(vdd)", "i(vdd)", "v(xpa.xcore.gate)", "v(xpa.pd_h)"])
        for name, value in figures(record).items():
            print(f"{path}: {name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"vdd fall figures failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Back-off record: the whole wake-up into loads worse than VSWR 3:1, where pa_ovp trips.

ff_hot, EN to code 63 at trim 15 with the sequencer in d_cosim, at the VSWR bench's worst phase
(270 degrees) and |Gamma| 0.6 and 0.7 (VSWR 4:1 and 5.7:1), on the extracted pa_core with the
package and network (benches/vswr.py's wake-up deck). At VSWR 3:1 the peak stays below the
trip, so the VSWR bench does not see the back-off act; this record does. The record runs until
the back-off can have ended with up to BACKOFF_CODES codes of overshoot, and 0.5 us more.

Usage: backoff.py FOLDER RECORD
"""
import pathlib
import sys
import time as clock

import numpy as np

from pa import measure, records, sim

sys.path.insert(0, str(sim.ROOT / "benches"))
import vswr  # noqa: E402
import wakeup  # noqa: E402

CORNER = "ff_hot"
PHASE = 270
GAMMAS = [0.6, 0.7]
# codes of overshoot the record allows for, each way
BACKOFF_CODES = 20


def first_above(time, values, level):
    """The first time `values` is above `level`, or None if it never is."""
    above = np.flatnonzero(np.asarray(values) > level)
    return float(time[above[0]]) if above.size else None


def trip_figures(record, vdd):
    """When OVP first rose after EN, in ns, and the code on the pins then; None for both if it never did."""
    time = record["time"]
    trip = first_above(time, record["v(ovp)"], vdd / 2)
    if trip is None:
        return {"trip_ns": None, "code_at_trip": None}
    at = int(np.searchsorted(time, trip))
    return {"trip_ns": (trip - wakeup.EN_RISE_S) * 1e9,
            "code_at_trip": measure.code_from_pins([record[pin][at] for pin in vswr.CODE_PINS], vdd)}


def vswr_ratio(gamma):
    return (1 + gamma) / (1 - gamma)


def main(folder, output):
    started = clock.time()
    folder = pathlib.Path(folder)
    corner = records.kit_corner(CORNER, folder)
    start = wakeup.carrier_start()
    backoff_end, stop = vswr.wake_times(BACKOFF_CODES)
    jobs = []
    for gamma in GAMMAS:
        name = f"wake_gamma_{gamma:g}".replace(".", "p")
        text, vectors = vswr.wake_deck(corner, PHASE, start, stop, gamma, name)
        jobs.append((corner.folder, name, text, vectors))
    woken = records.run_all(jobs)
    lines = [records.header("backoff", "benches/records/backoff.py"),
             f"# {CORNER}, EN to code 63 at trim 15, sequencer in d_cosim, load at {PHASE} degrees at OUT; "
             f"peaks of the cascode's drain-gate voltage, times from EN; record to {stop * 1e9:.0f} ns"]
    for gamma, record in zip(GAMMAS, woken):
        load = vswr.mismatch_load(PHASE, gamma)
        figures = vswr.wake_figures(record, load, corner.vdd, start, backoff_end, stop)
        figures.update(trip_figures(record, corner.vdd))
        trip = ("OVP never rose" if figures["trip_ns"] is None else
                f"OVP first high {figures['trip_ns']:.0f} ns after EN at code {figures['code_at_trip']}")
        lines.append(f"|Gamma| {gamma:g} (VSWR {vswr_ratio(gamma):.1f}:1, {load.impedance:.1f} ohm): {trip}; "
                     f"code_final = {figures['code_final']}, limit_final = {figures['limit_final']}, "
                     f"vdg_max_v = {figures['vdg_max_v']:.3f}, vdg_after_backoff_v = "
                     f"{figures['vdg_after_backoff_v']:.3f}, time_over_5v5_ns = {figures['time_over_5v5_ns']:.1f}, "
                     f"pout_dbm = {figures['pout_dbm']:.2f}")
    records.finish(output, lines, started)


if __name__ == "__main__":
    records.command("backoff", main)

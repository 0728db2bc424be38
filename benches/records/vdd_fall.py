"""VDD-fall record: VDD falls from 1.62 V to 0 V in 2 us with the carrier on at top code.

The whole circuit through the package into the network (sim.cells and sim.board) at every
corner's process, VDDH and temperature. VDD feeds the driver, the choke and the MCU's
outputs, which follow it behind their source resistances: RF_EN, BIAS_EN, code 63, trim 15
and the carrier. Prints where PD_H rises, the VDD current and the switch gate after it.

Usage: vdd_fall.py FOLDER RECORD
"""
import pathlib
import time as clock

import numpy as np

from pa import measure, records, sim

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
WINDOW_S = 10e-9
VDD_START = 1.62
FALL_START_S = 100e-9
FALL_S = 2e-6
STOP_S = 2.3e-6
PROBES = ["v(vdd_board)", "i(vdd)", "v(xpa.xcore.gate)", "v(xpa.pd_h)", "v(vss)"]


def deck(corner, name):
    """The fall deck of one corner, recording PROBES into `{name}.txt`."""
    line = sim.carrier(1.0).splitlines()
    wave = line[0].split(" = ", 1)[1]
    pins = "\n".join(f"R{pin} VDD_BOARD {pin} 1k" for pin in
                     ["RF_EN", "BIAS_EN"] + [f"CODE{bit}" for bit in range(6)] + [f"TRIM{bit}" for bit in range(4)])
    saved = " ".join(PROBES)
    return f"""vdd fall record: VDD falls from {VDD_START} V to 0 V in {FALL_S * 1e6:g} us, carrier on at top code
{sim.conditions(corner.header, VDD_START, corner.vddh, corner.temp)}
{sim.cells(corner.netlist)}
* SUPPLIES
* VDD feeds the driver, the choke (VCH meters it) and the MCU's outputs; VDDH stays up
VDD VDD_BOARD 0 PWL(0 {VDD_START} {FALL_START_S:g} {VDD_START} {FALL_START_S + FALL_S:g} 0)
VCH VDD_BOARD SUPPLY 0
VDDH VDDH 0 {corner.vddh}

* MCU OUTPUTS
* each follows the falling VDD behind its source resistance: enable, top code, highest trim
BRF RFS 0 V = v(VDD_BOARD)*({wave})
{line[1]}
{pins}

XPA RF_IN RF_EN BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3
+ OVP DRAIN VDD VDDH VSS pa_top
* the sequencer's OVP input
COVP OVP VSS 5f
{sim.board()}

.save {saved}
.control
set num_threads=1
option klu method=gear chgtol=1e-13
{sim.transient(STOP_S, 0)}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
.endc
.end
"""


def figures(record):
    """Where PD_H rises, and the VDD current and switch gate before and after, in 10 ns windows."""
    time = record["time"]
    vdd = record["v(vdd_board)"]
    current = -record["i(vdd)"]
    gate = record["v(xpa.xcore.gate)"] - record["v(vss)"]
    pd_h = record["v(xpa.pd_h)"] - record["v(vss)"]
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


def main(folder, output):
    started = clock.time()
    corners = [records.kit_corner(name, pathlib.Path(folder) / name) for name in CORNERS]
    results = records.run_all([(corner.folder, "vdd_fall", deck(corner, "vdd_fall"), ["time"] + PROBES)
                               for corner in corners])
    lines = [records.header("vdd-fall", "benches/records/vdd_fall.py"),
             f"# VDD from {VDD_START} V to 0 V over {FALL_S * 1e6:g} us from {FALL_START_S * 1e9:g} ns, each corner's VDDH "
             "and temperature, code 63, trim 15, carrier on; VDD current includes the choke's, averaged over 10 ns "
             "windows; gate and PD_H referred to the die's VSS"]
    for corner, record in zip(corners, results):
        lines += [f"{corner.name}: {name} = {value:.4g}" for name, value in figures(record).items()]
    records.finish(output, lines, started)


if __name__ == "__main__":
    records.command("vdd_fall", main)

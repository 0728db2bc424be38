"""Macro record: spice/pa_macro.spice in power-down, as an integrator would simulate it.

The macro with the sequencer's kit cells, through the package into the network and the
50 ohm load, at tt: RST_N released, EN low, TARGET 63, TRIM 15, CLK and the carrier running.
Prints the supply currents over five clock periods and the enables, READY and VCASC.

Usage: macro.py FOLDER RECORD
"""
import os
import pathlib
import time as clock

import numpy as np

from pa import measure, records, sim

CORNER = "tt"
CELLS = sim.ROOT / "build" / "pa_sequencer_cells.spice"
MACRO = sim.ROOT / "spice" / "pa_macro.spice"
CLOCK_DELAY_S = 5e-9
RESET_S = 50e-9
# five clock periods from the third clock edge after reset
WINDOW_START_S = CLOCK_DELAY_S + 3 / sim.CLOCK_HZ
WINDOW_S = 5 / sim.CLOCK_HZ
STOP_S = WINDOW_START_S + WINDOW_S + 1e-9
POWER_DOWN_MAX_UA = 2.0
PROBES = ["v(qvdd)", "v(qvddh)", "v(xmac.bias_en)", "v(xmac.rf_en)", "v(ready)", "v(xmac.xpa.vcasc)", "v(vss)"]


def standard_cells():
    """The kit's standard-cell SPICE that the sequencer's cells need."""
    root = os.environ.get("PDK_ROOT")
    path = pathlib.Path(root or "") / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not root or not path.is_file():
        raise records.RecordError(f"no kit standard-cell SPICE at {path} (PDK_ROOT)")
    return path


def deck(corner, name):
    vdd = corner.vdd
    clock_period = 1 / sim.CLOCK_HZ
    saved = " ".join(PROBES)
    return f"""macro record: pa_macro in power-down, EN low, CLK and the carrier running
{sim.conditions(corner.header, vdd, corner.vddh, corner.temp)}
{sim.cells(corner.netlist)}
.include {standard_cells()}
.include {CELLS}
.include {MACRO}

* SUPPLIES
VDD VDD_BOARD 0 {vdd}
VDDH VDDH 0 {corner.vddh}
VCH SUPPLY 0 {vdd}

* MCU PINS
VCK CKS 0 PULSE(0 {vdd} {CLOCK_DELAY_S:g} 200p 200p {clock_period / 2 - 200e-12:.6g} {clock_period:.6g})
RCK CKS CLK 50
VRS RSS 0 PWL(0 0 {RESET_S:g} 0 {RESET_S + 200e-12:g} {vdd})
RRS RSS RST_N 1k
VEN ENS 0 0
REN ENS EN 1k
{sim.pin_sources("TARGET", 63, 6, vdd)}
{sim.pin_sources("TRIM", 15, 4, vdd)}
{sim.carrier(vdd)}
* READY into an MCU input pin and its route
CRDY READY 0 10f
CLIM LIMIT 0 10f

XMAC RF_IN CLK RST_N EN TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5 TRIM0 TRIM1 TRIM2 TRIM3
+ READY LIMIT DRAIN VDD VDDH VSS pa_macro
{sim.board()}

* CHARGE METERS
* each rail's charge, integrated by the simulator's own rule; VDD with the choke's supply
FQDD 0 QVDD VDD 1
FQCH 0 QVDD VCH 1
CQDD QVDD 0 1p
RQDD QVDD 0 1G
FQDH 0 QVDDH VDDH 1
CQDH QVDDH 0 1p
RQDH QVDDH 0 1G

.save {saved}
.control
set num_threads=1
set xtrtol=7
option klu
{sim.transient(STOP_S, 0)}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {saved}
.endc
.end
"""


def rail_current(time, charge, start, length):
    """Mean current (A) out of a rail from its meter: the charge over `length` and its resistor's share."""
    end = start + length
    inside = (time >= start) & (time <= end)
    if time[0] > start or time[-1] < end or not inside.any():
        raise measure.MeasureError("the record does not cover the window")
    moved = np.interp(end, time, charge) - np.interp(start, time, charge)
    mean = float(np.trapezoid(charge[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    return -(1e-12 * moved / length + mean / 1e9)


def main(folder, output):
    started = clock.time()
    corner = records.kit_corner(CORNER, folder)
    for path in (CELLS, MACRO):
        if not path.is_file():
            raise records.RecordError(f"no {path} (make seqnet)")
    record = records.run(corner.folder, "macro", deck(corner, "macro"), ["time"] + PROBES)
    time = record["time"]
    after = time >= WINDOW_START_S
    vss = record["v(vss)"]
    result = {
        "iq_vdd_ua": 1e6 * rail_current(time, record["v(qvdd)"], WINDOW_START_S, WINDOW_S),
        "iq_vddh_ua": 1e6 * rail_current(time, record["v(qvddh)"], WINDOW_START_S, WINDOW_S),
        "bias_en_max_v": float((record["v(xmac.bias_en)"] - vss)[after].max()),
        "rf_en_max_v": float((record["v(xmac.rf_en)"] - vss)[after].max()),
        "ready_max_v": float(record["v(ready)"][after].max()),
        "vcasc_max_v": float((record["v(xmac.xpa.vcasc)"] - vss)[after].max()),
    }
    result["iq_ua"] = result["iq_vdd_ua"] + result["iq_vddh_ua"]
    verdict = "met" if 0 <= result["iq_ua"] <= POWER_DOWN_MAX_UA else "MISSED"
    lines = [records.header("macro", "benches/records/macro.py, spice/pa_macro.spice"),
             f"# {CORNER}: RST_N released at {RESET_S * 1e9:g} ns, EN low, TARGET 63, TRIM 15, CLK and the carrier "
             f"running; currents over five clock periods from {WINDOW_START_S * 1e9:g} ns, VDD's with the choke's; "
             f"levels from {WINDOW_START_S * 1e9:g} ns, referred to the die's VSS (READY to the board's ground)"]
    lines += [f"{name} = {value:.4g}" for name, value in result.items()]
    lines.append(f"power-down current at most {POWER_DOWN_MAX_UA} uA: {verdict}")
    records.finish(output, lines, started)


if __name__ == "__main__":
    records.command("macro", main)

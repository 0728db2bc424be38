"""Power-down record: EN low in the middle of the ramp and RST_N low in ON, carrier on.

The whole circuit with the sequencer in d_cosim (benches/wakeup.py's deck) at ff_hot and
ss_cold, trim 15, target 63. Prints the peak cascode drain-gate voltage, the peak switch
drain-source voltage and the peak voltage across any terminal pair of every thin-oxide
device of pa_predriver and pa_core, with the ring-down of the drain and the fall of VCASC.

Usage: powerdown.py FOLDER RECORD
"""
import pathlib
import sys
import time as clock

import numpy as np

from pa import measure, records, sim

sys.path.insert(0, str(sim.ROOT / "benches"))
import wakeup  # noqa: E402

CORNERS = ["ff_hot", "ss_cold"]
TARGET = 63
# EN falls a quarter clock after the ramp reaches this code
EN_LOW_CODE = 32
# clocks in ON before RST_N falls, a quarter clock after an edge
ON_CLOCKS = 10
# Within about 12 CPU-minutes a run (about 10 ms a time point): RF_IN starts shortly before
# EN or RST_N falls, when the stage has long held its code (a settled stage takes 100 ns of
# carrier, sim.SETTLE_S); steps are fine from then to shortly after, and again around RF_EN's
# fall and the drain's ring-down, and coarse elsewhere, where the clamp pulls VCASC down with
# a time constant of about 2.5 us.
CARRIER_BEFORE_S = 200e-9
# peaks from this long before the fall: the abrupt start of the carrier at code 63 rings the
# bonds, which a wake-up from code 0 does not
PEAK_BEFORE_S = 100e-9
FINE_AFTER_FALL_S = 250e-9
FINE_BEFORE_OFF_S = 100e-9
FINE_AFTER_OFF_S = 300e-9
RECORD_AFTER_OFF_S = {"en_low_at_code32": 1.0e-6, "rst_n_low_in_on": 2.0e-6}
THIN_OXIDE_MAX_V = 1.98
DRAIN_GATE_MAX_V = 5.5
# the drain has rung down once it stays within this of its mean over the last periods
RING_TOLERANCE_V = 0.05
# VCASC well below threshold: this far under code 0's level, the replica's V_T
BELOW_THRESHOLD_V = 0.2
# 1 Tohm from every node to ground: without it the wake-up deck stopped at 355 ns at ff_hot
# (timestep too small, as bias starts); at ff_hot, code 63 it moved power by 0.001 dB and the
# drain-gate peak by 5 mV
SHUNT = ".option rshunt=1e12\n"
BASE_PROBES = ["v(out)", "v(drain)", "v(xpa.vcasc)", "v(xpa.xcore.mid)", "v(vss)", "v(vdd)", "v(rf_en)"]


def schedule():
    """{case: (EN fall, RST_N fall, expected RF_EN fall, carrier start, fine windows, stop)} in seconds.

    From the sequencer's timing and the stepping above.
    """
    period = 1 / sim.CLOCK_HZ
    lead = wakeup.FINE_LEAD / sim.CARRIER_HZ
    bias_length = sim.bias_clocks((sim.ROOT / "rtl" / "pa_sequencer.sv").read_text())
    rf_enable = sim.rf_enable_time(bias_length, wakeup.CLOCK_DELAY_S, wakeup.EN_RISE_S)
    # EN low: two clocks to synchronise, one to enter DOWN, then a clock a code down to 0 and
    # one more to OFF
    en_fall = rf_enable + (EN_LOW_CODE + 0.25) * period
    down_code = EN_LOW_CODE + 2
    en_off = rf_enable + (EN_LOW_CODE + 3 + down_code + 1) * period
    en_start = en_fall - CARRIER_BEFORE_S
    en_fine = [(en_start - lead, en_fall + FINE_AFTER_FALL_S),
               (en_off - FINE_BEFORE_OFF_S, en_off + FINE_AFTER_OFF_S)]
    # RST_N low: the ramp reaches TARGET after TARGET clocks and enters ON one clock later;
    # RF_EN falls at once
    reset_fall = rf_enable + (TARGET + 1 + ON_CLOCKS + 0.25) * period
    reset_start = reset_fall - CARRIER_BEFORE_S
    reset_fine = [(reset_start - lead, reset_fall + FINE_AFTER_OFF_S)]
    return {"en_low_at_code32": (en_fall, None, en_off, en_start, en_fine,
                                 en_off + RECORD_AFTER_OFF_S["en_low_at_code32"]),
            "rst_n_low_in_on": (None, reset_fall, reset_fall, reset_start, reset_fine,
                                reset_fall + RECORD_AFTER_OFF_S["rst_n_low_in_on"])}


def falling_edge(time, values, level, since):
    """First time after `since` that values cross `level` falling."""
    after = time >= since
    time, values = time[after], values[after]
    crossing = np.nonzero((values[:-1] >= level) & (values[1:] < level))[0]
    if len(crossing) == 0:
        raise measure.MeasureError("no falling edge")
    index = crossing[0]
    share = (values[index] - level) / (values[index] - values[index + 1])
    return float(time[index] + share * (time[index + 1] - time[index]))


def figures(record, devices, vdd, rf_enable, since, fine):
    """The stress and timing figures of one power-down run; `since` is when EN or RST_N falls.

    Peaks within the `fine` windows from PEAK_BEFORE_S before the fall, when the stage has
    settled on the carrier, on: coarse steps may misread them. The same peaks over the settled
    time before the fall alone show what the power-down adds.
    """
    time = record["time"]
    end = time[-1]
    f0 = sim.CARRIER_HZ
    off = falling_edge(time, record["v(rf_en)"], vdd / 2, since)
    inside = np.zeros(len(time), dtype=bool)
    for low, high in fine:
        inside |= (time >= low) & (time <= high)
    kept = inside & (time >= since - PEAK_BEFORE_S)
    steady = kept & (time < since)
    if not np.any(steady):
        raise measure.MeasureError("no record before EN or RST_N falls")
    window = {name: values[kept] for name, values in record.items()}
    drain_gate = window["v(drain)"] - window["v(xpa.vcasc)"]
    switch = window["v(xpa.xcore.mid)"] - window["v(vss)"]
    supply = window["v(vdd)"] - window["v(vss)"]
    final_drain = measure.mean_over(time, record["v(drain)"], f0, end, 4)
    ring = measure.settling_time(time, record["v(drain)"], final_drain, RING_TOLERANCE_V, off)
    before = (time > rf_enable - 100e-9) & (time < rf_enable)
    if not np.any(before):
        raise measure.MeasureError("no record before RF_EN rises")
    peaks = records.terminal_peaks(window, devices)
    settled = records.terminal_peaks({name: values[steady] for name, values in record.items()}, devices)
    return {
        "rf_en_off_us": off * 1e6,
        "vdg_cascode_max_v": float(np.max(drain_gate)),
        "vdg_cascode_max_at_us": float(window["time"][np.argmax(drain_gate)]) * 1e6,
        "vdg_cascode_max_after_off_v": measure.peak(window["time"], drain_gate, off, end),
        "vds_switch_max_v": float(np.max(switch)),
        "vds_switch_max_after_off_v": measure.peak(window["time"], switch, off, end),
        "thin_oxide_max_v": peaks[0][0],
        "thin_oxide_max_before_fall_v": settled[0][0],
        "vdd_vss_max_v": float(np.max(supply)),
        "vdd_vss_max_before_fall_v": float(np.max((record["v(vdd)"] - record["v(vss)"])[steady])),
        "drain_ringdown_ns": ring * 1e9,
        "vcasc_code0_v": float(np.mean(record["v(xpa.vcasc)"][before])),
        "vcasc_at_off_v": float(np.interp(off, time, record["v(xpa.vcasc)"])),
        "vcasc_end_v": float(record["v(xpa.vcasc)"][-1]),
        "record_end_us": float(end) * 1e6,
    }, peaks


def verdicts(result):
    """The limits held against one run's figures, as words."""
    thin = "met" if result["thin_oxide_max_v"] <= THIN_OXIDE_MAX_V else "MISSED"
    if "thin_oxide_max_before_fall_v" in result:
        settled = "met" if result["thin_oxide_max_before_fall_v"] <= THIN_OXIDE_MAX_V else "MISSED"
        thin += f" ({settled} on the settled stage before the fall)"
    cascode = "met" if result["vdg_cascode_max_v"] <= DRAIN_GATE_MAX_V else "MISSED"
    below = result["vcasc_code0_v"] - result["vcasc_end_v"]
    fallen = ("fallen well below threshold" if below >= BELOW_THRESHOLD_V
              else f"not yet {BELOW_THRESHOLD_V} V below threshold")
    return (f"thin oxide at most {THIN_OXIDE_MAX_V} V: {thin}; drain-gate at most {DRAIN_GATE_MAX_V} V: {cascode}; "
            f"VCASC {below:.3f} V under code 0's level at the end, {fallen}")


def main(folder, output):
    started = clock.time()
    jobs, runs = [], []
    bias_length = sim.bias_clocks((sim.ROOT / "rtl" / "pa_sequencer.sv").read_text())
    rf_enable = sim.rf_enable_time(bias_length, wakeup.CLOCK_DELAY_S, wakeup.EN_RISE_S)
    cases = schedule()
    for corner_name in CORNERS:
        for case, (en_fall, reset_fall, off, start, fine, stop) in cases.items():
            corner = records.kit_corner(corner_name, pathlib.Path(folder) / corner_name)
            devices = records.thin_oxide_devices(sim.cells(corner.netlist))
            nodes = sorted({node for terminals in devices for node in terminals} - set(BASE_PROBES))
            probes = BASE_PROBES + nodes
            text = wakeup.wake_deck(corner, TARGET, stop - wakeup.EN_RISE_S, start, en_fall, reset_fall, probes, case,
                                    fine, SHUNT)
            jobs.append((corner.folder, case, text, ["time"] + probes))
            runs.append((corner, case, devices, fine, en_fall or reset_fall))
    results = records.run_all(jobs)

    lines = [records.header("powerdown", "benches/records/powerdown.py"),
             f"# the whole circuit, sequencer in d_cosim, trim {wakeup.HIGHEST_TRIM}, target {TARGET}; EN rises at "
             f"{wakeup.EN_RISE_S * 1e9:.0f} ns, RF_EN at {rf_enable * 1e6:.4f} us; RF_IN (sim.carrier) starts "
             f"{CARRIER_BEFORE_S * 1e9:.0f} ns before EN or RST_N falls and stays on to the end",
             "# steps at most " + sim.MAX_STEP + " in the windows " + "; ".join(
                 f"{case}: " + ", ".join(f"{low * 1e6:.3f} to {high * 1e6:.3f} us" for low, high in cases[case][4])
                 for case in cases) + f", set by the truncation error elsewhere; peaks within those "
             f"windows from {PEAK_BEFORE_S * 1e9:.0f} ns before the fall on (before_fall: those ns alone, the settled "
             "stage); voltages across terminals, the die's VSS and VDD behind the bonds",
             "# ngspice option rshunt=1e12 (1 Tohm from every node to ground), without which the deck stops at "
             "355 ns at ff_hot (timestep too small); at ff_hot, code 63, settled, it moved power by 0.001 dB and the "
             "drain-gate peak by 5 mV",
             f"# limits: thin oxide at most {THIN_OXIDE_MAX_V} V across any terminal pair, cascode drain-gate at most "
             f"{DRAIN_GATE_MAX_V} V"]
    for (corner, case, devices, fine, event), record in zip(runs, results):
        for low, high in fine:
            # from two periods after each switch to fine steps, the lead that the wake-up deck gives
            sim.check_fine_steps(record["time"][record["time"] <= high], low + wakeup.FINE_LEAD / sim.CARRIER_HZ,
                                 high - sim.MAX_STEP_S)
        result, peaks = figures(record, devices, corner.vdd, rf_enable, event, fine)
        what = "EN falls" if case.startswith("en") else "RST_N falls"
        lines.append(f"{corner.name} {case}: {what} at {event * 1e6:.4f} us")
        lines += [f"{corner.name} {case}: {name} = {value:.4g}" for name, value in result.items()]
        for peak, pair, instances in peaks:
            lines.append(f"{corner.name} {case}: thin oxide {peak:.4f} V across {pair[0]} - {pair[1]}: "
                         f"{records.device_label(instances)}")
        lines.append(f"{corner.name} {case}: {verdicts(result)}")
    records.finish(output, lines, started)


if __name__ == "__main__":
    records.command("powerdown", main)

"""Wake-up bench: enable to a target code at the highest trim, sequencer in d_cosim.

A separate run, started settled at the same code and trim with the carrier on,
gives the final cascode gate voltage and output power.
"""
import argparse
import sys

import numpy as np

from pa import measure, sim

TOP_CODE = 63
HIGHEST_TRIM = 15
CLOCK_DELAY_S = 5e-9
EN_RISE_S = 100e-9
# to the specification's 5 us after EN; 22 periods more are added for the power after a
# settling at the limit
RECORD_S = 5.0e-6
# VCASC of the reference moved 2.4 mV from 100 to 300 ns of carrier at tt
REFERENCE_SETTLE_S = 300e-9
PERIODS = sim.PERIODS
TOLERANCE_V = 0.010
# carrier periods of RF_IN ahead of RF_EN
CARRIER_LEAD = 16
# carrier periods from the end of the coarse steps to the carrier's start
FINE_LEAD = 2
COSIM = sim.ROOT / "benches" / "sequencer_cosim.spice"
REFERENCE_PROBES = ["v(out)", "v(xpa.vcasc)", "v(vss)"]
WAKE_PROBES = ["v(out)", "v(xpa.vcasc)", "v(drain)", "v(xpa.xcore.mid)", "v(vss)", "v(limit)"]


def carrier_start():
    """When RF_IN starts, CARRIER_LEAD periods before the sequencer raises RF_EN."""
    bias_length = sim.bias_clocks((sim.ROOT / "rtl" / "pa_sequencer.sv").read_text())
    rf_enable = sim.rf_enable_time(bias_length, CLOCK_DELAY_S, EN_RISE_S)
    return rf_enable - CARRIER_LEAD / sim.CARRIER_HZ


def fall_points(when, vdd):
    """The PWL points that take a pin from vdd to 0 at `when` in 200 ps, none without `when`."""
    return f" {when:.10g} {vdd} {when + 200e-12:.10g} 0" if when else ""


def wake_deck(corner, target, record, start, en_fall=None, reset_fall=None, probes=WAKE_PROBES, name="wakeup",
              fine=None, extra="", load=sim.LOAD_50):
    """EN rises at EN_RISE_S to wake the circuit to `target`, recorded for `record` after EN.

    RF_IN starts at `start`. Given `en_fall` or `reset_fall`, EN or RST_N falls then; given
    `fine`, steps are fine only in those windows (sim.transient). `extra` holds further
    netlist lines; `load` the lines of the load at OUT. Each pin of the sequencer's wrapper
    sits on the node of its name.
    """
    clock = 1 / sim.CLOCK_HZ
    vdd = corner.vdd
    cosim = COSIM.read_text().replace("$ROOT", str(sim.ROOT))
    drive = f"""VCK CKS VSS PULSE(0 {vdd} {CLOCK_DELAY_S} 200p 200p {clock / 2 - 200e-12} {clock})
RCK CKS CLK 50
VRS RSS VSS PWL(0 0 50n 0 50.2n {vdd}{fall_points(reset_fall, vdd)})
RRS RSS RST_N 1k
VEN ENS VSS PWL(0 0 {EN_RISE_S} 0 {EN_RISE_S + 200e-12} {vdd}{fall_points(en_fall, vdd)})
REN ENS EN 1k
{sim.pin_sources("TARGET", target, 6, vdd)}
{sim.pin_sources("TRIM", HIGHEST_TRIM, 4, vdd)}
{sim.carrier(vdd, start)}
{sim.instance("XSEQ", "pa_sequencer_cosim", cosim)}
* the MCU's input pin on LIMIT
CLIM LIMIT VSS 5f"""
    # the same numerics as the settled reference at the target code
    method, tolerance = sim.numerics_at(target)
    # until shortly before the carrier, bias start-up and the clock alone set the step
    coarse_until = start - FINE_LEAD / sim.CARRIER_HZ
    title = f"{name} bench: enable to code {target}, trim {HIGHEST_TRIM}"
    title += f", EN low at {en_fall * 1e9:.1f} ns" if en_fall else ""
    title += f", RST_N low at {reset_fall * 1e9:.1f} ns" if reset_fall else ""
    return sim.rf_deck(title, corner, corner.vdd, corner.vddh, corner.temp, drive, EN_RISE_S + record, 0, probes,
                       name, cosim + extra, tolerance, method, coarse_until, fine, load)


def main(target, record, together):
    corner = sim.Corner()
    start = carrier_start()
    decks = [("reference", sim.top_deck(corner, "reference", target, HIGHEST_TRIM, corner.vdd, corner.vddh,
                                        corner.temp, REFERENCE_SETTLE_S, PERIODS, REFERENCE_PROBES),
              ["time"] + REFERENCE_PROBES),
             ("wakeup", wake_deck(corner, target, record, start), ["time"] + WAKE_PROBES)]
    if together:
        reference, wake = sim.run_together(corner.folder, decks)
    else:
        reference, wake = (sim.run(corner.folder, *deck) for deck in decks)

    for name, value in figures(reference, wake, start, EN_RISE_S + record, corner.vdd).items():
        print(f"{name} = {value:.6g}")


def figures(reference, wake, start, stop, vdd, enable=EN_RISE_S):
    """The printed figures of a wake-up record against the settled reference run.

    RF_IN starts at `start`, EN rises at `enable` and the record must run to `stop` in
    steps of at most sim.MAX_STEP from `start` on. LIMIT counts as high above `vdd`/2.
    """
    f0 = sim.CARRIER_HZ
    end = reference["time"][-1]
    final_vcasc = measure.mean_over(reference["time"], reference["v(xpa.vcasc)"], f0, end, PERIODS)
    final_power = measure.harmonic_power(reference["time"], reference["v(out)"], 50.0, f0, end, PERIODS)
    last = reference["time"] >= end - PERIODS / f0
    # on the die, against its own ground
    ripple = np.ptp((reference["v(xpa.vcasc)"] - reference["v(vss)"])[last])

    time = wake["time"]
    sim.check_fine_steps(time, start, stop)
    ends, average = measure.period_average(time, wake["v(xpa.vcasc)"], f0, enable, time[-1])
    settle = measure.settling_time(ends, average, final_vcasc, TOLERANCE_V, enable)
    # the run from the settled state: the 20 periods right after the settling point
    window_end = enable + settle + PERIODS / f0
    if window_end > time[-1]:
        raise measure.MeasureError(f"the record ends {(window_end - time[-1]) * 1e9:.3g} ns before "
                                   f"{PERIODS} periods after the settling point")
    woken_power = measure.harmonic_power(time, wake["v(out)"], 50.0, f0, window_end, PERIODS)
    end_power = measure.harmonic_power(time, wake["v(out)"], 50.0, f0, time[-1], PERIODS)
    return {
        "settle_us": settle * 1e6,
        "pout_dbm": measure.dbm(end_power),
        "pout_err_db": abs(measure.dbm(woken_power) - measure.dbm(final_power)),
        "pout_ref_dbm": measure.dbm(final_power),
        "pout_woken_dbm": measure.dbm(woken_power),
        "vds_switch_max_v": measure.peak(time, wake["v(xpa.xcore.mid)"] - wake["v(vss)"], 0.0, time[-1]),
        "vdg_cascode_max_v": measure.peak(time, wake["v(drain)"] - wake["v(xpa.vcasc)"], 0.0, time[-1]),
        "vcasc_final_v": final_vcasc,
        "vcasc_ripple_mv": ripple * 1e3,
        "limit_high": measure.ever_above(wake["v(limit)"] - wake["v(vss)"], vdd / 2),
    }

if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--target", type=int, default=TOP_CODE, choices=range(64), metavar="CODE")
    parser.add_argument("--record", type=float, default=RECORD_S, metavar="SECONDS",
                        help="recorded time after EN, 20 carrier periods more")
    parser.add_argument("--together", action="store_true", help="run the reference and the wake-up at once")
    arguments = parser.parse_args()
    try:
        main(arguments.target, arguments.record + 22 / sim.CARRIER_HZ, arguments.together)
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"wakeup bench failed: {error}", file=sys.stderr)
        sys.exit(1)

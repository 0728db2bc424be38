"""Core bench: Magic's extracted pa_core with the predriver, network and 50 ohm at the highest VCASC."""
import sys

from pa import measure, sim

TOP_CODE = 63
HIGHEST_TRIM = 15
# CONTROL RUN
BIAS_ON_S = 100e-9
CONTROL_S = 8e-6
SETTLED_V = 0.002
# CARRIER RUN
SETTLE_S = 80e-9
PERIODS = 20
PROBES = ["v(xcore.mid)", "v(drain)", "v(vcasc)", "v(out)", "v(vss)"]


def control_deck(corner, parts):
    vdd, vddh = corner.vdd, corner.vddh
    return f"""core bench: cascode gate at code {TOP_CODE}, trim {HIGHEST_TRIM}
{corner.header}
{parts}
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VCH SUPPLY 0 {vdd}
VBE BES 0 PWL(0 0 {BIAS_ON_S} 0 {BIAS_ON_S + 200e-12} {vdd})
RBE BES BIAS_EN 1k
VDR DRS 0 0
RDR DRS DRV 50
{sim.pin_sources("CODE", TOP_CODE, 6, vdd, ground="0")}
{sim.pin_sources("TRIM", HIGHEST_TRIM, 4, vdd, ground="0")}
XDAC CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3 BIAS_EN ISTR PD_H VDAC VTR
+ VDD VDDH 0 pa_dac
XAMP VDAC VTR VCASC VCASC IBIAS PD_H VDDH 0 pa_opamp
XBIAS PD_H IBIAS ISTR VDDH 0 pa_bias
XCORE DRV VCASC PD_H DRAIN VDD 0 pa_core
XNET DRAIN OUT SUPPLY 0 network
RLOAD OUT 0 50
.save v(vcasc)
.control
set num_threads=1
option method=gear
tran 1n {CONTROL_S} 0 5n
set wr_singlescale
set wr_vecnames
wrdata control.txt v(vcasc)
.endc
.end
"""


def carrier_deck(corner, parts, vcasc):
    return sim.core_deck(corner, parts, vcasc, "carrier", PROBES, SETTLE_S, PERIODS,
                         f"core bench: carrier on at VCASC {vcasc:.4f} V")


def figures(corner, parts):
    """Top-code figures of the core at the VCASC that the DAC and buffer settle to."""
    control = sim.run(corner.folder, "control", control_deck(corner, parts), ["time", "v(vcasc)"])
    final = settled_gate(control)
    record = sim.run(corner.folder, "carrier", carrier_deck(corner, parts, final), ["time"] + PROBES)
    return carrier_figures(record, final)


def settled_gate(control):
    """VCASC over the control run's last 200 ns, which must lie within SETTLED_V of the 200 ns a
    microsecond earlier."""
    time, vcasc = control["time"], control["v(vcasc)"]
    final = measure.mean_over(time, vcasc, 5e6, time[-1], 1)
    earlier = measure.mean_over(time, vcasc, 5e6, time[-1] - 1e-6, 1)
    if abs(final - earlier) > SETTLED_V:
        raise measure.MeasureError(f"VCASC not settled: {earlier:.4f} V then {final:.4f} V")
    return final


def carrier_figures(record, vcasc):
    """Switch, drain and drain-gate peaks and output power over the carrier run's last periods, at `vcasc`."""
    time = record["time"]
    end = time[-1]
    window = end - PERIODS / sim.CARRIER_HZ
    power = measure.harmonic_power(time, record["v(out)"], 50.0, sim.CARRIER_HZ, end, PERIODS)
    return {
        "vds_switch_max_v": measure.peak(time, record["v(xcore.mid)"] - record["v(vss)"], window, end),
        "vcasc_v": vcasc,
        "vd_peak_v": measure.peak(time, record["v(drain)"], window, end),
        "vdg_peak_v": measure.peak(time, record["v(drain)"] - record["v(vcasc)"], window, end),
        "pout_dbm": measure.dbm(power),
    }


def main():
    corner = sim.Corner()
    for name, value in figures(corner, sim.cells(corner.netlist)).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Wake-up bench: enable to top code at the highest trim, sequencer in d_cosim.

A separate run, started settled at the same code and trim with the carrier on,
gives the final cascode gate voltage and output power.
"""
import math
import sys

import numpy as np

from pa import measure, sim

TOP_CODE = 63
HIGHEST_TRIM = 15
EN_RISE_S = 100e-9
# past 5 us after EN, and 20 more periods
RECORD_S = EN_RISE_S + 5.2e-6 + 22 / sim.CARRIER_HZ
REFERENCE_SETTLE_S = 300e-9
PERIODS = 20
TOLERANCE_V = 0.010
REFERENCE_PROBES = ["v(out)", "v(xpa.vcasc)"]
WAKE_PROBES = ["v(out)", "v(xpa.vcasc)", "v(drain)", "v(xpa.xcore.mid)"]


def wake_deck(corner):
    period = 1 / sim.CARRIER_HZ
    clock = 1 / 32e6
    vdd, vddh = corner.vdd, corner.vddh
    saved = " ".join(WAKE_PROBES)
    targets = "\n".join(f"RTG{bit} HIS TARGET{bit} 1k" for bit in range(6))
    trims = "\n".join(f"RTR{bit} HIS TRIM{bit} 1k" for bit in range(4))
    cosim = (sim.ROOT / "benches" / "sequencer_cosim.spice").read_text().replace("$ROOT", str(sim.ROOT))
    return f"""wakeup bench: enable to code {TOP_CODE}, trim {HIGHEST_TRIM}
{corner.header}
{sim.cells(corner.netlist)}
{sim.kit_cells(["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"])}
{cosim}
VDD VDD 0 {vdd}
VDDH VDDH 0 {vddh}
VCH SUPPLY 0 {vdd}
VCK CKS 0 PULSE(0 {vdd} 5n 200p 200p {clock / 2 - 200e-12} {clock})
RCK CKS CLK 50
VRS RSS 0 PWL(0 0 50n 0 50.2n {vdd})
RRS RSS RST_N 1k
VEN ENS 0 PWL(0 0 {EN_RISE_S} 0 {EN_RISE_S + 200e-12} {vdd})
REN ENS EN 1k
VHI HIS 0 {vdd}
{targets}
{trims}
VRF RFS 0 PULSE(0 {vdd} 0 60p 60p {period / 2 - 60e-12} {period})
RRF RFS RF_IN 50
XSEQ CLK RST_N EN TARGET0 TARGET1 TARGET2 TARGET3 TARGET4 TARGET5 BIAS_EN RF_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 READY VDD 0 pa_sequencer_cosim
XPA RF_IN RF_EN BIAS_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2 TRIM3
+ DRAIN VDD VDDH 0 pa_top
XNET DRAIN OUT SUPPLY 0 network
RLOAD OUT 0 50
.save {saved}
.control
set num_threads=1
option method=gear
tran 2p {RECORD_S} 0 22p
set wr_singlescale
set wr_vecnames
wrdata wakeup.txt {saved}
.endc
.end
"""


def main():
    corner = sim.Corner()
    reference = sim.run(corner.folder, "reference",
                        sim.top_deck(corner, "reference", TOP_CODE, HIGHEST_TRIM, corner.vdd, corner.vddh,
                                     corner.temp, REFERENCE_SETTLE_S, PERIODS, REFERENCE_PROBES),
                        ["time"] + REFERENCE_PROBES)
    wake = sim.run(corner.folder, "wakeup", wake_deck(corner), ["time"] + WAKE_PROBES)

    f0 = sim.CARRIER_HZ
    end = reference["time"][-1]
    final_vcasc = measure.mean_over(reference["time"], reference["v(xpa.vcasc)"], f0, end, PERIODS)
    final_power = measure.harmonic_power(reference["time"], reference["v(out)"], 50.0, f0, end, PERIODS)
    last = reference["time"] >= end - PERIODS / f0
    ripple = np.ptp(reference["v(xpa.vcasc)"][last])

    time = wake["time"]
    ends, average = measure.period_average(time, wake["v(xpa.vcasc)"], f0, EN_RISE_S, time[-1])
    settle = measure.settling_time(ends, average, final_vcasc, TOLERANCE_V, EN_RISE_S)
    # a short run from the settled state: the 20 periods after the settling point
    window_end = min(EN_RISE_S + settle + PERIODS / f0, time[-1])
    woken_power = measure.harmonic_power(time, wake["v(out)"], 50.0, f0, window_end, PERIODS)
    end_power = measure.harmonic_power(time, wake["v(out)"], 50.0, f0, time[-1], PERIODS)
    stress_vds = measure.peak(time, wake["v(xpa.xcore.mid)"], 0.0, time[-1])
    stress_vdg = measure.peak(time, wake["v(drain)"] - wake["v(xpa.vcasc)"], 0.0, time[-1])

    print(f"settle_us = {settle * 1e6:.6g}")
    print(f"pout_dbm = {measure.dbm(end_power):.6g}")
    print(f"pout_err_db = {abs(10 * math.log10(woken_power / final_power)):.6g}")
    print(f"pout_ref_dbm = {measure.dbm(final_power):.6g}")
    print(f"vds_switch_max_v = {stress_vds:.6g}")
    print(f"vdg_cascode_max_v = {stress_vdg:.6g}")
    print(f"vcasc_final_v = {final_vcasc:.6g}")
    print(f"vcasc_ripple_mv = {ripple * 1e3:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"wakeup bench failed: {error}", file=sys.stderr)
        sys.exit(1)

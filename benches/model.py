"""Model bench: fit of model/pa_cascode.va to the drawn stack, then the model against the whole circuit."""
import math
import subprocess
import sys

import numpy as np

from pa import measure, model, sim

SOURCE = sim.ROOT / "model" / "pa_cascode.va"
# the trim code the trim bench finds at every corner, where a part runs
TRIM = 11
# Eight codes over the top 30 dB at trim 11. Power falls fastest at the bottom, where the
# cascode nears its threshold, so the codes crowd there. Code 12 lies 30 (tt), 24 (ss_cold),
# 33 (ss_hot) and 31 dB (ff_hot) below code 63; code 9 already 34 dB at tt. Codes 48 and 63
# straddle the knee.
CODES = [12, 14, 17, 21, 27, 36, 48, 63]
VCASC_PROBE = "v(xpa.vcasc)"

# DC RUNS
# the stack with its switch on, drain at the supply (saturation) and at 50 mV (triode)
SWEEP_TOP_V = 2.6
SWEEP_STEP_V = 0.01
TRIODE_V = 0.05

# RF RUNS
# The lowest RF point is where the saturated DC current is 1 mA, about 35 dB below the
# top code; the others step above it to past the top code, so that the fit spans the
# codes without reading the runs it is judged against.
START_A = 1e-3
RF_STEPS_V = [0.0, 0.04, 0.08, 0.13, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2]
RF_SETTLE_S = 80e-9
RF_PERIODS = 20
RF_PROBES = ["v(out)", "i(vch)"]
# Eq. 6.3: peak drain current over the supply current of the ideal stage
PEAK_OVER_SUPPLY = 2.862
# the saturation fit runs from a quarter of START_A to this share above the largest peak
FIT_HEADROOM = 1.5
# the compiled model must reproduce the fit's equations
AGREEMENT_DB = 0.01


def dc_deck(corner, parts, name, vdrain):
    return f"""model bench: stack with the switch on, drain at {vdrain} V, VCASC swept
{corner.header}
{parts}
VDD VDD 0 {corner.vdd}
* the last two inverters hold the switch gate at VDD
VDR DRV 0 {corner.vdd}
VPD PD_H 0 0
VC VCASC 0 0
VD DRAIN 0 {vdrain}
XCORE DRV VCASC PD_H DRAIN VDD 0 pa_core
.save i(vd) v(xcore.mid)
.control
set num_threads=1
dc VC 0 {SWEEP_TOP_V} {SWEEP_STEP_V}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vd) v(xcore.mid)
.endc
.end
"""


def dc_sweep(corner, parts, name, vdrain):
    vectors = ["v-sweep", "i(vd)", "v(xcore.mid)"]
    record = sim.run(corner.folder, name, dc_deck(corner, parts, name, vdrain), vectors)
    return record["v-sweep"], -record["i(vd)"], record["v(xcore.mid)"]


def rf_point(corner, parts, name, vcasc):
    """Output power and drain supply current (W, A) of the core, network and load at one VCASC."""
    text = sim.core_deck(corner, parts, vcasc, name, RF_PROBES, RF_SETTLE_S, RF_PERIODS,
                         f"model bench: core, network and load at VCASC {vcasc:.4f} V")
    record = sim.run(corner.folder, name, text, ["time"] + RF_PROBES)
    power, drain, _ = sim.code_figures(record, corner.vdd, periods=RF_PERIODS)
    return power, drain / corner.vdd


def model_deck(corner, card, osdi, points):
    sources = "\n".join(f"VC{index} VC{index} 0 {vcasc:.6f}\nN{index} VC{index} VDD POUT{index} IDD{index} IPK{index} 0 fit"
                        for index, vcasc in enumerate(points))
    saved = " ".join(f"v(pout{index}) v(idd{index})" for index in range(len(points)))
    return f"""model bench: pa_cascode at the fitted parameters
.temp {corner.temp}
VDD VDD 0 {corner.vdd}
{sources}
{card}
.control
pre_osdi {osdi}
set num_threads=1
op
set wr_singlescale
set wr_vecnames
wrdata model.txt {saved}
.endc
.end
"""


def compiled_model(corner, card, points):
    """Compile the Verilog-A source into the run folder and run it at each VCASC: (dBm, A) arrays."""
    osdi = corner.folder / "pa_cascode.osdi"
    if osdi.exists():
        osdi.unlink()
    compiled = subprocess.run(["openvaf", "--target_cpu", "generic", str(SOURCE), "-o", str(osdi)],
                              capture_output=True, text=True)
    (corner.folder / "openvaf.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not osdi.exists():
        raise sim.SimulationError(f"OpenVAF could not compile {SOURCE.name}, see openvaf.log")
    vectors = [f"v(pout{index})" for index in range(len(points))] + [f"v(idd{index})" for index in range(len(points))]
    record = sim.run(corner.folder, "model", model_deck(corner, card, osdi.name, points), vectors)
    power = np.array([record[f"v(pout{index})"][0] for index in range(len(points))])
    drain = np.array([record[f"v(idd{index})"][0] for index in range(len(points))])
    return power, drain


def main():
    corner = sim.Corner()
    parts = sim.cells(corner.netlist)
    vdd, temp = corner.vdd, corner.temp

    # DC RUNS
    vcasc, current, vmid = dc_sweep(corner, parts, "dc_saturation", vdd)
    triode_vcasc, triode_current, _ = dc_sweep(corner, parts, "dc_triode", TRIODE_V)
    if not current[-1] > START_A:
        raise model.FitError("the stack never reaches the starting current")
    start = float(np.interp(START_A, current, vcasc))

    # RF RUNS
    rf_vcasc = np.array([start + step for step in RF_STEPS_V])
    powers, supplies = [], []
    for index, point in enumerate(rf_vcasc):
        power, supply = rf_point(corner, parts, f"rf{index}", point)
        powers.append(power)
        supplies.append(supply)
    powers, supplies = np.array(powers), np.array(supplies)

    # FIT
    high = FIT_HEADROOM * PEAK_OVER_SUPPLY * float(np.max(supplies))
    rsw = model.switch_resistance(current, vmid, START_A / 4, high)
    vt, beta, n, theta, dc_error = model.fit_saturation(vcasc, current, rsw, temp, START_A / 4, high)
    device = model.Parameters(vt=vt, beta=beta, n=n, theta=theta, rsw=rsw)
    # Eq. 6.7 at the top RF point, where the drain current has saturated
    stack = model.stack_resistance(triode_vcasc, triode_current, TRIODE_V, float(rf_vcasc[-1]))
    rs = model.SERIES_OVER_STACK * stack
    # Eq. 6.3 and 6.8 give the start of V_EQ, Eq. 6.1 and 6.2 that of the ratio
    peak = PEAK_OVER_SUPPLY * float(np.max(supplies))
    ratio = peak / math.sqrt(2 * float(np.max(powers)) / model.LOAD_OHM)
    params, rf_errors = model.fit_network(device, rf_vcasc, powers, vdd, temp, rs, peak * rs, ratio)
    params = model.fit_efficiency(params, rf_vcasc, powers / (vdd * supplies), vdd, temp)

    # WHOLE CIRCUIT
    code_power, code_drain, code_vcasc = [], [], []
    for code in CODES:
        power, drain, gate = sim.output_and_gate_at_code(corner, code, TRIM, f"code{code}")
        code_power.append(power)
        code_drain.append(drain)
        code_vcasc.append(gate)
    code_dbm = np.array([measure.dbm(power) for power in code_power])
    vt_rep, v_fs, line_error = model.fit_line(CODES, code_vcasc)

    # THE COMPILED MODEL
    points = list(code_vcasc) + list(rf_vcasc)
    model_dbm, model_drain = compiled_model(corner, params.card("fit"), points)
    departure = largest_error(model_dbm[len(CODES):], model.dbm(model.output_power(params, rf_vcasc, vdd, temp)))
    if not departure <= AGREEMENT_DB:
        raise sim.SimulationError(f"the compiled model departs {departure:.3g} dB from the fit's equations")

    print(f"trim = {TRIM}")
    print(f"vdd_v = {vdd:.6g}")
    print(f"temp_c = {temp:.6g}")
    for line in code_lines(vdd, CODES, code_vcasc, code_power, code_drain, model_dbm, model_drain):
        print(line)
    for index, (point, power) in enumerate(zip(rf_vcasc, powers)):
        print(f"rf{index}_vcasc_v = {point:.6g}")
        print(f"rf{index}_pout_dbm = {measure.dbm(power):.6g}")
    print(f"dc_fit_err_max_pct = {100 * dc_error:.4g}")
    print(f"rf_fit_err_max_db = {np.max(np.abs(rf_errors)):.4g}")
    print(f"stack_ohm = {stack:.6g}")
    print(f"line_err_max_mv = {1e3 * line_error:.4g}")
    for line in model.printed_figures(params, vt_rep, v_fs):
        print(line)
    print(f"err_max_db = {largest_error(model_dbm[:len(CODES)], code_dbm):.4g}")


def largest_error(modelled_dbm, transistor_dbm):
    """The largest model less transistor power (dB) of either sign, over the codes that both give."""
    modelled_dbm, transistor_dbm = np.asarray(modelled_dbm, dtype=float), np.asarray(transistor_dbm, dtype=float)
    if modelled_dbm.shape != transistor_dbm.shape or not modelled_dbm.size:
        raise measure.MeasureError("the model and the transistors give different codes")
    return float(np.max(np.abs(modelled_dbm - transistor_dbm)))


def code_lines(vdd, codes, gates, powers, drains, model_dbm, model_drain):
    """The printed lines at each code: the whole circuit's VCASC (V), output and drain power (W)
    beside the compiled model's output power (dBm) and drain current (A)."""
    lines = []
    for code, gate, power, drain, modelled, modelled_drain in zip(codes, gates, powers, drains, model_dbm,
                                                                  model_drain):
        lines += [f"vcasc_code{code}_v = {gate:.6g}",
                  f"pout_code{code}_dbm = {measure.dbm(power):.6g}",
                  f"model_code{code}_dbm = {modelled:.6g}",
                  f"de_code{code}_pct = {measure.drain_efficiency(power, drain):.4g}",
                  f"model_de_code{code}_pct = {model.efficiency_pct(modelled, vdd, modelled_drain):.4g}"]
    return lines


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, model.FitError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)

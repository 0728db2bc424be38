"""Trim bench: trim search at 1.8 V and 27 C, then top code at the corner."""
import math
import sys

import numpy as np

from pa import measure, sim, trim

PERIODS = sim.PERIODS
TOP_CODE = 63
MIDDLE_TRIM = 8
VECTORS = ["time", "v(out)", "v(drain)", "i(vch)", "i(vdd)", "i(vddh)", "v(xpa.vcasc)", "v(xpa.xcore.gate)", "v(vss)"]


def deck(corner, name, code, trim_code, vdd, vddh, temp, tolerance=None):
    return sim.top_deck(corner, name, code, trim_code, vdd, vddh, temp, sim.SETTLE_S, PERIODS, VECTORS[1:],
                        tolerance)


def turn_on_voltage(time, gate, drain, level, t_start):
    """Mean drain voltage where the gate crosses level rising, after t_start."""
    selected = time >= t_start
    time, gate, drain = time[selected], gate[selected], drain[selected]
    below = gate[:-1] < level
    rising = np.nonzero(below & (gate[1:] >= level))[0]
    if len(rising) == 0:
        raise measure.MeasureError("the gate never crosses its level rising")
    share = (level - gate[rising]) / (gate[rising + 1] - gate[rising])
    at_crossing = drain[rising] + share * (drain[rising + 1] - drain[rising])
    return float(np.mean(at_crossing))


def figures(record, vdd, vddh):
    time = record["time"]
    end = time[-1]
    f0 = sim.CARRIER_HZ
    fundamental, drain, averages = sim.code_figures(record, vdd, ["v(xpa.vcasc)"], PERIODS)
    second = measure.harmonic_power(time, record["v(out)"], 50.0, f0, end, PERIODS, order=2)
    third = measure.harmonic_power(time, record["v(out)"], 50.0, f0, end, PERIODS, order=3)
    driver = vdd * -measure.mean_over(time, record["i(vdd)"], f0, end, PERIODS)
    control = vddh * -measure.mean_over(time, record["i(vddh)"], f0, end, PERIODS)
    # drain and switch gate on the die's ground, behind the VSS bonds
    drain_die = record["v(drain)"] - record["v(vss)"]
    return {
        "pout_dbm": measure.dbm(fundamental),
        "de_pct": measure.drain_efficiency(fundamental, drain),
        "h2_dbc": 10 * math.log10(second / fundamental),
        "h3_dbc": 10 * math.log10(third / fundamental),
        "p_vdd_mw": driver * 1e3,
        "p_vddh_mw": control * 1e3,
        "p_ctrl_mw": (driver + control) * 1e3,
        "i_vdd_ma": driver / vdd * 1e3,
        "i_choke_ma": drain / vdd * 1e3,
        "i_vddh_ma": control / vddh * 1e3,
        "vd_peak_v": measure.peak(time, drain_die, time[0], end),
        "vd_turnon_v": turn_on_voltage(time, record["v(xpa.xcore.gate)"] - record["v(vss)"], drain_die, vdd / 2,
                                       end - PERIODS / f0),
        "vcasc_v": averages["v(xpa.vcasc)"],
    }


def main():
    corner = sim.Corner()
    readings = {}

    def search_power(trim_code):
        if trim_code not in readings:
            name = f"search{trim_code}"
            text = deck(corner, name, trim.CRITERION_CODE, trim_code, 1.8, 3.3, 27)
            record = sim.run(corner.folder, name, text, VECTORS)
            readings[trim_code] = figures(record, 1.8, 3.3)["pout_dbm"]
            print(f"search: trim {trim_code} gives {readings[trim_code]:.3f} dBm at code {trim.CRITERION_CODE}, "
                  f"1.8 V, 27 C", file=sys.stderr)
        return readings[trim_code]

    code, _ = trim.search(search_power)
    step = criterion_step(code, search_power)

    # efficiency, supply power and the harmonics, at the default charge tolerance
    final = sim.run(corner.folder, "final", deck(corner, "final", TOP_CODE, code, corner.vdd, corner.vddh,
                                                 corner.temp, sim.DEFAULT_CHARGE_TOLERANCE), VECTORS)
    untrimmed = sim.run(corner.folder, "untrimmed",
                        deck(corner, "untrimmed", TOP_CODE, MIDDLE_TRIM, corner.vdd, corner.vddh, corner.temp),
                        VECTORS)
    for line in report(figures(final, corner.vdd, corner.vddh), figures(untrimmed, corner.vdd, corner.vddh),
                       code, step):
        print(line)


def criterion_step(code, read_dbm):
    """The criterion's rise from the trim code below `code` (from trim 0 to 1 at trim 0), which
    must stay above the reading error."""
    lower = max(code - 1, 0)
    return read_dbm(lower + 1) - read_dbm(lower)


def report(final, untrimmed, code, step):
    """The printed lines: the figures at the trim found, the untrimmed power, the trim and its step."""
    result = dict(final)
    result["pout_untrimmed_dbm"] = untrimmed["pout_dbm"]
    result["trim_code"] = code
    result["trim_step_db"] = step
    return [f"{name} = {value:.6g}" for name, value in result.items()]

if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Trim bench: trim search at 1.8 V and 27 C, then top code at the corner."""
import math
import sys

from pa import measure, sim, trim

# high enough that the cascode stays out of its knee, so ss_hot at 1.62 V keeps 12.3 dBm
TARGET_DBM = 14.3
SETTLE_S = 100e-9
PERIODS = 20
TOP_CODE = 63
MIDDLE_TRIM = 8
VECTORS = ["time", "v(out)", "v(drain)", "i(vch)", "i(vdd)", "i(vddh)", "v(xpa.vcasc)"]


def deck(corner, name, trim_code, vdd, vddh, temp):
    return sim.top_deck(corner, name, TOP_CODE, trim_code, vdd, vddh, temp, SETTLE_S, PERIODS, VECTORS[1:])


def figures(record, vdd, vddh):
    time = record["time"]
    end = time[-1]
    f0 = sim.CARRIER_HZ
    fundamental = measure.harmonic_power(time, record["v(out)"], 50.0, f0, end, PERIODS)
    second = measure.harmonic_power(time, record["v(out)"], 50.0, f0, end, PERIODS, order=2)
    drain = vdd * -measure.mean_over(time, record["i(vch)"], f0, end, PERIODS)
    driver = vdd * -measure.mean_over(time, record["i(vdd)"], f0, end, PERIODS)
    control = vddh * -measure.mean_over(time, record["i(vddh)"], f0, end, PERIODS)
    return {
        "pout_dbm": measure.dbm(fundamental),
        "de_pct": measure.drain_efficiency(fundamental, drain),
        "h2_dbc": 10 * math.log10(second / fundamental),
        "p_vdd_mw": driver * 1e3,
        "p_vddh_mw": control * 1e3,
        "p_ctrl_mw": (driver + control) * 1e3,
        "vd_peak_v": measure.peak(time, record["v(drain)"], time[0], end),
        "vcasc_v": measure.mean_over(time, record["v(xpa.vcasc)"], f0, end, PERIODS),
    }


def main():
    corner = sim.Corner()

    def search_power(code):
        text = deck(corner, f"search{code}", code, 1.8, 3.3, 27)
        record = sim.run(corner.folder, f"search{code}", text, VECTORS)
        power = figures(record, 1.8, 3.3)["pout_dbm"]
        print(f"search: trim {code} gives {power:.3f} dBm at 1.8 V, 27 C", file=sys.stderr)
        return power

    code, _ = trim.search(search_power, TARGET_DBM)
    final = sim.run(corner.folder, "final", deck(corner, "final", code, corner.vdd, corner.vddh, corner.temp), VECTORS)
    untrimmed = sim.run(corner.folder, "untrimmed",
                        deck(corner, "untrimmed", MIDDLE_TRIM, corner.vdd, corner.vddh, corner.temp), VECTORS)
    result = figures(final, corner.vdd, corner.vddh)
    result["pout_untrimmed_dbm"] = figures(untrimmed, corner.vdd, corner.vddh)["pout_dbm"]
    result["trim_code"] = code
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError, trim.TrimError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)

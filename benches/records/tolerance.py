"""Tolerance record: seeded samples of the board's parts.

Every inductor of benches/network.spice within ±2% and every capacitor below 10 pF within
±0.05 pF, uniform over each band, the network rewritten from the shipped file's values for
each sample. Per sample: at ff_hot, code 63 and trim 15, the drain-gate peak and H2 and H3
at the load; at ss_hot, output power at code 63 at the trimmed code, and the rise from
code 54 to code 63 at trim 15. The trim code is a property of the die, set on the tester's
board, so it is searched once on the shipped network (the trim bench's search) and held.

Usage: tolerance.py FOLDER RECORD [SAMPLES]
"""
import pathlib
import time as clock

import numpy as np

from pa import records, sim

SEED = 915
SAMPLES = 20
TOP_CODE = 63
RISE_FROM = 54
HIGHEST_TRIM = 15
STRESS_CORNER = "ff_hot"
POWER_CORNER = "ss_hot"
# (figure, worst sense)
WORST = [("vdg_max_v", "max"), ("h2_dbc", "max"), ("h3_dbc", "max"), ("pout_trimmed_dbm", "min"),
         ("rise_54_63_db", "min")]


def samples(shipped, count, seed=SEED):
    """[(label, {part: value})]: the shipped values, then `count` seeded samples."""
    parts = records.board_parts(shipped)
    rng = np.random.default_rng(seed)
    drawn = [("shipped", {})]
    drawn += [(f"s{index:02d}", records.tolerance_sample(parts, rng)) for index in range(1, count + 1)]
    return parts, drawn


def deviation(parts, values):
    """The sample's parts against the shipped values: inductors in %, capacitors in fF."""
    words = []
    for name in sorted(values):
        kind, _, _, shipped = parts[name]
        if kind == "L":
            words.append(f"{name} {100 * (values[name] / shipped - 1):+.2f}%")
        else:
            words.append(f"{name} {1e15 * (values[name] - shipped):+.1f}fF")
    return " ".join(words) or "as shipped"


def sample_figures(ff_top, ss_trimmed, ss_rise_from, ss_top, ff_vdd, ss_vdd):
    """The record's figures of one sample from its four runs."""
    stress = records.settled_figures(ff_top, ff_vdd)
    return {
        "vdg_max_v": stress["vdg_max_v"],
        "h2_dbc": stress["h2_dbc"],
        "h3_dbc": stress["h3_dbc"],
        "pout_trimmed_dbm": records.settled_figures(ss_trimmed, ss_vdd)["pout_dbm"],
        "rise_54_63_db": (records.settled_figures(ss_top, ss_vdd)["pout_dbm"]
                          - records.settled_figures(ss_rise_from, ss_vdd)["pout_dbm"]),
    }


def main(folder, output, count=SAMPLES):
    started = clock.time()
    try:
        count = int(count)
    except ValueError:
        raise records.RecordError(f"not a count of samples: {count!r}") from None
    folder = pathlib.Path(folder)
    shipped = (sim.ROOT / "benches" / "network.spice").read_text()
    parts, drawn = samples(shipped, count)
    stress = records.kit_corner(STRESS_CORNER, folder / STRESS_CORNER)
    power = records.kit_corner(POWER_CORNER, folder / POWER_CORNER)
    code, readings = records.trimmed_code(power)

    jobs = []
    for label, values in drawn:
        network = records.rewrite_board(shipped, values)
        ff = records.with_board(stress, network, folder=folder / label / STRESS_CORNER)
        ss = records.with_board(power, network, folder=folder / label / POWER_CORNER)
        # harmonics at the default charge tolerance, as the trim bench's
        jobs += [records.settled_job(ff, "top", TOP_CODE, HIGHEST_TRIM, charge_tolerance=sim.DEFAULT_CHARGE_TOLERANCE),
                 records.settled_job(ss, "trimmed", TOP_CODE, code),
                 records.settled_job(ss, "rise_from", RISE_FROM, HIGHEST_TRIM),
                 records.settled_job(ss, "top", TOP_CODE, HIGHEST_TRIM)]
    results = records.run_all(jobs)

    search_text = ", ".join(f"trim {trim_code} {value:.3f} dBm" for trim_code, value in readings.items())
    lines = [records.header("tolerance", "benches/records/tolerance.py", "benches/network.spice with each "
                            "sample's parts, and benches/package.spice"),
             f"# {count} samples, numpy default_rng seed {SEED}, drawn in the order of the part names; inductors "
             f"within ±{records.INDUCTOR_SHARE * 100:g}%, capacitors below {records.SMALL_CAPACITOR * 1e12:g} pF "
             f"within ±{records.CAPACITOR_STEP * 1e15:g} fF, uniform; the parts' losses as shipped",
             f"# {STRESS_CORNER}: code {TOP_CODE}, trim {HIGHEST_TRIM}: drain-gate peak, H2 and H3 at the 50 ohm load; "
             f"{POWER_CORNER}: power at code {TOP_CODE} and trim {code}, rise from code {RISE_FROM} to {TOP_CODE} "
             f"at trim {HIGHEST_TRIM}; settled runs, figures over the last 20 periods",
             f"# trim code {code}: the trim bench's search on the shipped network at {records.TRIM_VDD} V, "
             f"{records.TRIM_VDDH} V and {records.TRIM_TEMP} C on {POWER_CORNER}'s process ({search_text}), held "
             f"for every sample"]
    figures = {}
    for index, (label, values) in enumerate(drawn):
        result = sample_figures(*results[4 * index:4 * index + 4], stress.vdd, power.vdd)
        figures[label] = result
        lines.append(f"{label}: " + ", ".join(f"{name} = {value:.4f}" for name, value in result.items())
                     + f"; {deviation(parts, values)}")
    seeded = {label: result for label, result in figures.items() if label != "shipped"}
    for name, sense in WORST:
        label, value = records.worst_of({label: result[name] for label, result in seeded.items()}, sense)
        lines.append(f"worst {name} = {value:.4f} ({label}; shipped {figures['shipped'][name]:.4f})")
    records.finish(output, lines, started, f", {len(jobs) + len(readings)} runs")


if __name__ == "__main__":
    records.command("tolerance", main, "FOLDER RECORD [SAMPLES]")

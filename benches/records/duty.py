"""Duty record: RF_IN high for 45, 50 and 55% of the period.

ff_hot at top code and trim 15 for stress, power and drain efficiency; ss_hot at top code
and the trim code that the trim bench's search finds (run here) for power and efficiency.

Usage: duty.py FOLDER RECORD
"""
import concurrent.futures
import pathlib
import time as clock

from pa import records, sim, trim

DUTIES = [0.45, 0.50, 0.55]
TOP_CODE = 63
HIGHEST_TRIM = 15
STRESS_CORNER = "ff_hot"
POWER_CORNER = "ss_hot"


def main(folder, output):
    started = clock.time()
    folder = pathlib.Path(folder)
    stress = records.kit_corner(STRESS_CORNER, folder / STRESS_CORNER)
    power = records.kit_corner(POWER_CORNER, folder / POWER_CORNER)
    # efficiency at the default charge tolerance, as the trim bench's
    tolerance = sim.DEFAULT_CHARGE_TOLERANCE
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(records.trimmed_code, power)
        stress_jobs = pool.submit(records.run_all, [
            records.settled_job(stress, f"duty{round(duty * 100)}", TOP_CODE, HIGHEST_TRIM, duty, tolerance)
            for duty in DUTIES])
        code, readings = search.result()
        stress_records = stress_jobs.result()
    power_records = records.run_all([
        records.settled_job(power, f"duty{round(duty * 100)}_trim{code}", TOP_CODE, code, duty, tolerance)
        for duty in DUTIES])

    lines = [records.header("duty", "benches/records/duty.py"),
             "# RF_IN: sim.carrier's smooth square wave (48 ps edges) from 50 ohm, high for the duty of each period; "
             "settled runs, figures over the last 20 periods",
             f"# {STRESS_CORNER}: code {TOP_CODE}, trim {HIGHEST_TRIM}; {POWER_CORNER}: code {TOP_CODE} at the trim "
             f"code of the trim bench's search, run here at {records.TRIM_VDD} V, {records.TRIM_VDDH} V and "
             f"{records.TRIM_TEMP} C on {POWER_CORNER}'s process with 50% duty"]
    stress_figures = {}
    for duty, record in zip(DUTIES, stress_records):
        result = records.settled_figures(record, stress.vdd)
        stress_figures[duty] = result
        lines.append(f"{STRESS_CORNER} duty {duty * 100:.0f}% trim {HIGHEST_TRIM}: pout_dbm = {result['pout_dbm']:.3f}, "
                     f"de_pct = {result['de_pct']:.2f}, vdg_max_v = {result['vdg_max_v']:.4f}, "
                     f"vds_max_v = {result['vds_max_v']:.4f}")
    search_text = ", ".join(f"trim {trim_code} {value:.3f} dBm" for trim_code, value in readings.items())
    lines.append(f"{POWER_CORNER} trim search at code {trim.CRITERION_CODE} (target {trim.TARGET_DBM} dBm): "
                 f"{search_text}; trim code {code}")
    power_figures = {}
    for duty, record in zip(DUTIES, power_records):
        result = records.settled_figures(record, power.vdd)
        power_figures[duty] = result
        lines.append(f"{POWER_CORNER} duty {duty * 100:.0f}% trim {code}: pout_dbm = {result['pout_dbm']:.3f}, "
                     f"de_pct = {result['de_pct']:.2f}")
    for name, sense, figures in [("vdg_max_v", "max", stress_figures), ("vds_max_v", "max", stress_figures),
                                 ("pout_dbm", "min", power_figures), ("de_pct", "min", power_figures)]:
        duty, value = records.worst_of({duty: result[name] for duty, result in figures.items()}, sense)
        corner = STRESS_CORNER if figures is stress_figures else POWER_CORNER
        lines.append(f"worst {name} = {value:.4g} at {corner}, duty {duty * 100:.0f}%")
    records.finish(output, lines, started)


if __name__ == "__main__":
    records.command("duty", main)

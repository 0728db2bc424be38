"""Crossing-stress record: ff transistors with high resistors and capacitors against ff_hot.

ff_rc_high (ff, res and cap high, 1.98 V, VDDH 3.6 V, 85 C; benches/crossings/crossings.toml)
lowers V_FS and with it VCASC at top code, which raises the cascode's drain-gate voltage.
Settled runs at trim 15, codes 63 and 54, at that crossing and at ff_hot.

Usage: crossing_stress.py FOLDER RECORD
"""
import pathlib
import time as clock

from pa import records, sim

CORNERS = ["ff_rc_high", "ff_hot"]
CODES = [63, 54]
HIGHEST_TRIM = 15
DRAIN_GATE_MAX_V = 5.5


def main(folder, output):
    started = clock.time()
    folder = pathlib.Path(folder)
    corners = [records.kit_corner(name, folder / name) for name in CORNERS]
    # stress at the default charge tolerance
    jobs = [records.settled_job(corner, f"code{code}", code, HIGHEST_TRIM,
                                charge_tolerance=sim.DEFAULT_CHARGE_TOLERANCE)
            for corner in corners for code in CODES]
    results = iter(records.run_all(jobs))
    lines = [records.header("crossing-stress", "benches/records/crossing_stress.py"),
             f"# settled runs at trim {HIGHEST_TRIM}, VCASC over the last 20 periods, peaks over the last 22; "
             f"drain-gate limit {DRAIN_GATE_MAX_V} V"]
    figures = {}
    for corner in corners:
        for code in CODES:
            result = records.settled_figures(next(results), corner.vdd)
            figures[corner.name, code] = result
            lines.append(f"{corner.name} ({corner.vdd} V, VDDH {corner.vddh} V, {corner.temp:g} C) code {code}: "
                         f"vcasc_v = {result['vcasc_v']:.4f}, vdg_max_v = {result['vdg_max_v']:.4f}, "
                         f"vds_max_v = {result['vds_max_v']:.4f}, pout_dbm = {result['pout_dbm']:.3f}")
    crossing, reference = CORNERS
    for code in CODES:
        lines.append(f"{crossing} against {reference}, code {code}: "
                     f"vcasc {1e3 * (figures[crossing, code]['vcasc_v'] - figures[reference, code]['vcasc_v']):+.1f} mV, "
                     f"drain-gate peak {1e3 * (figures[crossing, code]['vdg_max_v'] - figures[reference, code]['vdg_max_v']):+.1f} mV")
    _, highest = records.worst_of({key: result["vdg_max_v"] for key, result in figures.items()}, "max")
    lines.append(f"highest drain-gate peak {highest:.4f} V: "
                 f"{'met' if highest <= DRAIN_GATE_MAX_V else 'MISSED'} (at most {DRAIN_GATE_MAX_V} V)")
    records.finish(output, lines, started)


if __name__ == "__main__":
    records.command("crossing_stress", main)

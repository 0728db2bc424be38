"""Package record: the board without the package and pad against the assumed package.

ss_hot, code 63, trim 15, settled. Without the package, every bond of benches/package.spice
is 1 fH and the pad's capacitance is left out; the bonds' resistances stay.

Usage: package.py FOLDER RECORD
"""
import pathlib
import time as clock

from pa import records, sim

CORNER = "ss_hot"
TOP_CODE = 63
HIGHEST_TRIM = 15
NO_BOND_H = 1e-15
PROBES = records.SETTLED_PROBES + ["v(vdd)"]


def without_package(shipped):
    """benches/package.spice with every inductor at 1 fH and every capacitor left out."""
    parts = records.board_parts(shipped)
    values = {name: NO_BOND_H for name, part in parts.items() if part[0] == "L"}
    values.update({name: None for name, part in parts.items() if part[0] == "C"})
    return records.rewrite_board(shipped, values)


def supply_swings(record):
    """Peak-to-peak of the die's VSS and of VDD - VSS over the record, in mV."""
    vss = record["v(vss)"]
    across = record["v(vdd)"] - vss
    return {"vss_pp_mv": 1e3 * float(vss.max() - vss.min()), "vdd_vss_pp_mv": 1e3 * float(across.max() - across.min())}


def main(folder, output):
    started = clock.time()
    folder = pathlib.Path(folder)
    shipped = (sim.ROOT / "benches" / "package.spice").read_text()
    corner = records.kit_corner(CORNER, folder / "assumed")
    bare = records.with_board(corner, package=without_package(shipped), folder=folder / "none")
    jobs = []
    for variant in (corner, bare):
        # efficiency at the default charge tolerance, as the trim bench's
        text = sim.top_deck(variant, "top", TOP_CODE, HIGHEST_TRIM, variant.vdd, variant.vddh, variant.temp,
                            sim.SETTLE_S, sim.PERIODS, PROBES, sim.DEFAULT_CHARGE_TOLERANCE)
        jobs.append((variant.folder, "top", text, ["time"] + PROBES))
    assumed, none = records.run_all(jobs)
    lines = [records.header("package", "benches/records/package.py"),
             f"# {CORNER}, code {TOP_CODE}, trim {HIGHEST_TRIM}, settled; power and efficiency over the last 20 periods, "
             "swings and peaks over the last 22; swings on the die behind the bonds"]
    figures = {}
    for name, record in (("no package", none), ("assumed package", assumed)):
        result = records.settled_figures(record, corner.vdd)
        result.update(supply_swings(record))
        figures[name] = result
        lines.append(f"{name}: pout_dbm = {result['pout_dbm']:.3f}, de_pct = {result['de_pct']:.2f}, "
                     f"vdg_max_v = {result['vdg_max_v']:.4f}, h2_dbc = {result['h2_dbc']:.2f}, "
                     f"h3_dbc = {result['h3_dbc']:.2f}, vss_pp_mv = {result['vss_pp_mv']:.1f}, "
                     f"vdd_vss_pp_mv = {result['vdd_vss_pp_mv']:.1f}")
    lines.append(f"package against none: pout {figures['assumed package']['pout_dbm'] - figures['no package']['pout_dbm']:+.3f} dB, "
                 f"de {figures['assumed package']['de_pct'] - figures['no package']['de_pct']:+.2f} points")
    records.finish(output, lines, started)


if __name__ == "__main__":
    records.command("package", main)

"""Sweep bench: output power over the codes at the highest trim."""
import sys

from pa import measure, sim

# the specification's rise is between consecutive codes of these; code 1 is for the range
RISE_CODES = [0, 9, 18, 27, 36, 45, 54, 63]
CODES = sorted(set(RISE_CODES) | {1})
# the highest trim only: code 1 sits highest there and the top codes are flattest, so
# both the range and the smallest rise are at their worst
TRIMS = [15]
BACKOFF_DB = 6.0


def main():
    corner = sim.Corner()
    found = {}
    for trim_code in TRIMS:
        powers = {code: measure.dbm(sim.output_at_code(corner, code, trim_code)[0]) for code in CODES}
        figures = trim_figures(powers)
        # the drain current for efficiency, at the default charge tolerance
        power, drain = sim.output_at_code(corner, figures["backoff_code"], trim_code, f"backoff_trim{trim_code}",
                                          sim.DEFAULT_CHARGE_TOLERANCE)
        figures["de_backoff_pct"] = measure.drain_efficiency(power, drain)
        found[trim_code] = (powers, figures)
    for line in report(found):
        print(line)


def trim_figures(powers):
    """Range, smallest rise, rise of the top codes and the back-off code at one trim, from {code: dBm}."""
    return {
        "range_db": powers[63] - powers[1],
        "rise_min_db": measure.smallest_rise(RISE_CODES, [powers[code] for code in RISE_CODES]),
        "rise_top_db": powers[63] - powers[54],
        "backoff_code": measure.backoff_code(CODES, [powers[code] for code in CODES], BACKOFF_DB),
    }


def report(found):
    """The printed lines from {trim: ({code: dBm}, trim_figures with de_backoff_pct)}: each trim's
    figures, then the worst over the trims."""
    lines = []
    for trim_code, (powers, figures) in found.items():
        lines += [f"pout_trim{trim_code}_code{code}_dbm = {powers[code]:.6g}" for code in CODES]
        lines += [f"range_trim{trim_code}_db = {figures['range_db']:.6g}",
                  f"rise_min_trim{trim_code}_db = {figures['rise_min_db']:.6g}",
                  f"rise_top_trim{trim_code}_db = {figures['rise_top_db']:.6g}",
                  f"backoff_code_trim{trim_code} = {figures['backoff_code']}"]
    for name in ["range_db", "rise_min_db", "de_backoff_pct"]:
        lines.append(f"{name} = {measure.worst([figures[name] for _, figures in found.values()], 'min'):.6g}")
    return lines


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)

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
    ranges, rises, backoff = [], [], []
    for trim_code in TRIMS:
        powers = {code: measure.dbm(sim.output_at_code(corner, code, trim_code)[0]) for code in CODES}
        for code in CODES:
            print(f"pout_trim{trim_code}_code{code}_dbm = {powers[code]:.6g}")
        ranges.append(powers[63] - powers[1])
        rises.append(measure.smallest_rise(RISE_CODES, [powers[code] for code in RISE_CODES]))
        code = measure.backoff_code(CODES, [powers[code] for code in CODES], BACKOFF_DB)
        # the drain current for efficiency, at the default charge tolerance
        power, drain = sim.output_at_code(corner, code, trim_code, f"backoff_trim{trim_code}",
                                          sim.DEFAULT_CHARGE_TOLERANCE)
        backoff.append(measure.drain_efficiency(power, drain))
        print(f"range_trim{trim_code}_db = {ranges[-1]:.6g}")
        print(f"rise_min_trim{trim_code}_db = {rises[-1]:.6g}")
        print(f"rise_top_trim{trim_code}_db = {powers[63] - powers[54]:.6g}")
        print(f"backoff_code_trim{trim_code} = {code}")
    print(f"range_db = {measure.worst(ranges, 'min'):.6g}")
    print(f"rise_min_db = {measure.worst(rises, 'min'):.6g}")
    print(f"de_backoff_pct = {measure.worst(backoff, 'min'):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"sweep bench failed: {error}", file=sys.stderr)
        sys.exit(1)

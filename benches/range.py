"""Range bench: output power at codes 1 and 63 at the highest trim, for the mismatch run."""
import sys

from pa import measure, sim

HIGHEST_TRIM = 15


def main():
    corner = sim.Corner()
    bottom = measure.dbm(sim.output_at_code(corner, 1, HIGHEST_TRIM)[0])
    top = measure.dbm(sim.output_at_code(corner, 63, HIGHEST_TRIM)[0])
    print(f"pout_code1_dbm = {bottom:.6g}")
    print(f"pout_code63_dbm = {top:.6g}")
    print(f"range_db = {top - bottom:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)

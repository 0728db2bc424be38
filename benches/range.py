"""Range bench: output power at codes 1 and 63 at the highest trim, for the mismatch run."""
import sys

from pa import measure, sim

HIGHEST_TRIM = 15


def main():
    corner = sim.Corner()
    bottom = sim.output_at_code(corner, 1, HIGHEST_TRIM)[0]
    top = sim.output_at_code(corner, 63, HIGHEST_TRIM)[0]
    for name, value in figures(bottom, top).items():
        print(f"{name} = {value:.6g}")


def figures(bottom, top):
    """Output power (dBm) at codes 1 and 63 and the range between them, from powers in W."""
    return {
        "pout_code1_dbm": measure.dbm(bottom),
        "pout_code63_dbm": measure.dbm(top),
        "range_db": measure.dbm(top) - measure.dbm(bottom),
    }


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)

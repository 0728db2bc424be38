"""Range bench: output power at codes 1 and 63 at the highest trim, for the mismatch run."""
import sys

from pa import measure, sim

SETTLE_S = 150e-9
PERIODS = 20
HIGHEST_TRIM = 15
VECTORS = ["time", "v(out)"]


def power_dbm(corner, code):
    name = f"code{code}"
    text = sim.top_deck(corner, name, code, HIGHEST_TRIM, corner.vdd, corner.vddh, corner.temp,
                        SETTLE_S, PERIODS, VECTORS[1:])
    record = sim.run(corner.folder, name, text, VECTORS)
    time = record["time"]
    return measure.dbm(measure.harmonic_power(time, record["v(out)"], 50.0, sim.CARRIER_HZ, time[-1], PERIODS))


def main():
    corner = sim.Corner()
    bottom = power_dbm(corner, 1)
    top = power_dbm(corner, 63)
    print(f"pout_code1_dbm = {bottom:.6g}")
    print(f"pout_code63_dbm = {top:.6g}")
    print(f"range_db = {top - bottom:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, measure.MeasureError) as error:
        print(f"range bench failed: {error}", file=sys.stderr)
        sys.exit(1)

"""Sweep bench: output power over the codes at the highest trim."""
import math
import sys

from pa import measure, sim

SETTLE_S = 150e-9
PERIODS = 20
CODES = [0, 1, 9, 18, 27, 36, 45, 54, 63]
# the highest trim only: code 1 sits highest there and the top codes are flattest, so
# both the range and the smallest rise are at their worst
TRIMS = [15]
BACKOFF_DB = 6.0
# below this code the output is over 20 dB down, where the looser charge tolerance misleads
LOOSE_CHARGE_FROM = 18
VECTORS = ["time", "v(out)", "i(vch)"]


def point(corner, code, trim_code, tolerance):
    name = f"code{code}_trim{trim_code}"
    text = sim.top_deck(corner, name, code, trim_code, corner.vdd, corner.vddh, corner.temp,
                        SETTLE_S, PERIODS, VECTORS[1:], tolerance)
    record = sim.run(corner.folder, name, text, VECTORS)
    time = record["time"]
    power = measure.harmonic_power(time, record["v(out)"], 50.0, sim.CARRIER_HZ, time[-1], PERIODS)
    drain = corner.vdd * -measure.mean_over(time, record["i(vch)"], sim.CARRIER_HZ, time[-1], PERIODS)
    return power, drain


def backoff_code(powers_dbm):
    """The swept code nearest 6 dB below top code, by interpolation in dB."""
    top = powers_dbm[CODES[-1]]
    goal = top - BACKOFF_DB
    for low, high in zip(CODES, CODES[1:]):
        if powers_dbm[low] <= goal <= powers_dbm[high]:
            share = (goal - powers_dbm[low]) / (powers_dbm[high] - powers_dbm[low])
            return round(low + share * (high - low))
    raise measure.MeasureError("no code lies 6 dB below top code")


def main():
    corner = sim.Corner()
    ranges, rises, backoff = [], [], []
    for trim_code in TRIMS:
        powers = {}
        for code in CODES:
            tolerance = sim.CHARGE_TOLERANCE if code >= LOOSE_CHARGE_FROM else sim.DEFAULT_CHARGE_TOLERANCE
            powers[code] = measure.dbm(point(corner, code, trim_code, tolerance)[0])
        for code in CODES:
            print(f"pout_trim{trim_code}_code{code}_dbm = {powers[code]:.6g}")
        ranges.append(powers[63] - powers[1])
        rises.append(min(powers[high] - powers[low] for low, high in zip(CODES, CODES[1:])))
        code = backoff_code(powers)
        # the drain current for efficiency, at the default charge tolerance
        power, drain = point(corner, code, trim_code, sim.DEFAULT_CHARGE_TOLERANCE)
        backoff.append(measure.drain_efficiency(power, drain))
        print(f"range_trim{trim_code}_db = {ranges[-1]:.6g}")
        print(f"rise_min_trim{trim_code}_db = {rises[-1]:.6g}")
        print(f"rise_top_trim{trim_code}_db = {powers[CODES[-1]] - powers[CODES[-2]]:.6g}")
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

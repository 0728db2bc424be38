"""Spectral and power measurements on ngspice transient records."""
import math
import pathlib
import re

import numpy as np


class MeasureError(ValueError):
    """A record that can't give the figure asked for."""


# RECORDS

def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the lower-case vector names, time first.
    Every name asked for must be present and every row complete.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path}: empty record")
    header = [name.lower() for name in header]
    width = len(header)
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == width])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed value: {error}") from error
    if len(data) != len(rows):
        raise MeasureError(f"{path}: {len(rows) - len(data)} incomplete rows")
    columns = {name: data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: missing vectors {', '.join(missing)}")
    time = columns[header[0]]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return columns


# a figure line: a name, '=' and a number; ngspice's meas may add 'from= 1e-9 to= 2e-9' and the like
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
FIGURE_VALUE = re.compile(r"^\s*(\S+)((?:\s+[A-Za-z]+=\s*\S+)*)\s*$")


def finite(text):
    """The finite number that `text` spells, or None."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def read_figures(path, names=()):
    """{name: value} of the `name = value` lines that a bench printed (command.log, run.log).

    Other lines are left alone. Fails on a file that can't be read or holds no figure, a
    figure line whose value is not a finite number, a name printed twice with different
    values, and a name of `names` that was not printed.
    """
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        name, rest = found.groups()
        parts = FIGURE_VALUE.match(rest)
        value = finite(parts.group(1)) if parts else None
        if value is None:
            raise MeasureError(f"{path}, line {number}: garbled figure {line.strip()!r}")
        if name in figures and figures[name] != value:
            raise MeasureError(f"{path}, line {number}: {name} printed as {figures[name]:g} and as {value:g}")
        figures[name] = value
    if not figures:
        raise MeasureError(f"{path}: no figures")
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return figures


def window(time, t_end, frequency, periods, points=256):
    """Uniform sample times over whole carrier periods ending at t_end."""
    if periods < 1 or points < 8:
        raise MeasureError("need at least one period and eight points a period")
    t_start = t_end - periods / frequency
    if t_start < time[0] - 1e-15 or t_end > time[-1] + 1e-15:
        raise MeasureError(
            f"window {t_start:.4g} to {t_end:.4g} s lies outside the record "
            f"{time[0]:.4g} to {time[-1]:.4g} s")
    count = periods * points
    return t_start + (np.arange(count) + 0.5) * (t_end - t_start) / count


def resample(time, values, grid):
    return np.interp(grid, time, values)


# SPECTRAL

def harmonic_amplitude(time, values, frequency, t_end, periods, order=1):
    """Peak amplitude of one harmonic by a single-bin DFT over whole periods."""
    if order < 1:
        raise MeasureError("harmonic order starts at 1")
    grid = window(time, t_end, frequency, periods)
    samples = resample(time, values, grid)
    phase = 2 * math.pi * order * frequency * grid
    in_phase = 2 * np.mean(samples * np.cos(phase))
    quadrature = 2 * np.mean(samples * np.sin(phase))
    return math.hypot(in_phase, quadrature)


def harmonic_power(time, voltage, resistance, frequency, t_end, periods, order=1):
    """Power of one harmonic of the voltage across a resistive load, in W."""
    if resistance <= 0:
        raise MeasureError("load resistance must be positive")
    amplitude = harmonic_amplitude(time, voltage, frequency, t_end, periods, order)
    return amplitude ** 2 / (2 * resistance)


def dbm(power):
    if power <= 0:
        raise MeasureError(f"power {power} W has no dBm value")
    return 10 * math.log10(power * 1e3)


# POWER

def mean_over(time, values, frequency, t_end, periods):
    grid = window(time, t_end, frequency, periods)
    return float(np.mean(resample(time, values, grid)))


def supply_power(time, voltage, current, frequency, t_end, periods):
    """Mean power delivered by a supply, current positive out of the supply."""
    grid = window(time, t_end, frequency, periods)
    return float(np.mean(resample(time, voltage, grid) * resample(time, current, grid)))


def drain_efficiency(output_power, drain_power):
    if drain_power <= 0:
        raise MeasureError(f"drain supply power {drain_power} W is not positive")
    return 100 * output_power / drain_power


# TIME

def period_average(time, values, frequency, t_start, t_end, points=64):
    """One-carrier-period moving average, each value labelled by its window's end.

    The ends run on a uniform grid from t_start to t_end.
    """
    period = 1 / frequency
    if t_start - period < time[0] - 1e-15 or t_end > time[-1] + 1e-15 or t_end <= t_start:
        raise MeasureError("averaging range lies outside the record")
    step = period / points
    grid = np.arange(t_start - period + step / 2, t_end, step)
    samples = resample(time, values, grid)
    cumulative = np.concatenate(([0.0], np.cumsum(samples)))
    average = (cumulative[points:] - cumulative[:-points]) / points
    ends = grid[points - 1:] + step / 2
    return ends, average


def settling_time(time, values, final, tolerance, t_start):
    """Time from t_start after which values stay within tolerance of final.

    Returns the delay in seconds. A record that is outside the band at its last
    sample has not settled and raises.
    """
    if tolerance <= 0:
        raise MeasureError("tolerance must be positive")
    selected = time >= t_start
    if not np.any(selected):
        raise MeasureError("no samples after the start time")
    outside = np.abs(values[selected] - final) > tolerance
    times = time[selected]
    if outside[-1]:
        raise MeasureError(
            f"not settled: last value {values[selected][-1]:.6g} against final {final:.6g}")
    if not np.any(outside):
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return float(times[last + 1] - t_start)


def peak(time, values, t_start, t_end):
    """Largest value between t_start and t_end (inclusive)."""
    selected = (time >= t_start) & (time <= t_end)
    if not np.any(selected):
        raise MeasureError("no samples in the peak window")
    return float(np.max(values[selected]))


def ever_above(values, level):
    """1 if any sample of a logic signal lies above `level`, else 0."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no samples, or a sample that is not a number")
    return int(np.max(values) > level)


def worst(values, sense):
    """The worst of several figures: 'min' for a floor, 'max' for a ceiling."""
    values = list(values)
    if not values:
        raise MeasureError("no figures to choose from")
    if any(value is None or math.isnan(value) for value in values):
        raise MeasureError("a figure is missing")
    if sense == "min":
        return min(values)
    if sense == "max":
        return max(values)
    raise MeasureError(f"unknown sense {sense}")


# POWER OVER THE CODES

def _code_powers(codes, powers_dbm):
    codes, powers = list(codes), [float(power) for power in powers_dbm]
    if len(codes) != len(powers) or len(codes) < 2:
        raise MeasureError("codes and powers must pair up, at least two of them")
    if any(high <= low for low, high in zip(codes, codes[1:])):
        raise MeasureError("codes must rise")
    if any(math.isnan(power) for power in powers):
        raise MeasureError("a power is missing")
    return codes, powers


def smallest_rise(codes, powers_dbm):
    """Smallest rise of power (dB) between consecutive codes, a fall counted negative."""
    codes, powers = _code_powers(codes, powers_dbm)
    return min(high - low for low, high in zip(powers, powers[1:]))


def backoff_code(codes, powers_dbm, backoff_db):
    """The code `backoff_db` below the last code's power, interpolated in dB between codes."""
    codes, powers = _code_powers(codes, powers_dbm)
    goal = powers[-1] - backoff_db
    for index in range(len(codes) - 1):
        low, high = powers[index], powers[index + 1]
        if low <= goal <= high and high > low:
            share = (goal - low) / (high - low)
            return round(codes[index] + share * (codes[index + 1] - codes[index]))
    raise MeasureError(f"no code lies {backoff_db} dB below the last code")


# STAIRCASES

def step_levels(time, values, hold, count, share=0.2):
    """Mean of each of `count` steps held `hold` seconds from t = 0, over its last `share`."""
    if hold <= 0 or not 0 < share <= 1:
        raise MeasureError("a step needs a positive hold and a share of it")
    if time[-1] < count * hold - 1e-12:
        raise MeasureError("record ends before the last step")
    levels = []
    for step in range(count):
        end = (step + 1) * hold
        selected = (time >= end - share * hold) & (time <= end)
        if not np.any(selected):
            raise MeasureError(f"no samples in step {step}")
        levels.append(float(np.mean(values[selected])))
    return np.array(levels)


# LOAD MISMATCH

def load_impedance(gamma, reference=50.0):
    """The impedance (ohm) whose reflection coefficient against `reference` is `gamma`."""
    gamma = complex(gamma)
    if not (math.isfinite(gamma.real) and math.isfinite(gamma.imag)) or abs(gamma) >= 1:
        raise MeasureError(f"reflection coefficient {gamma} is not that of a passive load")
    if reference <= 0:
        raise MeasureError("reference impedance must be positive")
    return reference * (1 + gamma) / (1 - gamma)


def phase_gamma(magnitude, degrees):
    """The reflection coefficient of `magnitude` at `degrees`."""
    return magnitude * complex(math.cos(math.radians(degrees)), math.sin(math.radians(degrees)))


def worst_phases(peaks, within):
    """The phase of the highest peak, and the next highest if it lies within `within` of it.

    `peaks` maps each phase to its peak; equal peaks keep the lower phase first.
    """
    if len(peaks) < 2:
        raise MeasureError("need the peaks of at least two phases")
    if any(value is None or not math.isfinite(value) for value in peaks.values()):
        raise MeasureError("a phase's peak is missing")
    ranked = sorted(peaks, key=lambda phase: (-peaks[phase], phase))
    first, second = ranked[0], ranked[1]
    return [first, second] if peaks[first] - peaks[second] <= within else [first]


def time_above(time, values, level, t_start, t_end):
    """Total time (s) between t_start and t_end that `values` spends above `level`, crossings interpolated."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if t_end <= t_start or t_start < time[0] or t_end > time[-1]:
        raise MeasureError(f"window {t_start:.4g} to {t_end:.4g} s lies outside the record")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values not finite")
    inside = (time > t_start) & (time < t_end)
    grid = np.concatenate(([t_start], time[inside], [t_end]))
    over = np.interp(grid, time, values) - level
    first, second, steps = over[:-1], over[1:], np.diff(grid)
    both = (first > 0) & (second > 0)
    # a step that crosses the level counts its part above, on the straight line between its points
    crossing = (first > 0) != (second > 0)
    share = np.maximum(first, second)[crossing] / np.abs(second - first)[crossing]
    return float(np.sum(steps[both]) + np.sum(steps[crossing] * share))


# LOGIC PINS

def logic_level(voltage, vdd, margin=0.2):
    """0 or 1 of a pin at `voltage` on a `vdd` supply; within `margin` x vdd of the middle is no level."""
    if voltage is None or not math.isfinite(voltage):
        raise MeasureError("pin voltage missing")
    if voltage < (0.5 - margin) * vdd:
        return 0
    if voltage > (0.5 + margin) * vdd:
        return 1
    raise MeasureError(f"pin at {voltage:.3g} V is neither low nor high on {vdd:g} V")


def code_from_pins(voltages, vdd):
    """The code on a bus from its pins' voltages, least significant first."""
    voltages = list(voltages)
    if not voltages:
        raise MeasureError("no pins")
    return sum(logic_level(voltage, vdd) << bit for bit, voltage in enumerate(voltages))

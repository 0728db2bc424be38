"""The equations of model/pa_cascode.va, output power against cascode gate voltage, and their fit."""
import dataclasses
import math

import numpy as np

# Equation numbers are those of Sira, "CMOS Power Amplifiers for Wireless Communication Systems".
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# Eq. 4.39 and 4.40: switch loss over output power is 1.365 R_on/R_L
ON_RESISTANCE_FACTOR = 1.365
# Eq. 6.7: R_S is about ten times the stack's resistance where the drain current saturates
SERIES_OVER_STACK = 10.0
# the class-E load at the drain set by benches/network.spice, about 53 + j7 ohm at 915 MHz
LOAD_OHM = 53.0
# Exponent of the smooth join of the two regions. The RF runs fix only the product of the
# join's softness and R_S (any R_S from 40 to 1000 ohm fits the tt corner within 0.25 dB at
# this value), so the join is held and R_S is set by Eq. 6.7.
JOIN = 4.0
# fixed iteration counts of the fits
ITERATIONS = 200


class FitError(ValueError):
    """Data that can't give the model's parameters."""


@dataclasses.dataclass
class Parameters:
    """The model card of pa_cascode (Table 6.1 names where the chapter has them)."""

    vt: float
    beta: float
    n: float
    theta: float
    rsw: float
    veq: float = 3.0
    rs: float = 40.0
    vdd0: float = 1.8
    knee: float = JOIN
    ratio: float = 2.0
    ifeed: float = 0.0
    rl: float = LOAD_OHM
    etam: float = 1.0

    def card(self, name):
        """The ngspice .model line of pa_cascode with these values."""
        values = " ".join(f"{field.name}={getattr(self, field.name):.8g}" for field in dataclasses.fields(self))
        return f".model {name} pa_cascode {values}"


# EQUATIONS

def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def overdrive(vcasc, vt, n, temp_c):
    """Eq. 6.15 joined to weak inversion: 2 n phi_t ln(1 + exp((V_casc - V_T) / (2 n phi_t)))."""
    scale = 2 * n * thermal_voltage(temp_c)
    return scale * np.logaddexp(0.0, (np.asarray(vcasc, dtype=float) - vt) / scale)


def effective_beta(beta, theta, veff):
    """Eq. 6.12 and 6.13 with nu = 1 and the field counted from threshold."""
    return beta / (1 + theta * veff)


def saturation_current(veff, beta, rsw):
    """Eq. 6.14, rationalised: beta V'^2 / (1 + g + sqrt(1 + 2g)) with g = beta R_sw V'."""
    g = beta * rsw * veff
    return beta * veff * veff / (1 + g + np.sqrt(1 + 2 * g))


def linear_current(veff, beta, rsw, vdd, rload):
    """Eq. 6.18 and 6.19: the linear-region current with V_DD and R_Load."""
    alpha = rload ** 2 - rsw ** 2
    shift = 1 + veff * (rload + rsw) * beta - rload * vdd * beta
    disc = alpha * (2 * veff - vdd) * vdd * beta ** 2 + shift ** 2
    return (np.sqrt(np.maximum(disc, 1e-30)) + rload * vdd * beta - veff * beta * (rsw + rload) - 1) / (alpha * beta)


def peak_current(params, vcasc, vdd, temp_c):
    """Peak drain current in the on half-cycle: Eq. 6.14 below the knee, Eq. 6.18 above it."""
    veff = overdrive(vcasc, params.vt, params.n, temp_c)
    beta = effective_beta(params.beta, params.theta, veff)
    vdd_eq = params.veq * vdd / params.vdd0
    isat = saturation_current(veff, beta, params.rsw)
    headroom = vdd_eq - isat * params.rs - veff
    with np.errstate(invalid="ignore"):
        ilin = linear_current(veff, beta, params.rsw, vdd_eq, params.rs)
    limit = np.where(headroom >= 0, (vdd_eq - veff) / params.rs, ilin)
    limit = np.maximum(limit, 1e-15)
    return (isat ** -params.knee + limit ** -params.knee) ** (-1 / params.knee)


def output_power(params, vcasc, vdd, temp_c):
    """Eq. 6.1 and 6.2 with the fitted ratio: fundamental power into the load, W.

    The switch's turn-off kick, recharged through the cascode, adds in quadrature.
    """
    peak = peak_current(params, vcasc, vdd, temp_c)
    current = np.sqrt(peak ** 2 + params.ifeed ** 2) / params.ratio
    return current ** 2 * params.rl / 2


def drain_efficiency(params, vcasc, vdd, temp_c):
    """Eq. 4.40 with the stack's resistance at the peak, times the network's efficiency (Eq. 4.72)."""
    peak = peak_current(params, vcasc, vdd, temp_c)
    vdd_eq = params.veq * vdd / params.vdd0
    resistance = np.maximum(vdd_eq - peak * params.rs, 0.0) / peak
    return params.etam / (1 + ON_RESISTANCE_FACTOR * resistance / params.rl)


def dbm(power):
    return 10 * np.log10(np.asarray(power, dtype=float) * 1e3)


def efficiency_pct(power_dbm, vdd, supply_current):
    """Drain efficiency in % of the compiled model's outputs: power in dBm, drain supply current in A."""
    power = 10 ** (np.asarray(power_dbm, dtype=float) / 10) * 1e-3
    return 100 * power / (vdd * np.asarray(supply_current, dtype=float))


# LEAST SQUARES

def levenberg_marquardt(residual, start, iterations=ITERATIONS):
    """Minimise the sum of squared residuals from `start`, by a fixed number of damped Gauss-Newton steps.

    The Jacobian is taken by forward differences. Fails if the residuals at the start
    are not finite.
    """
    point = np.array(start, dtype=float)
    values = residual(point)
    if not np.all(np.isfinite(values)):
        raise FitError("the residuals at the starting point are not finite")
    cost = float(values @ values)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(values), len(point)))
        for column in range(len(point)):
            step = 1e-7 * max(abs(point[column]), 1e-3)
            moved = point.copy()
            moved[column] += step
            jacobian[:, column] = (residual(moved) - values) / step
        if not np.all(np.isfinite(jacobian)):
            break
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ values
        improved = False
        while damping < 1e10:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-12)
            trial = point - np.linalg.lstsq(scaled, gradient, rcond=None)[0]
            trial_values = residual(trial)
            if np.all(np.isfinite(trial_values)) and trial_values @ trial_values < cost:
                point, values, cost = trial, trial_values, float(trial_values @ trial_values)
                damping = max(damping / 3, 1e-12)
                improved = True
                break
            damping *= 4
        if not improved:
            break
    return point, values


# FITS

def _checked(name, *arrays):
    arrays = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 for array in arrays) or len({len(array) for array in arrays}) != 1:
        raise FitError(f"{name}: the columns must be vectors of one length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise FitError(f"{name}: a value is missing or not a number")
    return arrays


def switch_resistance(current, vmid, low, high):
    """R_sw: the switch's drain voltage over the stack current, least squares over [low, high] A."""
    current, vmid = _checked("switch resistance", current, vmid)
    chosen = (current >= low) & (current <= high)
    if np.count_nonzero(chosen) < 3:
        raise FitError("too few points in the current range for the switch resistance")
    resistance = float(np.sum(vmid[chosen] * current[chosen]) / np.sum(current[chosen] ** 2))
    if not resistance > 0:
        raise FitError(f"switch resistance {resistance} ohm is not positive")
    return resistance


def fit_saturation(vcasc, current, rsw, temp_c, low, high):
    """V_T, beta, n and theta from the stack's saturated DC current against V_casc.

    Fits Eq. 6.14 (with the turn-on and mobility of `overdrive` and `effective_beta`) to the
    logarithm of the current, over the points whose current lies in [low, high] A.
    Returns (vt, beta, n, theta, largest relative error).
    """
    vcasc, current = _checked("saturation fit", vcasc, current)
    chosen = (current >= low) & (current <= high)
    if np.count_nonzero(chosen) < 8:
        raise FitError("too few points in the current range for the saturation fit")
    x, y = vcasc[chosen], current[chosen]
    if np.any(np.diff(x) <= 0) or np.any(np.diff(y) <= 0):
        raise FitError("the saturated current does not rise with V_casc")

    def model(point):
        vt, log_beta, log_n, log_theta = point
        veff = overdrive(x, vt, math.exp(log_n), temp_c)
        return saturation_current(veff, effective_beta(math.exp(log_beta), math.exp(log_theta), veff), rsw)

    def residual(point):
        with np.errstate(all="ignore"):
            return np.log(model(point) / y)

    # start: threshold where the current is a thousandth of the top of the range
    start_vt = float(np.interp(math.log(high / 1e3), np.log(current[current > 0]), vcasc[current > 0]))
    start_vt = max(start_vt, float(x[0]) - 0.3)
    start = [start_vt + 0.1, math.log(2 * y[-1] / (x[-1] - start_vt) ** 2), math.log(1.5), math.log(1.0)]
    point, values = levenberg_marquardt(residual, start)
    vt, log_beta, log_n, log_theta = point
    n = math.exp(log_n)
    if not (1.0 <= n <= 4.0):
        raise FitError(f"slope factor {n:.3g} outside 1 to 4")
    return float(vt), math.exp(log_beta), n, math.exp(log_theta), float(np.max(np.abs(np.expm1(values))))


def stack_resistance(vcasc, current, vdrain, at_vcasc):
    """The stack's DC resistance (V_D over I_D in triode) at one V_casc."""
    vcasc, current = _checked("stack resistance", vcasc, current)
    if not vcasc[0] <= at_vcasc <= vcasc[-1]:
        raise FitError(f"V_casc {at_vcasc:.3f} V lies outside the triode sweep")
    flowing = float(np.interp(at_vcasc, vcasc, current))
    if not flowing > 0:
        raise FitError("no triode current at that V_casc")
    return vdrain / flowing


def fit_network(device, vcasc, power, vdd, temp_c, rs, start_veq, start_ratio):
    """V_EQ, the ratio and the kick's current from output power (W) at several V_casc, with R_S held.

    `device` holds vt, beta, n, theta and rsw. Least squares on power in dB. Returns the
    fitted Parameters and each point's error in dB (model less data).
    """
    vcasc, power = _checked("network fit", vcasc, power)
    if len(vcasc) < 3:
        raise FitError("the network fit needs at least three RF points")
    if np.any(power <= 0):
        raise FitError("an RF power is not positive")
    if not rs > device.rsw:
        raise FitError(f"R_S {rs:.3g} ohm must exceed R_sw {device.rsw:.3g} ohm")

    def card(point):
        return dataclasses.replace(device, veq=math.exp(point[0]), rs=rs, vdd0=vdd, ratio=math.exp(point[1]),
                                   ifeed=math.exp(point[2]))

    def residual(point):
        with np.errstate(all="ignore"):
            return dbm(output_power(card(point), vcasc, vdd, temp_c)) - dbm(power)

    # the kick starts at a tenth of the lowest point's peak current
    lowest = start_ratio * math.sqrt(2 * float(np.min(power)) / device.rl)
    start = [math.log(start_veq), math.log(start_ratio), math.log(lowest / 10)]
    point, values = levenberg_marquardt(residual, start)
    return card(point), values


def fit_efficiency(params, vcasc, efficiency, vdd, temp_c):
    """The network's efficiency etam: least squares of the drain efficiency (a fraction) at several V_casc.

    Fitted on the efficiency itself, so that the points near the top, where the stage
    works as class E and Section 4.2.1's cost applies, weigh most.
    """
    vcasc, efficiency = _checked("efficiency fit", vcasc, efficiency)
    if np.any(efficiency <= 0) or np.any(efficiency > 1):
        raise FitError("a drain efficiency lies outside 0 to 1")
    shape = drain_efficiency(dataclasses.replace(params, etam=1.0), vcasc, vdd, temp_c)
    etam = float(np.sum(efficiency * shape) / np.sum(shape ** 2))
    if not 0 < etam <= 1:
        raise FitError(f"network efficiency {etam:.3g} outside 0 to 1")
    return dataclasses.replace(params, etam=etam)


def fit_line(codes, vcasc, full_code=63):
    """The DAC line VCASC = vt_rep + code v_fs / 63: (vt_rep, v_fs, largest error in V)."""
    codes, vcasc = _checked("DAC line", codes, vcasc)
    if len(codes) < 2 or len(set(codes.tolist())) < 2:
        raise FitError("the DAC line needs two distinct codes")
    slope, offset = np.polyfit(codes, vcasc, 1)
    if not slope > 0:
        raise FitError("VCASC does not rise with the code")
    error = float(np.max(np.abs(offset + slope * codes - vcasc)))
    return float(offset), float(slope * full_code), error


# RECORDED PARAMETERS

FIGURES = {"vt": "vt_v", "beta": "beta_a_per_v2", "n": "n", "theta": "theta_per_v", "rsw": "rsw_ohm",
           "veq": "veq_v", "rs": "rs_ohm", "vdd0": "vdd0_v", "knee": "knee", "ratio": "ratio",
           "ifeed": "ifeed_a", "rl": "rl_ohm", "etam": "etam"}
LINE_FIGURES = ("vt_rep_v", "v_fs_v")


def printed_figures(params, vt_rep, v_fs):
    """The bench's figure lines for a fitted card and DAC line."""
    lines = [f"{FIGURES[field.name]} = {getattr(params, field.name):.8g}" for field in dataclasses.fields(params)]
    lines += [f"vt_rep_v = {vt_rep:.8g}", f"v_fs_v = {v_fs:.8g}"]
    return lines


def from_figures(figures):
    """(Parameters, vt_rep, v_fs) from a mapping of figure name to value, as the bench prints them."""
    missing = [name for name in list(FIGURES.values()) + list(LINE_FIGURES) if name not in figures]
    if missing:
        raise FitError(f"missing figures: {', '.join(missing)}")
    try:
        values = {field: float(figures[name]) for field, name in FIGURES.items()}
        vt_rep, v_fs = (float(figures[name]) for name in LINE_FIGURES)
    except (TypeError, ValueError) as error:
        raise FitError(f"a figure is not a number: {error}") from error
    if not all(math.isfinite(value) for value in list(values.values()) + [vt_rep, v_fs]):
        raise FitError("a figure is not finite")
    return Parameters(**values), vt_rep, v_fs

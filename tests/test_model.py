import dataclasses
import math

import numpy as np
import pytest

from pa import model

TEMP = 27.0
VDD = 1.8
KNOWN = model.Parameters(vt=0.82, beta=1.1, n=1.7, theta=2.6, rsw=1.03, veq=2.8, rs=35.0, vdd0=VDD, knee=4.0,
                         ratio=2.1, ifeed=0.8e-3, rl=70.0, etam=0.55)


def saturated(params, vcasc):
    veff = model.overdrive(vcasc, params.vt, params.n, TEMP)
    return model.saturation_current(veff, model.effective_beta(params.beta, params.theta, veff), params.rsw)


# EQUATIONS

def test_saturation_current_is_equation_6_14():
    beta, rsw, veff = 0.8, 1.2, np.array([0.05, 0.4, 1.5])
    g = beta * rsw * veff
    assert model.saturation_current(veff, beta, rsw) == pytest.approx((1 + g - np.sqrt(1 + 2 * g)) / (beta * rsw ** 2))
    # and it solves Eq. 6.10 with Eq. 6.11
    current = model.saturation_current(veff, beta, rsw)
    assert current == pytest.approx(beta / 2 * (veff - current * rsw) ** 2)


def test_linear_current_solves_equations_6_16_and_6_17():
    beta, rsw, vdd, rload, veff = 0.9, 1.0, 2.8, 35.0, np.array([0.6, 1.0, 1.5])
    current = model.linear_current(veff, beta, rsw, vdd, rload)
    vds = vdd - current * (rload + rsw)
    assert current == pytest.approx(beta * ((veff - current * rsw) * vds - vds ** 2 / 2))
    assert np.all(vds < veff - current * rsw)


def test_overdrive_joins_square_law_and_weak_inversion():
    phi = model.thermal_voltage(TEMP)
    assert model.overdrive(1.5, 0.8, 1.5, TEMP) == pytest.approx(0.7, rel=1e-4)
    # far below threshold it falls exponentially, e-fold in 2 n phi_t
    below = model.overdrive(0.8 - 20 * 1.5 * phi, 0.8, 1.5, TEMP)
    assert below == pytest.approx(2 * 1.5 * phi * math.exp(-10), rel=1e-4)


def test_peak_current_follows_saturation_below_the_knee_and_the_load_line_above():
    low, high = np.array([0.9]), np.array([3.0])
    sat = saturated(KNOWN, low)
    assert model.peak_current(KNOWN, low, VDD, TEMP) == pytest.approx(sat, rel=0.01)
    # far above the knee the current nears V_EQ / (R_S + R_sw)
    limit = KNOWN.veq / (KNOWN.rs + KNOWN.rsw)
    assert model.peak_current(KNOWN, high, VDD, TEMP)[0] == pytest.approx(limit, rel=0.1)
    assert model.peak_current(KNOWN, high, VDD, TEMP)[0] < limit


def test_output_power_is_equations_6_1_and_6_2_with_the_kick_in_quadrature():
    vcasc = np.array([1.2])
    peak = model.peak_current(KNOWN, vcasc, VDD, TEMP)
    stack = (peak / 2.1) ** 2 * 70.0 / 2
    kick = (0.8e-3 / 2.1) ** 2 * 70.0 / 2
    assert model.output_power(KNOWN, vcasc, VDD, TEMP) == pytest.approx(stack + kick)


def test_power_rises_with_the_gate_and_efficiency_stays_below_the_network():
    vcasc = np.linspace(0.7, 2.6, 200)
    power = model.output_power(KNOWN, vcasc, VDD, TEMP)
    efficiency = model.drain_efficiency(KNOWN, vcasc, VDD, TEMP)
    assert np.all(np.diff(power) > 0)
    assert np.all((efficiency > 0) & (efficiency < KNOWN.etam))


def test_card_names_every_parameter():
    card = KNOWN.card("fit")
    assert card.startswith(".model fit pa_cascode ")
    for field in dataclasses.fields(KNOWN):
        assert f" {field.name}=" in card


# FITS FROM SYNTHETIC DATA

def test_saturation_fit_recovers_known_parameters():
    vcasc = np.arange(0.0, 2.6, 0.01)
    current = saturated(KNOWN, vcasc)
    vt, beta, n, theta, error = model.fit_saturation(vcasc, current, KNOWN.rsw, TEMP, 0.25e-3, 0.1)
    assert vt == pytest.approx(KNOWN.vt, abs=1e-4)
    assert beta == pytest.approx(KNOWN.beta, rel=1e-3)
    assert n == pytest.approx(KNOWN.n, rel=1e-3)
    assert theta == pytest.approx(KNOWN.theta, rel=1e-3)
    assert error < 1e-4


def test_switch_resistance_recovers_the_slope():
    current = np.linspace(0, 0.2, 50)
    assert model.switch_resistance(current, 1.03 * current, 1e-3, 0.1) == pytest.approx(1.03)


def test_network_fit_recovers_known_parameters():
    vcasc = 0.8 + np.array([0.0, 0.04, 0.08, 0.13, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0, 1.2])
    power = model.output_power(KNOWN, vcasc, VDD, TEMP)
    device = model.Parameters(vt=KNOWN.vt, beta=KNOWN.beta, n=KNOWN.n, theta=KNOWN.theta, rsw=KNOWN.rsw,
                              rl=KNOWN.rl)
    fitted, errors = model.fit_network(device, vcasc, power, VDD, TEMP, KNOWN.rs, 5.0, 1.5)
    assert fitted.veq == pytest.approx(KNOWN.veq, rel=1e-4)
    assert fitted.ratio == pytest.approx(KNOWN.ratio, rel=1e-4)
    assert fitted.ifeed == pytest.approx(KNOWN.ifeed, rel=1e-3)
    assert np.max(np.abs(errors)) < 1e-4
    efficiency = model.drain_efficiency(KNOWN, vcasc, VDD, TEMP)
    assert model.fit_efficiency(fitted, vcasc, efficiency, VDD, TEMP).etam == pytest.approx(KNOWN.etam, rel=1e-4)


def test_dac_line_recovers_offset_and_full_scale():
    codes = [12, 14, 17, 21, 27, 36, 48, 63]
    vcasc = [0.64 + code * 1.02 / 63 for code in codes]
    vt_rep, v_fs, error = model.fit_line(codes, vcasc)
    assert vt_rep == pytest.approx(0.64)
    assert v_fs == pytest.approx(1.02)
    assert error < 1e-9


# MISSING OR GARBLED INPUT

def test_fits_refuse_missing_or_garbled_data():
    vcasc = np.arange(0.0, 2.6, 0.01)
    current = saturated(KNOWN, vcasc)
    broken = current.copy()
    broken[100] = np.nan
    with pytest.raises(model.FitError):
        model.fit_saturation(vcasc, broken, KNOWN.rsw, TEMP, 0.25e-3, 0.1)
    with pytest.raises(model.FitError):
        model.fit_saturation(vcasc[:-1], current, KNOWN.rsw, TEMP, 0.25e-3, 0.1)
    with pytest.raises(model.FitError):
        model.fit_saturation(vcasc, np.zeros_like(current), KNOWN.rsw, TEMP, 0.25e-3, 0.1)
    with pytest.raises(model.FitError):
        model.switch_resistance(current, -current, 1e-3, 0.1)
    device = model.Parameters(vt=KNOWN.vt, beta=KNOWN.beta, n=KNOWN.n, theta=KNOWN.theta, rsw=KNOWN.rsw,
                              rl=KNOWN.rl)
    with pytest.raises(model.FitError):
        model.fit_network(device, [1.0, 1.2, 1.4], [1e-3, 0.0, 2e-3], VDD, TEMP, 35.0, 3.0, 2.0)
    with pytest.raises(model.FitError):
        model.fit_network(device, [1.0, 1.2], [1e-3, 2e-3], VDD, TEMP, 35.0, 3.0, 2.0)
    with pytest.raises(model.FitError):
        model.fit_line([63, 63], [1.6, 1.6])
    with pytest.raises(model.FitError):
        model.fit_line([12, 63], [1.6, float("nan")])


def test_recorded_figures_read_back_and_refuse_gaps():
    lines = model.printed_figures(KNOWN, 0.64, 1.02)
    figures = dict(line.split(" = ") for line in lines)
    params, vt_rep, v_fs = model.from_figures(figures)
    assert params.ratio == pytest.approx(KNOWN.ratio)
    assert (vt_rep, v_fs) == pytest.approx((0.64, 1.02))
    del figures["veq_v"]
    with pytest.raises(model.FitError):
        model.from_figures(figures)
    figures["veq_v"] = "garbled"
    with pytest.raises(model.FitError):
        model.from_figures(figures)


def test_efficiency_of_compiled_outputs():
    # 10 dBm is 10 mW, against 1.8 V x 11.11 mA = 20 mW of drain supply
    assert model.efficiency_pct(10.0, 1.8, 0.02 / 1.8) == pytest.approx(50.0, rel=1e-9)
    # a 3 dB lower output halves it, and arrays go through element by element
    assert model.efficiency_pct([10.0, 10.0 - 10 * math.log10(2)], 1.8, [0.02 / 1.8, 0.02 / 1.8]) \
        == pytest.approx([50.0, 25.0], rel=1e-9)

"""Equation models and their fits, against hand calculations and synthetic points"""

import math

import numpy as np
import pytest

from drawdown_sizer import models
from drawdown_sizer.models import ModelError

K = 1.380649e-23
Q = 1.602176634e-19


# --- Hand calculations, one point each --------------------------------------

def test_thermal_voltage_at_125c_by_hand():
    # kT/q at 398.15 K: 1.380649e-23 * 398.15 / 1.602176634e-19 = 34.3099 mV
    assert models.thermal_voltage(125.0) == pytest.approx(34.3099e-3, rel=1e-5)


def test_current_at_t1_by_hand():
    # m*VT*C_S/t at t1 = 1 us, m = 1.02, 27 C, C_S = 4 pF:
    # 1.02 * 25.8649 mV * 4 pF / 1 us = 105.53 nA
    vt = models.thermal_voltage(27.0)
    current = models.decay_current(1e-6, 1.2, vt, 1.02, 1e-17, 4e-12)
    assert current == pytest.approx(105.53e-9, rel=1e-4)


def test_sampled_noise_for_4pf_by_hand():
    # sqrt(kT/(2*C_S)) at 27 C and 4 pF: sqrt(4.1441e-21 / 8e-12) = 22.760 uV,
    # the plan's 22.7 uV
    assert models.sampled_noise(1.0, 27.0, 4e-12) == pytest.approx(22.760e-6, rel=1e-4)
    # m scales the variance, not the rms
    assert models.sampled_noise(1.04, 27.0, 4e-12) == pytest.approx(22.760e-6 * math.sqrt(1.04), rel=1e-4)


def test_decay_law_by_hand():
    # m = 1, 27 C, IS = 1e-17 A, C_S = 4 pF, VDD = 1.2 V, t = 1 us:
    # exp(-1.2/0.0258649) = 7.3e-21 is lost beside
    # IS*t/(VT*C_S) = 1e-23/1.034596e-13 = 9.66562e-11, so
    # V = -0.0258649 * ln(9.66562e-11) = 0.0258649 * 23.05988 = 0.596442 V
    vt = models.thermal_voltage(27.0)
    assert models.decay_voltage(1e-6, 1.2, vt, 1.0, 1e-17, 4e-12) == pytest.approx(0.596442, abs=2e-6)


def test_decay_law_falls_with_time():
    vt = models.thermal_voltage(27.0)
    early, late = models.decay_voltage([1e-6, 32e-6], 1.2, vt, 1.0, 1e-17, 4e-12)
    # an ideal diode gives m*VT*ln(32) between the two
    assert early - late == pytest.approx(vt * math.log(32), rel=1e-6)


def test_below_absolute_zero_fails():
    with pytest.raises(ModelError, match="absolute zero"):
        models.thermal_voltage(-300.0)


# --- Fits on synthetic points -----------------------------------------------

def exponential_points(m=1.02, saturation=1e-17, celsius=27.0, first=0.2, last=1.2, step=0.005):
    vt = models.thermal_voltage(celsius)
    volts = np.arange(first, last + step / 2, step)
    return volts, saturation * np.exp(volts / (m * vt))


def test_exponential_fit_recovers_m_and_is():
    volts, amps = exponential_points()
    m, saturation = models.fit_exponential(volts, amps, models.thermal_voltage(27.0), 1e-9, 1e-6)
    assert m == pytest.approx(1.02, rel=1e-9)
    assert saturation == pytest.approx(1e-17, rel=1e-6)


def test_fit_with_too_few_points_in_its_window_fails():
    volts, amps = exponential_points()
    with pytest.raises(ModelError, match="fewer than"):
        models.fit_exponential(volts, amps, models.thermal_voltage(27.0), 1e-9, 1.2e-9)


@pytest.mark.parametrize("volts, amps, message", [
    ([], [], "no points"),
    ([0.3, 0.4], [1e-9], "voltages against"),
    ([0.3, 0.3, 0.5], [1e-9, 2e-9, 3e-9], "must rise"),
    ([0.3, 0.4, 0.5], [1e-9, float("nan"), 3e-9], "not a number"),
])
def test_garbled_points_fail(volts, amps, message):
    with pytest.raises(ModelError, match=message):
        models.fit_exponential(volts, amps, 0.025, 1e-12, 1.0)


def test_charge_fit_recovers_junction_and_stored_charge():
    volts, amps = exponential_points()
    slope = amps / (1.02 * models.thermal_voltage(27.0))
    caps = 20e-15 + 5e-15 * volts + 0.5e-9 * slope
    c0, c1, tau = models.fit_charge(volts, caps, volts, amps, 1e-9, 1e-5)
    assert (c0, c1) == pytest.approx((20e-15, 5e-15), rel=1e-2)
    # the stored charge below the window leaks into the junction fit by 0.6 %
    assert tau == pytest.approx(0.5e-9, rel=1e-2)


def test_charge_fit_refuses_a_negative_stored_charge():
    volts, amps = exponential_points()
    slope = amps / (1.02 * models.thermal_voltage(27.0))
    caps = 20e-15 + 1e-15 * volts - 0.1e-9 * slope
    with pytest.raises(ModelError, match="negative stored charge"):
        models.fit_charge(volts, caps, volts, amps, 1e-9, 1e-5)


def test_charge_fit_refuses_a_junction_below_zero():
    volts, amps = exponential_points()
    caps = 1e-15 - 10e-15 * volts
    with pytest.raises(ModelError, match="below zero"):
        models.fit_charge(volts, caps, volts, amps, 1e-9, 1e-5)


def synthetic_branch(m=1.02, celsius=27.0, cs=8e-12):
    volts, amps = exponential_points(m=m, celsius=celsius)
    points = {"dc": (volts, amps), "ac": (volts, np.full_like(volts, 1e-18))}
    return models.fit_branch(points, 1.2, celsius, cs, 0.2e-6, 64e-6)


def test_missing_capacitance_points_fail():
    volts, amps = exponential_points()
    with pytest.raises(ModelError, match="no ac points"):
        models.fit_branch({"dc": (volts, amps)}, 1.2, 27.0, 8e-12, 0.2e-6, 64e-6)


def test_branch_of_an_ideal_diode_gives_the_plain_law():
    branch = synthetic_branch()
    assert branch.m == pytest.approx(1.02, rel=1e-6)
    assert branch.tau == pytest.approx(0.0, abs=1e-15)
    for t in (0.2e-6, 1e-6, 32e-6, 64e-6):
        assert branch.sample(t)[0] == pytest.approx(float(branch.plain_voltage(t)), abs=1e-6)
        assert branch.charged_voltage(t) == pytest.approx(float(branch.plain_voltage(t)), abs=1e-6)


def test_dvbe_of_an_ideal_diode_is_m_vt_ln32():
    branch = synthetic_branch(m=1.02)
    result = models.dvbe_for_ratio(branch, 1e-6, 32.0)
    assert result["dvbe"] == pytest.approx(1.02 * models.thermal_voltage(27.0) * math.log(32), rel=1e-5)
    assert result["current_ratio"] == pytest.approx(32.0, rel=1e-5)
    # the current at t1 is m*VT*C_S/t1
    assert branch.sample(1e-6)[1] == pytest.approx(1.02 * models.thermal_voltage(27.0) * 8e-12 / 1e-6, rel=1e-5)


def test_start_delay_raises_the_early_voltage():
    branch = synthetic_branch()
    branch.tau = 1e-9
    # a delay of tau*ln(I_top/I) shortens each window, so the node sits higher
    assert branch.charged_voltage(1e-6) > float(branch.plain_voltage(1e-6))
    assert models.dvbe_for_ratio(branch, 1e-6)["current_ratio"] > 32.0


def test_sample_outside_the_fitted_window_fails():
    branch = synthetic_branch()
    with pytest.raises(ModelError, match="no solution"):
        branch.sample(10e-3)


def test_emission_of_an_ideal_diode():
    branch = synthetic_branch(m=1.03)
    assert branch.emission(1e-7) == pytest.approx(1.03, rel=1e-5)


# --- Linearisation --------------------------------------------------------

CELSIUS = np.array([-40.0, -15.0, 10.0, 27.0, 60.0, 95.0, 125.0])


def mu_for(a, b, alpha, celsius=CELSIUS):
    # invert T = A*alpha*mu/(alpha*mu + 3) - B for mu
    lin = (celsius + b) / a
    return 3 * lin / (alpha * (1 - lin))


def test_linearisation_by_hand():
    # mu = 0.5, alpha = 7.28: mu_lin = 3.64/(3.64 + 3) = 0.548193;
    # T = 604.26*0.548193 - 285.79 = 331.2511 - 285.79 = 45.461 C
    assert models.linearise(0.5, 7.28) == pytest.approx(0.548193, rel=1e-5)
    assert models.temperature(0.5, 604.26, 285.79, 7.28) == pytest.approx(45.461, abs=1e-3)


def test_fit_recovers_a_b_alpha():
    mu = mu_for(604.26, 285.79, 7.28)
    a, b, alpha, errors = models.fit_linearisation(mu, CELSIUS)
    assert alpha == pytest.approx(7.28, rel=1e-4)
    assert a == pytest.approx(604.26, rel=1e-4)
    assert b == pytest.approx(285.79, rel=1e-4)
    assert np.max(np.abs(errors)) < 1e-4


def test_fit_is_the_same_in_either_order_of_points():
    # the search picks the least rms error, whatever order the points come in
    mu = mu_for(604.26, 285.79, 7.28) * (1 + 1e-4 * np.array([1, -2, 3, -1, 2, -3, 1]))
    forward = models.fit_linearisation(mu, CELSIUS)
    backward = models.fit_linearisation(mu[::-1], CELSIUS[::-1])
    assert backward[:3] == pytest.approx(forward[:3], rel=1e-6)
    assert backward[3][::-1] == pytest.approx(forward[3], abs=1e-6)


def test_trim_alpha_restores_the_trim_temperature():
    a, b, alpha = 604.26, 285.79, 7.28
    mu = mu_for(a, b, alpha)
    shifted = mu * 1.002
    trim = models.trim_alpha(shifted[3], 27.0, a, b, alpha)
    assert models.temperature(shifted[3], a, b, alpha, trim) == pytest.approx(27.0, abs=1e-9)
    # a larger mu reads hot, so the trim is positive
    assert trim > 0


def test_fit_with_three_temperatures_fails():
    mu = mu_for(604.26, 285.79, 7.28, CELSIUS[:3])
    with pytest.raises(ModelError, match="four or more"):
        models.fit_linearisation(mu, CELSIUS[:3])


@pytest.mark.parametrize("mu, celsius, message", [
    ([0.4, 0.5], [27.0], "against"),
    ([0.4, float("nan"), 0.5, 0.6], [0.0, 27.0, 60.0, 125.0], "not a number"),
    ([0.4, -0.5, 0.5, 0.6], [0.0, 27.0, 60.0, 125.0], "positive"),
])
def test_garbled_linearisation_input_fails(mu, celsius, message):
    with pytest.raises(ModelError, match=message):
        models.fit_linearisation(mu, celsius)


# --- Bounds, judging and the worst pick ---------------------------------------

@pytest.mark.parametrize("row", sorted(models.BOUNDS))
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_just_past_each_bound_misses(row, kit):
    limit = models.bound(row, kit)
    for sign in (1, -1):
        assert models.judge(sign * limit * (1 - 1e-9), limit)
        assert not models.judge(sign * limit * (1 + 1e-9), limit)


def test_linearisation_bounds_are_the_plans():
    assert models.bound("linearisation", "sky130") == 0.05
    assert models.bound("linearisation", "sg13g2") == 0.25


def test_unknown_row_or_kit_fails():
    with pytest.raises(ModelError, match="unknown model row"):
        models.bound("nosuchrow", "sky130")
    with pytest.raises(ModelError, match="no bound"):
        models.bound("noise", "nokit")


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3], -0.3), ([-0.3, 0.1], -0.3),
    ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3),
    ([0.2, 0.5, 0.4], 0.5), ([0.5, 0.2, 0.4], 0.5),
])
def test_worst_picks_the_greatest_magnitude_in_either_order(values, expected):
    assert models.worst(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, None], [float("nan"), 0.1]])
def test_worst_of_missing_values_fails(values):
    with pytest.raises(ModelError):
        models.worst(values)


def test_judging_a_missing_figure_fails():
    with pytest.raises(ModelError):
        models.judge(None, 1.0)
    with pytest.raises(ModelError):
        models.judge(float("nan"), 1.0)

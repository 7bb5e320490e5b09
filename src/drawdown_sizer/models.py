"""Equation models of the CB front end and the fits that feed them

The decay law and the CB sample follow "A Sub-1 V Capacitively Biased
BJT-Based Temperature Sensor With an Inaccuracy of +-0.15 C (3 sigma) From
-55 C to 125 C", Section II-A, equations (1) and (2). The linearisation is
its equation (4) in Section III. The sampled noise m*kT/(2*C_S) and the
bounds are the plan's (architecture, "Equation models against ngspice").

Every model takes SI units: volts, amperes, seconds, farads, and degrees
Celsius for temperatures.
"""

import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15

# The plan's bounds, stated once. Each is held against the largest
# magnitude over the temperatures (and times) that its check runs.
BOUNDS = {
    "decay_law": {"sky130": 1.0, "sg13g2": 1.0},
    "dvbe_ratio": {"sky130": 0.1, "sg13g2": 0.1},
    "noise": {"sky130": 5.0, "sg13g2": 5.0},
    "linearisation": {"sky130": 0.05, "sg13g2": 0.25},
}
UNITS = {"decay_law": "mV", "dvbe_ratio": "%", "noise": "%", "linearisation": "C"}

# Fewest DC or capacitance points that a fit takes inside its window
MIN_POINTS = 5


class ModelError(ValueError):
    """Input that a model or fit cannot use."""


def bound(row, kit):
    """The plan's bound of a model row on a kit."""
    if row not in BOUNDS:
        raise ModelError(f"unknown model row '{row}': rows are {', '.join(BOUNDS)}")
    if kit not in BOUNDS[row]:
        raise ModelError(f"no bound for row '{row}' on kit '{kit}'")
    return BOUNDS[row][kit]


def judge(figure, limit):
    """True when a signed figure's magnitude is within its bound."""
    if figure is None or not math.isfinite(figure):
        raise ModelError(f"no figure to judge ({figure!r})")
    return abs(figure) <= limit


def worst(values):
    """The value of greatest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ModelError("no values to pick the worst from")
    for value in values:
        if value is None or not math.isfinite(value):
            raise ModelError(f"cannot pick the worst of a missing value ({value!r})")
    return max(values, key=abs)


def thermal_voltage(celsius):
    """kT/q at a temperature in degrees Celsius."""
    kelvin = celsius + KELVIN
    if kelvin <= 0:
        raise ModelError(f"temperature {celsius} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def decay_voltage(t, vdd, vt, m, saturation, cs):
    """The diode-capacitor decay law, equation (1) of the reference design:
    V_D(t) = -m*VT*ln[exp(-VDD/(m*VT)) + IS*t/(m*VT*C_S)]."""
    mvt = m * vt
    return -mvt * np.log(np.exp(-vdd / mvt) + saturation * np.asarray(t) / (mvt * cs))


def decay_current(t, vdd, vt, m, saturation, cs):
    """The current the decay law draws at time t, m*VT*C_S/(t + t0), where
    t0 = m*VT*C_S*exp(-VDD/(m*VT))/IS is the start offset of the law."""
    mvt = m * vt
    offset = mvt * cs * math.exp(-vdd / mvt) / saturation
    return mvt * cs / (np.asarray(t) + offset)


def sampled_noise(m, celsius, cs):
    """RMS noise of a sampled CB branch, sqrt(m*kT/(2*C_S))."""
    if cs <= 0 or m <= 0:
        raise ModelError(f"noise needs a positive m and C_S, not m = {m}, C_S = {cs}")
    return math.sqrt(m * BOLTZMANN * (celsius + KELVIN) / (2 * cs))


# --- DC and capacitance points of the branch's device ----------------------

def _curve(volts, values, what):
    volts = np.asarray(volts, dtype=float)
    values = np.asarray(values, dtype=float)
    if volts.ndim != 1 or volts.shape != values.shape:
        raise ModelError(f"{what}: {volts.size} voltages against {values.size} values")
    if volts.size == 0:
        raise ModelError(f"{what}: no points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(values))):
        raise ModelError(f"{what}: a point is not a number")
    if np.any(np.diff(volts) <= 0):
        raise ModelError(f"{what}: voltages must rise from point to point")
    return volts, values


def _window(volts, amps, low, high, what):
    keep = (amps > low) & (amps < high)
    if keep.sum() < MIN_POINTS:
        raise ModelError(f"{what}: {keep.sum()} points between {low:.3g} A and {high:.3g} A, "
                         f"fewer than {MIN_POINTS}")
    return keep


def window_currents(vt, cs, first, last, m=1.0, margin=2.0):
    """Currents that a branch passes from time `first` to `last`, each end
    widened by `margin`."""
    if not 0 < first < last:
        raise ModelError(f"the window needs 0 < first < last, not {first} and {last}")
    return m * vt * cs / last / margin, m * vt * cs / first * margin


def fit_exponential(volts, amps, vt, low, high):
    """m and IS of I = IS*exp(V/(m*VT)), least squares of ln I on V over the
    DC points whose current lies between `low` and `high`."""
    volts, amps = _curve(volts, amps, "DC points")
    keep = _window(volts, amps, low, high, "DC points")
    slope, intercept = np.polyfit(volts[keep], np.log(amps[keep]), 1)
    if slope <= 0:
        raise ModelError("DC points: the current falls as the voltage rises")
    return 1.0 / (slope * vt), math.exp(intercept)


def fit_log_polynomial(volts, amps, low, high, degree=3):
    """V as a polynomial in ln I over the window, which carries the change of
    the emission coefficient with current."""
    volts, amps = _curve(volts, amps, "DC points")
    keep = _window(volts, amps, low, high, "DC points")
    if keep.sum() <= degree + 1:
        raise ModelError(f"DC points: {keep.sum()} points for a polynomial of degree {degree}")
    law = np.poly1d(np.polyfit(np.log(amps[keep]), volts[keep], degree))
    if np.any(law.deriv()(np.log(amps[keep])) <= 0):
        raise ModelError("DC points: the fitted voltage does not rise with the current")
    return law


def fit_charge(cap_volts, caps, volts, amps, low, high):
    """The device's own capacitance C_B(V) = c0 + c1*V + tau*dI/dV.

    The junction part c0 + c1*V is fitted over the capacitance points whose
    DC current lies below `low`, where the stored charge is negligible, and
    tau over the points between `low` and `high`, as the least-squares slope
    of C_B - c0 - c1*V on dI/dV. tau is the charge stored per ampere of
    forward current, which delays the start of each discharge."""
    cap_volts, caps = _curve(cap_volts, caps, "capacitance points")
    volts, amps = _curve(volts, amps, "DC points")
    current = np.interp(cap_volts, volts, amps)
    junction = _window(cap_volts, current, 0.0, low, "capacitance points below the window")
    c1, c0 = np.polyfit(cap_volts[junction], caps[junction], 1)
    keep = _window(cap_volts, current, low, high, "capacitance points")
    slope = np.interp(cap_volts[keep], volts, np.gradient(amps, volts))
    stored = caps[keep] - (c0 + c1 * cap_volts[keep])
    tau = float(np.dot(slope, stored) / np.dot(slope, slope))
    if c0 + c1 * cap_volts[keep].max() < 0:
        raise ModelError("capacitance points: the junction capacitance falls below zero in the window")
    if tau < 0:
        # A stored charge that is lost in the fit's rounding is taken as none
        if abs(tau) * slope.max() > 1e-3 * np.abs(caps[keep]).max():
            raise ModelError(f"capacitance points: a negative stored charge per ampere ({tau:.3g} s)")
        tau = 0.0
    return float(c0), float(c1), tau


def top_current(volts, amps, vdd):
    """The DC current at VDD, where each discharge starts."""
    volts, amps = _curve(volts, amps, "DC points")
    if not volts[0] <= vdd <= volts[-1] + 1e-9:
        raise ModelError(f"DC points: VDD = {vdd} V lies outside {volts[0]} V to {volts[-1]} V")
    return float(np.interp(vdd, volts, amps))


def _solve(function, target, low, high, what):
    """Bisection of a monotone function for function(x) = target."""
    f_low, f_high = function(low) - target, function(high) - target
    if f_low == 0:
        return low
    if (f_low > 0) == (f_high > 0):
        raise ModelError(f"{what}: no solution between {low:.6g} and {high:.6g}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        f_middle = function(middle) - target
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


@dataclass
class Branch:
    """One CB branch: C_S discharged from VDD through the device.

    The plain decay law uses m and IS alone. The charged law adds what the
    device itself stores: its junction capacitance c0 + c1*V beside C_S, and
    a start delay tau*ln(I_top/I) for the charge tau*I that the device holds
    while it conducts, which it must give up as the current falls from its
    value at VDD. The sample law uses the polynomial V(ln I) in place of the
    exponential, so the emission coefficient changes with current."""

    vdd: float
    celsius: float
    cs: float
    m: float
    saturation: float
    law: np.poly1d
    c0: float
    c1: float
    tau: float
    top: float
    window: tuple

    @property
    def vt(self):
        return thermal_voltage(self.celsius)

    def capacitance(self, volts):
        return self.cs + self.c0 + self.c1 * volts

    def plain_voltage(self, t):
        return decay_voltage(t, self.vdd, self.vt, self.m, self.saturation, self.cs)

    def _charged_time(self, volts):
        mvt = self.m * self.vt
        discharge = self.capacitance(volts) * mvt / self.saturation * (
            math.exp(-volts / mvt) - math.exp(-self.vdd / mvt))
        current = self.saturation * math.exp(volts / mvt)
        return discharge + self.tau * math.log(self.top / current)

    def charged_voltage(self, t):
        """The decay law with the device's capacitance and start delay."""
        return _solve(lambda v: -self._charged_time(v), -t, 0.0, self.vdd, "charged decay law")

    @cached_property
    def _derivatives(self):
        return [self.law.deriv(k) for k in range(1, self.law.order + 1)]

    def _sample_time(self, x):
        law = self.law
        # The integral of V'(x)*exp(-x) is -exp(-x) times the sum of V's derivatives
        integral = sum(d(x) for d in self._derivatives) * math.exp(-x)
        # The start offset is the plain law's, because the polynomial holds
        # only over its window and not up to VDD
        mvt = self.m * self.vt
        offset = self.cs * mvt / self.saturation * math.exp(-self.vdd / mvt)
        return self.capacitance(law(x)) * integral - offset + self.tau * (math.log(self.top) - x)

    def sample(self, t):
        """Voltage and current of the branch at time t, from the polynomial
        law with the device's capacitance and start delay. t must lie in the
        window that the law was fitted over."""
        low, high = (math.log(current) for current in self.window)
        x = _solve(lambda point: -self._sample_time(point), -t, low, high, f"CB sample at {t:.3g} s")
        return float(self.law(x)), math.exp(x)

    def emission(self, current):
        """The local emission coefficient dV/d(ln I)/VT at a current."""
        return float(self.law.deriv()(math.log(current))) / self.vt


def fit_branch(points, vdd, celsius, cs, first, last):
    """A Branch from one temperature's DC and capacitance points, fitted over
    the currents that the window from `first` to `last` passes.

    `points` holds "dc" as (volts, amps) and "ac" as (volts, farads)."""
    for key in ("dc", "ac"):
        if key not in points:
            raise ModelError(f"no {key} points at {celsius} C")
    volts, amps = points["dc"]
    vt = thermal_voltage(celsius)
    low, high = window_currents(vt, cs, first, last)
    m, saturation = fit_exponential(volts, amps, vt, low, high)
    low, high = window_currents(vt, cs, first, last, m)
    m, saturation = fit_exponential(volts, amps, vt, low, high)
    law = fit_log_polynomial(volts, amps, low, high)
    c0, c1, tau = fit_charge(*points["ac"], volts, amps, low, 30 * high)
    return Branch(vdd, celsius, cs, m, saturation, law, c0, c1, tau, top_current(volts, amps, vdd), (low, high))


def dvbe_for_ratio(branch, t1, ratio=32.0):
    """VBE1, VBE2, their difference and the current ratio for windows t1
    and ratio*t1 of the same branch."""
    vbe1, current1 = branch.sample(t1)
    vbe2, current2 = branch.sample(ratio * t1)
    return {"vbe1": vbe1, "vbe2": vbe2, "dvbe": vbe1 - vbe2, "current_ratio": current1 / current2}


# --- Linearisation ----------------------------------------------------------

def ratio_mu(vbe1, dvbe):
    """The modulator's bitstream average mu = 3*dVBE/VBE1."""
    vbe1 = np.asarray(vbe1, dtype=float)
    if np.any(vbe1 <= 0):
        raise ModelError("VBE1 must be positive")
    return 3.0 * np.asarray(dvbe, dtype=float) / vbe1


def linearise(mu, alpha, alpha_trim=0.0):
    """Equation (4): mu_lin = alpha*mu/((alpha + alpha_trim)*mu + 3)."""
    mu = np.asarray(mu, dtype=float)
    return alpha * mu / ((alpha + alpha_trim) * mu + 3.0)


def temperature(mu, a, b, alpha, alpha_trim=0.0):
    """T = A*mu_lin - B, in degrees Celsius."""
    return a * linearise(mu, alpha, alpha_trim) - b


def _check_series(mu, celsius):
    mu = np.asarray(mu, dtype=float)
    celsius = np.asarray(celsius, dtype=float)
    if mu.ndim != 1 or mu.shape != celsius.shape:
        raise ModelError(f"{mu.size} values of mu against {celsius.size} temperatures")
    if not (np.all(np.isfinite(mu)) and np.all(np.isfinite(celsius))):
        raise ModelError("a value of mu or a temperature is not a number")
    if np.any(mu <= 0):
        raise ModelError("mu must be positive")
    return mu, celsius


def _fit_ab(mu, celsius, alpha):
    lin = linearise(mu, alpha)
    rows = np.vstack([lin, -np.ones_like(lin)]).T
    (a, b), *_ = np.linalg.lstsq(rows, celsius, rcond=None)
    errors = a * lin - b - celsius
    return a, b, errors


def fit_linearisation(mu, celsius, alpha_low=1.0, alpha_high=40.0):
    """A, B and alpha that bring T = A*mu_lin - B closest to the true
    temperatures in the least-squares sense, with alpha_trim = 0.

    Returns (A, B, alpha, errors) with errors = fitted - true, in C."""
    mu, celsius = _check_series(mu, celsius)
    if np.unique(celsius).size < 4:
        raise ModelError(f"the fit of A, B and alpha needs four or more temperatures, not {np.unique(celsius).size}")

    def rms(alpha):
        return float(np.sqrt(np.mean(_fit_ab(mu, celsius, alpha)[2] ** 2)))

    # A coarse grid, then golden sections around its best point
    grid = np.linspace(alpha_low, alpha_high, 391)
    scores = [rms(alpha) for alpha in grid]
    index = int(np.argmin(scores))
    low = grid[max(index - 1, 0)]
    high = grid[min(index + 1, grid.size - 1)]
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(100):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if rms(left) < rms(right):
            high = right
        else:
            low = left
    alpha = 0.5 * (low + high)
    if alpha - alpha_low < 1e-6 or alpha_high - alpha < 1e-6:
        raise ModelError(f"alpha = {alpha:.4g} sits at the end of its search range")
    a, b, errors = _fit_ab(mu, celsius, alpha)
    return float(a), float(b), float(alpha), errors


def trim_alpha(mu, celsius, a, b, alpha):
    """The 1-point PTAT trim: the alpha_trim that makes T = celsius at mu."""
    if mu <= 0:
        raise ModelError("mu must be positive")
    target = (celsius + b) / a
    if target <= 0:
        raise ModelError(f"no trim reaches {celsius} C")
    return (alpha * mu / target - 3.0) / mu - alpha

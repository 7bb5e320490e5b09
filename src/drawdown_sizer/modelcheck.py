"""The equation models checked against ngspice on a single CB branch

Each check runs kit decks rendered from templates/checks/ with ideal switches
and an ideal C_S (test decks only), fits the models from the device's DC and
capacitance points, and compares. The rows and their bounds are the plan's
table "Equation models against ngspice"; models.BOUNDS holds the bounds.
"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from . import models
from .models import ModelError
from .render import environment
from .simulate import Job, SimulationError, pdk_root, run_batch, spiceinit

T1 = 1e-6
RATIO = 32.0
FIRST = 0.2e-6
LAST = 64e-6
DECAY_TEMPERATURES = (-40.0, 27.0, 125.0)
LINEAR_TEMPERATURES = (-40.0, -15.0, 10.0, 27.0, 60.0, 95.0, 125.0)
TRIM_TEMPERATURE = 27.0
POINT_FIRST = 0.2
POINT_STEP = 0.005
SWITCH_AT = 20e-9
DECAY_POINTS = 25
# Largest step and reltol of the decay deck, and of its convergence reference
DECAY_SETTINGS = {"max_step": "1n", "reltol": "1e-7"}
DECAY_REFERENCE = {"max_step": "0.25n", "reltol": "1e-8"}
ROWS = ("decay_law", "dvbe_ratio", "noise", "linearisation")


class CheckError(RuntimeError):
    """A check that could not run or whose output could not be read."""


def nominal_capacitance(kit, capacitor):
    """C_S of the drawn units at the kit's nominal capacitance."""
    grow = kit["capacitor_grow_um"]
    width = capacitor["unit_w_um"] + grow
    length = capacitor["unit_l_um"] + grow
    unit = kit["capacitor_ff_um2"] * width * length + kit["capacitor_edge_ff_um"] * 2 * (width + length)
    return capacitor["units"] * unit * 1e-15


def decay_times():
    return sorted(set(float(f"{t:.6g}") for t in np.geomspace(FIRST, LAST, DECAY_POINTS)) | {T1, RATIO * T1})


def _format_temperature(celsius):
    return f"{celsius:g}".replace("-", "m")


class Plan:
    """The decks of one kit's check, with their run folders."""

    def __init__(self, sizing, out, corners=True):
        self.kit = sizing["kit"]
        if "models" not in self.kit:
            raise CheckError(f"kit {self.kit['name']} has no [models] table")
        self.cs = nominal_capacitance(self.kit, sizing["capacitor"])
        self.count = sizing["bjt"]["per_side"]
        self.out = Path(out)
        self.typical = self.kit["models"]["bjt_corners"][0]
        self.corners = list(self.kit["models"]["bjt_corners"]) if corners else [self.typical]
        self.times = decay_times()
        self.steps = int(round((self.kit["vdd"] - POINT_FIRST) / POINT_STEP)) + 1

    def _context(self, corner, celsius):
        library = self.kit["models"]["library"].format(pdk_root=pdk_root(), corner=corner)
        return {"kit": self.kit, "corner": corner, "celsius": f"{celsius:g}", "library": library,
                "cs": f"{self.cs:.6g}", "count": self.count}

    def _job(self, kind, corner, celsius, **extra):
        template = environment().get_template(f"checks/{kind}.sp.j2")
        deck = template.render(**self._context(corner, celsius), **extra)
        name = f"{kind}_{corner}_{_format_temperature(celsius)}"
        return Job(name, deck, self.out / name)

    def points(self, celsius):
        return self._job("points", self.typical, celsius, steps=self.steps, first=POINT_FIRST, step=POINT_STEP)

    def decay(self, corner, celsius, settings=None):
        return self._job("decay", corner, celsius, times=self.times, current_times=[T1, RATIO * T1],
                         switch_at=SWITCH_AT, stop=f"{SWITCH_AT + LAST + 0.1e-6:.6g}",
                         **(settings or DECAY_SETTINGS))

    def noise(self, celsius, current):
        return self._job("noise", self.typical, celsius, current=current)


# --- Output parsing: every line that a deck tags must parse ---------------

PRINTED = re.compile(r"^([a-z_]+[0-9]*)\s+=\s+(\S+)\s*$")


def _printed(text, names, name):
    """Values that the deck printed as 'name = value', by name and in order.
    A line that starts with a wanted name and does not parse is refused."""
    found = {key: [] for key in names}
    for line in text.splitlines():
        head = line.split("=", 1)[0].strip()
        if head not in found:
            continue
        match = PRINTED.match(line.strip())
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise CheckError(f"{name}: garbled line '{line.strip()}'")
        found[head].append(value)
    return found


def _done(text, tag, name):
    if f"finished {tag}" not in text.splitlines():
        raise CheckError(f"{name}: the deck did not finish (no 'finished {tag}' line)")


def parse_points(text, steps, name="points"):
    """DC and capacitance points from a points deck's output."""
    _done(text, "points", name)
    found = _printed(text, ("dc_volts", "dc_amps", "ac_farads"), name)
    for key, values in found.items():
        if len(values) != steps:
            raise CheckError(f"{name}: {len(values)} values of {key}, not {steps}")
    volts = np.array(found["dc_volts"])
    return {"dc": (volts, np.array(found["dc_amps"])), "ac": (volts, np.array(found["ac_farads"]))}


def parse_decay(text, times, current_times, name="decay"):
    """Node voltages and device currents by time from a decay deck's output.
    The deck prints decay_K for the K-th time and current_K likewise."""
    _done(text, "decay", name)
    keys = [f"decay_{k}" for k in range(1, len(times) + 1)] + [f"current_{k}" for k in range(1, len(current_times) + 1)]
    found = _printed(text, keys, name)
    for key, values in found.items():
        if len(values) != 1:
            raise CheckError(f"{name}: {len(values)} values of {key}, not one")
    return {"decay": {t: found[f"decay_{k}"][0] for k, t in enumerate(times, 1)},
            "current": {t: found[f"current_{k}"][0] for k, t in enumerate(current_times, 1)}}


def _lookup(table, t):
    for key, value in table.items():
        if math.isclose(key, t, rel_tol=1e-6):
            return value
    raise CheckError(f"no value at {t:.6g} s")


def parse_noise(text, name="noise"):
    """White and flicker parts of the integrated output noise. The white part
    is the total less every 1/f generator, taken in quadrature."""
    _done(text, "noise", name)
    total = None
    flicker = []
    for line in text.splitlines():
        if not line.startswith("onoise_total"):
            continue
        fields = line.split("=")
        try:
            value = float(fields[1])
        except (IndexError, ValueError):
            raise CheckError(f"{name}: garbled line '{line.strip()}'") from None
        if not math.isfinite(value) or value < 0:
            raise CheckError(f"{name}: a noise total is not a positive number in '{line.strip()}'")
        label = fields[0].strip()
        if label == "onoise_total":
            total = value
        elif "1overf" in label:
            flicker.append(value)
    if total is None:
        raise CheckError(f"{name}: no onoise_total")
    if not flicker:
        raise CheckError(f"{name}: no 1/f generator among the noise totals, so the parts cannot be told apart")
    flicker_square = sum(value ** 2 for value in flicker)
    if flicker_square > total ** 2:
        raise CheckError(f"{name}: the 1/f generators exceed the total")
    return {"total": total, "flicker": math.sqrt(flicker_square), "white": math.sqrt(total ** 2 - flicker_square)}


# --- The check --------------------------------------------------------------

def _row(name, kit, figure, detail):
    limit = models.bound(name, kit)
    return {"figure": figure, "bound": limit, "unit": models.UNITS[name], "met": models.judge(figure, limit),
            "detail": detail}


def run_check(sizing, out, workers, corners=True, echo=print):
    """Run every model check of one kit. Returns the rows, the fits and the
    information figures."""
    kit = sizing["kit"]["name"]
    plan = Plan(sizing, out, corners)
    init = spiceinit(plan.kit)
    echo(f"model checks on {kit}: C_S = {plan.cs * 1e12:.3f} pF, {plan.count} {plan.kit['bjt']} a branch, "
         f"typical corner {plan.typical}, {workers} workers")

    point_jobs = {celsius: plan.points(celsius) for celsius in DECAY_TEMPERATURES}
    decay_jobs = {(corner, celsius): plan.decay(corner, celsius)
                  for corner in plan.corners for celsius in LINEAR_TEMPERATURES}
    outputs = _run(list(point_jobs.values()) + list(decay_jobs.values()), init, workers, echo)

    branches = {}
    for celsius, job in point_jobs.items():
        points = parse_points(outputs[job.name], plan.steps, job.name)
        try:
            branches[celsius] = models.fit_branch(points, plan.kit["vdd"], celsius, plan.cs, FIRST, LAST)
        except ModelError as error:
            raise CheckError(f"{job.name}: {error}") from None
    transients = {key: parse_decay(outputs[job.name], plan.times, [T1, RATIO * T1], job.name)
                  for key, job in decay_jobs.items()}

    noise_jobs = {celsius: plan.noise(celsius, branches[celsius].sample(T1)[1]) for celsius in DECAY_TEMPERATURES}
    noise_outputs = _run(list(noise_jobs.values()), init, workers, echo)
    noises = {celsius: parse_noise(noise_outputs[job.name], job.name) for celsius, job in noise_jobs.items()}

    result = {"kit": kit, "cs": plan.cs, "count": plan.count, "typical": plan.typical, "corners": plan.corners,
              "fits": {}, "rows": {}, "info": {}}
    for celsius, branch in branches.items():
        result["fits"][celsius] = {"m": branch.m, "saturation": branch.saturation, "tau": branch.tau,
                                   "junction": branch.c0 + branch.c1 * branch.charged_voltage(T1),
                                   "top": branch.top, "m_t1": branch.emission(branch.sample(T1)[1]),
                                   "m_t2": branch.emission(branch.sample(RATIO * T1)[1])}

    result["rows"]["decay_law"], result["info"]["decay_plain"] = decay_row(kit, branches, transients, plan, echo)
    result["rows"]["dvbe_ratio"], result["info"]["dvbe"] = dvbe_row(kit, branches, transients, plan, echo)
    result["rows"]["noise"], result["info"]["noise"] = noise_row(kit, branches, noises, plan, echo)
    result["rows"]["linearisation"], result["info"]["trim"] = linearisation_row(kit, transients, plan, echo)
    return result


def _run(jobs, init, workers, echo):
    try:
        return run_batch(jobs, init, workers, echo)
    except SimulationError as error:
        raise CheckError(str(error)) from None


def _say(echo, name, kit, figure, limit, unit, where):
    echo(f"{name}: {where}: {figure:+.4g} {unit} (bound {limit:g} {unit})")


def decay_row(kit, branches, transients, plan, echo):
    limit = models.bound("decay_law", kit)
    detail, plain = {}, {}
    times = [t for t in plan.times if FIRST <= t <= LAST]
    for celsius, branch in branches.items():
        table = transients[(plan.typical, celsius)]["decay"]
        errors = [(branch.charged_voltage(t) - _lookup(table, t)) * 1e3 for t in times]
        plain_errors = [(float(branch.plain_voltage(t)) - _lookup(table, t)) * 1e3 for t in times]
        detail[celsius] = models.worst(errors)
        plain[celsius] = models.worst(plain_errors)
        _say(echo, "decay_law", kit, detail[celsius], limit, "mV", f"{celsius:g} C, worst of {len(times)} times")
    return _row("decay_law", kit, models.worst(detail.values()), detail), plain


def dvbe_row(kit, branches, transients, plan, echo):
    limit = models.bound("dvbe_ratio", kit)
    detail, info = {}, {}
    for celsius, branch in branches.items():
        table = transients[(plan.typical, celsius)]
        simulated = _lookup(table["decay"], T1) - _lookup(table["decay"], RATIO * T1)
        ratio = _lookup(table["current"], T1) / _lookup(table["current"], RATIO * T1)
        model = models.dvbe_for_ratio(branch, T1, RATIO)
        plain = float(branch.plain_voltage(T1) - branch.plain_voltage(RATIO * T1))
        # Each part of the model left out in turn: the device's charge, and
        # the change of m with current
        uncharged = dataclasses.replace(branch, c0=0.0, c1=0.0, tau=0.0)
        cubic = models.dvbe_for_ratio(uncharged, T1, RATIO)["dvbe"]
        charged = branch.charged_voltage(T1) - branch.charged_voltage(RATIO * T1)
        detail[celsius] = (model["dvbe"] / simulated - 1) * 100
        info[celsius] = {"dvbe_mv": simulated * 1e3, "model_mv": model["dvbe"] * 1e3,
                         "plain_pct": (plain / simulated - 1) * 100, "cubic_pct": (cubic / simulated - 1) * 100,
                         "charged_plain_pct": (charged / simulated - 1) * 100,
                         "ratio": ratio, "model_ratio": model["current_ratio"],
                         "current_t1": _lookup(table["current"], T1), "model_current_t1": branch.sample(T1)[1]}
        _say(echo, "dvbe_ratio", kit, detail[celsius], limit, "%",
             f"{celsius:g} C, {simulated * 1e3:.4f} mV simulated, current ratio {ratio:.4f} "
             f"against {model['current_ratio']:.4f} modelled")
    return _row("dvbe_ratio", kit, models.worst(detail.values()), detail), info


def noise_row(kit, branches, noises, plan, echo):
    limit = models.bound("noise", kit)
    detail, info = {}, {}
    for celsius, branch in branches.items():
        current = branch.sample(T1)[1]
        m = branch.emission(current)
        model = models.sampled_noise(m, celsius, plan.cs)
        white = noises[celsius]["white"]
        detail[celsius] = (model / white - 1) * 100
        info[celsius] = {"model_uv": model * 1e6, "white_uv": white * 1e6, "flicker_uv": noises[celsius]["flicker"] * 1e6,
                         "total_uv": noises[celsius]["total"] * 1e6, "m": m, "current": current}
        _say(echo, "noise", kit, detail[celsius], limit, "%",
             f"{celsius:g} C, {model * 1e6:.3f} uV against {white * 1e6:.3f} uV white "
             f"(1/f adds {noises[celsius]['flicker'] * 1e6:.3f} uV from 1 Hz)")
    return _row("noise", kit, models.worst(detail.values()), detail), info


def _mu(transients, corner):
    vbe1, dvbe = [], []
    for celsius in LINEAR_TEMPERATURES:
        table = transients[(corner, celsius)]["decay"]
        vbe1.append(_lookup(table, T1))
        dvbe.append(_lookup(table, T1) - _lookup(table, RATIO * T1))
    return models.ratio_mu(vbe1, dvbe)


def linearisation_row(kit, transients, plan, echo):
    limit = models.bound("linearisation", kit)
    celsius = np.array(LINEAR_TEMPERATURES)
    mu = _mu(transients, plan.typical)
    try:
        a, b, alpha, errors = models.fit_linearisation(mu, celsius)
    except ModelError as error:
        raise CheckError(f"linearisation fit: {error}") from None
    trim_index = LINEAR_TEMPERATURES.index(TRIM_TEMPERATURE)
    detail = {t: float(e) for t, e in zip(LINEAR_TEMPERATURES, errors)}
    _say(echo, "linearisation", kit, models.worst(detail.values()), limit, "C",
         f"{plan.typical}, A = {a:.3f}, B = {b:.3f}, alpha = {alpha:.4f}")
    info = {"a": a, "b": b, "alpha": alpha, "corners": {}}
    for corner in plan.corners:
        corner_mu = _mu(transients, corner)
        untrimmed = models.temperature(corner_mu, a, b, alpha) - celsius
        trim = models.trim_alpha(corner_mu[trim_index], TRIM_TEMPERATURE, a, b, alpha)
        trimmed = models.temperature(corner_mu, a, b, alpha, trim) - celsius
        info["corners"][corner] = {"untrimmed": models.worst(untrimmed), "alpha_trim": trim,
                                   "trimmed": models.worst(trimmed)}
        echo(f"linearisation: {corner}: untrimmed {models.worst(untrimmed):+.4f} C, alpha_trim {trim:+.5f} "
             f"from {TRIM_TEMPERATURE:g} C, trimmed {models.worst(trimmed):+.4f} C")
    return _row("linearisation", kit, models.worst(detail.values()), detail), info


# --- Gate and report --------------------------------------------------------

def pending_rows(path):
    """The model rows listed on a pending file, by their short names."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"{path}: no such pending file")
    listed = set()
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("sensor:models:"):
            listed.add(fields[0].split(":", 2)[2])
    return listed


def gate(result, listed):
    """Rows that miss their bound and are not listed as unmet."""
    missing = [row for row in ROWS if row not in result["rows"]]
    if missing:
        raise CheckError(f"no figure for rows {', '.join(missing)}")
    return [row for row in ROWS if not result["rows"][row]["met"] and row not in listed]


def report(result, command):
    """A short text report of one kit's check."""
    kit = result["kit"]
    lines = [f"# Generated by `{command}`; rerun it to refresh this file.",
             f"Model checks on {kit}: C_S = {result['cs'] * 1e12:.3f} pF (ideal), {result['count']} device(s) a branch,",
             f"ideal switches, typical corner {result['typical']}, t1 = 1 us, t2 = 32 us.", "",
             "Fits from the DC and capacitance points (window 0.2 us to 64 us):",
             "| T (C) | m | IS (A) | m at t1 | m at t2 | tau (ns) | C_j at t1 (fF) | I at VDD (mA) |",
             "|---|---|---|---|---|---|---|---|"]
    for celsius, fit in result["fits"].items():
        lines.append(f"| {celsius:g} | {fit['m']:.5f} | {fit['saturation']:.4e} | {fit['m_t1']:.5f} | {fit['m_t2']:.5f} "
                     f"| {fit['tau'] * 1e9:.4f} | {fit['junction'] * 1e15:.2f} | {fit['top'] * 1e3:.3f} |")
    lines += ["", "| row | figure | bound | standing | by temperature |", "|---|---|---|---|---|"]
    for row in ROWS:
        entry = result["rows"][row]
        detail = ", ".join(f"{t:g} C: {v:+.4g}" for t, v in entry["detail"].items())
        lines.append(f"| {row} | {entry['figure']:+.4g} {entry['unit']} | {entry['bound']:g} {entry['unit']} "
                     f"| {'met' if entry['met'] else 'missed'} | {detail} |")
    lines += ["", "Beside the rows (information, not bounds):"]
    plain = ", ".join(f"{t:g} C: {v:+.3f} mV" for t, v in result["info"]["decay_plain"].items())
    lines.append(f"- decay law with m and IS alone (no device charge): {plain}")
    for celsius, item in result["info"]["dvbe"].items():
        lines.append(f"- {celsius:g} C: dVBE {item['dvbe_mv']:.4f} mV simulated, {item['model_mv']:.4f} mV modelled; "
                     f"plain law {item['plain_pct']:+.3f} %, with the device's charge {item['charged_plain_pct']:+.3f} %, "
                     f"cubic law without the charge {item['cubic_pct']:+.3f} %; current ratio {item['ratio']:.4f} simulated, "
                     f"{item['model_ratio']:.4f} modelled; I(t1) {item['current_t1'] * 1e9:.2f} nA simulated, "
                     f"{item['model_current_t1'] * 1e9:.2f} nA modelled")
    for celsius, item in result["info"]["noise"].items():
        lines.append(f"- {celsius:g} C: noise {item['model_uv']:.3f} uV modelled (m = {item['m']:.4f} at "
                     f"{item['current'] * 1e9:.1f} nA), {item['white_uv']:.3f} uV white from .noise, "
                     f"1/f {item['flicker_uv']:.3f} uV from 1 Hz, total {item['total_uv']:.3f} uV")
    trim = result["info"]["trim"]
    lines.append(f"- linearisation fit at {result['typical']}: A = {trim['a']:.3f}, B = {trim['b']:.3f}, "
                 f"alpha = {trim['alpha']:.4f}")
    for corner, item in trim["corners"].items():
        lines.append(f"- {corner} with the typical A, B, alpha: untrimmed {item['untrimmed']:+.4f} C; alpha_trim "
                     f"{item['alpha_trim']:+.5f} from {TRIM_TEMPERATURE:g} C; trimmed {item['trimmed']:+.4f} C")
    return "\n".join(lines) + "\n"

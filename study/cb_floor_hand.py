"""CB-law floor of the pair by hand from the BJT model cards"""

import argparse
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ngspice's constants for the BJT model, and the ones its VBIC code writes out
BOLTZMANN = 1.38064852e-23
CHARGE = 1.6021766208e-19
REFTEMP = 300.15
VBIC_BOLTZMANN = 1.380662e-23
VBIC_CHARGE = 1.602189e-19
GMIN = 1e-12

# The discharge testbench's own constants for VT, its timing and its step window
BENCH_BOLTZMANN = 1.380649e-23
BENCH_CHARGE = 1.602176634e-19
CELSIUS = 125.0
T1 = 1e-6
T2 = 32e-6
STEP_WINDOW = 200e-9
VB_UNITS_DEFAULT = 8

# An ideal switch changes state when its control passes vt + vh = 0.51 vdd,
# which is 0.102 ns into the bench's 0.2 ns edges. Every window opens and closes
# that late, so its length is exact, but the window-end value is read 0.102 ns
# before the switch opens and the junction for the ratio 1.102 ns before.
SWITCH_DELAY = 0.51 * 0.2e-9
RATIO_READ = 1e-9
HANDOFF = 200e-9

# Library switches as run_discharge.sh sets them for SKY130
SKY130_FIXED = {"mc_mm_switch": 0.0, "mc_pr_switch": 0.0, "corner_factor": 1.0,
                "process_mc_factor": 1.0, "mismatch_factor": 1.0}

KITS = {
    "sky130": {"vdd": 1.2, "bjt": "sky130_fd_pr__pnp_05v5_W3p40L3p40"},
    "sg13g2": {"vdd": 1.0, "bjt": "npn13G2"},
}


class CardError(ValueError):
    """A model card that cannot be read."""


# Card reading

ASSIGNMENT = re.compile(r"(?<![\w.'])([A-Za-z_]\w*)\s*=(?!=)")
NAME = re.compile(r"(?<![\w.])([A-Za-z_]\w*)")
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?(?![\w.])", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def strip_comment(line):
    """A card line without its ';' or '$' comment."""
    quoted = False
    for index, character in enumerate(line):
        if character == "'":
            quoted = not quoted
        elif character in ";$" and not quoted:
            return line[:index]
    return line


def assignments(line):
    """The name and expression of each 'name = value' on one card line."""
    line = strip_comment(line)
    found = list(ASSIGNMENT.finditer(line))
    for index, match in enumerate(found):
        end = found[index + 1].start() if index + 1 < len(found) else len(line)
        yield match[1].lower(), line[match.end():end].strip()


def statements(text):
    """Each directive with its continuation lines, as (first word, lines)."""
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is not None:
                current[1].append(line[1:])
            continue
        if current is not None:
            yield current
        current = (line.split()[0].lower(), [line])
    if current is not None:
        yield current


def param_blocks(text, source):
    """Every .param assignment of a text, as name -> (expression, source)."""
    values = {}
    for word, lines in statements(text):
        if word != ".param":
            continue
        for number, line in enumerate(lines):
            if number == 0:
                line = line.split(None, 1)[1] if len(line.split(None, 1)) > 1 else ""
            for name, expression in assignments(line):
                values[name] = (expression, source)
    return values


def model_block(text, name, source):
    """The parameters of one .model statement, as name -> (expression, source)."""
    for word, lines in statements(text):
        if word != ".model" or len(lines[0].split()) < 3 or lines[0].split()[1].lower() != name.lower():
            continue
        head = lines[0].split(None, 3)
        body = [head[3] if len(head) > 3 else ""] + lines[1:]
        joined = " ".join(body).strip()
        if joined.startswith("(") and joined.endswith(")"):
            joined = joined[1:-1]
        return {key: (expression, source) for key, expression in assignments(joined)}
    raise CardError(f"no .model {name} in {source}")


def lines_of(text):
    """Each statement of a text as one line."""
    return [" ".join(lines) for _, lines in statements(text)]


def subckt_text(path, name):
    """The text of one subcircuit of a library file."""
    text = path.read_text(errors="replace")
    found = re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", text)
    if not found:
        raise CardError(f"no subcircuit {name} in {path}")
    end = re.compile(r"(?im)^\.ends\b").search(text, found.end())
    if not end:
        raise CardError(f"subcircuit {name} in {path} has no .ends")
    return text[found.start():end.start()]


def section_text(path, name):
    """The text of one .lib section of a corner file."""
    text = path.read_text(errors="replace")
    found = re.search(rf"(?ims)^\.lib\s+{re.escape(name)}\s*$(.*?)^\.endl", text)
    if not found:
        raise CardError(f"no section {name} in {path}")
    return found[1]


def mean_value(mean, *spread):
    return mean


class Expressions:
    """SPICE parameter expressions, evaluated on demand at the nominal point."""

    FUNCTIONS = {"exp": math.exp, "sqrt": math.sqrt, "log": math.log, "ln": math.log, "pow": pow,
                 "abs": abs, "min": min, "max": max, "gauss": mean_value, "agauss": mean_value}

    def __init__(self, *scopes, fixed=None):
        self.scopes = scopes
        self.fixed = dict(fixed or {})
        self.cache = {}
        self.active = []

    def __getitem__(self, name):
        name = name.lower().removeprefix("p_")
        if name in self.FUNCTIONS:
            return self.FUNCTIONS[name]
        if name in self.fixed:
            return self.fixed[name]
        if name in self.cache:
            return self.cache[name]
        for scope in self.scopes:
            if name in scope:
                return self.evaluate(name, *scope[name])
        caller = f" (needed by {self.active[-1]})" if self.active else ""
        raise CardError(f"parameter {name} is not defined{caller}")

    def evaluate(self, name, expression, source, keep=True):
        if name in self.active:
            raise CardError(f"parameter {name} in {source} refers to itself")
        code = expression.strip().strip("'").replace("{", "(").replace("}", ")").replace("^", "**")
        if not code or "'" in code:
            raise CardError(f"parameter {name} in {source} is garbled: {expression}")
        code = NUMBER.sub(lambda match: repr(float(match[1]) * SUFFIX.get((match[2] or "").lower(), 1.0)), code)
        code = NAME.sub(lambda match: "p_" + match[1].lower(), code)
        self.active.append(name)
        try:
            value = eval(code, {"__builtins__": {}}, self)
        except CardError:
            raise
        except Exception as error:
            raise CardError(f"parameter {name} in {source} is garbled: {expression} ({error})") from None
        finally:
            self.active.pop()
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CardError(f"parameter {name} in {source} is not a finite number: {expression}")
        if keep:
            self.cache[name] = float(value)
        return float(value)


class Card:
    """A model card's parameters as numbers, with the names the calculation needs."""

    def __init__(self, model, expressions, source):
        self.model = model
        self.expressions = expressions
        self.source = source

    def __getitem__(self, name):
        if name not in self.model:
            raise CardError(f"parameter {name} is missing from the model card in {self.source}")
        return self.expressions.evaluate(name, *self.model[name], keep=False)

    def get(self, name, default):
        return self[name] if name in self.model else default


def sky130_card(pdk_root):
    """The PNP's model card at tt, and the kit's global parameters."""
    folder = pdk_root / "sky130A" / "libs.tech" / "combined" / "continuous"
    files = ["models_global", "parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom"]
    globals_ = {}
    for name in files:
        path = folder / f"{name}.spice"
        if not path.exists():
            raise CardError(f"no {path}")
        globals_.update(param_blocks(path.read_text(errors="replace"), path))

    bjt_file = folder / "models_bjt.spice"
    text = subckt_text(bjt_file, KITS["sky130"]["bjt"])
    local = param_blocks(text, bjt_file)
    header = lines_of(text)[0]
    for name, expression in assignments(header.split(None, 1)[1]):
        local.setdefault(name, (expression, bjt_file))
    instance = [line.split() for line in lines_of(text) if line[:1] in "Qq"]
    if not instance or len(instance[0]) < 5:
        raise CardError(f"no BJT instance in {KITS['sky130']['bjt']} of {bjt_file}")
    model = model_block(text, instance[0][-1], bjt_file)
    expressions = Expressions(local, globals_, fixed=SKY130_FIXED)
    return Card(model, expressions, bjt_file), globals_


def sky130_capacitor(pdk_root, globals_, width, length):
    """One MIM unit of SKY130, from the kit's capacitor subcircuit."""
    path = pdk_root / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_capacitors.spice"
    text = subckt_text(path, "sky130_fd_pr__cap_mim_m3_1")
    local = param_blocks(text, path)
    expressions = Expressions(local, globals_, fixed={**SKY130_FIXED, "w": width, "l": length, "mult": 1.0})
    return expressions["carea"]


def sg13g2_card(pdk_root):
    """The npn13G2's VBIC card with Nx = 1 at the typical corner."""
    folder = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    corner = param_blocks(section_text(folder / "cornerHBT.lib", "hbt_typ"), folder / "cornerHBT.lib")
    hbt_file = folder / "sg13g2_hbt_mod.lib"
    text = subckt_text(hbt_file, KITS["sg13g2"]["bjt"])
    local = param_blocks(text, hbt_file)
    instance = [line.split() for line in lines_of(text) if line[:1] in "Qq"]
    if not instance or len(instance[0]) < 7:
        raise CardError(f"no BJT instance in npn13G2 of {hbt_file}")
    model = model_block(text, instance[0][6], hbt_file)
    expressions = Expressions(local, corner, fixed={"temper": CELSIUS})
    return Card(model, expressions, hbt_file)


def sg13g2_capacitor(pdk_root, width, length):
    """One cap_cmim unit of SG13G2 at the bench temperature."""
    folder = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    corner = param_blocks(section_text(folder / "cornerCAP.lib", "cap_typ"), folder / "cornerCAP.lib")
    path = folder / "capacitors_mod.lib"
    card = Card(model_block(path.read_text(errors="replace"), "cmim_core", path), Expressions(corner), path)
    capacitance = card["cj"] * width * length + card["cjsw"] * 2 * (width + length)
    difference = CELSIUS - card["tnom"]
    return capacitance * (1 + card["tc1"] * difference + card["tc2"] * difference ** 2)


# Depletion charges as ngspice writes them

def spice_depletion(voltage, potential, grading, coefficient):
    """Depletion charge per unit zero-bias capacitance of the SPICE BJT, in V."""
    voltage = np.asarray(voltage, dtype=float)
    limit = coefficient * potential
    low = np.minimum(voltage, limit)
    below = potential * (1 - (1 - low / potential) ** (1 - grading)) / (1 - grading)
    f1 = potential * (1 - (1 - coefficient) ** (1 - grading)) / (1 - grading)
    f2 = (1 - coefficient) ** (1 + grading)
    f3 = 1 - coefficient * (1 + grading)
    above = f1 + (f3 * (voltage - limit) + grading / (2 * potential) * (voltage ** 2 - limit ** 2)) / f2
    return np.where(voltage < limit, below, above)


def vbic_depletion(voltage, potential, grading, coefficient):
    """Depletion charge per unit zero-bias capacitance of VBIC with AJ <= 0, in V."""
    voltage = np.asarray(voltage, dtype=float)
    high = voltage - potential * coefficient
    power = (1 - coefficient) ** (-1 - grading)
    edge = potential * (1 - power * (1 - coefficient) ** 2) / (1 - grading)
    above = edge + high * (1 - coefficient + 0.5 * grading * high / potential) * power
    low = np.minimum(voltage, potential * coefficient)
    below = potential * (1 - (1 - low / potential) ** (1 - grading)) / (1 - grading)
    return np.where(high > 0, above, below)


# Devices at the bench temperature

class Device:
    """What both BJT laws share."""

    def node_voltage(self, junction):
        """Voltage of the sampling node over the junction and the drops in RE and RB."""
        emitter, base, _, qb = self.currents(junction)
        emitter_resistance, base_resistance = self.resistances(base, qb)
        return junction + emitter_resistance * emitter + base_resistance * base


class GummelPoon(Device):
    """One SKY130 PNP with base and collector joined, as ngspice's BJT model computes it."""

    kind = "Gummel-Poon (ngspice level 1)"
    thermal_resistance = 0.0
    thermal_capacitance = 0.0

    def __init__(self, card, celsius=CELSIUS):
        kelvin = celsius + 273.15
        nominal_kelvin = card.get("tnom", card.get("tref", 27.0)) + 273.15
        self.vt = BOLTZMANN * kelvin / CHARGE
        vt_nominal = BOLTZMANN * nominal_kelvin / CHARGE
        delta = kelvin - nominal_kelvin

        def poly(name, first, second):
            return card[name] * (1 + card.get(first, 0.0) * delta + card.get(second, 0.0) * delta ** 2)

        # Saturation currents, beta and emission coefficients (tlev = 0)
        if card.get("tlev", 0.0) != 0 or card.get("tlevc", 0.0) != 0:
            raise CardError(f"only tlev = 0 and tlevc = 0 are handled, in {card.source}")
        ratlog = math.log(kelvin / nominal_kelvin)
        factlog = (kelvin / nominal_kelvin - 1) * card["eg"] / self.vt + card["xti"] * ratlog
        bfactor = math.exp(ratlog * card["xtb"])
        self.saturation = card["is"] * math.exp(factlog)
        self.beta = card["bf"] * bfactor
        self.leak_saturation = card["ise"] * math.exp(factlog / card["ne"]) / bfactor
        self.emission = poly("nf", "tnf1", "tnf2")
        self.leak_emission = poly("ne", "tne1", "tne2")
        self.roll_off = poly("ikf", "tikf1", "tikf2")
        self.roll_exponent = card.get("nkf", 0.5)
        self.early_reverse = poly("var", "tvar1", "tvar2")

        # Series resistances
        self.emitter_resistance = poly("re", "tre1", "tre2")
        self.base_resistance = poly("rb", "trb1", "trb2")
        self.base_minimum = card.get("rbm", card["rb"]) * (1 + card.get("trm1", 0.0) * delta + card.get("trm2", 0.0) * delta ** 2)
        self.base_half_current = card.get("irb", 0.0) * (1 + card.get("tirb1", 0.0) * delta + card.get("tirb2", 0.0) * delta ** 2)

        # Transit time
        self.transit = poly("tf", "ttf1", "ttf2")
        self.transit_bias = card.get("xtf", 0.0)
        self.transit_current = card.get("itf", 0.0)

        # Junction potentials and capacitances (tlevc = 0, with pbfact1 at tnom)
        def pbfact(temperature, thermal):
            gap = 1.16 - 7.02e-4 * temperature ** 2 / (temperature + 1108)
            argument = -gap / (2 * BOLTZMANN * temperature) + 1.1150877 / (BOLTZMANN * 2 * REFTEMP)
            return -2 * thermal * (1.5 * math.log(temperature / REFTEMP) + CHARGE * argument)

        fact1 = nominal_kelvin / REFTEMP
        fact2 = kelvin / REFTEMP
        hot = pbfact(kelvin, self.vt)
        cold = pbfact(nominal_kelvin, vt_nominal)

        def junction(capacitance, potential, grading):
            base = (potential - cold) / fact1
            scaled = capacitance / (1 + grading * (4e-4 * (nominal_kelvin - REFTEMP) - (potential - base) / base))
            potential_t = fact2 * base + hot
            scaled *= 1 + grading * (4e-4 * (kelvin - REFTEMP) - (potential_t - base) / base)
            return scaled, potential_t

        self.fc = card.get("fc", 0.5)
        self.mje = poly("mje", "tmje1", "tmje2")
        self.mjc = poly("mjc", "tmjc1", "tmjc2")
        self.cje, self.vje = junction(card["cje"], card["vje"], self.mje)
        self.cjc, self.vjc = junction(card["cjc"], card["vjc"], self.mjc)

    def currents(self, junction):
        """Emitter current, base current, transport current and qb of one device."""
        junction = np.asarray(junction, dtype=float)
        forward = self.saturation * np.expm1(junction / (self.emission * self.vt))
        leak = self.leak_saturation * np.expm1(junction / (self.leak_emission * self.vt)) + GMIN * junction
        q1 = 1 / (1 - junction / self.early_reverse)
        argument = np.maximum(0.0, 1 + 4 * forward / self.roll_off)
        qb = q1 * (1 + argument ** self.roll_exponent) / 2
        base = forward / self.beta + leak
        return forward / qb + base, base, forward, qb

    def heated_currents(self, junction, heat):
        return self.currents(junction)

    def resistances(self, base, qb):
        """Emitter and base resistance, the base one with the card's IRB law."""
        if self.base_half_current > 0:
            ratio = np.maximum(base / self.base_half_current, 1e-9)
            z = (-1 + np.sqrt(1 + 14.59025 * ratio)) / 2.4317 / np.sqrt(ratio)
            base_resistance = self.base_minimum + 3 * (self.base_resistance - self.base_minimum) * (np.tan(z) - z) / z / np.tan(z) ** 2
        else:
            base_resistance = self.base_minimum + (self.base_resistance - self.base_minimum) / qb
        return self.emitter_resistance, base_resistance

    def stored_charge(self, junction):
        junction = np.asarray(junction, dtype=float)
        _, _, forward, qb = self.currents(junction)
        bias = 0.0
        if self.transit_bias:
            share = forward / (forward + self.transit_current) if self.transit_current else 1.0
            bias = self.transit_bias * share ** 2
        return np.where(junction > 0, self.transit * forward * (1 + bias) / qb, self.transit * forward)

    def depletion_charge(self, junction):
        return self.cje * spice_depletion(junction, self.vje, self.mje, self.fc)

    def junction_charge(self, junction):
        """Charge that the emitter-base junction holds on the emitter."""
        return self.depletion_charge(junction) + self.stored_charge(junction)

    def node_charge(self, volts):
        return np.zeros_like(np.asarray(volts, dtype=float))

    def leak(self, volts):
        return np.zeros_like(np.asarray(volts, dtype=float))

    def collector_base_charge(self, volts):
        """Charge on the collector side of the base-collector junction."""
        return self.cjc * spice_depletion(volts, self.vjc, self.mjc, self.fc)

    def parameters(self):
        return {
            "IS": self.saturation, "NF": self.emission, "BF": self.beta, "ISE": self.leak_saturation,
            "NE": self.leak_emission, "VAR": self.early_reverse, "IKF": self.roll_off, "NKF": self.roll_exponent,
            "CJE": self.cje, "VJE": self.vje, "MJE": self.mje, "FC": self.fc, "TF": self.transit,
            "XTF": self.transit_bias, "CJC": self.cjc, "VJC": self.vjc, "MJC": self.mjc,
            "RE": self.emitter_resistance, "RB": self.base_resistance, "RBM": self.base_minimum,
            "IRB": self.base_half_current,
        }


class Vbic(Device):
    """One npn13G2 with base and collector joined, as ngspice's VBIC code computes it."""

    kind = "VBIC (ngspice level 9)"
    HEAT_STEP = 0.25

    def __init__(self, card, celsius=CELSIUS):
        nominal_kelvin = 273.15 + card["tnom"]
        kelvin = 273.15 + celsius
        self.vt = VBIC_BOLTZMANN * kelvin / VBIC_CHARGE
        ratio = kelvin / nominal_kelvin
        delta = kelvin - nominal_kelvin

        def current(name, exponent, energy, emission):
            factor = ratio ** card[exponent] * math.exp(-card[energy] * (1 - ratio) / self.vt)
            return card[name] * factor ** (1 / card[emission])

        def potential(name, energy):
            value = card[name]
            cold = 2 * (self.vt / ratio) * math.log(math.exp(0.5 * value * ratio / self.vt) - math.exp(-0.5 * value * ratio / self.vt))
            inner = cold * ratio - 3 * self.vt * math.log(ratio) - card[energy] * (ratio - 1)
            return inner + 2 * self.vt * math.log(0.5 * (1 + math.sqrt(1 + 4 * math.exp(-inner / self.vt))))

        for name in ("aje", "ajc", "ajs"):
            if card.get(name, -0.5) > 0:
                raise CardError(f"{name} > 0 (smoothed depletion charge) is not handled, in {card.source}")
        if card.get("wbe", 1.0) != 1.0:
            raise CardError(f"wbe other than 1 is not handled, in {card.source}")

        # Transport and base currents
        self.saturation = current("is", "xis", "ea", "nf")
        self.emission = card["nf"] * (1 + delta * card.get("tnf", 0.0))
        self.ideal_base = current("ibei", "xii", "eaie", "nei")
        self.ideal_emission = card["nei"]
        self.nonideal_base = current("iben", "xin", "eane", "nen")
        self.nonideal_emission = card["nen"]
        self.early_reverse = card["ver"]
        self.roll_off = card["ikf"] * ratio ** card.get("xikf", 0.0)
        self.roll_exponent = card.get("nkf", 0.5)

        # Collector-substrate junction, the leakage onto the sampling node
        self.substrate_ideal = current("ibcip", "xii", "eais", "ncip")
        self.substrate_ideal_emission = card["ncip"]
        self.substrate_nonideal = current("ibcnp", "xin", "eans", "ncnp")
        self.substrate_nonideal_emission = card["ncnp"]

        # Resistances in the base path
        shared = card.get("xrb", 0.0)
        self.emitter_resistance = card["re"] * ratio ** card.get("xre", 0.0)
        self.base_outer = card["rbx"] * ratio ** card.get("xrbx", shared)
        self.base_inner = card["rbi"] * ratio ** card.get("xrbi", shared)

        # Transit time and self-heating
        self.transit = card["tf"]
        self.transit_q1 = card.get("qtf", 0.0)
        self.transit_bias = card.get("xtf", 0.0)
        self.transit_current = card.get("itf", 0.0)
        self.thermal_resistance = card.get("rth", 0.0)
        self.thermal_capacitance = card.get("cth", 0.0)

        # Junction potentials and capacitances
        self.fc = card["fc"]
        self.pe = potential("pe", "eaie")
        self.pc = potential("pc", "eaic")
        self.ps = potential("ps", "eais")
        self.me = card["me"]
        self.mc = card["mc"]
        self.ms = card["ms"]
        self.cje = card["cje"] * (card["pe"] / self.pe) ** self.me
        self.cjc = card["cjc"] * (card["pc"] / self.pc) ** self.mc
        self.cjep = card["cjep"] * (card["pc"] / self.pc) ** self.mc
        self.cjcp = card["cjcp"] * (card["ps"] / self.ps) ** self.ms
        self.cbeo = card["cbeo"]
        self.cbco = card["cbco"]
        self.card = card
        self.celsius = celsius
        self.warmed = {0: self}

    def warm(self, steps):
        """The same device HEAT_STEP * steps kelvin above the bench temperature."""
        if steps not in self.warmed:
            self.warmed[steps] = Vbic(self.card, self.celsius + steps * self.HEAT_STEP)
        return self.warmed[steps]

    def currents(self, junction):
        """Emitter current, base current, transport current and qb of one device."""
        junction = np.asarray(junction, dtype=float)
        forward = self.saturation * np.expm1(junction / (self.emission * self.vt))
        q1z = 1 + vbic_depletion(junction, self.pe, self.me, self.fc) / self.early_reverse
        q1 = 0.5 * (np.sqrt((q1z - 1e-4) ** 2 + 1e-8) + q1z - 1e-4) + 1e-4
        qb = 0.5 * (q1 + (q1 ** (1 / self.roll_exponent) + 4 * forward / self.roll_off) ** self.roll_exponent)
        base = (self.ideal_base * np.expm1(junction / (self.ideal_emission * self.vt))
                + self.nonideal_base * np.expm1(junction / (self.nonideal_emission * self.vt)) + GMIN * junction)
        return forward / qb + base, base, forward, qb

    def heated_currents(self, junction, heat):
        """Currents with the device heat kelvin above the bench, between the two nearest warm devices."""
        if heat <= 0:
            return self.currents(junction)
        steps = int(heat // self.HEAT_STEP)
        share = heat / self.HEAT_STEP - steps
        lower = self.warm(steps).currents(junction)
        upper = self.warm(steps + 1).currents(junction)
        return tuple((1 - share) * low + share * high for low, high in zip(lower, upper))

    def resistances(self, base, qb):
        return self.emitter_resistance, self.base_outer + self.base_inner / qb

    def stored_charge(self, junction):
        junction = np.asarray(junction, dtype=float)
        _, _, forward, qb = self.currents(junction)
        q1z = 1 + vbic_depletion(junction, self.pe, self.me, self.fc) / self.early_reverse
        share = forward / (forward + self.transit_current) if self.transit_current else np.ones_like(forward)
        transit = self.transit * (1 + self.transit_q1 * q1z) * (1 + self.transit_bias * share ** 2)
        return transit * forward / qb

    def depletion_charge(self, junction):
        return self.cje * vbic_depletion(junction, self.pe, self.me, self.fc)

    def junction_charge(self, junction):
        """Charge that the intrinsic base-emitter junction holds on the base."""
        return self.depletion_charge(junction) + self.stored_charge(junction)

    def substrate_charge(self, volts):
        """Charge on the collector side of the collector-substrate junction."""
        return -self.cjcp * vbic_depletion(-np.asarray(volts, dtype=float), self.ps, self.ms, self.fc)

    def node_charge(self, volts):
        """Charge on the joined collector and base from the overlap and substrate capacitances."""
        return self.cbeo * np.asarray(volts, dtype=float) + self.substrate_charge(volts)

    def leak(self, volts):
        """Collector-substrate current, with ngspice's gmin across the junction."""
        volts = np.asarray(volts, dtype=float)
        return (self.substrate_ideal * -np.expm1(-volts / (self.substrate_ideal_emission * self.vt))
                + self.substrate_nonideal * -np.expm1(-volts / (self.substrate_nonideal_emission * self.vt)) + GMIN * volts)

    def base_collector_charge(self, volts):
        """Charge on the base side of every base-collector capacitance at a base-collector voltage."""
        volts = np.asarray(volts, dtype=float)
        return ((self.cjc + self.cjep) * vbic_depletion(volts, self.pc, self.mc, self.fc) + self.cbco * volts)

    def parameters(self):
        return {
            "IS": self.saturation, "NF": self.emission, "IBEI": self.ideal_base, "NEI": self.ideal_emission,
            "IBEN": self.nonideal_base, "NEN": self.nonideal_emission, "VER": self.early_reverse, "IKF": self.roll_off,
            "CJE": self.cje, "PE": self.pe, "ME": self.me, "CBEO": self.cbeo, "FC": self.fc, "TF": self.transit,
            "CJC": self.cjc, "CJEP": self.cjep, "PC": self.pc, "MC": self.mc, "CBCO": self.cbco,
            "CJCP": self.cjcp, "PS": self.ps, "MS": self.ms, "IBCIP": self.substrate_ideal, "IBCNP": self.substrate_nonideal,
            "RE": self.emitter_resistance, "RBX": self.base_outer, "RBI": self.base_inner,
            "RTH": self.thermal_resistance, "CTH": self.thermal_capacitance,
        }


# DC law of the reference devices, with steady self-heating

def dc_point(device, count, junction):
    """Node voltage and current of count devices at an internal junction voltage."""
    volts = float(device.node_voltage(junction))
    current = float(device.currents(junction)[0])
    heat = 0.0
    for _ in range(3):
        if not device.thermal_resistance:
            break
        heat = max(0.0, current * volts * device.thermal_resistance)
        current = float(device.heated_currents(junction, heat)[0])
    return volts, count * current


def junction_for(device, count, target, index, high):
    """The junction voltage whose DC point gives target in its entry index
    (0 the node voltage, 1 the current), by bisection."""
    low = -0.2
    for _ in range(100):
        middle = 0.5 * (low + high)
        if dc_point(device, count, middle)[index] < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def dc_current(device, count, volts):
    """Current of count devices at a node voltage."""
    return dc_point(device, count, junction_for(device, count, volts, 0, volts + 0.1))[1]


def dc_voltage(device, count, amperes):
    """Node voltage of count devices carrying a current."""
    return dc_point(device, count, junction_for(device, count, amperes, 1, 1.5))[0]


# The CB law with the device's own charge

class Branch:
    """One CB branch: C_S and the BJTs of one side, discharged from vdd.

    The first HANDOFF of the discharge is integrated in time, because there the
    junction's stored charge leaves through the base and emitter resistances
    and the npn13G2 heats itself. From then on the junction follows the DC law
    and the time to each voltage is the integral of dQ/I.
    """

    def __init__(self, device, count, capacitance, vdd, handoff=HANDOFF, lowest=0.15, step=1e-5):
        self.device = device
        self.count = count
        self.capacitance = capacitance
        self.vdd = vdd
        self.handoff = handoff
        self.dump(handoff)

        # Find the point of the DC law that holds the same charge at the handoff
        def total(junction):
            volts = device.node_voltage(junction)
            return capacitance * volts + count * (device.node_charge(volts) + device.junction_charge(junction))

        low, high = lowest, vdd
        for _ in range(100):
            middle = 0.5 * (low + high)
            if total(middle) < self.handoff_charge:
                low = middle
            else:
                high = middle
        top = 0.5 * (low + high)

        # Integrate the time from each junction voltage up to the handoff
        grid = np.append(np.arange(lowest, top, step), top)
        volts = device.node_voltage(grid)
        emitter = device.currents(grid)[0]
        if device.thermal_resistance:
            warm = device.warm(1).currents(grid)[0]
            steady = emitter * volts * device.thermal_resistance
            emitter = emitter * (warm / emitter) ** (steady / Vbic.HEAT_STEP)
        current = count * emitter + device.leak(volts)
        integrand = np.gradient(total(grid), grid) / current
        pieces = 0.5 * (integrand[1:] + integrand[:-1]) * np.diff(grid)
        self.grid = grid
        self.elapsed = handoff + np.append(np.cumsum(pieces[::-1])[::-1], 0.0)

    def dump(self, handoff, relative=0.005, first=1e-14):
        """Integrate the node, the junction and the device temperature from the window start (gear 2)."""
        device, count, capacitance = self.device, self.count, self.capacitance
        heating = device.thermal_resistance > 0

        def charges(state):
            volts, junction, heat = state
            return np.array([capacitance * volts + count * float(device.node_charge(volts)),
                             count * float(device.junction_charge(junction)),
                             device.thermal_capacitance * heat])

        def flows(state):
            volts, junction, heat = state
            emitter, base, _, qb = device.heated_currents(junction, heat)
            emitter_resistance, base_resistance = device.resistances(base, qb)
            inner = float((volts - junction - emitter_resistance * emitter - base_resistance * base)
                          / (emitter_resistance + base_resistance))
            terminal = float(emitter) + inner
            out = np.array([-(count * terminal + float(device.leak(volts))), count * inner, 0.0])
            if heating:
                out[2] = terminal * volts - heat / device.thermal_resistance
            return out

        time = 0.0
        state = np.array([self.vdd, 0.0, 0.0])
        history = [charges(state)]
        previous_step = None
        while time < handoff:
            # Gear-2 weights for a step that grows with time
            step = min(max(first, relative * time), handoff - time)
            if previous_step is None:
                weights = (1.0, -1.0, 0.0)
            else:
                ratio = step / previous_step
                weights = ((1 + 2 * ratio) / (1 + ratio), -(1 + ratio), ratio ** 2 / (1 + ratio))
            known = weights[1] * history[-1] + (weights[2] * history[-2] if len(history) > 1 else 0.0)

            def residual(trial):
                return (weights[0] * charges(trial) + known) / step - flows(trial)

            # Newton steps with a numerical Jacobian
            trial = state.copy()
            for _ in range(50):
                value = residual(trial)
                jacobian = np.empty((3, 3))
                for index, delta in enumerate((1e-7, 1e-7, 1e-5)):
                    moved = trial.copy()
                    moved[index] += delta
                    jacobian[:, index] = (residual(moved) - value) / delta
                if not heating:
                    jacobian[2, 2] = 1.0
                    value[2] = 0.0
                update = np.linalg.solve(jacobian, -value)
                # Limit each voltage step to 50 mV, because a wild step overflows the exponential law
                update[:2] = np.clip(update[:2], -0.05, 0.05)
                trial = trial + update
                if abs(update[0]) < 1e-11 and abs(update[1]) < 1e-11 and abs(update[2]) < 1e-8:
                    break
            else:
                raise RuntimeError(f"the window start did not converge at {time:g} s")
            state = trial
            history = [history[-1], charges(state)]
            previous_step = step
            time += step
        self.handoff_state = state
        self.handoff_charge = float(charges(state)[:2].sum())

    def junction_at(self, seconds):
        """Internal junction voltage after discharging for a time."""
        if not self.handoff <= seconds < self.elapsed[0]:
            raise ValueError(f"{seconds:g} s is outside the integrated part of the window")
        return float(np.interp(math.log(seconds), np.log(self.elapsed[::-1]), self.grid[::-1]))

    def at(self, seconds):
        junction = self.junction_at(seconds)
        return float(self.device.node_voltage(junction)), junction


def ideal_time(device, count, capacitance, junction, thermal, span=25):
    """Time integrals above one end point of the plain CB law (no stored charge, no resistance)."""
    grid = np.linspace(junction, junction + span * 1.1 * thermal, 40001)
    current = count * device.currents(grid)[0]
    leak = device.leak(grid)
    junction_capacitance = count * np.gradient(device.depletion_charge(grid) + device.node_charge(grid), grid)

    def integral(values):
        return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))

    plain = integral(capacitance / current)
    with_leak = integral(capacitance / (current + leak))
    with_junction = integral((capacitance + junction_capacitance) / (current + leak))
    return current[0], plain, with_leak, with_junction


def coupled_step(charge, before, swing, capacitance, leak_volts=0.0):
    """Rise of a floating node when the far side of its junction moves by swing.

    The junction holds charge(v) on the node at junction voltage v (node
    minus far side), so C*step = charge(before) - charge(before + step - swing).
    """
    step = 0.0
    for _ in range(100):
        update = (float(charge(before)) - float(charge(before + step - swing))) / capacitance - leak_volts
        if abs(update - step) < 1e-12:
            return update
        step = update
    return step


# The pair at the window ends

def bench_figures(branch, thermal, vb_branch=None, vb_capacitance=None):
    """ratio, window_error_pct, step1_mv and step2_mv as the discharge testbench defines them."""
    device, count = branch.device, branch.count
    v1_end, j1_end = branch.at(T1 - SWITCH_DELAY)
    v2_end, j2_end = branch.at(T2 - SWITCH_DELAY)
    v1_read, _ = branch.at(T1 - SWITCH_DELAY - RATIO_READ)
    v2_read, _ = branch.at(T2 - SWITCH_DELAY - RATIO_READ)

    # Reference points at I1 and I1/32, where the bench's Newton steps converge
    i1 = dc_current(device, count, v1_read)
    reference2 = dc_voltage(device, count, i1 / 32)
    m = (v1_read - reference2) / (thermal * math.log(32))
    ratio = 32 * math.exp((reference2 - v2_read) / (m * thermal))
    window_error = 100 * ((v1_end - v2_end) / (v1_read - reference2) - 1)

    # Base step at each window end
    capacitance = branch.capacitance
    if isinstance(device, GummelPoon):
        vb = vb_branch.at(T1)[0]
        start_vb = vb
        steps = []
        for junction in (j1_end, j2_end):
            level = vb
            for _ in range(50):
                step = coupled_step(lambda v: count * device.junction_charge(v), junction, level, capacitance)
                drawn = capacitance * step + count * float(device.collector_base_charge(0.0) - device.collector_base_charge(-level))
                settled = vb - drawn / vb_capacitance
                if abs(settled - level) < 1e-9:
                    break
                level = settled
            steps.append(step)
            vb = level
        extra = {"vb_mv": 1e3 * start_vb, "vb_drift_mv": 1e3 * (vb - start_vb)}
    else:
        steps = []
        for volts in (v1_end, v2_end):
            node = capacitance + count * float(np.gradient(device.node_charge([volts - 1e-4, volts + 1e-4]), 2e-4)[0])
            leak = float(device.leak(volts)) * STEP_WINDOW
            steps.append(coupled_step(lambda u: -count * device.base_collector_charge(-u), 0.0, -volts, node, leak / node))
        extra = {"leak_pa": 1e12 * float(device.leak(v2_end))}

    return {"v1_mv": 1e3 * v1_end, "v2_mv": 1e3 * v2_end, "i1_na": 1e9 * i1, "m": m, "ratio": ratio,
            "window_error_pct": window_error, "step1_mv": 1e3 * steps[0], "step2_mv": 1e3 * steps[1],
            "step_difference_mv": 1e3 * (steps[0] - steps[1]), **extra}


def ratio_parts(branch, thermal):
    """I(V1)/I(V2) at the window ends as 32 x m x junction capacitance x leakage x start delay.

    For each end, m is the plain CB law's own (I/VT times the integral of dV/I
    above the end), and the start delay is what is left of the window after
    the time that C_S, the depletion capacitance and the leakage take on the
    plain law.
    """
    device, count, capacitance = branch.device, branch.count, branch.capacitance
    sides = []
    for seconds in (T1 - SWITCH_DELAY, T2 - SWITCH_DELAY):
        junction = branch.junction_at(seconds)
        current, plain, with_leak, with_junction = ideal_time(device, count, capacitance, junction, thermal)
        sides.append({"seconds": seconds, "m": current * plain / (capacitance * thermal),
                      "capacitance": with_junction / with_leak, "leak": with_leak / plain,
                      "delay_ns": 1e9 * (seconds - with_junction), "current": current})
    side1, side2 = sides
    parts = {
        "m": side1["m"] / side2["m"],
        "capacitance": side1["capacitance"] / side2["capacitance"],
        "leak": side1["leak"] / side2["leak"],
        "delay": (1 - 1e-9 * side2["delay_ns"] / side2["seconds"]) / (1 - 1e-9 * side1["delay_ns"] / side1["seconds"]),
    }
    product = side2["seconds"] / side1["seconds"]
    for value in parts.values():
        product *= value
    return {**parts, "product": product, "exact": side1["current"] / side2["current"], "sides": sides}


# Setup from the sizing files

def kit_setup(kit, pdk_root):
    sizing = tomllib.loads((ROOT / "sizing" / f"{kit}.toml").read_text())
    count = sum(row.count("A") for row in sizing["bjt"]["rows"])
    unit_w = sizing["capacitor"]["unit_w_um"]
    unit_l = sizing["capacitor"]["unit_l_um"]
    if kit == "sky130":
        card, globals_ = sky130_card(pdk_root)
        device = GummelPoon(card)
        unit = sky130_capacitor(pdk_root, globals_, unit_w, unit_l)
        vb_count = sum(row.count("A") for row in sizing["vb_branch"]["bjt_rows"])
        vb_units = sizing["vb_branch"].get("capacitor_units", VB_UNITS_DEFAULT)
    else:
        card = sg13g2_card(pdk_root)
        device = Vbic(card)
        unit = sg13g2_capacitor(pdk_root, unit_w, unit_l)
        vb_count, vb_units = None, None
    return device, count, unit, vb_count, vb_units


def hand(kit, units_list, pdk_root):
    """Hand figures of one kit for each number of capacitor units a side."""
    print(f"{kit}: reading the model card under {pdk_root}")
    device, count, unit, vb_count, vb_units = kit_setup(kit, pdk_root)
    vdd = KITS[kit]["vdd"]
    thermal = BENCH_BOLTZMANN * (CELSIUS + 273.15) / BENCH_CHARGE
    print(f"{kit}: {device.kind}, {count} device(s) a side, C_S unit {1e12 * unit:.5f} pF at {CELSIUS:g} C")

    vb_branch = None
    if vb_count:
        print(f"{kit}: VB branch, {vb_units} units and {vb_count} devices")
        vb_branch = Branch(device, vb_count, vb_units * unit, vdd)

    rows = []
    for units in units_list:
        print(f"{kit}: CB law with {units} units a side")
        branch = Branch(device, count, units * unit, vdd)
        figures = bench_figures(branch, thermal, vb_branch, vb_units * unit if vb_units else None)
        rows.append({"kit": kit, "units": units, "cs_pf": 1e12 * units * unit, **figures,
                     "parts": ratio_parts(branch, thermal)})
    return device, rows


# Bench outputs for comparison

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.M)


def bench_run(folder):
    """Kit, capacitor units and figures of one run_discharge.sh folder."""
    folder = Path(folder)
    deck = (folder / "discharge.sp").read_text()
    kit = re.search(r"benches/kits/(\w+)\.sp", deck)[1]
    netlist = re.search(r"^\.include\s+(\S+/cb_pair\.spice)", deck, re.M)[1]
    units = len(re.findall(r"(?m)^XCS1_\d+\s", Path(netlist).read_text()))
    figures = {name: float(value) for name, value in FIGURE.findall((folder / "discharge.out").read_text())}
    figures["step_difference_mv"] = figures["step1_mv"] - figures["step2_mv"]
    return kit, units, figures


# Printing

COLUMNS = [("ratio", "ratio", "{:.4f}"), ("window_error_pct", "window_error_pct", "{:.4f}"),
           ("step1_mv", "step1_mv", "{:.4f}"), ("step2_mv", "step2_mv", "{:.4f}"),
           ("step_difference_mv", "step1-step2", "{:.4f}")]


def percent(hand_value, bench_value, name):
    """Difference of the hand figure from the bench, the ratio by its excess over 32."""
    if name == "ratio":
        hand_value, bench_value = hand_value - 32, bench_value - 32
    if bench_value == 0:
        return float("nan")
    return 100 * (hand_value / bench_value - 1)


def print_parameters(kit, device):
    print(f"\n{kit}: {device.kind} parameters at {CELSIUS:g} C (one device)")
    for name, value in device.parameters().items():
        print(f"  {name:6s} {value:.5g}")


def print_rows(rows, bench):
    print()
    print(f"{'kit':7s} {'C_S':>7s} {'source':6s}" + "".join(f" {title:>16s}" for _, title, _ in COLUMNS))
    for row in rows:
        print(f"{row['kit']:7s} {row['cs_pf']:6.2f}p {'hand':6s}" + "".join(f" {form.format(row[key]):>16s}" for key, _, form in COLUMNS))
        measured = bench.get((row["kit"], row["units"]))
        if measured:
            print(f"{'':7s} {'':7s} {'bench':6s}" + "".join(f" {form.format(measured[key]):>16s}" for key, _, form in COLUMNS))
            print(f"{'':7s} {'':7s} {'diff %':6s}" + "".join(f" {percent(row[key], measured[key], key):>+16.1f}" for key, _, _ in COLUMNS))

    print("\nparts of I(V1)/I(V2) at the window ends: 32 x m x junction capacitance x leakage x start delay")
    for row in rows:
        parts = row["parts"]
        side1, side2 = parts["sides"]
        print(f"{row['kit']:7s} {row['cs_pf']:6.2f}p  m {parts['m']:.5f} ({side1['m']:.5f}/{side2['m']:.5f})"
              f"  C {parts['capacitance']:.5f}  leakage {parts['leak']:.5f}  delay {parts['delay']:.5f}"
              f" ({side1['delay_ns']:.2f} ns / {side2['delay_ns']:.2f} ns)  product {parts['product']:.4f}  exact {parts['exact']:.4f}")

    print("\noperating points (hand)")
    for row in rows:
        extra = "  ".join(f"{key} {row[key]:.4g}" for key in ("vb_mv", "vb_drift_mv", "leak_pa") if key in row)
        print(f"{row['kit']:7s} {row['cs_pf']:6.2f}p  VBE1 {row['v1_mv']:.3f} mV  VBE2 {row['v2_mv']:.3f} mV"
              f"  I1 {row['i1_na']:.2f} nA  m {row['m']:.5f}  {extra}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", choices=sorted(KITS), action="append", help="kit (both by default)")
    parser.add_argument("--units", default="4,8,16", help="capacitor units a side, comma separated")
    parser.add_argument("--pdk-root", type=Path, default=Path(os.environ.get("PDK_ROOT", "/opt/pdk")))
    parser.add_argument("--compare", nargs="*", default=[], help="run_discharge.sh folders to compare with")
    arguments = parser.parse_args()

    units_list = [int(text) for text in arguments.units.split(",")]
    bench = {}
    for folder in arguments.compare:
        kit, units, figures = bench_run(folder)
        print(f"bench: {folder} is {kit} with {units} units")
        bench[(kit, units)] = figures

    rows = []
    try:
        for kit in arguments.kit or sorted(KITS, reverse=True):
            device, kit_rows = hand(kit, units_list, arguments.pdk_root)
            print_parameters(kit, device)
            rows += kit_rows
    except CardError as error:
        print(f"cb_floor_hand: {error}", file=sys.stderr)
        return 1
    print_rows(rows, bench)
    return 0


if __name__ == "__main__":
    sys.exit(main())

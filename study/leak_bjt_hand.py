"""Hand value of leak_bjt_pa on SG13G2"""

import argparse
import math
import os
import re
from pathlib import Path

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"

# Boltzmann's constant and the charge as ngspice's VBIC code writes them
BOLTZMANN = 1.380662e-23
CHARGE = 1.602189e-19

# Reverse junctions from the collector: (term, saturation current, emission coefficient, XI, activation energy)
JUNCTIONS = (
    ("collector-substrate, ideal", "ibcip", "ncip", "xii", "eais"),
    ("collector-substrate, non-ideal", "ibcnp", "ncnp", "xin", "eans"),
    ("extrinsic base-collector, ideal", "ibeip", "nci", "xii", "eaic"),
    ("extrinsic base-collector, non-ideal", "ibenp", "ncn", "xin", "eanc"),
    ("intrinsic base-collector, ideal", "ibci", "nci", "xii", "eaic"),
    ("intrinsic base-collector, non-ideal", "ibcn", "ncn", "xin", "eanc"),
)
SUBSTRATE = ("ibcip", "ibcnp")

# ngspice puts gmin across each VBIC junction, and three of them (intrinsic and
# extrinsic base-collector, substrate-collector) touch the collector, so the
# bench carries 3*gmin*V per device on top of the model.
DEFAULT_GMIN = 1e-12
COLLECTOR_JUNCTIONS = 3


def corner_parameters(corner="hbt_typ"):
    """The vbic_* scale factors of one HBT corner."""
    text = (MODELS / "cornerHBT.lib").read_text(errors="replace")
    section = re.search(rf"(?ims)^\.lib\s+{corner}\s*$(.*?)^\.endl", text)
    if not section:
        raise ValueError(f"no section {corner} in cornerHBT.lib")
    return {name.lower(): float(value) for name, value in re.findall(r"(?im)^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", section[1])}


def model_card(scale):
    """The npn13G2 model card with Nx = 1 and the corner's factors, as numbers."""
    text = (MODELS / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    start = re.search(r"(?im)^\.subckt\s+npn13G2\s", text).start()
    card = text[start:text.index(".ends", start)]
    names = {"nx": 1.0, **scale}
    values = {}
    word = re.compile(r"(?<![\w.])[A-Za-z_]\w*")

    # Evaluate the lines whose names are all known. This skips tf, which uses
    # temper and is not needed for a DC current.
    for name, expression in re.findall(r"(?m)^\+\s*(\w+)\s*=\s*'?([^'\n]+?)'?\s*$", card):
        if {match.lower() for match in word.findall(expression)} - set(names):
            continue
        number = word.sub(lambda match: repr(names[match[0].lower()]), expression)
        values[name.lower()] = eval(number, {"__builtins__": {}})
    return values


def at_temperature(card, saturation, emission, exponent, energy, celsius):
    """VBIC scaling: I(T) = I*(rT^XI*exp(-EA*(1 - rT)/VT))^(1/N)."""
    nominal = 273.15 + card["tnom"]
    device = 273.15 + celsius
    ratio = device / nominal
    thermal = BOLTZMANN * device / CHARGE
    factor = ratio ** card[exponent] * math.exp(-card[energy] * (1 - ratio) / thermal)
    return card[saturation] * factor ** (1 / card[emission])


def leakage(volts, celsius=125.0, corner="hbt_typ", devices=1, gmin=DEFAULT_GMIN):
    """Current drawn from the collectors of one side's npn13G2 held at volts, by term, in A."""
    card = model_card(corner_parameters(corner))
    thermal = BOLTZMANN * (273.15 + celsius) / CHARGE
    terms = {}
    for label, saturation, emission, exponent, energy in JUNCTIONS:
        current = at_temperature(card, saturation, emission, exponent, energy, celsius)
        terms[label] = devices * current * (1 - math.exp(-volts / (card[emission] * thermal)))

    # reverse transport from the collector to the emitter, with ISRR = 1
    transport = at_temperature(card, "is", "nf", "xis", "ea", celsius)
    terms["reverse transport"] = devices * transport * (1 - math.exp(-volts / (card["nr"] * thermal)))
    terms["ngspice gmin"] = devices * COLLECTOR_JUNCTIONS * gmin * volts
    substrate = sum(terms[label] for label, saturation, *_ in JUNCTIONS if saturation in SUBSTRATE)
    return terms, substrate, sum(terms.values())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--volts", type=float, default=0.451, help="collector voltage, VBE1 of the bench (V)")
    parser.add_argument("--temp", type=float, default=125.0, help="temperature (C)")
    parser.add_argument("--corner", default="hbt_typ", help="section of cornerHBT.lib")
    parser.add_argument("--devices", type=int, default=1, help="npn13G2 on one side")
    parser.add_argument("--gmin", type=float, default=DEFAULT_GMIN, help="the simulator's gmin (S)")
    arguments = parser.parse_args()

    print(f"npn13G2 x {arguments.devices}, collector at {arguments.volts:g} V, {arguments.temp:g} C, "
          f"{arguments.corner}, gmin {arguments.gmin:g} S")
    terms, substrate, total = leakage(arguments.volts, arguments.temp, arguments.corner, arguments.devices, arguments.gmin)
    for label, current in terms.items():
        print(f"  {label:38s} {1e12 * current:9.3f} pA")
    print(f"collector-substrate junction = {1e12 * substrate:.4g} pA")
    print(f"leak_bjt_pa = {1e12 * total:.5g}")


if __name__ == "__main__":
    main()

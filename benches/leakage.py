"""Leakage bench figures"""

import math
import os
import re
import sys
from pathlib import Path

STATES = (0, 1)
VOLTAGES = ("vbe1", "vbe2", "v_t1", "v_t2", "v_vb", "v_bjt")
CURRENTS = ("i_t1", "i_t2", "i_vb", "i_bjt")
HELD = {"v_t1": "vbe1", "v_t2": "vbe2", "v_vb": "vbe1", "v_bjt": "vbe1"}
HOLD_TOLERANCE = 1e-3
FIGURES = {"leak_t1_pa": "i_t1", "leak_t2_pa": "i_t2", "leak_bjt_pa": "i_bjt", "leak_vb_pa": "i_vb"}

RAW = re.compile(r"^\s*(chop[01]_\w+)\s*=\s*(.*?)\s*$", re.M)
ERROR = re.compile(r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|undefined parameter|unable to open|too (few|many) parameters for subcircuit", re.I)


class Refused(Exception):
    pass


def raw_values(text):
    """Every chop state's raw value, by state and name, from the log of one run."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise Refused(f"ngspice reported an error: {line.strip()}")

    # collect each printed value once
    printed = {}
    for name, word in RAW.findall(text):
        if name in printed:
            raise Refused(f"{name} is printed twice")
        try:
            value = float(word)
        except ValueError:
            raise Refused(f"{name} is not a number: '{word}'") from None
        if not math.isfinite(value):
            raise Refused(f"{name} is {word}")
        printed[name] = value

    # take exactly the expected names
    values = {}
    for state in STATES:
        for name in VOLTAGES + CURRENTS:
            key = f"chop{state}_{name}"
            if key not in printed:
                raise Refused(f"{key} is missing")
            values[state, name] = printed[key]
    return values


def check_holds(values):
    """Refuse a run whose held nodes are not where the bench meant them to be."""
    for state in STATES:
        vbe1, vbe2 = values[state, "vbe1"], values[state, "vbe2"]
        if not vbe1 > vbe2 > 0:
            raise Refused(f"chop state {state}: VBE1 = {vbe1:.6g} V and VBE2 = {vbe2:.6g} V, "
                          "where VBE1 > VBE2 > 0 is needed")
        for held, target in HELD.items():
            error = values[state, held] - values[state, target]
            if abs(error) > HOLD_TOLERANCE:
                raise Refused(f"chop state {state}: {held} is {1e3 * error:+.4g} mV from {target}, "
                              f"beyond {1e3 * HOLD_TOLERANCE:g} mV")


def greater(first, second):
    """The value of larger magnitude, and its chop state. A tie goes to state 0."""
    return (second, 1) if abs(second) > abs(first) else (first, 0)


def figures(values):
    """Figures in pA, positive where the held node loses charge, and each one's worse chop state."""
    check_holds(values)
    result = {}
    for state in STATES:
        for figure, name in FIGURES.items():
            result[f"chop{state}_{figure}"] = 1e12 * values[state, name]
    for figure in FIGURES:
        result[figure], result[figure.removesuffix("_pa") + "_chop"] = greater(result[f"chop0_{figure}"], result[f"chop1_{figure}"])
    result["vbe1_mv"] = 1e3 * values[0, "vbe1"]
    result["vbe2_mv"] = 1e3 * values[0, "vbe2"]
    return result


def main(arguments):
    if len(arguments) > 1:
        print("usage: leakage.py [RUN_LOG]", file=sys.stderr)
        return 2
    log = Path(arguments[0]) if arguments else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    print(f"leakage: reading {log}")
    try:
        if not log.is_file():
            raise Refused(f"there is no {log}")
        values = raw_values(log.read_text(errors="replace"))
        print(f"leakage: {len(values)} raw values, checking the held nodes")
        result = figures(values)
    except Refused as reason:
        print(f"leakage: refused, {reason}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

"""Held-error shift of a switch against the same switch shorted"""

import argparse
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "src"))

sys.path.insert(0, str(ROOT / "study"))

import convergence  # noqa: E402
from drawdown_sizer.render import render_all  # noqa: E402
from drawdown_sizer.sizing import load_sizing  # noqa: E402

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$", re.M)

# Held-error change for 1 ns more of t1 (1 us): ln(1 + 1e-3)/ln(32), in percent
PERCENT_PER_NS = 100 * math.log(1 + 1e-3) / math.log(32)


def short_devices(netlist, names):
    """Replace every finger of the named switches by one 1 ohm short that
    follows the gate with a smooth edge, because an ideal switch in the base
    or bottom path stops the transient on its step at the window start."""
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        device = fields[0][1:] if line.startswith("X") else ""
        base = re.sub(r"_\d+$", "", device)
        if base not in names:
            lines.append(line)
            continue
        if device != base and not device.endswith("_0"):
            continue
        drain, gate, source = fields[1:4]
        drive = f"v({gate})" if "nfet" in line else f"(v(vdd)-v({gate}))"
        lines.append(f"B{base} {drain} {source} I=v({drain},{source})/(1+exp(-({drive}-0.6)/0.02))")
    return "\n".join(lines) + "\n"


def held_error(folder, corner, overrides=()):
    command = ["bash", str(ROOT / "study" / "run_discharge.sh")]
    for item in overrides:
        command += ["-p", item]
    result = subprocess.run(command + [str(folder / "net"), str(folder / "run"), corner], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: {result.stderr.strip()}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("devices", nargs="+", help="switch names as in the netlist, without the X (MBOT1 MBOT2)")
    parser.add_argument("--corners", default="tt,ss,ff,sf,fs")
    parser.add_argument("--out", default="build/study/shorted")
    parser.add_argument("--reference", action="store_true",
                        help="run at the convergence record's reference settings instead of the bench's own")
    arguments = parser.parse_args(argv)
    overrides = []
    if arguments.reference:
        settings = convergence.committed_settings(convergence.BENCH.read_text())
        overrides = convergence.overrides(convergence.reference_settings(settings))

    sizing = load_sizing(ROOT / "sizing" / "sky130.toml")
    out = Path(arguments.out).resolve()
    jobs = []
    for corner in arguments.corners.split(","):
        for variant in ("drawn", "shorted"):
            folder = out / f"{corner}_{variant}"
            cells = render_all(sizing, "sizing/sky130.toml", folder / "net")
            if variant == "shorted":
                pair = cells[0]
                pair.write_text(short_devices(pair.read_text(), set(arguments.devices)))
            jobs.append((corner, variant, folder))

    # Run the corners side by side, one ngspice thread each
    print(f"running {len(jobs)} discharge testbenches with {', '.join(arguments.devices)} drawn and shorted")
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda job: held_error(job[2], job[0], overrides), jobs))
    figures = {(corner, variant): result for (corner, variant, _), result in zip(jobs, results)}

    # Express the shift as start delay
    print("corner  drawn %  shorted %  shift %  delay ns")
    delays = {}
    for corner in arguments.corners.split(","):
        drawn = figures[(corner, "drawn")]["dvbe_error_pct"]
        shorted = figures[(corner, "shorted")]["dvbe_error_pct"]
        shift = drawn - shorted
        delays[corner] = abs(shift) / PERCENT_PER_NS
        print(f"{corner:6s}  {drawn:7.4f}  {shorted:9.4f}  {shift:7.4f}  {delays[corner]:8.3f}")
    return delays


if __name__ == "__main__":
    main()

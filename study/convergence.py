"""Convergence record of the discharge testbench"""

import argparse
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "discharge.sp"
SPEC = ROOT / "signoff" / "frontend.spec.toml"

SETTINGS = ("tmax", "pace", "rtol", "ttol")
FIGURES = ("dvbe_error_pct", "window_error_pct", "xfer_diff_pct")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.I)
FIGURE = re.compile(r"^([a-z0-9_]+) = (.*)$")


class RecordError(RuntimeError):
    """A run or an output that the record cannot use."""


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise RecordError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def committed_settings(bench_text):
    """The time-step controls from the bench's own .param line."""
    for line in bench_text.splitlines():
        if line.startswith(".param tmax="):
            values = dict(field.split("=", 1) for field in line.split()[1:])
            missing = [name for name in SETTINGS if name not in values]
            if missing:
                raise RecordError(f"the bench's settings line lacks {', '.join(missing)}")
            return {name: spice_number(values[name]) for name in SETTINGS}
    raise RecordError("the bench has no '.param tmax=' line")


def reference_settings(settings):
    """A quarter of every step control and a tenth of reltol, trtol kept."""
    return {"tmax": settings["tmax"] / 4, "pace": settings["pace"] / 4,
            "rtol": settings["rtol"] / 10, "ttol": settings["ttol"]}


def row_tolerance(spec_text):
    """A fortieth of the dvbe_error row's limit, in percent."""
    rows = {row["name"]: row for row in tomllib.loads(spec_text).get("spec", [])}
    if "dvbe_error" not in rows:
        raise RecordError("the specification has no dvbe_error row")
    row = rows["dvbe_error"]
    return min(abs(row[key]) for key in ("min", "max") if key in row) / 40


def figures(text, name):
    """The per-state figures of one run. A missing or garbled figure, or a
    state that did not complete, refuses the run."""
    if "did not complete" in text:
        raise RecordError(f"{name}: the bench did not complete")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"{name}: garbled line '{line.strip()}'")
        found[match.group(1)] = value
    wanted = [f"chop{state}_{figure}" for state in (0, 1) for figure in FIGURES]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise RecordError(f"{name}: no {', '.join(missing)}")
    return {key: found[key] for key in wanted}


def compare(committed, reference):
    """Each figure at both settings and its change, worst change first."""
    rows = [(key, committed[key], reference[key], committed[key] - reference[key]) for key in committed]
    return sorted(rows, key=lambda row: abs(row[3]), reverse=True)


def overrides(settings):
    return [f"{name}={value:.6g}" for name, value in settings.items()]


def run(kit, netlists, folder, corner, settings):
    command = ["bash", str(ROOT / "study" / "run_discharge.sh"), "-k", kit]
    for item in overrides(settings) if settings else []:
        command += ["-p", item]
    start = time.monotonic()
    result = subprocess.run(command + [str(netlists), str(folder), corner], capture_output=True, text=True)
    seconds = time.monotonic() - start
    if result.returncode != 0:
        raise RecordError(f"{folder}: the bench failed: {result.stderr.strip()[-400:]}")
    return figures(result.stdout, str(folder)), seconds


def record(kit, netlists, out, corners):
    """Run the committed and the reference settings at each corner, two runs
    at a time, and print the comparison. Returns the worst change."""
    committed = committed_settings(BENCH.read_text())
    reference = reference_settings(committed)
    tolerance = row_tolerance(SPEC.read_text())
    print(f"committed settings {' '.join(overrides(committed))}")
    print(f"reference settings {' '.join(overrides(reference))}")
    jobs = [(corner, name, settings) for corner in corners
            for name, settings in (("committed", None), ("reference", reference))]
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(lambda job: run(kit, netlists, Path(out) / f"{job[0]}_{job[1]}", job[0], job[2]),
                                jobs))
    outcome = {(corner, name): result for (corner, name, _), result in zip(jobs, results)}
    worst = 0.0
    for corner in corners:
        (fast, fast_s), (tight, tight_s) = outcome[(corner, "committed")], outcome[(corner, "reference")]
        print(f"{kit} {corner}: committed run {fast_s:.0f} s, reference run {tight_s:.0f} s")
        rows = compare(fast, tight)
        print("  figure                      committed %  reference %   change %")
        for key, first, second, change in rows:
            print(f"  {key:26s} {first:12.5f} {second:12.5f} {change:+10.5f}")
        worst = max(worst, abs(rows[0][3]))
    print(f"largest change {worst:.5f} %, tolerance {tolerance:.5f} % (a fortieth of the row's limit)")
    return worst, tolerance


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", help="folder with cb_pair.spice and vb_branch.spice")
    parser.add_argument("--kit", default="sky130", choices=("sky130", "sg13g2"))
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--out", default="build/study/convergence")
    arguments = parser.parse_args(argv)
    try:
        worst, tolerance = record(arguments.kit, Path(arguments.netlists).resolve(), Path(arguments.out).resolve(),
                                  arguments.corners.split(","))
    except RecordError as error:
        print(f"convergence record failed: {error}", file=sys.stderr)
        return 1
    return 0 if worst <= tolerance else 1


if __name__ == "__main__":
    sys.exit(main())

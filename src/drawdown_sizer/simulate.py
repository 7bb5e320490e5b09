"""Batch ngspice: one run folder a worker, one thread a run

ngspice is called in batch mode through subprocess. The plan names spicelib
for this; a run here needs no more than a deck, a .spiceinit and the output
text, so the project calls ngspice directly and imports nothing for it.
"""

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ERROR = re.compile(r"(^|[^a-z_])error", re.IGNORECASE)


class SimulationError(RuntimeError):
    """A run that failed or whose output cannot be trusted."""


@dataclass
class Job:
    name: str
    deck: str
    folder: Path


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def spiceinit(kit):
    """The run folder's .spiceinit: one thread, and the kit's OSDI modules."""
    lines = ["* written by drawdown-sizer for one run", "set num_threads=1"]
    for path in kit.get("models", {}).get("osdi", []):
        lines.append(f"osdi '{path.format(pdk_root=pdk_root())}'")
    return "\n".join(lines) + "\n"


def check_output(name, text):
    """Refuse an output in which ngspice reported an error. A failed
    analysis or measure still lets the control script go on, so any error
    line voids the run."""
    for line in text.splitlines():
        if ERROR.search(line):
            raise SimulationError(f"{name}: ngspice reported an error: {line.strip()}")


def run(job, init):
    """Run one deck in its own folder and return its standard output."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(job.folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(job.deck)
    (folder / ".spiceinit").write_text(init)
    # HOME points at the run folder, so no user's .spiceinit is read
    environment = dict(os.environ, OMP_NUM_THREADS="1", HOME=str(folder))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True,
                            text=True, env=environment)
    (folder / "deck.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        last = (result.stdout + result.stderr).strip().splitlines()[-1:] or ["no output"]
        raise SimulationError(f"{job.name}: ngspice exited with {result.returncode}: {last[0]}")
    check_output(job.name, result.stdout + "\n" + result.stderr)
    return result.stdout


def run_batch(jobs, init, workers, report=None):
    """Run the jobs side by side, each in its own folder. Returns a dict of
    outputs by job name; the first failure is raised."""
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise SimulationError("two jobs share a name")
    if workers < 1:
        raise SimulationError(f"workers must be at least 1, not {workers}")

    def one(job):
        output = run(job, init)
        if report:
            report(f"ran {job.name}")
        return output

    with ThreadPoolExecutor(workers) as pool:
        outputs = list(pool.map(one, jobs))
    return dict(zip(names, outputs))

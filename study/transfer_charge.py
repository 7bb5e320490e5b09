"""Held dVBE against the charge the transfer delivers"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNNER = ROOT / "study" / "run_discharge.sh"

# Charge through each output over the transfer, and the held sampling nodes
MEASURES = """\
  meas tran study_q1 integ i(vo1) from=$&const.txon to=$&const.txoff
  meas tran study_q2 integ i(vo2) from=$&const.txon to=$&const.txoff
  meas tran study_e1 find v(samp1) at=$&const.tread
  meas tran study_e2 find v(samp2) at=$&const.tread
  let study_held = study_e1 - study_e2
  echo "study: state $state q1 = $&study_q1 q2 = $&study_q2 held = $&study_held"
"""
LINE = re.compile(r"^study: state (\d) q1 = (\S+) q2 = (\S+) held = (\S+)$", re.M)
BASE_SWITCH = re.compile(r"^([SX]MBB2\w*) b2 vb ", re.M)


class StudyError(RuntimeError):
    """A netlist or a run that the study cannot use."""


def raise_hold_level(netlist, offset):
    """Move side 2's base-to-VB switch to a level offset volts above vb."""
    text = netlist.read_text()
    if not BASE_SWITCH.search(text):
        raise StudyError(f"{netlist}: no base-to-VB switch of side 2 (MBB2) to move")
    text = BASE_SWITCH.sub(r"\1 b2 vb_raised ", text)
    text = text.replace(".ends cb_pair", f"* study only: side 2 holds its base {offset} V above vb\n"
                                         f"Vraised vb_raised vb {offset}\n.ends cb_pair")
    netlist.write_text(text)


def slow_outputs(netlist):
    """Put 10 kOhm in series with each output, so that the charge flows over
    tens of nanoseconds that the integral resolves, even with ideal switches."""
    text = netlist.read_text()
    head = re.search(r"^\.subckt cb_pair (.*)$", text, re.M)
    if not head or head.group(1).split()[3:5] != ["out1", "out2"]:
        raise StudyError(f"{netlist}: no cb_pair with out1 and out2 as its fourth and fifth ports")
    ports = head.group(1).split()
    ports[3:5] = ["out1_port", "out2_port"]
    text = text.replace(head.group(0), ".subckt cb_pair " + " ".join(ports))
    text = text.replace(".ends cb_pair", "* study only: resistors that slow the transfer\n"
                                         "Rslow1 out1_port out1 10k\nRslow2 out2_port out2 10k\n.ends cb_pair")
    netlist.write_text(text)


def run(netlists, folder, offset, trim):
    """One run of both chop states; returns state -> (held V, differential charge C)."""
    copy = folder / "netlists"
    shutil.copytree(netlists, copy, dirs_exist_ok=True)
    slow_outputs(copy / "cb_pair.spice")
    if offset:
        raise_hold_level(copy / "cb_pair.spice", offset)
    measures = folder / "measures.txt"
    measures.write_text(MEASURES)
    result = subprocess.run(["bash", str(RUNNER), "-p", f"trim={trim}", "-m", str(measures), str(copy),
                             str(folder / "run"), "tt"], capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"{folder}: the bench failed: {result.stderr.strip()[-400:]}")
    log = (folder / "run" / "discharge.out").read_text()
    found = {int(m.group(1)): tuple(float(v) for v in m.group(2, 3, 4)) for m in LINE.finditer(log)}
    if sorted(found) != [0, 1]:
        raise StudyError(f"{folder}: the study lines of both chop states are not in the log")
    return {state: (held, (q1 - q2) / 2) for state, (q1, q2, held) in found.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlists", help="folder with cb_pair.spice and vb_branch.spice, best with ideal switches")
    parser.add_argument("--offset", type=float, default=0.1, help="raise of side 2's hold level, in volts")
    parser.add_argument("--trim", type=int, choices=(0, 1), default=0)
    parser.add_argument("--out", default="build/study/transfer_charge")
    arguments = parser.parse_args(argv)
    netlists = Path(arguments.netlists).resolve()
    out = Path(arguments.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    try:
        print("running the pair with equal hold levels")
        equal = run(netlists, Path(tempfile.mkdtemp(dir=out)), 0.0, arguments.trim)
        print(f"running the pair with side 2's hold level {arguments.offset} V above vb")
        raised = run(netlists, Path(tempfile.mkdtemp(dir=out)), arguments.offset, arguments.trim)
    except StudyError as error:
        print(f"transfer charge study failed: {error}", file=sys.stderr)
        return 1
    print("chop and bitstream state  held equal mV  held raised mV  change %   charge equal fC  charge raised fC  change %")
    for state in (0, 1):
        (held0, charge0), (held1, charge1) = equal[state], raised[state]
        print(f"{state:25d}  {1e3 * held0:13.4f}  {1e3 * held1:14.4f}  {100 * (held1 / held0 - 1):+8.4f}"
              f"   {1e15 * charge0:15.3f}  {1e15 * charge1:16.3f}  {100 * (charge1 / charge0 - 1):+8.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

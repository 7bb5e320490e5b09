#!/usr/bin/env bash
# Run the cb_pair sample deck on one pair of netlists
set -euo pipefail
if [ $# -ne 2 ]; then
    echo "usage: study/run_sample.sh NETLIST_FOLDER RUN_FOLDER" >&2
    exit 2
fi
netlists=$(cd "$1" && pwd)
run=$2
mkdir -p "$run"
for cell in cb_pair vb_branch; do
    [ -f "$netlists/$cell.spice" ] || { echo "no $netlists/$cell.spice" >&2; exit 1; }
    ln -sf "$netlists/$cell.spice" "$run/$cell.spice"
done
cp "$(dirname "$0")/cb_pair_sample.sp" "$run/"
cd "$run"
echo "running cb_pair_sample.sp on $netlists"
ngspice -b cb_pair_sample.sp > sample.log 2>&1 || { tail -20 sample.log >&2; exit 1; }
grep -E '^(vbe1|vbe2|vb_held|dvbe_mv) ' sample.log || { echo "no figures in $run/sample.log" >&2; exit 1; }

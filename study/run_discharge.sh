#!/usr/bin/env bash
# Run the discharge testbench outside signoff on one pair of netlists
set -euo pipefail
# Take -p NAME=VALUE overrides of the bench's parameters first
overrides=()
while [ $# -gt 0 ] && [ "$1" = "-p" ]; do
    [[ ${2:-} =~ ^[a-z0-9_]+=[^[:space:]]+$ ]] || { echo "bad parameter '${2:-}': expected NAME=VALUE" >&2; exit 2; }
    overrides+=("$2")
    shift 2
done
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: study/run_discharge.sh [-p NAME=VALUE ...] NETLIST_FOLDER RUN_FOLDER [CORNER]" >&2
    exit 2
fi
corner=${3:-tt}
case "$corner" in
    tt|ss|ff|sf|fs) ;;
    *) echo "unknown corner '$corner': corners are tt ss ff sf fs" >&2; exit 2 ;;
esac
netlists=$(cd "$1" && pwd)
run=$2
root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}
mkdir -p "$run"
for cell in cb_pair vb_branch; do
    [ -f "$netlists/$cell.spice" ] || { echo "no $netlists/$cell.spice" >&2; exit 1; }
done

# Take the resistor and capacitor corners that the specification gives each corner
case "$corner" in
    ss) rescap=high; rc=high ;;
    ff) rescap=low; rc=low ;;
    *) rescap=typical; rc=nom ;;
esac
models=$pdk/sky130A/libs.tech/combined

# Put the models, temperature, supply and cells under the bench's title line
{
    head -n 1 "$root/benches/discharge.sp"
    for name in MC_MM_SWITCH MC_PR_SWITCH; do echo ".param $name=0"; done
    for name in corner_factor process_mc_factor mismatch_factor; do echo ".param $name=1"; done
    for file in continuous/parameters_fet_$corner continuous/parameters_res_$rc continuous/parameters_cap_$rc \
                continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
                continuous/models_resistors continuous/models_capacitors corners/$corner corners/$corner/specialized_cells \
                rescap/res_${rescap}__cap_$rescap rescap/res_${rescap}__cap_${rescap}__lin; do
        echo ".include $models/$file.spice"
    done
    echo ".temp 125"
    echo ".param vdd=1.2"
    echo ".include $netlists/cb_pair.spice"
    echo ".include $netlists/vb_branch.spice"
    tail -n +2 "$root/benches/discharge.sp" | while IFS= read -r line; do
        if [ "$line" = ".control" ]; then
            for override in "${overrides[@]}"; do echo ".param $override"; done
        fi
        printf '%s\n' "$line"
    done
} > "$run/discharge.sp"

cd "$run"
echo "running the discharge testbench at $corner, 125 C, on $netlists"
ngspice -b discharge.sp > discharge.out 2>&1 || { tail -20 discharge.out >&2; exit 1; }

# A failed analysis or measure still lets the control script print, so any error voids the run
if grep -iE '(^|[^a-z_])error' discharge.out >&2; then
    echo "ngspice reported errors; see $run/discharge.out" >&2
    exit 1
fi
grep -E '^[a-z0-9_]+ = ' discharge.out || { echo "no figures in $run/discharge.out" >&2; exit 1; }
grep -q '^dvbe_error_pct = ' discharge.out || { echo "no dvbe_error_pct in $run/discharge.out" >&2; exit 1; }

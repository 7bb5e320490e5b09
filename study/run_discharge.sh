#!/usr/bin/env bash
# Run the discharge testbench outside signoff on one pair of netlists
set -euo pipefail
# Take the kit, the temperature, -p NAME=VALUE overrides of the bench's
# parameters and -m FILE of extra control lines first
kit=sky130
temp=125
overrides=()
measures=
while [ $# -gt 0 ]; do
    case "$1" in
        -k) [ $# -ge 2 ] || { echo "-k needs a kit: sky130 or sg13g2" >&2; exit 2; }
            kit=$2; shift 2 ;;
        -t) [[ ${2:-} =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || { echo "-t needs a temperature in C, not '${2:-}'" >&2; exit 2; }
            temp=$2; shift 2 ;;
        -m) [ -f "${2:-}" ] || { echo "-m needs a file of control lines, not '${2:-}'" >&2; exit 2; }
            measures=$(cd "$(dirname "$2")" && pwd)/$(basename "$2"); shift 2 ;;
        -p) [[ ${2:-} =~ ^[a-z0-9_]+=[^[:space:]]+$ ]] || { echo "bad parameter '${2:-}': expected NAME=VALUE" >&2; exit 2; }
            overrides+=("$2"); shift 2 ;;
        *) break ;;
    esac
done
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: study/run_discharge.sh [-k sky130|sg13g2] [-t CELSIUS] [-p NAME=VALUE ...] [-m FILE] NETLIST_FOLDER RUN_FOLDER [CORNER]" >&2
    exit 2
fi
case "$kit" in
    sky130|sg13g2) ;;
    *) echo "unknown kit '$kit': kits are sky130 sg13g2" >&2; exit 2 ;;
esac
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

# Write the kit's models for the corner, with the resistor, capacitor and
# bipolar corners that the specification gives it
models() {
    if [ "$kit" = sky130 ]; then
        local rescap=typical rc=nom
        case "$corner" in
            ss) rescap=high; rc=high ;;
            ff) rescap=low; rc=low ;;
        esac
        local folder=$pdk/sky130A/libs.tech/combined
        for name in MC_MM_SWITCH MC_PR_SWITCH; do echo ".param $name=0"; done
        for name in corner_factor process_mc_factor mismatch_factor; do echo ".param $name=1"; done
        for file in continuous/parameters_fet_$corner continuous/parameters_res_$rc continuous/parameters_cap_$rc \
                    continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
                    continuous/models_resistors continuous/models_capacitors corners/$corner corners/$corner/specialized_cells \
                    rescap/res_${rescap}__cap_$rescap rescap/res_${rescap}__cap_${rescap}__lin; do
            echo ".include $folder/$file.spice"
        done
        echo ".param vdd=1.2"
    else
        local extreme=typ
        case "$corner" in
            ss) extreme=wcs ;;
            ff) extreme=bcs ;;
        esac
        local folder=$pdk/ihp-sg13g2/libs.tech/ngspice/models
        echo ".lib $folder/cornerMOSlv.lib mos_$corner"
        echo ".lib $folder/cornerHBT.lib hbt_$extreme"
        echo ".lib $folder/cornerRES.lib res_$extreme"
        echo ".lib $folder/cornerCAP.lib cap_$extreme"
        echo ".param vdd=1.0"
    fi
}

# The kit's OSDI models load from the run folder's .spiceinit
if [ "$kit" = sg13g2 ]; then
    for model in psp103 psp103_nqs r3_cmc mosvar; do
        echo "osdi '$pdk/ihp-sg13g2/libs.tech/ngspice/osdi/$model.osdi'"
    done > "$run/.spiceinit"
fi

# Extra control lines go after each transient, so the bench must still have that line
anchor='  set tranplot = $curplot'
if [ -n "$measures" ] && ! grep -qxF "$anchor" "$root/benches/discharge.sp"; then
    echo "the bench has no '$anchor' line to put $measures after" >&2
    exit 1
fi

# Put the models, temperature, supply, adapter and cells under the bench's title line
{
    head -n 1 "$root/benches/discharge.sp"
    models
    echo ".temp $temp"
    echo ".include $root/benches/kits/$kit.sp"
    echo ".include $netlists/cb_pair.spice"
    echo ".include $netlists/vb_branch.spice"
    tail -n +2 "$root/benches/discharge.sp" | while IFS= read -r line; do
        if [ "$line" = ".control" ]; then
            for override in "${overrides[@]}"; do echo ".param $override"; done
        fi
        printf '%s\n' "$line"
        if [ -n "$measures" ] && [ "$line" = "$anchor" ]; then
            cat "$measures"
        fi
    done
} > "$run/discharge.sp"

cd "$run"
echo "running the discharge testbench at $corner, $temp C, on $netlists"
ngspice -b discharge.sp > discharge.out 2>&1 || { tail -20 discharge.out >&2; exit 1; }

# A failed analysis or measure still lets the control script print, so any error voids the run
if grep -iE '(^|[^a-z_])error' discharge.out >&2; then
    echo "ngspice reported errors; see $run/discharge.out" >&2
    exit 1
fi
# A chop state whose transient or measures failed prints no figures, and the
# worse-state figures need both states
if grep 'did not complete' discharge.out >&2; then
    echo "the bench did not complete; see $run/discharge.out" >&2
    exit 1
fi
grep -E '^[a-z0-9_]+ = ' discharge.out || { echo "no figures in $run/discharge.out" >&2; exit 1; }
for name in chop0_dvbe_error_pct chop1_dvbe_error_pct dvbe_error_pct worse_chop; do
    grep -q "^$name = " discharge.out || { echo "no $name in $run/discharge.out" >&2; exit 1; }
done

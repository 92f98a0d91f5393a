#!/usr/bin/env bash
# ============================================================================
# tune_dco.sh : DCO code search for a target frequency
# ============================================================================
# usage: tune_dco.sh TARGET_MHZ WORKDIR
# prints: band coarse fine f_mhz
set -euo pipefail

target=${1:?usage: tune_dco.sh TARGET_MHZ WORKDIR}
work=${2:?usage: tune_dco.sh TARGET_MHZ WORKDIR}
root=$PWD
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}"
meas=$root/build/bin/helvo_meas

[[ -x $meas ]] || { echo "tune_dco: $meas is missing, run 'make meas'" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "tune_dco: ngspice is not on the path" >&2; exit 1; }
awk -v t="$target" 'BEGIN { exit !(t + 0 > 0) }' || { echo "tune_dco: bad target '$target'" >&2; exit 1; }
mkdir -p "$work"
# shellcheck source=benches/dco/deck.sh
source "$root/benches/dco/deck.sh"

# ---------------------------------------------------------------- settings
vdd=$SIGNOFF_VDD
level=$(awk -v v="$SIGNOFF_VDD_DCO" 'BEGIN { print v / 2 }')
# Codes up to 1.6x the target are still run at 50 steps a period; the window
# holds two periods of a code down at 0.4x the target.
tmax=$(awk -v t="$target" 'BEGIN { printf "%.4e", 1 / (50 * 1.6 * t * 1e6) }')
from=4e-9
stop=$(awk -v t="$target" -v f="$from" 'BEGIN { s = 2.2 / (0.4 * t * 1e6); if (s < 6e-9) s = 6e-9; printf "%.4e", f + s }')

# ---------------------------------------------------------------- one code
# f_at BAND COARSE FINE: DCO frequency in MHz, run from the operating point
f_at() {
    local band=$1 coarse=$2 fine=$3 k
    local name=b${band}_c${coarse}_f${fine}
    local dir=$work/$name pwl=()
    if [[ -s $dir/f_mhz.txt ]]; then cat "$dir/f_mhz.txt"; return 0; fi
    mkdir -p "$dir"
    for k in 0 1 2 3 4 5; do
        if (( (coarse >> k) & 1 )); then pwl+=("0 $vdd $stop $vdd"); else pwl+=("0 0 $stop 0"); fi
    done
    pwl+=("0 $vdd $stop $vdd")
    dco_deck "$dir/dco.cir" "$dir/wave.txt" "$stop" "$tmax" "$band" "${pwl[@]}" "$fine"
    # ngspice runs in the work folder, where it leaves its model check files
    if ! (cd "$dir" && ngspice -b dco.cir >dco.log 2>&1) || grep -qiE "^(error|.*fatal)" "$dir/dco.log"; then
        echo "tune_dco: ngspice failed at band $band coarse $coarse fine $fine, see $dir/dco.log" >&2
        return 1
    fi
    "$meas" freq "$dir/wave.txt" --sig p0 --level "$level" --from "$from" --to "$stop" >"$dir/f_mhz.txt" ||
        { echo "tune_dco: no frequency at band $band coarse $coarse fine $fine" >&2; return 1; }
    cat "$dir/f_mhz.txt"
}

# below A B: true when frequency A is below B
below() { awk -v a="$1" -v b="$2" 'BEGIN { exit !(a < b) }'; }
# closer A B: true when A is nearer the target than B
closer() { awk -v a="$1" -v b="$2" -v t="$target" 'BEGIN { da = a - t; db = b - t; exit !(da * da < db * db) }'; }

# ---------------------------------------------------------------- band and coarse
# Successive approximation over the 9-bit word band * 64 + coarse, as the
# logic does it, then the neighbours of the result, since adjacent bands
# overlap and the word is not monotonic at band edges.
word=0
for bit in 8 7 6 5 4 3 2 1 0; do
    trial=$(( word | (1 << bit) ))
    f=$(f_at $(( trial >> 6 )) $(( trial & 63 )) 16)
    if below "$f" "$target"; then word=$trial; fi
done
best=$word
f_best=$(f_at $(( word >> 6 )) $(( word & 63 )) 16)
for next in $(( word - 1 )) $(( word + 1 )); do
    (( next >= 0 && next <= 511 )) || continue
    f=$(f_at $(( next >> 6 )) $(( next & 63 )) 16)
    if closer "$f" "$f_best"; then best=$next; f_best=$f; fi
done
band=$(( best >> 6 ))
coarse=$(( best & 63 ))

# ---------------------------------------------------------------- fine
# Binary search for the largest count still below the target, then the
# nearer of it and the next count.
low=0
high=32
f_low=$(f_at "$band" "$coarse" 0)
if below "$f_low" "$target"; then
    while (( high - low > 1 )); do
        mid=$(( (low + high) / 2 ))
        f=$(f_at "$band" "$coarse" "$mid")
        if below "$f" "$target"; then low=$mid; else high=$mid; fi
    done
    f_low=$(f_at "$band" "$coarse" "$low")
    f_high=$(f_at "$band" "$coarse" "$high")
    if closer "$f_high" "$f_low"; then fine=$high; f_fine=$f_high; else fine=$low; f_fine=$f_low; fi
else
    fine=0
    f_fine=$f_low
fi

echo "tune_dco: $(find "$work" -name f_mhz.txt | wc -l) runs" >&2
printf "%d %d %d %.3f\n" "$band" "$coarse" "$fine" "$f_fine"

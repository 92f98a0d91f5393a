#!/bin/bash
# ============================================================================
# fbdiv.sh : helvo_fbdiv first edge, count and highest clock
# ============================================================================
set -euo pipefail

start=$(date +%s)
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
meas=$PWD/build/bin/helvo_meas
[[ -x $meas ]] || { echo "fbdiv: $meas missing, run make meas first" >&2; exit 1; }
# shellcheck source=benches/fbdiv/setup.sh
source benches/fbdiv/setup.sh
export -f first_edge
export fbdiv_root

# ---------------------------------------------------------------- settings
# The release phases are swept at N = 18. The sync edge does not depend on
# N, so the other N take two phases each.
phases=8
other_phases=2
frequencies_mhz="720 1200 1600 2000 2400 2800 3200"

# check NAME MHZ RELEASES HIGH N...: first-edge runs, two at a time, into
# $run/NAME/nN
check() {
    local name=$1 mhz=$2 releases=$3 high=$4
    shift 4
    printf '%s\n' "$@" | xargs -P 2 -I{} bash -c "first_edge '$run/$name/n{}' {} $mhz $releases $high"
}

# ---------------------------------------------------------------- first edge at 720 MHz
check first 720 "$phases" 1 18 && check first 720 "$other_phases" 1 12 13 14 15 16 17 ||
    { echo "fbdiv: the first-edge runs failed" >&2; exit 1; }
"$meas" firstworst "$run/first"/n*/releases.txt >"$run/first/figures.txt"
grep -E '^first_edge_' "$run/first/figures.txt"

# ---------------------------------------------------------------- count and fmax
# The sweep (argument full) holds div_run high for two divided periods,
# so that the steady period counts as well, at a slow clock, since the TSPC
# nodes are dynamic, and up to the highest clock at which N = 12, 15 and 18
# still count: all divide-by-2, mixed, and all divide-by-3 cycles. The last
# step halves the interval past the grid.
if [[ ${1:-} == full ]]; then
    counts() {
        check "$1" "$1" "$other_phases" 2 12 15 18 &&
            "$meas" firstworst "$run/$1"/n*/releases.txt >"$run/$1/figures.txt" &&
            awk '$1 == "period_errors" { exit $3 != 0 }' "$run/$1/figures.txt"
    }
    counts 250 && errors_250=0 || errors_250=1
    echo "errors_250 = $errors_250"
    fmax=0 failed=0
    for mhz in $frequencies_mhz; do
        counts "$mhz" || { failed=$mhz; break; }
        fmax=$mhz
    done
    if (( failed && fmax )); then
        middle=$(( (fmax + failed) / 2 ))
        ! counts "$middle" || fmax=$middle
    fi
    echo "fmax_mhz = $fmax"
fi

echo "run_s = $(( $(date +%s) - start ))"

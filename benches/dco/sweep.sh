#!/usr/bin/env bash
# ============================================================================
# sweep.sh : transient frequency of every band and coarse end code
# ============================================================================
# usage: sweep.sh RUN_FOLDER WORKDIR
# RUN_FOLDER is a dco bench run of signoff sim, whose header and netlist are
# reused. Writes WORKDIR/sweep.csv with band, coarse, fine, DAC sum, f.
set -euo pipefail

from=${1:?usage: sweep.sh RUN_FOLDER WORKDIR}
work=${2:?usage: sweep.sh RUN_FOLDER WORKDIR}
dco_root=$PWD
meas=$dco_root/build/bin/helvo_meas

[[ -r $from/header.spice && -r $from/cells.spice ]] ||
    { echo "sweep: $from holds no dco bench run" >&2; exit 1; }
export SIGNOFF_HEADER=$from/header.spice
export SIGNOFF_NETLIST=$from/cells.spice
export SIGNOFF_VDD SIGNOFF_VDD_DCO
SIGNOFF_VDD=$(sed -n 's/^\.param vdd=//p' "$SIGNOFF_HEADER")
SIGNOFF_VDD_DCO=$(sed -n 's/^\.param vdd_dco=//p' "$SIGNOFF_HEADER")
[[ -n $SIGNOFF_VDD && -n $SIGNOFF_VDD_DCO ]] || { echo "sweep: no supplies in $SIGNOFF_HEADER" >&2; exit 1; }
# shellcheck source=benches/dco/setup.sh
source "$dco_root/benches/dco/setup.sh"

# ---------------------------------------------------------------- DC table
dco_folder "$work"
dco_deck dc_table.cir "$work"
dco_run "$work" dc_table.cir

# ---------------------------------------------------------------- every end code
# Eight decks, one a band, two at a time.
"$meas" dcopoints "$work/dc_table.txt" --sig vsense --count 1024 \
    --gain-low 1.0e12 --gain-high 1.6e12 >"$work/points.txt"
for band in 0 1 2 3 4 5 6 7; do
    dir=$work/band$band
    dco_folder "$dir"
    awk -v band="$band" '$2 == band' "$work/points.txt" >"$dir/points.txt"
    dco_deck tran.cir "$dir"
    dco_points "$dir" "$dir/points.txt"
done
for band in 0 1 2 3 4 5 6 7; do
    while (( $(jobs -rp | wc -l) >= 2 )); do wait -n; done
    dco_run "$work/band$band" tran.cir &
done
wait

echo "band,coarse,fine,isum_a,f_mhz" >"$work/sweep.csv"
for band in 0 1 2 3 4 5 6 7; do
    dir=$work/band$band
    dco_curve "$dir" "$dir/points.txt" "$dir/curve.txt"
    paste -d' ' "$dir/points.txt" "$dir/curve.txt" |
        while read -r _ b c f isum _ _ _ _ mhz; do echo "$b,$c,$f,$isum,$mhz"; done >>"$work/sweep.csv"
done
echo "sweep: $work/sweep.csv" >&2

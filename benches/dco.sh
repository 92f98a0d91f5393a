#!/usr/bin/env bash
# ============================================================================
# dco.sh : DCO frequency table, range and coarse overlap
# ============================================================================
set -euo pipefail

start_s=$(date +%s)
root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
: "${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}"
meas=$root/build/bin/helvo_meas

[[ -x $meas ]] || { echo "dco: $meas is missing, run 'make meas'" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "dco: ngspice is not on the path" >&2; exit 1; }
# shellcheck source=benches/dco/deck.sh
source "$root/benches/dco/deck.sh"

# ---------------------------------------------------------------- settings
settle=4e-9                 # code change to the start of a measured window, one bit
bit_settle=4e-9             # added for every further coarse bit that changes, band 7
jump_settle=20e-9           # after the jump from the fine 32 sweep to the fine 0 sweep, band 7
periods=2.2                 # slowest periods held in each measured window
steps=50                    # least time steps a period, at the fastest code of a band
jobs=${DCO_JOBS:-1}         # ngspice runs at once
level=$(awk -v v="$SIGNOFF_VDD_DCO" 'BEGIN { print v / 2 }')
vdd=$SIGNOFF_VDD

# ---------------------------------------------------------------- helpers
# pwl_plan BIT PLAN: PWL pairs of one code bit over the window plan,
# with 100 ps edges at each window start.
pwl_plan() {
    local bit=$1 plan=$2
    awk -v bit="$bit" -v vdd="$vdd" '
        { t = $1; v = (int($2 / 2 ^ bit) % 2) * vdd
          if (NR == 1) printf "0 %s", v
          else if (v != last) printf " %.6e %s %.6e %s", t, last, t + 100e-12, v
          last = v; stop = $3 }
        END { printf " %.6e %s\n", stop, last }' "$plan"
}

# run_deck DECK LOG: one ngspice run in the deck's folder, where it leaves
# its model check files, failing on any error line
run_deck() {
    local deck=$1 log=$2
    if ! (cd "$(dirname "$deck")" && ngspice -b "$deck" >"$log" 2>&1); then
        echo "dco: ngspice failed on $deck, see $log" >&2
        return 1
    fi
    if grep -qiE "^(error|.*fatal)" "$log"; then
        echo "dco: ngspice reported an error in $log" >&2
        return 1
    fi
}

# ---------------------------------------------------------------- pilot run
# The slowest code (band 0, all zeros) is run alone from its operating point.
# It sizes the windows of every band.
pilot() {
    local name=$1 band=$2 coarse=$3 fine=$4
    local dir=$run/pilot_$name plan pwl=() k
    mkdir -p "$dir"
    plan=$dir/plan.txt
    echo "0 $((coarse + 64 * fine)) 24e-9" >"$plan"
    for k in 0 1 2 3 4 5 6; do pwl+=("$(pwl_plan "$k" "$plan")"); done
    dco_deck "$dir/pilot.cir" "$dir/wave.txt" 24e-9 8e-12 "$band" "${pwl[@]}"
    run_deck "$dir/pilot.cir" "$dir/pilot.log"
    "$meas" freq "$dir/wave.txt" --sig p0 --level "$level" --from 4e-9 --to 24e-9 >"$dir/f_mhz.txt"
}
rm -f "$run"/*.failed
pilot slow 0 0 0
f_slow=$(cat "$run/pilot_slow/f_mhz.txt")
echo "dco: pilot f(0,0,0) = $f_slow MHz" >&2

# ---------------------------------------------------------------- band runs
# Each band sweeps coarse 63 down to 0 at fine 32, then again at fine 0. Both
# sweeps step down by 16 units, so a residue of the DAC settling shifts the
# two ends of a fine or coarse step alike. The deck sets its own time step
# from its first code, the fastest of the band.
band_run() {
    local band=$1
    local dir=$run/band$band
    mkdir -p "$dir"

    # window plan: start, code (coarse + 64 * fine bit), stop
    awk -v band="$band" -v fs="$f_slow" -v settle="$settle" \
        -v jump="$jump_settle" -v bit="$bit_settle" -v periods="$periods" \
        -v plan="$dir/plan.txt" -v windows="$dir/windows.txt" -v info="$dir/info.txt" 'BEGIN {
        # The slowest code of a band is taken as at least 1.12x faster a band
        # up from band 0. A window with too few edges fails the measurement.
        t_slow = 1 / (fs * 1e6 * 1.12 ^ band)
        hold = periods * t_slow

        # The DAC and tune lines settle in a time inverse to the unit current,
        # so carries and the jump get 1.25x more time a band down.
        scale = 1.25 ^ (7 - band)
        bit *= scale
        jump *= scale
        t = 0; n = 0
        for (pass = 1; pass >= 0; pass--)
            for (c = 63; c >= 0; c--) {
                # Units switched on draw the charge of their drains from
                # isum, so a carry needs more time than a plain step down.
                s = settle
                for (k = c + 1; c < 63 && k % 2 == 0 && s < settle + 3 * bit; k /= 2) s += bit
                if (pass == 0 && c == 63) s = jump
                if (n == 0) s = 4e-9
                printf "%.6e %d %.6e\n", t, c + 64 * pass, t + s + hold > plan
                printf "%.6e %.6e\n", t + s, t + s + hold > windows
                t += s + hold; n++
            }
        printf "%.6e\n", t > info
    }'
    local stop tmax k pwl=()
    read -r stop <"$dir/info.txt"
    for k in 0 1 2 3 4 5 6; do pwl+=("$(pwl_plan "$k" "$dir/plan.txt")"); done
    dco_deck "$dir/band.cir" "$dir/wave.txt" "$stop" auto "$band" "${pwl[@]}"
    run_deck "$dir/band.cir" "$dir/band.log"
    tmax=$(awk '$1 == "tmax" && $2 == "=" { print $3 }' "$dir/band.log")
    [[ -n $tmax ]] || { echo "dco: band $band set no time step, see $dir/band.log" >&2; return 1; }
    "$meas" windows "$dir/wave.txt" --sig p0 --level "$level" --windows "$dir/windows.txt" >"$dir/f.txt"

    # every window measured, and each period at least steps time steps long
    awk -v tmax="$tmax" -v steps="$steps" -v band="$band" '
        NF != 3 || $3 + 0 <= 0 { bad = 1 }
        { n++; if (1e-6 / $3 < steps * tmax * 0.999) slow = $3 }
        END {
            if (bad || n != 128) { printf "dco: band %d gave %d of 128 windows\n", band, n > "/dev/stderr"; exit 1 }
            if (slow) { printf "dco: band %d reached %s MHz, over the time step plan\n", band, slow > "/dev/stderr"; exit 1 }
        }' "$dir/f.txt"
    paste -d' ' <(cut -d' ' -f2 "$dir/plan.txt") "$dir/f.txt" |
        awk -v band="$band" '{ printf "%d,%d,%d,%.4f\n", band, $1 % 64, ($1 >= 64) ? 32 : 0, $4 }' >"$dir/table.csv"
}

# The costly high bands go first, so the two queues end close together.
for band in 7 6 5 4 3 2 1 0; do
    while (( $(jobs -rp | wc -l) >= jobs )); do wait -n || true; done
    { band_run "$band" || touch "$run/band$band.failed"; } &
done
wait
if compgen -G "$run/*.failed" >/dev/null; then echo "dco: a band run failed" >&2; exit 1; fi

# ---------------------------------------------------------------- table
table=$run/dco_table.csv
{
    echo "band,coarse,fine,f_mhz"
    for band in 0 1 2 3 4 5 6 7; do sort -t, -k2,2n -k3,3n "$run/band$band/table.csv"; done
} >"$table"

# ---------------------------------------------------------------- figures
# Coarse steps are in fine steps of the lower code. The band edge overlap is
# taken against the first coarse step of the upper band.
awk -F, 'NR > 1 { f[$1, $2, $3] = $4; n++ }
    END {
        if (n != 1024) { printf "dco: table holds %d of 1024 codes\n", n > "/dev/stderr"; exit 1 }
        ov = 1e9; smax = -1e9; smin = 1e9; fine = 0
        for (b = 0; b < 8; b++) {
            for (c = 0; c < 64; c++) {
                lo = f[b, c, 0]; hi = f[b, c, 32]
                if (hi <= lo) { printf "dco: fine 32 is not above fine 0 at band %d coarse %d\n", b, c > "/dev/stderr"; exit 1 }
                ppm = (hi - lo) / 32 / lo * 1e6
                if (ppm > fine) fine = ppm
                if (c < 63) {
                    step = f[b, c + 1, 0] - lo
                    o = (hi - f[b, c + 1, 0]) / step * 100
                    if (o < ov) ov = o
                    s = step / ((hi - lo) / 32)
                    if (s > smax) smax = s
                    if (s < smin) smin = s
                }
            }
            if (b < 7) {
                o = (f[b, 63, 32] - f[b + 1, 0, 0]) / (f[b + 1, 1, 0] - f[b + 1, 0, 0]) * 100
                if (o < ov) ov = o
            }
        }
        printf "fmin_mhz = %.2f\n", f[0, 0, 0]
        printf "fmax_mhz = %.2f\n", f[7, 63, 32]
        printf "overlap_min_pct = %.1f\n", ov
        printf "coarse_step_max_fine = %.2f\n", smax
        printf "coarse_step_min_fine = %.2f\n", smin
        printf "fine_step_max_ppm = %.1f\n", fine
    }' "$table"

echo "run_s = $(( $(date +%s) - start_s ))"

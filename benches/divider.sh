#!/usr/bin/env bash
# ============================================================================
# divider.sh : rotating divider, fallback and output buffer bench
# ============================================================================
set -euo pipefail

root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
vdd_dco=${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}
meas=$root/build/bin/helvo_meas
bench=$root/benches/divider
sequence=${DIVIDER_SEQUENCE:-benches/divider/changes.txt}
[[ $sequence == /* ]] || sequence=$root/$sequence
drive=${DIVIDER_DRIVE:-cycles}
start_s=$(date +%s)

fail() { echo "divider: $*" >&2; exit 1; }
[[ -x $meas ]] || fail "$meas is missing, run 'make meas'"
[[ -r $bench/divider.cir ]] || fail "$bench/divider.cir is missing"
[[ -r $sequence ]] || fail "sequence $sequence is missing"
[[ $drive == cycles || $drive == schedule ]] || fail "DIVIDER_DRIVE must be cycles or schedule, not '$drive'"
command -v ngspice >/dev/null || fail "ngspice is not on the path"

# ---------------------------------------------------------------- settings
# The cycle drive holds each setting for whole output cycles, so one share
# takes the whole sequence, at 35 time steps a DCO period and with device
# bypass, which cut its CPU time by about a quarter. A schedule sets each
# level change at a fixed time, and each of its shares takes up to seven
# settings, because each repeats a setting and starts the DCO again. It
# keeps 52 steps and no bypass, and is the reference for the cycle drive.
target_mhz=720
settings=$(grep -cE '^(rot|fb) ' "$sequence") || fail "no settings in $sequence"
if [[ $drive == cycles ]]; then
    workers=${DIVIDER_WORKERS:-1}
    steps=35
    options="bypass=1"
else
    workers=$(( (settings + 6) / 7 ))
    (( workers <= 6 )) || workers=6
    steps=52
    options=""
fi
parallel=${DIVIDER_JOBS:-3}
release=3e-9
level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')
selects="v(xrdiv.s0) v(xrdiv.s1) v(xrdiv.s2) v(xrdiv.s3) v(xrdiv.s4) v(xrdiv.s5) v(xrdiv.s6) v(xrdiv.s7)"

# ---------------------------------------------------------------- DCO code
# The code comes from a pilot transient at the code that a power law
# through the corner's guess gives, aimed again through the measured
# pilots while it misses the target by 1 % or more. A curve of four
# transients across the whole range cost a fifth of the bench's CPU time.
# The share measures the DCO's period again in its own run, and the time
# step keeps two steps more than the judge asks for in the pilot's period,
# so a DCO slightly fast of it still passes.
# shellcheck source=benches/dco/setup.sh
source "$root/benches/dco/setup.sh"
case ${SIGNOFF_CORNER:-} in      # A and MHz, measured codes near 720 MHz
    ss_cold) guess="7.62e-4 715.1" ;;
    ss*)     guess="9.99e-4 712.9" ;;
    ff*)     guess="7.00e-4 720.7" ;;
    *)       guess="7.28e-4 719.4" ;;
esac
pilots=3
near_ppm=10000
exponent=0.85                    # of f against the DAC sum near 720 MHz

tune=$run/tune
dco_sparse "$tune" || fail "the DAC sweep failed"
echo "$guess" >"$tune/curve.txt"
: >"$tune/measured.txt"
for pilot in $(seq 1 "$pilots"); do
    dir=$tune/pilot$pilot
    dco_folder "$dir" || fail "cannot set up $dir"
    "$meas" dcotune "$tune/dc_points.txt" --sig vsense --code code --points "$tune/curve.txt" \
        --target-mhz "$target_mhz" --exponent "$exponent" --gain-low "$dco_gain_low" \
        --gain-high "$dco_gain_high" --knee "$dco_knee" >"$dir/points.txt" ||
        fail "no code for $target_mhz MHz on pilot $pilot's curve"
    dco_deck tran.cir "$dir"
    dco_points "$dir" "$dir/points.txt"
    dco_run "$dir" tran.cir || fail "pilot $pilot failed"
    dco_curve "$dir" "$dir/points.txt" "$dir/curve.txt" || fail "pilot $pilot gave no frequency"
    read -r _ band coarse fine _ <"$dir/points.txt"
    read -r _ dco_mhz <"$dir/curve.txt"
    cat "$dir/curve.txt" >>"$tune/measured.txt"
    miss=$(awk -v f="$dco_mhz" -v t="$target_mhz" 'BEGIN { m = (f / t - 1) * 1e6; printf "%.0f", m < 0 ? -m : m }')
    (( miss < near_ppm || pilot == pilots )) && break
    "$meas" bracket "$tune/measured.txt" --target-mhz "$target_mhz" >"$tune/curve.txt" ||
        fail "cannot aim pilot $(( pilot + 1 ))"
done
echo "divider: band $band coarse $coarse fine $fine for $dco_mhz MHz" >&2
period=$(awk -v f="$dco_mhz" 'BEGIN { printf "%.6e", 1 / (f * 1e6) }')
tstep=$(awk -v t="$period" -v n="$steps" 'BEGIN { printf "%.4e", t / n }')

# ---------------------------------------------------------------- shares
"$meas" divplan "$sequence" --period "$period" --release "$release" \
    --workers "$workers" --vdd "$vdd" --out "$run" --drive "$drive" \
    --save "v(clk_out) v(p0) $selects" >"$run/shares.txt" ||
    fail "cannot plan the sequence"

# ---------------------------------------------------------------- kit cells
# The sign-off netlist carries kit cells only when a block uses them, so the
# bench cells it lacks are copied out of the library.
kit_cells() {
    local lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
    local cell missing=()
    for cell in sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__clkbuf_16; do
        grep -qi "^\.subckt $cell " "$netlist" || missing+=("$cell")
    done
    (( ${#missing[@]} )) || return 0
    [[ -r $lib ]] || fail "kit cell library $lib is missing"
    awk -v want=" ${missing[*]} " '
        tolower($1) == ".subckt" { keep = index(want, " " $2 " ") > 0 }
        keep { print }
        tolower($1) == ".ends" { keep = 0 }' "$lib" >"$run/kit_cells.spice"
    echo ".include $run/kit_cells.spice"
}

# ---------------------------------------------------------------- setup
code_net() { if (( $1 )); then echo hi; else echo lo; fi; }
{
    echo "* ---------------------------------------------------------------- models and cells"
    echo ".include $header"
    echo ".include $netlist"
    kit_cells
    echo ".include $root/spice/helvo_dco.spice"
    echo ".include $root/spice/helvo_rdiv.spice"
    echo ".param vdd=$vdd vdd_dco=$vdd_dco tstep=$tstep"
    [[ -z $options ]] || echo ".option $options"
    echo ""
    echo "* ---------------------------------------------------------------- DCO at $dco_mhz MHz"
    printf "Xdco"
    for k in 0 1 2; do printf " %s" "$(code_net $(( (band >> k) & 1 )))"; done
    for k in 0 1 2 3 4 5; do printf " %s" "$(code_net $(( (coarse >> k) & 1 )))"; done
    printf "\n+"
    for k in $(seq 0 31); do printf " %s" "$(code_net $(( k < fine )))"; done
    printf "\n+ lo hi p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_dco\n"
} >"$run/setup.spice"

# ---------------------------------------------------------------- runs
# Each share runs in its own folder, a few at a time, beside the stop run,
# which stops the router clock four times at ratio 3 and four times in the
# fallback at ratio 4 (stop.cir).
shares=()
while read -r name _; do
    shares+=("$name")
    cp "$run/setup.spice" "$bench/divider.cir" "$run/$name/"
done <"$run/shares.txt"
(( ${#shares[@]} == workers )) || fail "expected $workers shares, got ${#shares[@]}"
stop=$run/stop
mkdir -p "$stop"
cp "$run/setup.spice" "$stop/"
sed -e "s/^\.param t_dco    = .*/.param t_dco    = $period/" "$bench/stop.cir" >"$stop/stop.cir"

for name in "${shares[@]}"; do printf "%s divider\n" "$run/$name"; done | { cat; echo "$stop stop"; } |
    xargs -P "$parallel" -n 2 sh -c 'cd "$1" && ngspice -b "$2.cir" >"$2.log" 2>&1' sh || true
for name in "${shares[@]}"; do
    log=$run/$name/divider.log
    if grep -qiE "^(error|.*fatal)" "$log" || [[ ! -s $run/$name/divider.dat ]]; then
        tail -n 20 "$log" >&2
        fail "share $name failed"
    fi
done
if grep -qiE "^(error|.*fatal)" "$stop/stop.log" || [[ ! -s $stop/stop.txt ]]; then
    tail -n 20 "$stop/stop.log" >&2
    fail "the stop run failed"
fi
"$meas" stopcheck "$stop/stop.txt" --sig "v(clk_out)" --run "v(out_run)" --ref "v(p0)" \
    --level "$level" --ratios 3,3,3,3,4,4,4,4 >"$stop/result.txt" ||
    fail "cannot judge the stop run"
grep '^stop ' "$stop/result.txt" | sed "s/^/divider: /" >&2

# ---------------------------------------------------------------- checks
# Each share is judged against the DCO period of its own run, because the
# divider's load moves the DCO.
results=()
for name in "${shares[@]}"; do
    if [[ $drive == cycles ]]; then
        judge=(--cycles "$run/$name/cycles.txt" --release "$release")
    else
        judge=(--schedule "$run/$name/schedule.txt" --select "${selects// /,}")
    fi
    "$meas" divcheck "$run/$name/divider.dat" "${judge[@]}" \
        --sig "v(clk_out)" --ref "v(p0)" --level "$level" --max-step "$tstep" \
        --min-steps "$(( steps - 2 ))" \
        >"$run/$name/result.txt" ||
        fail "cannot judge share $name"
    results+=("$run/$name/result.txt")
    grep -E "^(setting|mode)" "$run/$name/result.txt" | sed "s/^/divider: $name /" >&2
done
if [[ $drive == schedule ]]; then
    echo "divider: level changes fell in eighths $(cat "${results[@]}" | awk '$1 == "change" { print $3 }' | sort -n | uniq | tr '\n' ' ')of the output cycle" >&2
fi

"$meas" divworst "${results[@]}" >"$run/figures.txt" || fail "cannot combine the shares"

# ---------------------------------------------------------------- figures
grep -v '^settings' "$run/figures.txt"
grep -E '^stop_[a-z_]+ = ' "$stop/result.txt"
printf "run_s = %d\n" "$(( $(date +%s) - start_s ))"
errors=$(awk '$1 == "ratio_errors" { print $3 }' "$run/figures.txt")
(( errors == 0 )) || fail "$errors settings have the wrong ratio"

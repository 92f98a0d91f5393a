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
: "${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}"
meas=$root/build/bin/helvo_meas
sequence=$root/benches/divider/sequence.txt
start_s=$(date +%s)

fail() { echo "divider: $*" >&2; exit 1; }
[[ -x $meas ]] || fail "$meas is missing, run 'make meas'"
[[ -r $sequence ]] || fail "$sequence is missing"
command -v ngspice >/dev/null || fail "ngspice is not on the path"

# ---------------------------------------------------------------- settings
target_mhz=720
release=8e-9                  # out_run rises
level=$(awk -v v="$vdd" 'BEGIN { print v / 2 }')

# ---------------------------------------------------------------- DCO code
read -r band coarse fine dco_mhz < <(bash benches/tune_dco.sh "$target_mhz" "$run/tune" | tail -n 1)
[[ -n ${dco_mhz:-} ]] || fail "the DCO search gave no code"
echo "divider: band $band coarse $coarse fine $fine at $dco_mhz MHz" >&2
period=$(awk -v f="$dco_mhz" 'BEGIN { printf "%.6e", 1 / (f * 1e6) }')

# ---------------------------------------------------------------- schedule
# One row a setting: index kind ratio word start stop. The new level is taken
# on the next output cycle of the old ratio, the cycle that follows is mixed,
# and the last whole period before the stop is clean. The first setting also
# waits for the synchroniser and the clock switch after the release.
awk -v t="$period" -v release="$release" '
    /^[[:space:]]*(#|$)/ { next }
    $1 != "rot" && $1 != "fb" { printf "divider: bad line in the sequence: %s\n", $0 > "/dev/stderr"; exit 1 }
    {
        kind = $1; r = $2 + 0; n = int(4 * r + 0.5)
        if (kind == "rot") {
            if (n < 12 || n > 44 || 4 * r != n) { printf "divider: bad ratio %s\n", $2 > "/dev/stderr"; exit 1 }
            if (n <= 20) { d3 = 0; m2 = 0 } else if (n <= 27) { d3 = 1; m2 = 0 } else if (n <= 40) { d3 = 0; m2 = 1 } else { d3 = 1; m2 = 1 }
            c = (d3 ? 3 : 2) * (m2 ? 2 : 1)
            d = n - 8 * c
            word = 64 * d3 + 32 * m2 + 16 * (d > 0) + (d < 0 ? -d : d)
        } else {
            if (r != 4 && r != 6 && r != 8 && r != 10) { printf "divider: bad fallback ratio %s\n", $2 > "/dev/stderr"; exit 1 }
            word = 128 + r / 2
        }
        start = (i == 0) ? release : stop_prev
        wait = (i == 0) ? 4 * r : prev
        # A change of mode also waits for the clock switch, two cycles of
        # each clock.
        if (i > 0 && kind != prev_kind) wait += 3 * (prev > r ? prev : r) + 2 * r
        span = (wait + 2.2 * r) * t
        printf "%d %s %.2f %d %.6e %.6e\n", i, kind, r, word, start, start + span
        stop_prev = start + span; prev = r; prev_kind = kind; i++
    }' "$sequence" >"$run/schedule.txt" || fail "cannot read the sequence"
stop=$(awk 'END { printf "%.6e", $6 }' "$run/schedule.txt")

# ---------------------------------------------------------------- drivers
# pwl_level BIT: the level bit of each setting, switched at its start
pwl_level() {
    awk -v bit="$1" -v v="$vdd" '
        { x = int(($1 % 4) / (bit ? 2 : 1)) % 2 * v
          if (NR == 1) printf "0 %g", x
          else printf " %.6e %g %.6e %g", $5, y, $5 + 100e-12, x
          y = x }' "$run/schedule.txt"
}
# pwl_word BIT: word bit BIT of the four slots; slot k % 4 takes the word of
# setting k at the start of setting k - 1, while neither slot is selected.
pwl_word() {
    awk -v b="$1" -v v="$vdd" '
        { word[$1] = $4; start[$1] = $5; count = NR }
        END {
            slot = int(b / 8); bit = b % 8
            y = int(word[slot] / 2 ^ bit) % 2 * v
            printf "0 %g", y
            for (k = slot + 4; k < count; k += 4) {
                x = int(word[k] / 2 ^ bit) % 2 * v
                t = start[k - 1] + 300e-12
                printf " %.6e %g %.6e %g", t, y, t + 100e-12, x
                y = x
            }
        }' "$run/schedule.txt"
}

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

# ---------------------------------------------------------------- deck
b0=$(( band & 1 )); b1=$(( (band >> 1) & 1 )); b2=$(( (band >> 2) & 1 ))
code_net() { if (( $1 )); then echo hi; else echo lo; fi; }
tmax=$(awk -v t="$period" 'BEGIN { printf "%.4e", t / 50 }')
{
    echo "* helvo divider at ${SIGNOFF_CORNER:-?}, $dco_mhz MHz"
    echo ".include $header"
    echo ".include $netlist"
    kit_cells
    echo ".include $root/spice/helvo_dco.spice"
    echo ".include $root/spice/helvo_rdiv.spice"
    echo ""
    echo "* ---------------------------------------------------------------- supplies"
    echo "Vdd      vdd      0  $vdd"
    echo "Vdco     vdd_dco  0  $SIGNOFF_VDD_DCO"
    echo "Vbench   vbench   0  $vdd"
    echo ""
    echo "* ---------------------------------------------------------------- DCO code"
    echo "Vs_hi    s_hi     0  $vdd"
    echo "Rs_hi    s_hi     r_hi  1k"
    echo "Xd_hi    r_hi     0 0 vbench vbench hi  sky130_fd_sc_hd__buf_1"
    echo "Vs_lo    s_lo     0  0"
    echo "Rs_lo    s_lo     r_lo  1k"
    echo "Xd_lo    r_lo     0 0 vbench vbench lo  sky130_fd_sc_hd__buf_1"
    printf "Xdco %s %s %s" "$(code_net $b0)" "$(code_net $b1)" "$(code_net $b2)"
    for k in 0 1 2 3 4 5; do printf " %s" "$(code_net $(( (coarse >> k) & 1 )))"; done
    echo ""
    printf "+"
    for k in $(seq 0 31); do if (( k < fine )); then printf " hi"; else printf " lo"; fi; done
    echo ""
    echo "+ lo hi p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_dco"
    echo "Cfb      pdiv     0  2.4f  \$ feedback divider input"
    for k in 0 1 2 3 4 5 6 7; do echo "Cw_p$k    p$k       0  5f    \$ wire load, estimate"; done
    echo ""
    echo "* ---------------------------------------------------------------- router inputs"
    echo "Vs_run   s_run    0  pwl(0 0 $release 0 $(awk -v t="$release" 'BEGIN { printf "%.6e", t + 100e-12 }') $vdd)"
    echo "Rs_run   s_run    r_run  1k"
    echo "Xd_run   r_run    0 0 vbench vbench out_run  sky130_fd_sc_hd__buf_1"
    for k in 0 1; do
        echo "Vs_l$k    s_l$k     0  pwl($(pwl_level $k))"
        echo "Rs_l$k    s_l$k     r_l$k  1k"
        echo "Xd_l$k    r_l$k     0 0 vbench vbench level$k  sky130_fd_sc_hd__buf_1"
    done
    for k in $(seq 0 31); do
        echo "Vs_w$k   s_w$k    0  pwl($(pwl_word "$k"))"
        echo "Rs_w$k   s_w$k    r_w$k  1k"
        echo "Xd_w$k   r_w$k    0 0 vbench vbench w$k  sky130_fd_sc_hd__buf_1"
    done
    echo ""
    echo "* ---------------------------------------------------------------- divider"
    printf "Xrdiv p0 p1 p2 p3 p4 p5 p6 p7 pdiv out_run level0 level1\n+"
    for k in $(seq 0 31); do printf " w%d" "$k"; done
    echo ""
    echo "+ clk_out vdd 0 helvo_rdiv"
    echo "Xload    clk_out  0 0 vbench vbench tree  sky130_fd_sc_hd__clkbuf_16"
    echo "Cwire    clk_out  0  60f  \$ router clock wire, estimate"
    echo ""
    echo "* The bias line takes about a microsecond to charge from power-down, so"
    echo "* the run starts enabled from its operating point, with the ring held in"
    echo "* its power-down state for that solution only."
    echo ".ic v(xdco.xring.a0)=$SIGNOFF_VDD_DCO v(xdco.xring.a1)=0 v(xdco.xring.a2)=$SIGNOFF_VDD_DCO v(xdco.xring.a3)=0"
    echo ".ic v(xdco.xring.b0)=0 v(xdco.xring.b1)=$SIGNOFF_VDD_DCO v(xdco.xring.b2)=0 v(xdco.xring.b3)=$SIGNOFF_VDD_DCO"
    echo ""
    echo ".option method=trap"
    echo ".control"
    echo "set num_threads=1"
    echo "tran $tmax $stop 0 $tmax"
    echo "set wr_singlescale"
    echo "set wr_vecnames"
    echo "option numdgt=9"
    echo "wrdata $run/divider.dat v(clk_out) v(p0) v(level0) v(level1)"
    echo "quit"
    echo ".endc"
    echo ".end"
} >"$run/divider.cir"

# ---------------------------------------------------------------- run
(cd "$run" && ngspice -b divider.cir >divider.log 2>&1) || { tail -n 30 "$run/divider.log" >&2; fail "simulation failed"; }
grep -qiE "^(error|.*fatal)" "$run/divider.log" && { grep -iE "error|fatal" "$run/divider.log" | head >&2; fail "simulation reported an error"; }
[[ -s $run/divider.dat ]] || fail "no waveform was written"

# ---------------------------------------------------------------- DCO period
# The phases are loaded by the divider here, so T is taken from this run.
dco_run_mhz=$("$meas" freq "$run/divider.dat" --sig "v(p0)" --level "$level" --from "$release" --to "$stop") ||
    fail "no DCO frequency in the run"
period=$(awk -v f="$dco_run_mhz" 'BEGIN { printf "%.6e", 1 / (f * 1e6) }')
echo "divider: DCO at $dco_run_mhz MHz in the run" >&2

# ---------------------------------------------------------------- ratios and duty
# Each setting is judged on its last whole period: against R*T within T/16,
# and for its duty.
errors=0
duty_lo=100
duty_hi=0
while read -r index kind ratio word from_s to_s; do
    rises=$("$meas" edges "$run/divider.dat" --sig "v(clk_out)" --level "$level" --from "$from_s" --to "$to_s") ||
        fail "no output edge at setting $index ($kind $ratio)"
    r1=$(tail -n 2 <<<"$rises" | head -n 1)
    r2=$(tail -n 1 <<<"$rises")
    [[ $r1 != "$r2" ]] || fail "no whole period at setting $index ($kind $ratio)"
    ratio_meas=$(awk -v a="$r1" -v b="$r2" -v t="$period" 'BEGIN { printf "%.4f", (b - a) / t }')
    if ! awk -v m="$ratio_meas" -v r="$ratio" 'BEGIN { e = m - r; exit !(e * e <= (1 / 16) ^ 2) }'; then
        errors=$(( errors + 1 ))
        echo "divider: setting $index ($kind $ratio) has a period of $ratio_meas T" >&2
    fi
    window=$(awk -v a="$r1" -v b="$r2" 'BEGIN { e = (b - a) / 100; printf "--from %.6e --to %.6e", a - e, b + e }')
    # shellcheck disable=SC2086
    duty=$("$meas" duty "$run/divider.dat" --sig "v(clk_out)" --level "$level" $window) ||
        fail "no duty at setting $index ($kind $ratio)"
    read -r lo hi <<<"$duty"
    duty_lo=$(awk -v a="$duty_lo" -v b="$lo" 'BEGIN { print (b < a) ? b : a }')
    duty_hi=$(awk -v a="$duty_hi" -v b="$hi" 'BEGIN { print (b > a) ? b : a }')
    echo "divider: setting $index $kind $ratio period $ratio_meas T duty $lo" >&2
done <"$run/schedule.txt"

# ---------------------------------------------------------------- level change phases
# Where in the output cycle each level change fell, in eighths of the cycle.
phases=$(awk 'NR > 1 { print $5 }' "$run/schedule.txt" | while read -r t_change; do
    edges=$("$meas" edges "$run/divider.dat" --sig "v(clk_out)" --level "$level" --to "$t_change" 2>/dev/null) || continue
    tail -n 2 <<<"$edges" | awk -v t="$t_change" '{ e[NR] = $1 } END { if (NR == 2) printf "%d\n", int(8 * (t - e[2]) / (e[2] - e[1])) % 8 }'
done | sort -n | uniq | tr '\n' ' ') || true
echo "divider: level changes fell in eighths $phases of the output cycle" >&2

# ---------------------------------------------------------------- shortest period
# Over every change, from the first output period after the release.
first=$(awk 'NR == 1 { print $5 }' "$run/schedule.txt")
shortest=$("$meas" minperiod "$run/divider.dat" --sig "v(clk_out)" --level "$level" --unit "$period" --from "$first" --to "$stop") ||
    fail "no shortest period"

# ---------------------------------------------------------------- figures
printf "duty_min_pct = %s\n" "$duty_lo"
printf "duty_max_pct = %s\n" "$duty_hi"
printf "min_period_eighths = %s\n" "$shortest"
printf "ratio_errors = %d\n" "$errors"
printf "run_s = %d\n" "$(( $(date +%s) - start_s ))"
(( errors == 0 )) || fail "$errors settings have the wrong ratio"

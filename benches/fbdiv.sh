#!/bin/bash
# ============================================================================
# fbdiv.sh : helvo_fbdiv count check and maximum clock frequency
# ============================================================================
set -euo pipefail

start=$(date +%s)
run="$SIGNOFF_DIR"
meas="$PWD/build/bin/helvo_meas"
[ -x "$meas" ] || { echo "fbdiv: $meas missing, run make meas first" >&2; exit 1; }

# CI checks one frequency above the fastest DCO code of every corner;
# `make fbdiv-sweep` runs the whole grid.
frequencies_mhz=${FBDIV_MHZ:-1600}
run_at=2e-9

# ---------------------------------------------------------------- one deck
# Writes and runs the deck for one clock frequency and one n, then prints
# "n good|bad latency_cycles".
simulate() {
    local mhz=$1 n=$2
    local name="f${mhz}_n${n}"
    local period stop tmax bits
    period=$(awk -v f="$mhz" 'BEGIN { printf "%.6e", 1e-6 / f }')
    stop=$(awk -v t="$period" -v n="$n" -v r="$run_at" 'BEGIN { printf "%.6e", r + (4 * (12 + n) + 8) * t }')
    tmax=$(awk -v t="$period" 'BEGIN { printf "%.4e", t / 50 }')
    bits=$(awk -v n="$n" 'BEGIN { for (i = 0; i < 3; i++) printf "%s ", (int(n / 2 ^ i) % 2) ? "{vdd}" : "0" }')
    read -r b0 b1 b2 <<< "$bits"

    cat > "$run/$name.cir" <<DECK
* helvo_fbdiv count check, $mhz MHz, n = $n
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

Vdd     vdd     0  {vdd}
Vss     vss     0  0

* clock, codes and run through kit buffers
Vclk    clk_src 0  PULSE(0 {vdd} 0.2n $(awk -v t="$period" 'BEGIN { printf "%.4e %.4e %.4e %.4e", t / 10, t / 10, t * 0.4, t }'))
Rclk    clk_src clk_r 100
Xbclk   clk_r vss vss vdd vdd clk sky130_fd_sc_hd__buf_2
Vn0     n0_src  0  $b0
Vn1     n1_src  0  $b1
Vn2     n2_src  0  $b2
Rn0     n0_src  n0_r 100
Rn1     n1_src  n1_r 100
Rn2     n2_src  n2_r 100
Xbn0    n0_r vss vss vdd vdd n0 sky130_fd_sc_hd__buf_2
Xbn1    n1_r vss vss vdd vdd n1 sky130_fd_sc_hd__buf_2
Xbn2    n2_r vss vss vdd vdd n2 sky130_fd_sc_hd__buf_2
Vrun    run_src 0  PWL(0 0 $run_at 0 $(awk -v r="$run_at" 'BEGIN { print r + 50e-12 }') {vdd})
Rrun    run_src run_r 100
Xbrun   run_r vss vss vdd vdd div_run sky130_fd_sc_hd__buf_2

Xdut    clk n0 n1 n2 div_run div_out vdd vss helvo_fbdiv
* detector input flop as load
Xload   div_out vdd vdd vss vss vdd vdd unused sky130_fd_sc_hd__dfrtp_1

.option method=trap
.control
set num_threads=1
tran 1p $stop 0 $tmax
set wr_singlescale
set wr_vecnames
wrdata $run/$name.txt v(clk) v(div_out) v(div_run)
.endc
.end
DECK

    (cd "$run" && ngspice -b "$name.cir" > "$name.log" 2>&1) || { echo "$n fail ngspice"; return; }

    local half periods first latency
    half=$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')
    if ! periods=$("$meas" periods "$run/$name.txt" --sig div_out --level "$half" 2>> "$run/$name.log"); then
        echo "$n bad no_periods"
        return
    fi
    latency=$(awk -v t="$period" -v r="$run_at" -v h="$half" -v f="$run/$name.txt" 'BEGIN {
        getline header < f
        while ((getline line < f) > 0) {
            split(line, c, " ")
            if (c[3] >= h && prev < h && c[1] > r) { printf "%.2f", (c[1] - r) / t; exit }
            prev = c[3]
        }
        print "none"
    }' 2>/dev/null || echo none)
    echo "$periods" | awk -v t="$period" -v n="$n" -v lat="$latency" '
        { count++; cycles = $1 / t; if (cycles < 11.5 + n || cycles > 12.5 + n) bad++ }
        END { printf "%d %s %s\n", n, (count >= 3 && bad == 0) ? "good" : "bad", lat }'
}
export -f simulate
export run run_at meas

# ---------------------------------------------------------------- counts at 720 MHz
check() {
    local mhz=$1; shift
    local results
    results=$(printf '%s\n' "$@" | xargs -P 2 -I{} bash -c "simulate $mhz {}")
    echo "$results" > "$run/results_$mhz.txt"
    echo "$results" | sed "s/^/# $mhz MHz n=/" >&2
    echo "$results" | grep -vc " good " || true
}

errors=$(check 720 0 1 2 3 4 5 6)

# the TSPC nodes are dynamic, so a slow clock is checked as well
errors_250=$(check 250 0 6)

# ---------------------------------------------------------------- fmax search
# Above 720 MHz only n = 0, 3 and 6 are run: all divide-by-2, mixed, and all
# divide-by-3 cycles. The last step halves the interval past the grid.
fmax=0
failed=0
if [ "$errors" -eq 0 ]; then
    fmax=720
    for mhz in $frequencies_mhz; do
        if [ "$(check "$mhz" 0 3 6)" -ne 0 ]; then failed=$mhz; break; fi
        fmax=$mhz
    done
    if [ "$failed" -gt 0 ]; then
        middle=$(( (fmax + failed) / 2 ))
        [ "$(check "$middle" 0 3 6)" -ne 0 ] || fmax=$middle
    fi
else
    echo "fbdiv: wrong count at 720 MHz" >&2
fi

echo "fmax_mhz = $fmax"
echo "errors = $errors"
echo "errors_250 = $errors_250"

# clk periods from the div_run edge to the first div_out edge, n = 0
latency=$(awk '$1 == 0 { print $3 }' "$run/results_720.txt")
case "$latency" in
    ""|none|*[!0-9.]*) echo "fbdiv: no div_out edge after div_run" >&2; fmax=0 ;;
    *) echo "latency_cycles = $latency" ;;
esac
echo "run_s = $(( $(date +%s) - start ))"
[ "$fmax" -gt 0 ] && [ "$errors_250" -eq 0 ]

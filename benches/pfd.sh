#!/bin/bash
# ============================================================================
# pfd.sh : helvo_pfd dead zone, offset and frequency detection
# ============================================================================
set -euo pipefail

start=$(date +%s)
run="$SIGNOFF_DIR"
log="$run/pfd.log"

# ---------------------------------------------------------------- stimulus plan
# Each test cycle is preceded by a cycle of the opposite sign, so a missed
# decision shows as a wrong one instead of a held one.
cycle=4e-9
preset=300e-12
deltas_ps="-50 -20 -10 -5 -3 -2 -1.5 -1 -0.5 -0.25 0.25 0.5 1 1.5 2 3 5 10 20 50"

plan="$run/plan.txt"
: > "$plan"
k=0
for delta in $deltas_ps; do
    opposite=$(awk -v d="$delta" -v p="$preset" 'BEGIN { printf "%.6g", (d > 0 ? -p : p) * 1e12 }')
    echo "$k $opposite preset" >> "$plan"
    echo "$((k + 1)) $delta test" >> "$plan"
    k=$((k + 2))
done
sweep_cycles=$k

# frequency detection at the real reference rate, div 10 % slow then 10 % fast
ref_period=25e-9
fd_cycles=12

# ---------------------------------------------------------------- PWL sources
awk -v cycle="$cycle" -v cycles="$sweep_cycles" -v refp="$ref_period" -v fdn="$fd_cycles" \
    -v plan="$plan" -v out="$run" '
function edge(file, t, v) { printf " %.15g %s", t, v > file }
function pulse(file, t, width) {
    edge(file, t - 15e-12, 0);         edge(file, t + 15e-12, "{vdd}")
    edge(file, t + width - 15e-12, "{vdd}"); edge(file, t + width + 15e-12, 0)
}
BEGIN {
    while ((getline line < plan) > 0) { split(line, f, " "); delta[f[1]] = f[2] * 1e-12 }
    reffile = out "/ref.pwl"; divfile = out "/div.pwl"; samples = out "/samples.txt"
    edge(reffile, 0, 0); edge(divfile, 0, 0)
    for (k = 0; k < cycles; k++) {
        t = 2e-9 + k * cycle
        pulse(reffile, t, cycle / 2)
        pulse(divfile, t + delta[k], cycle / 2)
        print "sweep", k, t + cycle / 2 > samples
    }

    # slow div, then fast div, two reference periods apart
    t0 = 2e-9 + cycles * cycle + 10e-9
    for (s = 0; s < 2; s++) {
        divp = (s == 0) ? refp * 1.1 : refp * 0.9
        for (k = 0; k < fdn; k++) {
            pulse(reffile, t0 + k * refp, refp / 2)
            pulse(divfile, t0 + 3e-9 + k * divp, divp / 2)
            print (s == 0 ? "slow" : "fast"), k, t0 + k * refp + refp / 2 > samples
        }
        t0 += (fdn + 2) * refp
    }
    print t0 > (out "/stop.txt")
}'
stop=$(cat "$run/stop.txt")

# ---------------------------------------------------------------- decks
# The sweep needs a fine time step, the frequency run a long span, so they
# are two decks run side by side.
write_deck() {
    local name=$1 kinds=$2 stop=$3 tmax=$4
    {
        echo "* helvo_pfd characterisation, $name"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        cat <<DECK

Vdd     vdd     0  {vdd}
Vss     vss     0  0

* sources through kit buffers
Vref    ref_src 0  PWL($(cat "$run/ref.pwl"))
Vdiv    div_src 0  PWL($(cat "$run/div.pwl"))
Vrun    run_src 0  PWL(0 0 1n 0 1.03n {vdd})
Rref    ref_src ref_r 100
Rdiv    div_src div_r 100
Rrun    run_src run_r 100
Xbref   ref_r vss vss vdd vdd ref  sky130_fd_sc_hd__buf_2
Xbdiv   div_r vss vss vdd vdd div  sky130_fd_sc_hd__buf_2
Xbrun   run_r vss vss vdd vdd run  sky130_fd_sc_hd__buf_2

Xdut    ref div run bb_late vdd vss helvo_pfd
* sampling flop input and its wire
Cload   bb_late vss 5f

.option method=trap
.control
set num_threads=1
tran 1p $stop 0 $tmax
DECK
        local n=0
        while read -r kind index time; do
            case " $kinds " in *" $kind "*) ;; *) continue ;; esac
            echo "meas tran s$n find v(bb_late) at=$time"
            echo "echo sample $kind $index \$&s$n"
            n=$((n + 1))
        done < "$run/samples.txt"
        echo ".endc"
        echo ".end"
    } > "$run/$name.cir"
}

sweep_stop=$(awk -v n="$sweep_cycles" -v c="$cycle" 'BEGIN { print 2e-9 + n * c }')
write_deck sweep "sweep" "$sweep_stop" 2p
write_deck frequency "slow fast" "$stop" 20p

# ngspice drops model check files in its working folder
(cd "$run" && ngspice -b sweep.cir > sweep.log 2>&1) &
sweep_pid=$!
(cd "$run" && ngspice -b frequency.cir > frequency.log 2>&1) &
frequency_pid=$!
status=0
wait $sweep_pid || status=1
wait $frequency_pid || status=1
[ $status -eq 0 ] || { echo "pfd: ngspice failed, see $run/*.log" >&2; exit 1; }

cat "$run/sweep.log" "$run/frequency.log" > "$log"
expected=$(wc -l < "$run/samples.txt")
got=$(grep -c "^sample " "$log" || true)
if [ "$got" -ne "$expected" ]; then
    echo "pfd: $got of $expected samples measured, see $log" >&2
    exit 1
fi

# ---------------------------------------------------------------- figures
grep "^sample " "$log" | awk -v vdd="$SIGNOFF_VDD" -v plan="$plan" '
BEGIN {
    while ((getline line < plan) > 0) { split(line, f, " "); delta[f[1]] = f[2]; role[f[1]] = f[3] }
}
{
    kind = $2; k = $3; v = $4
    if (v !~ /^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$/) { print "pfd: sample " $2 " " $3 " not measured" > "/dev/stderr"; broken = 1; next }
    bit = (v > 0.8 * vdd) ? 1 : (v < 0.2 * vdd) ? 0 : -1
    if (kind == "sweep") {
        if (role[k] == "preset") {
            want = (delta[k] > 0) ? 1 : 0
            if (bit != want) preset_errors++
            next
        }
        n++; d[n] = delta[k]; b[n] = bit
    } else if (k > 0) {
        want = (kind == "slow") ? 1 : 0
        if (bit != want) fd_errors++
    }
}
END {
    if (broken) exit 1

    # bracket around the switching point: all below it 0, all above it 1
    low = -1e9; high = 1e9
    for (i = 1; i <= n; i++) {
        ok = 1
        for (j = 1; j <= n; j++) if (d[j] <= d[i] && b[j] != 0) ok = 0
        if (ok && d[i] > low) low = d[i]
        ok = 1
        for (j = 1; j <= n; j++) if (d[j] >= d[i] && b[j] != 1) ok = 0
        if (ok && d[i] < high) high = d[i]
    }
    if (low < -1e8 || high > 1e8) { print "pfd: no switching point in the sweep" > "/dev/stderr"; exit 1 }
    for (i = 1; i <= n; i++) printf "# delta %6s ps  bb_late %d\n", d[i], b[i] > "/dev/stderr"
    printf "deadzone_ps = %.3g\n", high - low
    printf "offset_ps = %.3g\n", (high + low) / 2
    printf "preset_errors = %d\n", preset_errors
    printf "fd_errors = %d\n", fd_errors
}'

echo "run_s = $(( $(date +%s) - start ))"

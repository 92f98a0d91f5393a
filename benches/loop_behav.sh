#!/usr/bin/env bash
# ============================================================================
# loop_behav.sh : fine loop smoke run on behavioural blocks
# ============================================================================
#
# Usage: benches/loop_behav.sh [RUNDIR]   (from the project root)
set -euo pipefail

root="$(pwd)"
deck="$root/benches/loop_behav/loop_behav.cir"
if [ ! -f "$deck" ] || [ ! -f "$root/benches/lib/ctrl_cosim.spice" ]; then
    echo "loop_behav: run from the project root" >&2
    exit 1
fi
: "${PDK_ROOT:?loop_behav: PDK_ROOT is not set}"
models="$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
for file in "$models" "$cells"; do
    [ -f "$file" ] || { echo "loop_behav: missing $file" >&2; exit 1; }
done
command -v ngspice >/dev/null || { echo "loop_behav: ngspice not found" >&2; exit 1; }

run="${1:-${SIGNOFF_DIR:-$(mktemp -d /tmp/helvo_loop_behav.XXXXXX)}}"
mkdir -p "$run"
run="$(cd "$run" && pwd)"

# ---------------------------------------------------------------- loop settings
preset_band=4
preset_coarse=32
offset_units="${LOOP_OFFSET_UNITS:-3.3}"   # lock point above fine 16
te_start=0.5                               # ns, divided clock late
k_unit=2.5e-4                              # fractional f per fine unit
cycles="${LOOP_CYCLES:-200}"

# A tmax that divides the 25 ns reference period lets the time points creep
# onto a source edge by rounding, and ngspice then stops with "timestep too
# small" next to the XSPICE bridges.
tmax=0.1937n

# ---------------------------------------------------------------- logic build
rtl/build_cosim.sh "$run" -GPRESET_BAND=$preset_band -GPRESET_COARSE=$preset_coarse -GN_DIV=6 \
    >"$run/build.log"

# ---------------------------------------------------------------- deck
lock_units=$(awk -v c=$preset_coarse -v o="$offset_units" 'BEGIN { printf "%.4f", 16*c + 16 + o }')
tstop=$(awk -v n=$cycles 'BEGIN { printf "%.4gn", 25*n + 12.5 }')
cat >"$run/paths.spice" <<PATHS
.lib $models tt
.include $cells
.include $root/benches/lib/ctrl_cosim.spice
PATHS
cat >"$run/params.spice" <<PARAMS
.param vdd         = 1.8
.param preset_band = $preset_band
.param k_unit      = $k_unit
.param lock_units  = $lock_units
.param te_start    = $te_start
PARAMS
sed -e "s/@TSTEP@/10p/" -e "s/@TSTOP@/$tstop/" -e "s/@TMAX@/$tmax/" "$deck" >"$run/loop_behav.cir"

# ---------------------------------------------------------------- simulate
start=$(date +%s)
( cd "$run" && ngspice -b loop_behav.cir >ngspice.log 2>&1 ) || {
    tail -20 "$run/ngspice.log" >&2
    echo "loop_behav: ngspice failed" >&2
    exit 1
}
elapsed=$(( $(date +%s) - start ))
if grep -q "Timestep too small\|aborted\|Error" "$run/ngspice.log"; then
    grep "Timestep too small\|aborted\|Error" "$run/ngspice.log" >&2
    echo "loop_behav: simulation did not finish" >&2
    exit 1
fi

# ---------------------------------------------------------------- per-cycle table
# Time error at each reference rising edge, codes 10 ns after each falling edge.
awk -v cycles=$cycles -v vdd=1.8 '
NR == 1 {
    for (i = 1; i <= NF; i++) column[$i] = i
    split("v(clk_ref) v(te) v(fine) v(coarse) v(prop) v(bb_late) v(div_run)", need, " ")
    for (i in need) if (!(need[i] in column)) { print "loop_behav: no column " need[i] > "/dev/stderr"; exit 2 }
    next
}
{
    if (NF != length(column)) { print "loop_behav: garbled row " NR > "/dev/stderr"; exit 2 }
    t = $1
    clk = $column["v(clk_ref)"]
    if (have && previous_clk < vdd/2 && clk >= vdd/2) {
        fraction = (vdd/2 - previous_clk) / (clk - previous_clk)
        edge_te = previous_te + fraction * ($column["v(te)"] - previous_te)
        k = int((t - 12.5e-9) / 25e-9 + 0.5)
        te[k] = edge_te * 1000; run[k] = $column["v(div_run)"] > vdd/2
    }
    k = int((t - 35e-9) / 25e-9)
    sample = 35e-9 + 25e-9 * k
    if (have && k >= 0 && previous_t < sample && t >= sample) {
        fine[k] = $column["v(fine)"]; coarse[k] = $column["v(coarse)"]
        prop[k] = $column["v(prop)"] > vdd/2; late[k] = $column["v(bb_late)"] > vdd/2
    }
    previous_t = t; previous_clk = clk; previous_te = $column["v(te)"]; have = 1
}
END {
    for (k = 0; k < cycles; k++)
        if (k in te && k in fine)
            printf "%3d %9.2f %6.2f %3d %d %d %d\n", k, te[k], fine[k], coarse[k] + 0.5, prop[k], late[k], run[k]
}' "$run/loop_behav.txt" >"$run/cycles.txt"

[ -s "$run/cycles.txt" ] || { echo "loop_behav: no cycles measured" >&2; exit 1; }

# ---------------------------------------------------------------- figures
awk -v cycles=$cycles '
{ k = $1; te[k] = $2; fine[k] = $3; run[k] = $7; if (run[k] && first_run == "") first_run = k; last = k }
END {
    if (first_run == "" || last < cycles - 1) { print "loop_behav: run too short" > "/dev/stderr"; exit 1 }
    settle = -1
    for (k = first_run; k <= last; k++) {
        inside = 1
        for (j = k; j <= last; j++) if (te[j] > 30 || te[j] < -30) { inside = 0; break }
        if (inside) { settle = k - first_run; break }
    }
    low = 1e9; high = -1e9; fine_low = 99; fine_high = -1
    for (k = last - 19; k <= last; k++) {
        if (te[k] < low) low = te[k]; if (te[k] > high) high = te[k]
        if (fine[k] < fine_low) fine_low = fine[k]; if (fine[k] > fine_high) fine_high = fine[k]
    }
    printf "settle_cycles = %d\n", settle
    printf "limit_cycle_pp_ps = %.2f\n", high - low
    printf "fine_min = %.0f\n", fine_low
    printf "fine_max = %.0f\n", fine_high
    if (settle < 0) exit 1
}' "$run/cycles.txt"
echo "run_seconds = $elapsed"

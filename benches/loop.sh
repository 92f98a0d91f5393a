#!/usr/bin/env bash
# ============================================================================
# loop.sh : loop bench, behavioural settling and locked transistor top
# ============================================================================
set -euo pipefail

# Figures and the runs that give them:
#   dco_fine0_mhz, dco_fine32_mhz,
#   divider_delay_ps                    gain runs (DCO with the loop core's loads)
#   first_error_ps, lock_cycles,
#   freq_error_ppm                      settling run (behavioural DCO and divider)
#   top_start_error_ps, top_count_min,
#   top_count_max, correction_*_mhz,
#   limit_cycle_pp_ps, power_mw         top run (whole top on transistors),
#                                       only with LOOP_TOP=1

root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
header=${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}
netlist=${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}
vdd=${SIGNOFF_VDD:?SIGNOFF_VDD is not set}
vdd_dco=${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}
meas=$root/build/bin/helvo_meas
model=$root/build/bin/helvo_model
kit_library=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
start_s=$(date +%s)

if [[ ${LOOP_MODE:-split} == full ]]; then
    exec bash "$root/benches/loop/full.sh"
fi

[[ -x $meas ]] || { echo "loop: $meas is missing, run 'make meas'" >&2; exit 1; }
[[ -x $model ]] || { echo "loop: $model is missing, run 'make model'" >&2; exit 1; }
for tool in ngspice iverilog vvp; do
    command -v "$tool" >/dev/null || { echo "loop: $tool is not on the path" >&2; exit 1; }
done
[[ -r $kit_library ]] || { echo "loop: kit cell library $kit_library is missing" >&2; exit 1; }

# ---------------------------------------------------------------- settings
target_mhz=720
n_div=6                       # N = 18
ref_period=25e-9
fast_period=5e-9
ref_start=1e-9
reset_release=0.5e-9
release_edges=3               # fast edges: reset synchroniser, then div_run
phase_error=500e-12           # divided clock late at the first comparison
settled_cycles=20
cycle_limit=400
top_cycles=10
level=0.9
# Neither step divides the reference period, so that time points never creep
# onto a reference edge.
settle_tmax=0.4937n
spice_tmax=27.3p

# The first comparison edge of the probe runs, one reference period after the
# release edge.
first_compare=36e-9

fail() { echo "loop: $*" >&2; exit 1; }

# ---------------------------------------------------------------- kit cells
# The sign-off netlist holds the kit cells its blocks use, so only the bench's
# own drivers are taken from the library.
kit_cells=$run/kit_cells.spice
: >"$kit_cells"
for cell in buf_1 buf_2 clkbuf_4 clkbuf_16; do
    grep -qi "^\.subckt sky130_fd_sc_hd__$cell " "$netlist" && continue
    awk -v name="sky130_fd_sc_hd__$cell" '
        tolower($1) == ".subckt" && $2 == name { keep = 1 }
        keep { print }
        keep && tolower($1) == ".ends" { keep = 0 }' "$kit_library" >>"$kit_cells"
    grep -qi "^\.subckt sky130_fd_sc_hd__$cell " "$kit_cells" || fail "no $cell in $kit_library"
done

# deck_dir NAME DECK: a run folder with the deck and its include files
deck_dir() {
    local dir=$run/$1
    mkdir -p "$dir"
    cp "$root/benches/loop/$2" "$dir/"
    {
        echo ".include $header"
        echo ".include $netlist"
        echo ".include $kit_cells"
        echo ".include $root/spice/helvo_dco.spice"
        echo ".include $root/spice/helvo_rdiv.spice"
        echo ".include $root/spice/helvo_top.spice"
        echo ".include $root/benches/lib/ctrl_cosim.spice"
    } >"$dir/paths.spice"
    echo "$dir"
}

# simulate DIR DECK
simulate() {
    if ! (cd "$1" && ngspice -b "$2" >"${2%.cir}.log" 2>&1) ||
            grep -qiE "^error|fatal|timestep too small" "$1/${2%.cir}.log"; then
        tail -n 30 "$1/${2%.cir}.log" >&2
        fail "run $1/$2 failed"
    fi
}

# bits NAME VALUE COUNT: .param lines NAME0 .. NAME(COUNT-1) of VALUE
bits() {
    local k line=".param"
    for (( k = 0; k < $3; k++ )); do line+=" $1$k = $(( ($2 >> k) & 1 ))"; done
    echo "$line"
}

# build_logic DIR BAND COARSE FINE [-GNAME=VALUE ...]
build_logic() {
    local dir=$1 band=$2 coarse=$3 fine=$4
    shift 4
    bash "$root/rtl/build_cosim.sh" "$dir" -GPRESET_BAND="$band" -GPRESET_COARSE="$coarse" \
        -GPRESET_FINE="$fine" -GN_DIV="$n_div" -GRUN_DELAY=1 "$@" >"$dir/cosim.log" 2>&1 ||
        { cat "$dir/cosim.log" >&2; fail "logic build failed in $dir"; }
}

# clock_params: the reference and reset timing, common to every loop deck
clock_params() {
    cat <<PARAMS
.param ref_start     = $ref_start
.param reset_release = $reset_release
.param fast_period   = $fast_period
.param release_edges = $release_edges
.param ref_period    = $ref_period
PARAMS
}

# ================================================================ blocks
# ---------------------------------------------------------------- preset band and coarse
search_start=$(date +%s)
read -r band coarse fine dco_mhz < <(bash "$root/benches/tune_dco.sh" "$target_mhz" "$run/tune" | tail -n 1)
[[ -n ${dco_mhz:-} ]] || fail "the DCO search gave no code"
search_s=$(( $(date +%s) - search_start ))
echo "loop: search gave band $band coarse $coarse fine $fine at $dco_mhz MHz" >&2

# ---------------------------------------------------------------- DCO gain
# gain_params DIR COARSE FINE RUN_AT STOP
gain_params() {
    {
        echo ".param vdd = $vdd vdd_dco = $vdd_dco"
        bits band "$band" 3
        bits coarse "$2" 6
        echo ".param fine_units = $3"
        echo ".param run_at = $4"
        echo ".csparam t_stop = $5"
        echo ".csparam t_max = $spice_tmax"
    } >"$1/params.spice"
}

# gain_runs CODE ...: f at fine 0 and 32 of each code, two runs at once
gain_runs() {
    local code units dir
    local -a dirs=()
    for code in "$@"; do
        (( code >= 0 && code <= 63 )) || continue
        for units in 0 32; do
            dir=$(deck_dir "gain_c${code}_f$units" gain.cir)
            # The searched code's run at fine 0 goes on to the first divided
            # edge, for the divider delay.
            if (( code == coarse && units == 0 )); then
                gain_params "$dir" "$code" "$units" 1e-9 28e-9
            else
                gain_params "$dir" "$code" "$units" 1e-9 12e-9
            fi
            dirs+=("$dir")
        done
    done
    for dir in "${dirs[@]}"; do
        while (( $(jobs -rp | wc -l) >= 2 )); do wait -n || fail "a gain run failed"; done
        simulate "$dir" gain.cir &
    done
    while (( $(jobs -rp | wc -l) > 0 )); do wait -n || fail "a gain run failed"; done

    for code in "$@"; do
        (( code >= 0 && code <= 63 )) || continue
        f0=$("$meas" freq "$run/gain_c${code}_f0/gain.dat" --sig p0 --level "$level" --from 4e-9 --to 12e-9) ||
            fail "no frequency at coarse $code fine 0"
        f32=$("$meas" freq "$run/gain_c${code}_f32/gain.dat" --sig p0 --level "$level" --from 4e-9 --to 12e-9) ||
            fail "no frequency at coarse $code fine 32"
        echo "$code $f0 $f32" >>"$gain_table"
    done
}

gain_start=$(date +%s)
gain_table=$run/gain.txt
echo "# coarse f0_mhz f32_mhz" >"$gain_table"
gain_runs $(( coarse - 1 )) "$coarse" $(( coarse + 1 ))
read -r preset_coarse preset_fine fine_exact < <("$meas" code "$gain_table" --target-mhz "$target_mhz") ||
    fail "no preset code for $target_mhz MHz in the gain table"

# The preset can land on the last measured code, whose carry would then
# meet an unmeasured neighbour, so that neighbour is measured too.
for next in $(( preset_coarse - 1 )) $(( preset_coarse + 1 )); do
    if (( next >= 0 && next <= 63 )) && ! grep -q "^$next " "$gain_table"; then
        gain_runs "$next"
    fi
done

gain_s=$(( $(date +%s) - gain_start ))
cat "$gain_table" >&2

read -r preset_coarse preset_fine fine_exact < <("$meas" code "$gain_table" --target-mhz "$target_mhz") ||
    fail "no preset code for $target_mhz MHz in the gain table"
echo "loop: preset band $band coarse $preset_coarse fine $preset_fine (exact $fine_exact)" >&2

# One value a line for the behavioural DCO, with the missing neighbour at the
# ends of the coarse range taken as the code itself.
row() { awk -v c="$1" '$1 == c { print $2, $3 }' "$gain_table"; }
read -r f0_mid f32_mid < <(row "$preset_coarse")
read -r f0_below f32_below < <(row $(( preset_coarse - 1 ))) || { f0_below=$f0_mid; f32_below=$f32_mid; }
read -r f0_above f32_above < <(row $(( preset_coarse + 1 ))) || { f0_above=$f0_mid; f32_above=$f32_mid; }
[[ -n ${f0_mid:-} ]] || fail "the preset coarse code $preset_coarse is not in the gain table"

# ================================================================ settling run
settle_start=$(date +%s)
settle=$run/settle
mkdir -p "$settle"
build_logic "$settle" "$band" "$preset_coarse" "$preset_fine"

# settle_params DIR FIRST_ERROR PHASE_ERROR STOP DIVIDER_DELAY
settle_params() {
    cat >"$1/params.spice" <<PARAMS
.param vdd           = $vdd
.param n_ratio       = 18
.param coarse_mid    = $preset_coarse
.param f0_below      = $f0_below
.param f32_below     = $f32_below
.param f0_mid        = $f0_mid
.param f32_mid       = $f32_mid
.param f0_above      = $f0_above
.param f32_above     = $f32_above
.param prop_units    = 0.5
.param div_delay     = $5
.param edge_gain     = 176
$(clock_params)
.param first_compare = $first_compare
.param first_error   = $2
.param phase_error   = $3
.param ref_resume    = {first_compare - 50p + first_error - phase_error}
.csparam t_step       = 10p
.csparam t_stop       = $4
.csparam t_max        = $settle_tmax
.csparam lock_hold_ns = $(( (settled_cycles + 2) * 25 ))
PARAMS
}

# ---------------------------------------------------------------- divider delay
divider_delay=$("$meas" lag "$run/gain_c${coarse}_f0/gain.dat" --sig div --ref pdiv --level "$level" | head -n 1)
[[ -n $divider_delay ]] || fail "no divided edge in the gain run at coarse $coarse fine 0"

# ---------------------------------------------------------------- probe
# A short run without the shift finds the first divided edge at clk_ref.
cp "$root/benches/loop/settle.cir" "$settle/"
cp "$run/gain_c${coarse}_f0/paths.spice" "$settle/"
settle_params "$settle" 0 0 60e-9 "$divider_delay"
simulate "$settle" settle.cir
read -r _ probe_ref _ probe_error < <("$meas" errors "$settle/settle.dat" --sig div --ref clk_ref \
    --level "$level" | head -n 1) || fail "no divided edge in the settling probe"
cp "$settle/settle.dat" "$settle/probe.dat"

# ---------------------------------------------------------------- settling
settle_params "$settle" "$probe_error" "$phase_error" "{first_compare + $cycle_limit.5 * ref_period}" "$divider_delay"
simulate "$settle" settle.cir
settle_s=$(( $(date +%s) - settle_start ))

read -r _ t_compare _ first_error < <("$meas" errors "$settle/settle.dat" --sig div --ref clk_ref \
    --level "$level" | head -n 1) || fail "no divided edge in the settling run"
"$meas" errors "$settle/settle.dat" --sig div --ref clk_ref --level "$level" >"$settle/time_error.txt"
t_run=$("$meas" edges "$settle/settle.dat" --sig div_run --level "$level" | head -n 1)
t_armed=$("$meas" edges "$settle/settle.dat" --sig clk_ref --level "$level" --from "$t_run" | head -n 1)

if ! settled=$("$meas" settled "$settle/settle.dat" --sig div --mark lock --ref clk_ref \
        --level "$level" --periods "$settled_cycles" --target-mhz 40 2>"$settle/settled.err"); then
    cat "$settle/settled.err" >&2
    last=$(tail -n 1 "$settle/time_error.txt")
    echo "first_error_ps = $(awk -v e="$first_error" 'BEGIN { printf "%.1f", e * 1e12 }')"
    echo "loop: no lock within $cycle_limit reference cycles, last time error $last" >&2
    echo "search_s = $search_s"
    echo "gain_s = $gain_s"
    echo "settle_s = $settle_s"
    echo "run_s = $(( $(date +%s) - start_s ))"
    exit 1
fi
read -r freq_error lock_edges t_lock <<<"$settled"
lock_cycles=$(( lock_edges - release_edges ))

# ---------------------------------------------------------------- logic state
# The logic is replayed on the recorded decisions in Icarus, which gives the
# integral and delta-sigma state that the outputs do not show.
"$meas" sample "$settle/settle.dat" --sig bb_late --clock clk_ref --level "$level" --edge fall \
    --from "$t_armed" | awk '{ print $2 }' >"$settle/decisions.txt"
iverilog -g2012 -o "$settle/replay.vvp" -s replay_tb \
    -Preplay_tb.PRESET_BAND="$band" -Preplay_tb.PRESET_COARSE="$preset_coarse" \
    -Preplay_tb.PRESET_FINE="$preset_fine" \
    "$root/rtl/helvo_ctrl.sv" "$root/benches/loop/replay_tb.sv" >"$settle/iverilog.log" 2>&1 ||
    { cat "$settle/iverilog.log" >&2; fail "replay build failed"; }
vvp -n "$settle/replay.vvp" +decisions="$settle/decisions.txt" >"$settle/replay.txt" 2>&1 ||
    { tail "$settle/replay.txt" >&2; fail "replay failed"; }

replay_lock=$(awk '$1 == "state" && $9 == 1 { print $2; exit }' "$settle/replay.txt")
spice_lock=$(( $("$meas" sample "$settle/settle.dat" --sig bb_late --clock clk_ref --level "$level" \
    --edge fall --from "$t_armed" --to "$t_lock" | wc -l) - 1 ))
[[ $replay_lock == "$spice_lock" ]] ||
    fail "the replayed logic locks at decision ${replay_lock:-never}, the co-simulated one at $spice_lock"

# The behavioural DCO knows only the measured codes, so a run that leaves
# them is refused.
read -r low_code high_code < <(awk '$1 == "state" {
        if (n++ == 0 || $4 < low) low = $4
        if ($4 > high) high = $4
    } END { if (n) print low, high }' "$settle/replay.txt") || fail "no coarse code in the replayed states"
for code in "$low_code" "$high_code"; do
    grep -q "^$code " "$gain_table" || fail "the loop reached coarse $code, outside the measured codes"
done

# ================================================================ placed runs
# The slew and whole-top runs place the reference from their own first
# divided edge. A short run of the DCO alone at the start code, released as in
# the deck, gives the count of divider clock edges from the release to the
# first divided edge and the divider's delay after that clock edge; the deck
# stops 2.5 ns before that clock edge, the measurement tool predicts the
# divided edge from the deck's own divider clock, and the reference resumes
# the given error before it.

# edge_probe NAME COARSE FINE: sets probe_edge, probe_count, probe_clock and
# probe_lag
edge_probe() {
    local dir
    dir=$(deck_dir "$1" gain.cir)
    gain_params "$dir" "$2" "$3" "{$t_run - 130p}" 38e-9
    simulate "$dir" gain.cir
    probe_edge=$("$meas" edges "$dir/gain.dat" --sig div --level "$level" | head -n 1)
    [[ -n $probe_edge ]] || fail "no divided edge in the $1 run"
    read -r probe_count probe_clock probe_lag < <("$meas" edgecount "$dir/gain.dat" --sig pdiv \
        --start div_run --level "$level" --at "$probe_edge") || fail "no divider clock edge in the $1 run"
}

# placed_params DIR CLOCK COARSE FINE ERROR STOP: the prediction script and
# the deck's parameters, CLOCK naming the divider clock in the deck
placed_params() {
    cat >"$1/predict.sh" <<PREDICT
"$meas" nthedge predict.dat --sig $2 --start div_run --level $level --count $probe_count \\
    --raw first_edge >first_edge.raw
PREDICT
    {
        echo ".param vdd = $vdd vdd_dco = $vdd_dco"
        bits band "$band" 3
        bits coarse "$3" 6
        cat <<PARAMS
.param fine_units    = $4
$(clock_params)
.param first_lag     = $probe_lag
.param ref_delay     = {$probe_ref - $first_compare}
.csparam t_predict    = {$probe_clock - 2.5n}
.csparam resume_offset = {first_lag - $5 - ref_delay - 50p}
.csparam pulse_width  = {ref_period / 2 - 100p}
.csparam ref_period   = $ref_period
.csparam ref_high     = $vdd
.csparam half_level   = {$vdd / 2}
.csparam t_stop       = $6
.csparam t_max        = $spice_tmax
PARAMS
    } >"$1/params.spice"
}

# ================================================================ slew run
# The loop core on transistors from the preset code and the 500 ps error until
# a few cycles after the first changed decision, against the model fed with
# this corner's DCO figures. It is a recorded target outside CI, because the
# run takes about 35 CPU-minutes a corner.
slew_figures() { :; }
if [[ ${LOOP_SLEW:-0} == 1 ]]; then
    # shellcheck source=benches/loop/slew.sh
    source "$root/benches/loop/slew.sh"
fi

# ---------------------------------------------------------------- default figures
block_figures() {
    echo "dco_fine0_mhz = $f0_mid"
    echo "dco_fine32_mhz = $f32_mid"
    awk -v d="$divider_delay" 'BEGIN { printf "divider_delay_ps = %.1f\n", d * 1e12 }'
    awk -v e="$first_error" 'BEGIN { printf "first_error_ps = %.1f\n", e * 1e12 }'
    echo "lock_cycles = $lock_cycles"
    awk -v v="$freq_error" 'BEGIN { printf "freq_error_ppm = %.3f\n", (v < 0 ? -v : v) }'
    echo "search_s = $search_s"
    echo "gain_s = $gain_s"
    echo "settle_s = $settle_s"
    slew_figures
}

# The top run is a recorded target outside CI, because its operating point
# and ten cycles on transistors take over half an hour.
if [[ ${LOOP_TOP:-0} != 1 ]]; then
    block_figures
    echo "run_s = $(( $(date +%s) - start_s ))"
    exit 0
fi

# The top starts from the state after the last decision of the settled
# window, and its first comparison repeats the one that followed it.
state_cycle=$(( spice_lock + settled_cycles ))
read -r _ _ _ top_coarse top_fine _ top_integral top_dsm _ _ < <(awk -v k="$state_cycle" \
    '$1 == "state" && $2 == k' "$settle/replay.txt")
[[ -n ${top_dsm:-} ]] || fail "no replayed state at decision $state_cycle"
target_error=$(awk -v k=$(( state_cycle + 1 )) '$1 == k { print $4 }' "$settle/time_error.txt")
[[ -n $target_error ]] || fail "no time error at comparison $(( state_cycle + 1 ))"
echo "loop: top starts at coarse $top_coarse fine $top_fine integral $top_integral dsm $top_dsm, time error $target_error s" >&2

# ================================================================ top run
top_start=$(date +%s)
top=$(deck_dir top top.cir)
build_logic "$top" "$band" "$top_coarse" "$top_fine" -GPRESET_INTEGRAL="$top_integral" \
    -GPRESET_DSM="$top_dsm" -GPRESET_LOCKED=1

# ---------------------------------------------------------------- placed run
edge_probe first_edge "$top_coarse" "$top_fine"
placed_params "$top" xtop.pdiv "$top_coarse" "$top_fine" "$target_error" \
    "{$probe_edge + $top_cycles.5 * $ref_period}"
simulate "$top" top.cir
top_s=$(( $(date +%s) - top_start ))
[[ -s $top/first_edge.raw ]] || fail "the top run predicted no first divided edge"

# ---------------------------------------------------------------- top figures
read -r _ top_compare _ top_first_error < <("$meas" errors "$top/top.dat" --sig "xtop.xcore.div" \
    --ref clk_ref --level "$level" | head -n 1) || fail "no divided edge in the top run"
# The divided clock may lead the reference, so pairs are taken from the
# release on.
top_release=$("$meas" edges "$top/top.dat" --sig div_run --level "$level" | head -n 1)
read -r cycle_pp _ < <("$meas" skew "$top/top.dat" --sig "xtop.xcore.div" --ref clk_ref --level "$level" \
    --from "$top_release") || fail "no time error in the top run"
read -r count_min count_max < <("$meas" count "$top/top.dat" --sig xtop.p0 --ref "xtop.xcore.div" \
    --level "$level" --from "$top_release") || fail "no DCO count in the top run"
read -r late_mhz early_mhz _ _ < <("$meas" correction "$top/top.dat" --sig xtop.p0 --clock clk_ref \
    --decision bb_late --level "$level" --delay 2e-9 --from "$top_compare") ||
    fail "no correction in the top run"
power=$("$meas" mean "$top/top.dat" --sig p_total_mw --from "$top_compare")
power_dco=$("$meas" mean "$top/top.dat" --sig p_dco_mw --from "$top_compare")

# ================================================================ figures
block_figures
awk -v e="$top_first_error" -v t="$target_error" 'BEGIN { printf "top_start_error_ps = %.1f\n", (e - t) * 1e12 }'
echo "top_count_min = $count_min"
echo "top_count_max = $count_max"
echo "correction_late_mhz = $late_mhz"
echo "correction_early_mhz = $early_mhz"
awk -v v="$cycle_pp" 'BEGIN { printf "limit_cycle_pp_ps = %.3f\n", v * 1e12 }'
awk -v v="$power" 'BEGIN { printf "power_mw = %.3f\n", v }'
awk -v v="$power_dco" 'BEGIN { printf "power_dco_mw = %.3f\n", v }'
echo "top_s = $top_s"
echo "run_s = $(( $(date +%s) - start_s ))"

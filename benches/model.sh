#!/usr/bin/env bash
# ============================================================================
# model.sh : DCO, DACs, detector and divider at the corner, and the loop model
# ============================================================================
set -euo pipefail

start_s=$(date +%s)
root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}"
meas=$root/build/bin/helvo_meas
model=$root/build/bin/helvo_model

fail() { echo "model: $*" >&2; exit 1; }

[[ -x $meas ]] || fail "$meas is missing, run 'make meas'"
[[ -x $model ]] || fail "$model is missing, run 'make model'"
command -v ngspice >/dev/null || fail "ngspice is not on the path"
# shellcheck source=benches/dco/setup.sh
source "$root/benches/dco/setup.sh"
# shellcheck source=benches/fbdiv/setup.sh
source "$root/benches/fbdiv/setup.sh"
: "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"

# ---------------------------------------------------------------- settings
target_mhz=720
points=4                  # transients on the f curve, as the dco bench
typical=$root/tests/cases/model/tt.params
typical_noise=$root/tests/cases/model/tt.noise

# ================================================================ DCO
# ---------------------------------------------------------------- f of every code
dco=$run/dco
dco_measure "$dco" "$points" "$dco_gain_low" "$dco_gain_high" "$dco_knee" || fail "the DCO curve runs failed"
"$meas" dcotable "$dco/dc_table.txt" --sig vsense --points "$dco/curve.txt" >"$dco/dco_table.txt"

# ---------------------------------------------------------------- gain at the target
read -r band coarse fine f_curve fine_ppm coarse_units gain_hz_per_a < <("$meas" dcogain \
    "$dco/dc_table.txt" --sig vsense --points "$dco/curve.txt" --target-mhz "$target_mhz") ||
    fail "no DCO code for $target_mhz MHz"
echo "model: band $band coarse $coarse fine $fine on the curve at $f_curve MHz" >&2

# ================================================================ DACs
# ---------------------------------------------------------------- settling at the locked code
# One fine unit up and back, then the proportional unit on and off, 40 ns
# apart from the bias's operating point. The delay is the last time either
# tune line lies more than half a fine unit from its final value. A code at
# fine 32 steps its last unit instead.
dac=$run/dac
step_fine=$(( fine < 32 ? fine : 31 ))
dco_folder "$dac"
dco_deck settle.cir "$dac" band="$band" coarse="$coarse" coarse_b="$coarse" \
    fine="$step_fine" fine_b=$(( step_fine + 1 )) prop_b=1 en_start=1 \
    t_fup=10n t_fdn=50n t_pup=90n t_pdn=130n t_stop=170n t_step=100p ||
    fail "the settling deck could not be set"
dco_run "$dac" settle.cir || fail "the DAC settling run failed"
dac_delay=$("$meas" unitsettle "$dac/settle.txt" --sig tunep,tunen \
    --edges 10e-9,50e-9,90e-9,130e-9 --span 40e-9 --frac 0.5) ||
    fail "the tune lines did not settle, see $dac/settle.txt"

# ---------------------------------------------------------------- proportional weight
# the locked coarse code at fine 0 and 32 with the unit on
first_code=$(( band * 128 + coarse ))
dco_deck dc_table.cir "$dac" prop=1 code_first="$first_code" \
    code_last=$(( first_code + 64 )) code_step=64 || fail "the DC deck could not be set"
dco_run "$dac" dc_table.cir || fail "the proportional unit's DC run failed"
prop_weight=$("$meas" propweight "$dac/dc_table.txt" --table "$dco/dc_table.txt" --sig vsense \
    --band "$band" --coarse "$coarse" --fine "$fine") || fail "no proportional weight"

# ================================================================ detector
read -r _ _ dead_zone offset < <(bash "$root/benches/model/detector.sh" "$run/detector") ||
    fail "the detector runs failed"

# ================================================================ divider
# The first divided edge after each of eight release phases at N = 18 and
# 720 MHz, as the fbdiv bench runs it: the least lateness of a whole first
# division, and the DCO periods missing from it.
first_edge "$run/fbdiv" 18 "$target_mhz" 8 1 || fail "the divider's first-edge run failed"
"$meas" firstworst "$run/fbdiv/releases.txt" >"$run/fbdiv/figures.txt" ||
    fail "no first-edge figures, see $run/fbdiv/releases.txt"
restart_ps=$(awk '$1 == "first_edge_restart_ps" { print $3 }' "$run/fbdiv/figures.txt")
short_periods=$(awk '$1 == "first_edge_short_periods" { print $3 }' "$run/fbdiv/figures.txt")
[[ -n $restart_ps && -n $short_periods ]] || fail "the first-edge figures lack a line"

# ================================================================ parameters
# Only the clocks and the start phase error stay typical.
params=$run/model.params
{
    echo "# loop model at $corner, DCO, DACs, detector and divider measured at the corner"
    grep -E '^(ref_mhz|n_div|dco_mhz|phase_error_ps)[[:space:]]' "$typical"
    echo "fine_gain_ppm       $fine_ppm"
    echo "coarse_step_units   $coarse_units"
    echo "prop_weight_units   $prop_weight"
    echo "dac_delay_ns        $dac_delay"
    echo "dead_zone_ps        $dead_zone"
    echo "offset_ps           $offset"
    echo "restart_delay_ps    $restart_ps"
    echo "first_short_periods $short_periods"
} >"$params"

# ================================================================ DCO noise
# The ring's own noise and its tune path's are estimates from the
# schematic's devices and the extracted ring's impulse sensitivity, at the
# typical corner for the jitter and at the slow one for the lock time. The
# fast corner does not measure it and takes the typical file, the tt
# estimate.
noise=$typical_noise
if [[ $corner != ff ]]; then
    bash "$root/benches/noise/ring_noise.sh" "$run/noise" "$band" "$coarse" "$fine" "$f_curve" \
        "$gain_hz_per_a" >"$run/noise_figures.txt" || fail "the DCO noise runs failed"
    noise=$run/noise/ring.noise
fi

# ================================================================ model
"$model" "$params" >"$run/cases.txt" || fail "the model's standard cases failed"
"$model" lock "$params" "$dco/dco_table.txt" --noise "$noise" >"$run/lock.txt" ||
    fail "the model's cold starts failed"
if [[ $corner == tt ]]; then
    "$model" "$params" --noise "$noise" >"$run/jitter.txt" ||
        fail "the model's jitter run failed"
fi

# ================================================================ figures
# The model's case.figure names become case_figure, since a figure name
# holds no dot.
figures() { sed -e 's/^\([a-z0-9_]*\)\.\([a-z0-9_]*\)[[:space:]]*=[[:space:]]*/\1_\2 = /' "$1"; }
echo "dco_curve_mhz = $f_curve"
echo "fine_gain_ppm = $fine_ppm"
echo "coarse_step_units = $coarse_units"
echo "prop_weight_units = $prop_weight"
echo "dac_delay_ns = $dac_delay"
echo "dead_zone_ps = $dead_zone"
echo "offset_ps = $offset"
echo "restart_delay_ps = $restart_ps"
echo "first_short_periods = $short_periods"
figures "$run/cases.txt"
cat "$run/lock.txt"
if [[ $noise == "$typical_noise" ]]; then
    echo "model: the cold starts at $corner take the typical ring noise file" >&2
else
    cat "$run/noise_figures.txt"
    echo "model: the ring_, tune_ and dco_ noise figures and every jitter figure are estimates from" \
        "the schematic's device noise and the extracted ring's impulse sensitivity" >&2
fi
[[ $corner == tt ]] && figures "$run/jitter.txt"
echo "run_s = $(( $(date +%s) - start_s ))"

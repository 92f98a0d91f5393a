# ============================================================================
# slew.sh : loop bench's slew run, sourced by loop.sh
# ============================================================================

slew_start=$(date +%s)
slew=$(deck_dir slew slew.cir)
build_logic "$slew" "$band" "$preset_coarse" "$preset_fine"

read -r model_mhz model_gain_ppm model_step < <("$meas" codegain "$gain_table" --coarse "$preset_coarse" \
    --fine "$preset_fine") || fail "no DCO gain at coarse $preset_coarse"
# This corner's DCO figures replace the typical ones, and the rest stays
# typical.
{
    echo "# loop model at ${SIGNOFF_CORNER:-this corner}, DCO figures from the loop bench's gain runs"
    grep -vE '^(#|[[:space:]]*$|dco_mhz[[:space:]]|fine_gain_ppm[[:space:]]|coarse_step_units[[:space:]])' \
        "$root/tests/cases/model/tt.params"
    echo "dco_mhz            $model_mhz"
    echo "fine_gain_ppm      $model_gain_ppm"
    echo "coarse_step_units  $model_step"
} >"$slew/model.params"
"$model" "$slew/model.params" --offset 0 --trace "$slew/model_trace.txt" >"$slew/model.log" 2>&1 ||
    { cat "$slew/model.log" >&2; fail "the loop model failed on this corner's figures"; }
model_slew=$("$meas" slewmodel "$slew/model_trace.txt") || fail "no slew in the model trace"

edge_dir=$(deck_dir slew_edge gain.cir)
gain_params "$edge_dir" "$preset_coarse" "$preset_fine" "{$t_run - 130p}" 38e-9
simulate "$edge_dir" gain.cir
t_probe_edge=$("$meas" edges "$edge_dir/gain.dat" --sig div --level "$level" | head -n 1)
[[ -n $t_probe_edge ]] || fail "no divided edge in the slew probe"
read -r slew_count t_slew_clock slew_lag < <("$meas" edgecount "$edge_dir/gain.dat" --sig pdiv \
    --start div_run --level "$level" --at "$t_probe_edge") || fail "no divider clock edge in the slew probe"
cat >"$slew/predict.sh" <<PREDICT
"$meas" nthedge predict.dat --sig pdiv --start div_run --level $level --count $slew_count \\
    --raw first_edge >first_edge.raw
PREDICT

{
    echo ".param vdd = $vdd vdd_dco = $vdd_dco"
    bits band "$band" 3
    bits coarse "$preset_coarse" 6
    cat <<PARAMS
.param fine_units    = $preset_fine
.param ref_start     = $ref_start
.param reset_release = $reset_release
.param fast_period   = $fast_period
.param release_edges = $release_edges
.param ref_period    = $ref_period
.param first_lag     = $slew_lag
.param ref_delay     = {$probe_ref - $first_compare}
.csparam t_predict    = {$t_slew_clock - 2.5n}
.csparam resume_offset = {first_lag - $phase_error - ref_delay - 50p}
.csparam pulse_width  = {ref_period / 2 - 100p}
.csparam ref_period   = $ref_period
.csparam ref_high     = $vdd
.csparam half_level   = {$vdd / 2}
.csparam t_stop       = {$t_probe_edge + (1.5 * $model_slew + 4.5) * ref_period}
.csparam t_max        = $spice_tmax
PARAMS
} >"$slew/params.spice"
simulate "$slew" slew.cir
[[ -s $slew/first_edge.raw ]] || fail "the slew run predicted no first divided edge"
slew_release=$("$meas" edges "$slew/slew.dat" --sig div_run --level "$level" | head -n 1)
"$meas" errors "$slew/slew.dat" --sig xcore.div --ref clk_ref --level "$level" \
    --from "$slew_release" >"$slew/time_error.txt" || fail "no time error in the slew run"
read -r slew_cycles model_slew_cycles model_error < <("$meas" slewagree "$slew/time_error.txt" \
    --trace "$slew/model_trace.txt") || fail "no slew agreement"
slew_s=$(( $(date +%s) - slew_start ))

slew_figures() {
    awk -v e="$(head -n 1 "$slew/time_error.txt" | cut -d ' ' -f 4)" \
        'BEGIN { printf "slew_start_error_ps = %.1f\n", e * 1e12 }'
    echo "slew_cycles = $slew_cycles"
    echo "model_slew_cycles = $model_slew_cycles"
    echo "model_error_pct = $model_error"
    echo "slew_s = $slew_s"
}

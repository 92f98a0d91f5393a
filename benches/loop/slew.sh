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

edge_probe slew_edge "$preset_coarse" "$preset_fine"
placed_params "$slew" pdiv "$preset_coarse" "$preset_fine" "$phase_error" \
    "{$probe_edge + (1.5 * $model_slew + 4.5) * $ref_period}"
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

#!/usr/bin/env bash
# ============================================================================
# dco.sh : DCO range, coarse overlap, steps, bias start and settling
# ============================================================================
set -euo pipefail

start_s=$(date +%s)
dco_root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}/dco
meas=$dco_root/build/bin/helvo_meas

[[ -x $meas ]] || { echo "dco: $meas is missing, run 'make meas'" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "dco: ngspice is not on the path" >&2; exit 1; }
# shellcheck source=benches/dco/setup.sh
source "$dco_root/benches/dco/setup.sh"

# ---------------------------------------------------------------- settings
points=4              # transients, spread evenly in log(DAC sum)
gain_low=1.0e12       # least f over DAC sum, Hz/A, sizes the windows
gain_high=1.6e12      # most f over DAC sum, Hz/A, sizes the time steps
lock_min=480          # lock range, MHz
lock_max=720
t_en=2.05e-9          # settle.cir: dco_en edge at its driver
t_codes=800e-9        # settle.cir: first code change

# ---------------------------------------------------------------- f against the DAC sum
dco_measure "$run" "$points" "$gain_low" "$gain_high" ||
    { echo "dco: the DC table or the curve transients failed" >&2; exit 1; }

# ---------------------------------------------------------------- settling
dco_deck settle.cir "$run"
dco_run "$run" settle.cir

# ---------------------------------------------------------------- figures
# f of every code follows from its DAC sum on the monotonic curve through
# the transient points.
"$meas" dcofreq "$run/dc_table.txt" --sig vsense --points "$run/curve.txt" \
    --lock-min "$lock_min" --lock-max "$lock_max"
"$meas" dcotable "$run/dc_table.txt" --sig vsense --points "$run/curve.txt" >"$run/dco_table.txt"

# Bias start is the latest of the three gate lines to reach 90 % of its value
# at the first code change.
start_ns=$(for line in nbias nfine nbase; do
    "$meas" reach "$run/settle.txt" --sig "$line" --from "$t_en" --to "$t_codes" --frac 0.9 || exit 1
done | sort -g | tail -n 1)
echo "bias_start_ns = $start_ns"

# DAC settling at band 0 is the worst of four steps, 40 ns apart once the bias
# has run for 800 ns: coarse 31 to 32 and back, fine 14 to 18 and back. Each
# is the time from the source edge to the last excursion of the DAC sum
# beyond half a fine unit from its mean 36 to 40 ns after the edge.
tolerance=$("$meas" dacunit "$run/dc_table.txt" --sig vsense --band 0 --coarse 31 --frac 0.5)
settle_ns=$(for edge in 800e-9 840e-9 880e-9 920e-9; do
    stop=$(echo "$edge" | sed 's/e-9$//')
    "$meas" settle "$run/settle.txt" --sig vsense --from "$edge" --to "$((stop + 40))e-9" \
        --tol "$tolerance" || exit 1
done | sort -g | tail -n 1)
echo "dac_settle_ns = $settle_ns"

echo "run_s = $(( $(date +%s) - start_s ))"

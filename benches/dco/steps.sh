#!/usr/bin/env bash
# ============================================================================
# steps.sh : narrowest and widest coarse step from the DC table
# ============================================================================
# usage: steps.sh WORKDIR
# prints: coarse_step_min_fine = N and coarse_step_max_fine = N
set -euo pipefail

work=${1:?usage: steps.sh WORKDIR}
dco_root=$PWD
meas=$dco_root/build/bin/helvo_meas

[[ -x $meas ]] || { echo "steps: $meas is missing, run 'make meas'" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "steps: ngspice is not on the path" >&2; exit 1; }
# shellcheck source=benches/dco/setup.sh
source "$dco_root/benches/dco/setup.sh"

dco_folder "$work"
dco_deck dc_table.cir "$work"
dco_run "$work" dc_table.cir
"$meas" dacsteps "$work/dc_table.txt" --sig vsense

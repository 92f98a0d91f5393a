#!/usr/bin/env bash
# ============================================================================
# bench_ran.sh : whether every run of a bench reached its end
# ============================================================================
set -euo pipefail

bench=${1:?usage: bench_ran.sh BENCH [CONFIGURATION]}
configuration=${2:-helvo}
runs=build/signoff/$configuration.sim.$bench/spec/$bench

# Each bench script prints run_s as its last line, so a log without it is a
# run that stopped on a failure.
shopt -s nullglob
logs=("$runs"/*/command.log)
(( ${#logs[@]} )) || { echo "$bench: no run of the bench under $runs" >&2; exit 1; }
status=0
for log in "${logs[@]}"; do
    if ! grep -q '^run_s = ' "$log"; then
        echo "$bench: the run in ${log%/command.log} stopped before its end" >&2
        status=1
    fi
done
if (( status == 0 )); then
    echo "$bench: every run reached its end; its open rows are listed in signoff/pending"
fi
exit $status

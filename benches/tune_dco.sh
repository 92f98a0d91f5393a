#!/usr/bin/env bash
# ============================================================================
# tune_dco.sh : DCO code for a target frequency
# ============================================================================
# usage: tune_dco.sh TARGET_MHZ WORKDIR [curve]
# prints: band coarse fine f_mhz
set -euo pipefail

target=${1:?usage: tune_dco.sh TARGET_MHZ WORKDIR}
work=${2:?usage: tune_dco.sh TARGET_MHZ WORKDIR}
dco_root=$PWD
meas=$dco_root/build/bin/helvo_meas

[[ -x $meas ]] || { echo "tune_dco: $meas is missing, run 'make meas'" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "tune_dco: ngspice is not on the path" >&2; exit 1; }
[[ $target =~ ^[0-9]+([.][0-9]*)?$ ]] || { echo "tune_dco: bad target '$target'" >&2; exit 1; }
# shellcheck source=benches/dco/setup.sh
source "$dco_root/benches/dco/setup.sh"

# ---------------------------------------------------------------- settings
points=4              # transients on the curve, spread in log(DAC sum)

# ---------------------------------------------------------------- curve
dco_measure "$work" "$points" "$dco_gain_low" "$dco_gain_high" "$dco_knee" sparse

# ---------------------------------------------------------------- code
# The code nearest the target on the curve is run again in its own
# transient, which is added to the curve. A second run follows only when
# the code then moves.
confirm() {
    local name=$1
    mkdir -p "$work/$name"
    dco_folder "$work/$name"
    "$meas" dcotune "$work/dc_points.txt" --sig vsense --code code --points "$work/curve.txt" \
        --target-mhz "$target" --gain-low "$dco_gain_low" --gain-high "$dco_gain_high" --knee "$dco_knee" \
        >"$work/$name/points.txt"
    dco_deck tran.cir "$work/$name"
    dco_points "$work/$name" "$work/$name/points.txt"
    dco_run "$work/$name" tran.cir
    dco_curve "$work/$name" "$work/$name/points.txt" "$work/$name/curve.txt"
}

# A bench that measures the DCO in its own run may take the code from the
# curve unconfirmed. The frequency it prints is then the target.
if [[ ${3:-} == curve ]]; then
    "$meas" dcotune "$work/dc_points.txt" --sig vsense --code code --points "$work/curve.txt" \
        --target-mhz "$target" --gain-low "$dco_gain_low" --gain-high "$dco_gain_high" --knee "$dco_knee" >"$work/code.txt"
    read -r _ band coarse fine _ <"$work/code.txt"
    echo "$band $coarse $fine $target"
    exit 0
fi

confirm first
cat "$work/first/curve.txt" >>"$work/curve.txt"
read -r point band coarse fine _ <"$work/first/points.txt"
read -r _ f_mhz <"$work/first/curve.txt"

# A confirmed code that repeats a curve point leaves the curve unchanged.
if "$meas" dcotune "$work/dc_points.txt" --sig vsense --code code --points "$work/curve.txt" \
    --target-mhz "$target" --gain-low "$dco_gain_low" --gain-high "$dco_gain_high" --knee "$dco_knee" >"$work/next.txt"; then
    read -r next _ <"$work/next.txt"
else
    next=$point
fi
if [[ $next != "$point" ]]; then
    confirm second
    read -r point band coarse fine _ <"$work/second/points.txt"
    read -r _ f_mhz <"$work/second/curve.txt"
fi

echo "$band $coarse $fine $f_mhz"

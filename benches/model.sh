#!/usr/bin/env bash
# ============================================================================
# model.sh : DCO measured at the corner, ring noise and the loop model
# ============================================================================
set -euo pipefail

start_s=$(date +%s)
dco_root=$PWD
root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
corner=${SIGNOFF_CORNER:?SIGNOFF_CORNER is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
vdd_dco=${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}
meas=$root/build/bin/helvo_meas
model=$root/build/bin/helvo_model

fail() { echo "model: $*" >&2; exit 1; }

[[ -x $meas ]] || fail "$meas is missing, run 'make meas'"
[[ -x $model ]] || fail "$model is missing, run 'make model'"
command -v ngspice >/dev/null || fail "ngspice is not on the path"
# shellcheck source=benches/dco/setup.sh
source "$root/benches/dco/setup.sh"

# ---------------------------------------------------------------- settings
target_mhz=720
points=4                  # transients on the f curve, as the dco bench
gain_low=1.0e12           # least f over DAC sum, Hz/A
gain_high=1.6e12          # most f over DAC sum, Hz/A
typical=$root/tests/cases/model/tt.params
kick_q=2f                 # about 5 % of the node's charge swing
kick_first=4e-9
reference_reach=1.02      # the reference run outlasts the kicked one
nodes=8                   # ring nodes, each with its own half stage
flicker_at=300e3          # Hz, the middle of the jitter band in log
seed=1
level=$(awk -v v="$vdd_dco" 'BEGIN { print v / 2 }')
ring=xdco.xring
edges=$ring.a0,$ring.a1,$ring.a2,$ring.a3,$ring.b0,$ring.b1,$ring.b2,$ring.b3
bias=in=$ring.b3,other=$ring.b0,out=$ring.a0,tunep=xdco.tunep,tunen=xdco.tunen

# ================================================================ DCO
# ---------------------------------------------------------------- f of every code
dco=$run/dco
dco_folder "$dco"
dco_deck dc_table.cir "$dco"
dco_run "$dco" dc_table.cir
"$meas" dcopoints "$dco/dc_table.txt" --sig vsense --count "$points" \
    --gain-low "$gain_low" --gain-high "$gain_high" >"$dco/points.txt"
dco_deck tran.cir "$dco"
dco_points "$dco" "$dco/points.txt"
dco_run "$dco" tran.cir
dco_curve "$dco" "$dco/points.txt" "$dco/curve.txt"
"$meas" dcotable "$dco/dc_table.txt" --sig vsense --points "$dco/curve.txt" >"$dco/dco_table.txt"

# ---------------------------------------------------------------- gain at the target
read -r band coarse fine f_curve fine_ppm coarse_units < <("$meas" dcogain "$dco/dc_table.txt" \
    --sig vsense --points "$dco/curve.txt" --target-mhz "$target_mhz") ||
    fail "no DCO code for $target_mhz MHz"
echo "model: band $band coarse $coarse fine $fine on the curve at $f_curve MHz" >&2

# The measured gain replaces the typical one, and the rest stays typical.
params=$run/model.params
{
    echo "# loop model at $corner, DCO gain measured at $target_mhz MHz"
    grep -vE '^(#|[[:space:]]*$|fine_gain_ppm[[:space:]]|coarse_step_units[[:space:]])' "$typical"
    echo "fine_gain_ppm      $fine_ppm"
    echo "coarse_step_units  $coarse_units"
} >"$params"

# ================================================================ ring noise
# The ring's impulse sensitivity and noise are estimates from the schematic
# at the typical corner only.
if [[ $corner == tt ]]; then
    # isf_folder NAME KICK_Q F_MHZ REACH: a run folder for isf.cir
    isf_folder() {
        local dir=$run/$1
        mkdir -p "$dir"
        ln -sf "$SIGNOFF_HEADER" "$dir/header.spice"
        ln -sf "$SIGNOFF_NETLIST" "$dir/cells.spice"
        ln -sf "$dco/kit_cells.spice" "$dir/kit_cells.spice"
        ln -sf "$root/spice/helvo_dco.spice" "$dir/helvo_dco.spice"
        ln -sf "$root/benches/phases/pdiv_load.spice" "$dir/pdiv_load.spice"
        cp "$root/benches/noise/isf.cir" "$dir/"
        cat >"$dir/params.spice" <<PARAMS
.param band       = $band
.param coarse     = $coarse
.param fine       = $fine
.param kick_q     = $2
.param f_mhz      = $3
.param reach      = $4
.param kick_first = $kick_first
PARAMS
        echo "$dir"
    }

    # ---------------------------------------------------------------- reference and kicked runs
    # The kicks are spaced from the reference run's frequency, so that their
    # phases step evenly over the cycle.
    reference=$(isf_folder isf_reference 0 "$f_curve" "$reference_reach")
    dco_run "$reference" isf.cir
    f_ring=$("$meas" freq "$reference/isf.txt" --sig "$ring.a0" --level "$level" \
        --from "$kick_first" --to 1) || fail "no ring frequency in the reference run"
    kicked=$(isf_folder isf_kicked "$kick_q" "$f_ring" 1)
    dco_run "$kicked" isf.cir
    "$meas" isf "$reference/isf.txt" --kicked "$kicked/isf.txt" --kick vkick --node "$ring.a0" \
        --edges "$edges" --level "$level" --bias "$bias" --out "$run/isf_table.txt" \
        --bias-out "$run/bias.spice" >"$run/isf_figures.txt" || fail "no impulse sensitivity"

    # ---------------------------------------------------------------- node noise
    noise=$run/node_noise
    mkdir -p "$noise"
    ln -sf "$SIGNOFF_HEADER" "$noise/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$noise/cells.spice"
    cp "$run/bias.spice" "$root/benches/noise/node_noise.cir" "$noise/"
    rm -f "$noise/noise.txt"
    dco_run "$noise" node_noise.cir
    "$meas" phasenoise "$run/isf_table.txt" --noise "$noise/noise.txt" --nodes "$nodes" \
        --flicker-at "$flicker_at" >"$run/noise_figures.txt" || fail "no phase noise"

    figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }
    white=$(figure pn_white_1mhz_dbc "$run/noise_figures.txt")
    corner_hz=$(figure pn_corner_hz "$run/noise_figures.txt")
    [[ -n $white && -n $corner_hz ]] || fail "the phase noise figures are incomplete"
    {
        echo "# ring phase noise at $target_mhz MHz, estimate from the schematic at tt"
        echo "ring_white_1mhz_dbc  $white"
        echo "ring_corner_hz       $corner_hz"
        echo "seed                 $seed"
    } >"$run/ring.noise"
fi

# ================================================================ model
"$model" "$params" >"$run/cases.txt" || fail "the model's standard cases failed"
if [[ $corner == tt ]]; then
    "$model" "$params" --noise "$run/ring.noise" >"$run/jitter.txt" || fail "the model's jitter run failed"
fi

# ================================================================ figures
echo "dco_curve_mhz = $f_curve"
echo "fine_gain_ppm = $fine_ppm"
echo "coarse_step_units = $coarse_units"
sed -e 's/[[:space:]]*=[[:space:]]*/ = /' "$run/cases.txt"
if [[ $corner == tt ]]; then
    cat "$run/isf_figures.txt" "$run/noise_figures.txt"
    sed -e 's/[[:space:]]*=[[:space:]]*/ = /' "$run/jitter.txt"
    echo "model: the ring noise and jitter figures are estimates from the schematic" >&2
fi
echo "run_s = $(( $(date +%s) - start_s ))"

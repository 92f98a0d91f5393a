#!/usr/bin/env bash
# ============================================================================
# phases.sh : DCO phase spacing at 720 MHz
# ============================================================================
set -euo pipefail

start_s=$(date +%s)
root=$PWD
run=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
: "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
: "${SIGNOFF_VDD_DCO:?SIGNOFF_VDD_DCO is not set}"
meas=$root/build/bin/helvo_meas
deck=$root/benches/phases/phases.cir

[[ -x $meas ]] || { echo "phases: $meas is missing, run 'make meas'" >&2; exit 1; }
command -v ngspice >/dev/null || { echo "phases: ngspice is not on the path" >&2; exit 1; }

# ---------------------------------------------------------------- settings
target=720                  # MHz
band=${PHASES_BAND:-4}      # first band searched
tolerance=30000             # ppm of the target the run may end at
near_enough=10000           # ppm of the target at which a measured code is taken
settle=3e-9                 # ring start from its power-down state
stop=31e-9                  # 20 periods at 720 MHz after the settling
step=6.5e-12                # 200 steps a period up to 769 MHz
level=$(awk -v v="$SIGNOFF_VDD_DCO" 'BEGIN { print v / 2 }')
phases=p0,p1,p2,p3,p4,p5,p6,p7

# ---------------------------------------------------------------- work folder
# The deck reads its includes from its own folder.
work=$run/phases
mkdir -p "$work"
ln -sf "$SIGNOFF_HEADER" "$work/header.spice"
ln -sf "$SIGNOFF_NETLIST" "$work/cells.spice"
ln -sf "$root/spice/helvo_dco.spice" "$work/helvo_dco.spice"
ln -sf "$root/benches/lib/phase_load.spice" "$work/phase_load.spice"

# The sign-off netlist holds the kit cells only when it found them in use.
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
if grep -qi '^\.subckt sky130_fd_sc_hd__buf_1 ' "$SIGNOFF_NETLIST"; then
    echo "* kit cells are in the netlist" >"$work/kit_cells.spice"
else
    [[ -r $kit ]] || { echo "phases: kit cell library $kit is missing" >&2; exit 1; }
    echo ".include $kit" >"$work/kit_cells.spice"
fi

# ---------------------------------------------------------------- helpers
# run_deck NAME LOAD PARAM=VALUE ..: the deck with those .param lines
# changed and with the phase load or without it, run in the work folder,
# failing on any error line
run_deck() {
    local name=$1 load=$2 edit=() pair
    shift 2
    [[ $load == unloaded ]] && edit+=(-e '/^Xload /d')
    for pair in "$@"; do
        edit+=(-e "s/^\.param ${pair%%=*} .*/.param ${pair%%=*} = ${pair#*=}/")
    done
    sed "${edit[@]}" "$deck" >"$work/$name.cir"
    if ! (cd "$work" && ngspice -b "$name.cir" >"$name.log" 2>&1); then
        echo "phases: ngspice failed on $name, see $work/$name.log" >&2
        return 1
    fi
    if grep -qiE "^(error|.*fatal)" "$work/$name.log"; then
        echo "phases: ngspice reported an error in $work/$name.log" >&2
        return 1
    fi
    mv "$work/wave.txt" "$work/$name.txt"
}

# ---------------------------------------------------------------- code search
# Each band pilot runs the top code of a band, then its bottom code, with the
# phases unloaded, and the next band is tried while the target lies outside.
# Its windows hold two periods down to 250 MHz, which mismatch samples reach.
# Under mismatch the DAC is far from linear, so two more pilots at the
# interpolated word narrow the bracket. The measure reads the words rising.
# A DAC gap at a major carry can leave the interpolated word far off, so a
# code already measured near enough the target is taken instead.
words=$work/words.txt
tried=$work/tried.txt
echo "n band word f_mhz" >"$tried"
side=1
for pilot in 1 2 3 4 5 6 7 8; do
    run_deck "band$pilot" unloaded band="$band" coarse=63 fine=32 coarse_next=0 fine_next=0 \
        t_next=11n t_stop=27n t_step=20p
    printf '3e-9 11e-9\n17e-9 27e-9\n' >"$work/band$pilot.windows"
    "$meas" windows "$work/band$pilot.txt" --sig p0 --level "$level" \
        --windows "$work/band$pilot.windows" >"$work/band$pilot.f"
    {
        echo "word f_mhz"
        paste -d' ' <(printf '1040\n0\n') <(cut -d' ' -f3 "$work/band$pilot.f") | sort -n
    } >"$words"
    echo "phases: band $band: $(tail -n +2 "$words" | tr '\n' ' ')" >&2
    tail -n +2 "$words" | while read -r w f; do echo "$(( $(wc -l <"$tried") )) $band $w $f" >>"$tried"; done
    read -r side word < <("$meas" interpolate "$words" --target-mhz "$target")
    (( side == 0 )) && break
    (( band + side >= 0 && band + side <= 7 )) || break
    band=$(( band + side ))
done

# code_of WORD: coarse and fine, with fine kept 8 to 24 where it can be
code_of() {
    local word=$1 coarse
    coarse=$(( word < 8 ? 0 : (word - 8) / 16 ))
    (( coarse > 63 )) && coarse=63
    echo "$coarse $(( word - 16 * coarse ))"
}

for pilot in 1 2; do
    (( side == 0 )) || break
    grep -q "^$word " "$words" && break
    read -r coarse fine < <(code_of "$word")
    run_deck "word$pilot" unloaded band="$band" coarse="$coarse" fine="$fine" \
        coarse_next="$coarse" fine_next="$fine" t_stop=9n t_step=20p
    f=$("$meas" freq "$work/word$pilot.txt" --sig p0 --level "$level" --from 3e-9 --to 9e-9)
    echo "phases: band $band word $word: $f MHz" >&2
    echo "$(( $(wc -l <"$tried") )) $band $word $f" >>"$tried"
    { echo "word f_mhz"; { tail -n +2 "$words"; echo "$word $f"; } | sort -n; } >"$work/words.next"
    mv "$work/words.next" "$words"
    read -r side word < <("$meas" interpolate "$words" --target-mhz "$target")
done
read -r near_band near_word near_ppm < <("$meas" nearest "$tried" --target-mhz "$target")
if awk -v p="$near_ppm" -v t="$near_enough" 'BEGIN { exit !(p < t && -p < t) }'; then
    band=$near_band
    word=$near_word
fi
read -r coarse fine < <(code_of "$word")
echo "phases: band $band coarse $coarse fine $fine" >&2

# ---------------------------------------------------------------- spacing run
run_deck main loaded band="$band" coarse="$coarse" fine="$fine" coarse_next="$coarse" \
    fine_next="$fine" t_stop="$stop" t_step="$step"
wave=$work/main.txt
f_mhz=$("$meas" freq "$wave" --sig p0 --level "$level" --from "$settle" --to "$stop")
ppm=$("$meas" ppm "$wave" --sig p0 --level "$level" --target-mhz "$target" --from "$settle" --to "$stop")
read -r rms max < <("$meas" spacing "$wave" --sig "$phases" --level "$level" --from "$settle" --to "$stop")
swing=$("$meas" swing "$wave" --sig "$phases" --level "$level" --from "$settle" --to "$stop")
pdiv_swing=$("$meas" swing "$wave" --sig pdiv --level "$level" --from "$settle" --to "$stop")

echo "f_mhz = $f_mhz"
echo "spacing_rms_ps = $rms"
echo "spacing_max_ps = $max"
echo "swing_min_v = $swing"
echo "pdiv_swing_min_v = $pdiv_swing"
awk -v p="$ppm" -v t="$tolerance" 'BEGIN { exit !(p < t && -p < t) }' ||
    { echo "phases: the run ended at $f_mhz MHz, off the target by $ppm ppm" >&2; exit 1; }

# ---------------------------------------------------------------- coarse steps
# The DAC's DC table at the same mismatch sample, where that bench exists.
if [[ -f $root/benches/dco/steps.sh ]]; then
    bash "$root/benches/dco/steps.sh" || { echo "phases: benches/dco/steps.sh failed" >&2; exit 1; }
fi

echo "run_s = $(( $(date +%s) - start_s ))"

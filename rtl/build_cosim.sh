#!/usr/bin/env bash
# ============================================================================
# build_cosim.sh : build helvo_ctrl_cosim.so for d_cosim
# ============================================================================
#
# Usage: rtl/build_cosim.sh OUTDIR [-GNAME=VALUE ...]
# Example: rtl/build_cosim.sh build/cosim_c40 -GPRESET_BAND=3 -GPRESET_COARSE=40
set -euo pipefail

if [ $# -lt 1 ]; then
    echo "usage: $0 OUTDIR [-GNAME=VALUE ...]" >&2
    exit 2
fi

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
outdir="$1"
shift

for tool in ngspice verilator g++ make; do
    if ! command -v "$tool" >/dev/null 2>&1; then
        echo "build_cosim: $tool not found" >&2
        exit 1
    fi
done

for arg in "$@"; do
    case "$arg" in
        -G*=*) ;;
        *) echo "build_cosim: only -GNAME=VALUE arguments are accepted, got '$arg'" >&2
           exit 2 ;;
    esac
done

mkdir -p "$outdir"
outdir="$(cd "$outdir" && pwd)"
work="$outdir/helvo_ctrl_cosim.build"
rm -rf "$work"
mkdir -p "$work"

# ---------------------------------------------------------------- verilate
# vlnggen names its library and object folder after the first argument
# ending in .v, so the wrapper goes in through a .v link. Verilator still
# parses it as SystemVerilog. A blank HOME keeps any .spiceinit out.
cd "$work"
ln -s "$root/rtl/helvo_ctrl_cosim.sv" helvo_ctrl_cosim.v
log="$work/vlnggen.log"
if ! HOME="$work" ngspice vlnggen -- \
        --top-module helvo_ctrl_cosim --build-jobs 2 \
        -Wno-fatal -Werror-USERFATAL -Wno-UNUSEDSIGNAL \
        "$@" \
        helvo_ctrl_cosim.v "$root/rtl/helvo_ctrl.sv" \
        </dev/null >"$log" 2>&1; then
    cat "$log" >&2
    echo "build_cosim: ngspice vlnggen failed" >&2
    exit 1
fi

if [ ! -f helvo_ctrl_cosim.so ]; then
    cat "$log" >&2
    echo "build_cosim: vlnggen made no shared library" >&2
    exit 1
fi

# ---------------------------------------------------------------- port order
# The net order in ctrl_cosim.spice depends on this exact header.
expected_inputs='VL_DATA(,in_word,17,0)'
expected_outputs='VL_DATA(,out_word_a,31,0)VL_DATA(,out_word_b,31,0)VL_DATA(,out_word_c,26,0)'
found_inputs="$(grep -h '^VL_DATA' helvo_ctrl_cosim_obj_dir/inputs.h | tr -d ' \n')"
found_outputs="$(grep -h '^VL_DATA' helvo_ctrl_cosim_obj_dir/outputs.h | tr -d ' \n')"
if [ "$found_inputs" != "$expected_inputs" ] || [ "$found_outputs" != "$expected_outputs" ]; then
    echo "build_cosim: unexpected port order from vlnggen" >&2
    echo "  inputs:  $found_inputs" >&2
    echo "  outputs: $found_outputs" >&2
    exit 1
fi

mv helvo_ctrl_cosim.so "$outdir/helvo_ctrl_cosim.so"
echo "build_cosim: $outdir/helvo_ctrl_cosim.so"

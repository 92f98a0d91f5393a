# ============================================================================
# setup.sh : first-edge runs of the feedback divider
# ============================================================================
# Sourced by fbdiv.sh and model.sh.

fbdiv_root=${fbdiv_root:-$PWD}

# first_edge DIR N_DIV MHZ RELEASES HIGH: runs benches/fbdiv/first_edge.cir
# in DIR, with div_run high for HIGH reference periods a release, and leaves
# one line a release in DIR/releases.txt
first_edge() {
    local dir=$1 n=$2 mhz=$3 releases=$4 high=$5 code=$(( $2 - 12 ))
    local meas=$fbdiv_root/build/bin/helvo_meas
    : "${SIGNOFF_HEADER:?SIGNOFF_HEADER is not set}"
    : "${SIGNOFF_NETLIST:?SIGNOFF_NETLIST is not set}"
    : "${SIGNOFF_VDD:?SIGNOFF_VDD is not set}"
    mkdir -p "$dir"
    ln -sf "$SIGNOFF_HEADER" "$dir/header.spice"
    ln -sf "$SIGNOFF_NETLIST" "$dir/netlist.spice"
    sed -e "s/^\.param n_div    = .*/.param n_div    = $n/" \
        -e "s/^\.param n_bit0   = .*/.param n_bit0   = $(( code & 1 ))/" \
        -e "s/^\.param n_bit1   = .*/.param n_bit1   = $(( code >> 1 & 1 ))/" \
        -e "s/^\.param n_bit2   = .*/.param n_bit2   = $(( code >> 2 & 1 ))/" \
        -e "s/^\.param t_clk    = .*/.param t_clk    = {1u \/ $mhz}/" \
        -e "s/^\.param releases = .*/.param releases = $releases/" \
        -e "s/^\.param high     = .*/.param high     = $high/" \
        "$fbdiv_root/benches/fbdiv/first_edge.cir" >"$dir/first_edge.cir"
    (cd "$dir" && ngspice -b first_edge.cir >first_edge.log 2>&1) || {
        echo "fbdiv: ngspice failed, see $dir/first_edge.log" >&2
        return 1
    }
    "$meas" firstedge "$dir/first_edge.txt" --clock clk --ref ref --release div_run \
        --start xdut.run --sig div_out --level "$(awk -v v="$SIGNOFF_VDD" 'BEGIN { print v / 2 }')" \
        --n "$n" >"$dir/releases.txt"
}

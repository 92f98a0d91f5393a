# ============================================================================
# deck.sh : DCO deck writer shared by the DCO benches
# ============================================================================
# Sourced by dco.sh and tune_dco.sh. Needs SIGNOFF_HEADER, SIGNOFF_NETLIST,
# SIGNOFF_VDD and SIGNOFF_VDD_DCO.

dco_cells=(sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_4)

# ---------------------------------------------------------------- kit cells
# The sign-off netlist carries the kit cells only when it found them in use,
# so the library is read here when any of ours is missing from it.
dco_cell_include() {
    local cell
    for cell in "${dco_cells[@]}"; do
        if ! grep -qi "^\.subckt $cell " "$SIGNOFF_NETLIST"; then
            local lib=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
            [[ -r $lib ]] || { echo "dco: kit cell library $lib is missing" >&2; return 1; }
            echo ".include $lib"
            return 0
        fi
    done
}

# ---------------------------------------------------------------- deck
# dco_deck DECK WAVE TSTOP TMAX BAND PWL_C0 .. PWL_C5 PWL_FINE [UNITS]
# Each PWL argument is a list of "time value" pairs in s and V. The fine
# driver sets the first UNITS thermometer bits (all 32 by default), the
# others are held low, and prop is held at 0. With TMAX "auto" a short run
# at the starting code first sets the step to 1/55 of its period, so the
# starting code must be the fastest of the deck.
dco_deck() {
    local deck=$1 wave=$2 tstop=$3 tmax=$4 band=$5
    shift 5
    local -a pwl=("${@:1:7}")
    local units=${8:-32}
    local vdd=$SIGNOFF_VDD
    local b0=$(( band & 1 )) b1=$(( (band >> 1) & 1 )) b2=$(( (band >> 2) & 1 ))
    local fine_ports k
    fine_ports=$(for k in $(seq 0 31); do if (( k < units )); then printf 'fine '; else printf 'lo '; fi; done)
    {
        echo "* helvo DCO at ${SIGNOFF_CORNER:-?}, band $band"
        echo ".include $SIGNOFF_HEADER"
        echo ".include $SIGNOFF_NETLIST"
        dco_cell_include
        echo ".include $PWD/spice/helvo_dco.spice"
        echo ""
        echo "* ---------------------------------------------------------------- supplies"
        echo "Vdd      vdd      0  $vdd"
        echo "Vdco     vdd_dco  0  $SIGNOFF_VDD_DCO"
        echo ""
        echo "* ---------------------------------------------------------------- code drivers"
        echo "* source, 1k and a kit buffer on every switched line; the static lines"
        echo "* share one driver high and one low"
        echo "Vs_hi    s_hi     0  $vdd"
        echo "Rs_hi    s_hi     r_hi  1k"
        echo "Xd_hi    r_hi     0 0 vdd vdd hi  sky130_fd_sc_hd__buf_1"
        echo "Vs_lo    s_lo     0  0"
        echo "Rs_lo    s_lo     r_lo  1k"
        echo "Xd_lo    r_lo     0 0 vdd vdd lo  sky130_fd_sc_hd__buf_1"
        local n0=lo n1=lo n2=lo
        (( b0 )) && n0=hi
        (( b1 )) && n1=hi
        (( b2 )) && n2=hi
        for k in 0 1 2 3 4 5; do
            echo "Vs_c$k    s_c$k    0  pwl ${pwl[$k]}"
            echo "Rs_c$k    s_c$k    r_c$k  1k"
            echo "Xd_c$k    r_c$k    0 0 vdd vdd c$k  sky130_fd_sc_hd__buf_1"
        done
        echo "Vs_fine  s_fine   0  pwl ${pwl[6]}"
        echo "Rs_fine  s_fine   r_fine  1k"
        echo "Xd_fine  r_fine   0 0 vdd vdd fine  sky130_fd_sc_hd__buf_4"
        echo "Cw_fine  fine     0  20f  \$ wire load, estimate"
        echo ""
        echo "* ---------------------------------------------------------------- DCO"
        echo "Xdco $n0 $n1 $n2 c0 c1 c2 c3 c4 c5"
        echo "+ $fine_ports"
        echo "+ lo hi p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_dco"
        echo ""
        echo "* ---------------------------------------------------------------- phase loads"
        echo "* the input of a kit inv_1 (2.4 fF) and routing on every phase"
        for k in 0 1 2 3 4 5 6 7; do
            echo "Cl$k  p$k  0  2.4f"
            echo "Cw$k  p$k  0  5f  \$ wire load, estimate"
        done
        echo "Cl_div  pdiv  0  2.4f  \$ feedback divider input"
        echo ""
        echo "* The bias line takes about a microsecond to charge from power-down, so"
        echo "* the run starts enabled from its operating point, with the ring held in"
        echo "* its power-down state for that solution only."
        echo ".ic v(xdco.xring.a0)=$SIGNOFF_VDD_DCO v(xdco.xring.a1)=0 v(xdco.xring.a2)=$SIGNOFF_VDD_DCO v(xdco.xring.a3)=0"
        echo ".ic v(xdco.xring.b0)=0 v(xdco.xring.b1)=$SIGNOFF_VDD_DCO v(xdco.xring.b2)=0 v(xdco.xring.b3)=$SIGNOFF_VDD_DCO"
        echo ""
        echo ".option method=trap"
        echo ".control"
        echo "set num_threads=1"
        if [[ $tmax == auto ]]; then
            local level
            level=$(awk -v v="$SIGNOFF_VDD_DCO" 'BEGIN { print v / 2 }')
            echo "tran 5p 24n 0 5p"
            echo "meas tran pilot_a when v(p0)=$level rise=1 td=3n"
            echo "meas tran pilot_b when v(p0)=$level rise=3 td=3n"
            echo "let tmax_auto = (pilot_b - pilot_a) / 2 / 55"
            echo "echo \"tmax = \$&tmax_auto\""
            echo "tran \$&tmax_auto $tstop 0 \$&tmax_auto"
        else
            echo "tran $tmax $tstop 0 $tmax"
        fi
        echo "set wr_singlescale"
        echo "set wr_vecnames"
        echo "wrdata $wave v(p0)"
        echo ".endc"
        echo ".end"
    } >"$deck"
}

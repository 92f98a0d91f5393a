* helvo DCO bias start and DAC settling at band 0
.include header.spice
.include netlist.spice
.include kit_cells.spice
.include tune_load.spice

.param vdd_v  = 1.8
.param vdco_v = 1.8
* The code steps follow the logic's 1 us power-up with room, because at
* 125 C the bias still drifts by several fine units a frame at 800 ns.
.param t_en   = 2n
.param t_up   = 1600n
.param t_down = 1640n
.param t_fup  = 1680n
.param t_fdn  = 1720n
.param t_stop = 1760n
.param t_edge = 100p
.csparam t_stop = {t_stop}

* ============================================================================
* supplies
* ============================================================================
Vdd      vdd      0        {vdd_v}
Vdco     vdd_dco  0        {vdco_v}

* ============================================================================
* drivers
* ============================================================================
* source, 1k and a kit buffer on every line; coarse 31 to 32 and back,
* then fine 14 to 18 and back
Vs_lo    s_lo     0        0
Rs_lo    s_lo     r_lo     1k
Xd_lo    r_lo     0 0 vdd vdd lo     sky130_fd_sc_hd__buf_1
Vs_en    s_en     0        pwl(0 0 {t_en} 0 {t_en + t_edge} {vdd_v})
Rs_en    s_en     r_en     1k
Xd_en    r_en     0 0 vdd vdd en     sky130_fd_sc_hd__buf_1
Vs_c0    s_c0     0        pwl(0 {vdd_v} {t_up} {vdd_v} {t_up + t_edge} 0 {t_down} 0 {t_down + t_edge} {vdd_v})
Rs_c0    s_c0     r_c0     1k
Xd_c0    r_c0     0 0 vdd vdd c0     sky130_fd_sc_hd__buf_1
Vs_c1    s_c1     0        pwl(0 {vdd_v} {t_up} {vdd_v} {t_up + t_edge} 0 {t_down} 0 {t_down + t_edge} {vdd_v})
Rs_c1    s_c1     r_c1     1k
Xd_c1    r_c1     0 0 vdd vdd c1     sky130_fd_sc_hd__buf_1
Vs_c2    s_c2     0        pwl(0 {vdd_v} {t_up} {vdd_v} {t_up + t_edge} 0 {t_down} 0 {t_down + t_edge} {vdd_v})
Rs_c2    s_c2     r_c2     1k
Xd_c2    r_c2     0 0 vdd vdd c2     sky130_fd_sc_hd__buf_1
Vs_c3    s_c3     0        pwl(0 {vdd_v} {t_up} {vdd_v} {t_up + t_edge} 0 {t_down} 0 {t_down + t_edge} {vdd_v})
Rs_c3    s_c3     r_c3     1k
Xd_c3    r_c3     0 0 vdd vdd c3     sky130_fd_sc_hd__buf_1
Vs_c4    s_c4     0        pwl(0 {vdd_v} {t_up} {vdd_v} {t_up + t_edge} 0 {t_down} 0 {t_down + t_edge} {vdd_v})
Rs_c4    s_c4     r_c4     1k
Xd_c4    r_c4     0 0 vdd vdd c4     sky130_fd_sc_hd__buf_1
Vs_c5    s_c5     0        pwl(0 0 {t_up} 0 {t_up + t_edge} {vdd_v} {t_down} {vdd_v} {t_down + t_edge} 0)
Rs_c5    s_c5     r_c5     1k
Xd_c5    r_c5     0 0 vdd vdd c5     sky130_fd_sc_hd__buf_1
Vs_hi    s_hi     0        {vdd_v}
Rs_hi    s_hi     r_hi     1k
Xd_hi    r_hi     0 0 vdd vdd hi     sky130_fd_sc_hd__buf_4
Vs_fine  s_fine   0        pwl(0 0 {t_fup} 0 {t_fup + t_edge} {vdd_v} {t_fdn} {vdd_v} {t_fdn + t_edge} 0)
Rs_fine  s_fine   r_fine   1k
Xd_fine  r_fine   0 0 vdd vdd fine   sky130_fd_sc_hd__buf_4

* ============================================================================
* bias, DACs and tune path
* ============================================================================
* Vsense is the ammeter of the DAC sum. The tune lines carry the ring's
* starve devices as a held ring presents them.
Xbias    lo lo lo en nbias nfine nbase vdd 0 helvo_bias
Xcdac    c0 c1 c2 c3 c4 c5 nbias nbase isum idump vdd 0 helvo_cdac
Xfdac    hi hi hi hi hi hi hi hi hi hi hi hi hi hi fine fine
+        fine fine lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+        lo nfine isum idump vdd 0 helvo_fdac
Vsense   isum_t   isum     0
Xtune    isum_t idump en tunep tunen vdd_dco 0 helvo_tune
Cw_isum  isum     0        20f  $ wire load, estimate
Cw_idump idump    0        20f  $ wire load, estimate
Xload    tunep tunen vdd_dco 0 dco_tune_load
Cw_tunep tunep    0        10f  $ wire load, estimate
Cw_tunen tunen    0        10f  $ wire load, estimate

.option method=gear klu
.control
set num_threads=1
tran 1n $&t_stop 0 1n
set wr_singlescale
set wr_vecnames
wrdata settle.txt i(vsense) v(nbias) v(nfine) v(nbase) v(en)
.endc
.end

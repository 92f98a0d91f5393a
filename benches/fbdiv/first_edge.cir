* helvo_fbdiv first divided edge after each release
.include header.spice
.include netlist.spice

* ============================================================================
* run settings
* ============================================================================
.param n_div    = 18
.param n_bit0   = 0
.param n_bit1   = 1
.param n_bit2   = 1
.param t_clk    = 1.388889n
.param releases = 8
.param high     = 1

* div_run is high for `high` reference periods and low for one. The
* reference period is N + 3 clock periods and a fraction, so successive
* releases move by 1/releases of a clock period and cover the whole period.
.param t_ref    = {(n_div + 3 + 1 / ((high + 1) * releases)) * t_clk}
.param t_first  = {2n + t_ref / 2}
.csparam t_stop = {t_first + ((high + 1) * releases - 1) * t_ref + 1n}
.csparam t_max  = {t_clk / 20}

* ============================================================================
* supplies and sources
* ============================================================================
Vdd      vdd      0        {vdd}
Vss      vss      0        0

* every source drives its line through 100 ohm and a kit buffer
Vclk     clk_src  0        pulse(0 {vdd} 0.2n {t_clk / 10} {t_clk / 10} {0.4 * t_clk} {t_clk})
Vref     ref_src  0        pulse(0 {vdd} {t_first} 100p 100p {t_ref / 2} {t_ref})
Vwant    want_src 0        pulse(0 {vdd} 2n 100p 100p {high * t_ref} {(high + 1) * t_ref})
Vrst     rst_src  0        pwl(0 0 1n 0 1.1n {vdd})
Vn0      n0_src   0        {n_bit0 * vdd}
Vn1      n1_src   0        {n_bit1 * vdd}
Vn2      n2_src   0        {n_bit2 * vdd}
Rclk     clk_src  clk_r    100
Rref     ref_src  ref_r    100
Rwant    want_src want_r   100
Rrst     rst_src  rst_r    100
Rn0      n0_src   n0_r     100
Rn1      n1_src   n1_r     100
Rn2      n2_src   n2_r     100
Xbclk    clk_r    vss vss vdd vdd clk      sky130_fd_sc_hd__buf_2
Xbref    ref_r    vss vss vdd vdd ref      sky130_fd_sc_hd__buf_2
Xbwant   want_r   vss vss vdd vdd want     sky130_fd_sc_hd__buf_2
Xbrst    rst_r    vss vss vdd vdd rst_n    sky130_fd_sc_hd__buf_2
Xbn0     n0_r     vss vss vdd vdd n0       sky130_fd_sc_hd__buf_2
Xbn1     n1_r     vss vss vdd vdd n1       sky130_fd_sc_hd__buf_2
Xbn2     n2_r     vss vss vdd vdd n2       sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- release
* div_run leaves a kit flip-flop on the reference edge, as the logic's does
Xrel     ref want rst_n vss vss vdd vdd run_q  sky130_fd_sc_hd__dfrtp_1
Xbrun    run_q    vss vss vdd vdd div_run  sky130_fd_sc_hd__buf_2

* ============================================================================
* divider and its detector load
* ============================================================================
Xdut     clk n0 n1 n2 div_run div_out vdd vss helvo_fbdiv
Xload    div_out vdd vdd vss vss vdd vdd unused sky130_fd_sc_hd__dfrtp_1

.option method=trap
.control
set num_threads=1
tran 1p $&t_stop 0 $&t_max
set wr_singlescale
set wr_vecnames
wrdata first_edge.txt v(clk) v(ref) v(div_run) v(xdut.run) v(div_out)
.endc
.end

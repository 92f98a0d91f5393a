* helvo divider bench, the router clock around each fall of out_run
* ============================================================================
* stop.cir : rotating divider and fallback stopped by out_run
* ============================================================================

* setup.spice holds the corner's models, the cells, the DCO with its code
* and the parameters vdd, vdd_dco and tstep.
.include setup.spice

* ============================================================================
* run settings
* ============================================================================
* Entry 0 is ratio 3 (word 4) and entry 1 the fallback ratio 4 (word 130).
* out_run rises every t_cycle of its mode, a whole number of DCO periods,
* so each release finds the DCO at the same phase, and falls t_high later.
* t_high grows by a quarter of the output period from one stop to the next,
* so the falls lie at several points of the output cycle; where the release
* leaves the output cycle still moves them. The level moves to entry 1
* while out_run is low after the fourth stop, and the fallback's first
* release waits for the clock switch, so its mode has longer times.
.param t_dco    = 1.388889n
.param t_first  = 3n
.param t_cycle0 = {20 * t_dco}
.param t_high0  = {10 * t_dco}
.param t_q0     = {3 * t_dco / 4}
.param t_start1 = {t_first + 4 * t_cycle0}
.param t_cycle1 = {24 * t_dco}
.param t_high1  = {14 * t_dco}
.param t_q1     = {4 * t_dco / 4}
.param t_edge   = 100p
.csparam t_stop = {t_start1 + 4 * t_cycle1}
.csparam t_step = {tstep}

* ---------------------------------------------------------------- supplies
* The divider's supply rises over the first nanosecond, so the operating
* point is the DCO's alone, as in divider.cir.
Vdd      vdd      0  {vdd}
Vdiv     vdd_div  0  pwl(0 0 1n {vdd})
Vdco     vdd_dco  0  {vdd_dco}
Vbench   vbench   0  {vdd}

* ---------------------------------------------------------------- static drivers
Vs_hi    s_hi     0  {vdd}
Rs_hi    s_hi     r_hi  1k
Xd_hi    r_hi     0 0 vbench vbench hi  sky130_fd_sc_hd__buf_1
Vs_lo    s_lo     0  0
Rs_lo    s_lo     r_lo  1k
Xd_lo    r_lo     0 0 vbench vbench lo  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- out_run and level
* Stop k of each mode falls at its start + k * t_cycle + t_high + k quarters.
Vs_run   s_run    0  pwl(0 0
+ {t_first + 0 * t_cycle0} 0 {t_first + 0 * t_cycle0 + t_edge} {vdd}
+ {t_first + 0 * t_cycle0 + t_high0 + 0 * t_q0} {vdd} {t_first + 0 * t_cycle0 + t_high0 + 0 * t_q0 + t_edge} 0
+ {t_first + 1 * t_cycle0} 0 {t_first + 1 * t_cycle0 + t_edge} {vdd}
+ {t_first + 1 * t_cycle0 + t_high0 + 1 * t_q0} {vdd} {t_first + 1 * t_cycle0 + t_high0 + 1 * t_q0 + t_edge} 0
+ {t_first + 2 * t_cycle0} 0 {t_first + 2 * t_cycle0 + t_edge} {vdd}
+ {t_first + 2 * t_cycle0 + t_high0 + 2 * t_q0} {vdd} {t_first + 2 * t_cycle0 + t_high0 + 2 * t_q0 + t_edge} 0
+ {t_first + 3 * t_cycle0} 0 {t_first + 3 * t_cycle0 + t_edge} {vdd}
+ {t_first + 3 * t_cycle0 + t_high0 + 3 * t_q0} {vdd} {t_first + 3 * t_cycle0 + t_high0 + 3 * t_q0 + t_edge} 0
+ {t_start1 + 0 * t_cycle1} 0 {t_start1 + 0 * t_cycle1 + t_edge} {vdd}
+ {t_start1 + 0 * t_cycle1 + t_high1 + 0 * t_q1} {vdd} {t_start1 + 0 * t_cycle1 + t_high1 + 0 * t_q1 + t_edge} 0
+ {t_start1 + 1 * t_cycle1} 0 {t_start1 + 1 * t_cycle1 + t_edge} {vdd}
+ {t_start1 + 1 * t_cycle1 + t_high1 + 1 * t_q1} {vdd} {t_start1 + 1 * t_cycle1 + t_high1 + 1 * t_q1 + t_edge} 0
+ {t_start1 + 2 * t_cycle1} 0 {t_start1 + 2 * t_cycle1 + t_edge} {vdd}
+ {t_start1 + 2 * t_cycle1 + t_high1 + 2 * t_q1} {vdd} {t_start1 + 2 * t_cycle1 + t_high1 + 2 * t_q1 + t_edge} 0
+ {t_start1 + 3 * t_cycle1} 0 {t_start1 + 3 * t_cycle1 + t_edge} {vdd}
+ {t_start1 + 3 * t_cycle1 + t_high1 + 3 * t_q1} {vdd} {t_start1 + 3 * t_cycle1 + t_high1 + 3 * t_q1 + t_edge} 0)
Rs_run   s_run    r_run  1k
Xd_run   r_run    0 0 vbench vbench out_run  sky130_fd_sc_hd__buf_1
Vs_l0    s_l0     0  pwl(0 0 {t_first + 3 * t_cycle0 + t_high0 + 8 * t_q0} 0
+                    {t_first + 3 * t_cycle0 + t_high0 + 8 * t_q0 + t_edge} {vdd})
Rs_l0    s_l0     r_l0  1k
Xd_l0    r_l0     0 0 vbench vbench level0  sky130_fd_sc_hd__buf_1
Rl1      level1   lo  1  $ wire

* ---------------------------------------------------------------- words
* Entry 0 on w0..w7, entry 1 on w8..w15; entries 2 and 3 are word 0.
Rw0      w0       lo  1  $ wire, bit 0 of word 4
Rw1      w1       lo  1  $ wire
Rw2      w2       hi  1  $ wire
Rw3      w3       lo  1  $ wire
Rw4      w4       lo  1  $ wire
Rw5      w5       lo  1  $ wire
Rw6      w6       lo  1  $ wire
Rw7      w7       lo  1  $ wire
Rw8      w8       lo  1  $ wire, bit 0 of word 130
Rw9      w9       hi  1  $ wire
Rw10     w10      lo  1  $ wire
Rw11     w11      lo  1  $ wire
Rw12     w12      lo  1  $ wire
Rw13     w13      lo  1  $ wire
Rw14     w14      lo  1  $ wire
Rw15     w15      hi  1  $ wire
Rw16     w16      lo  1  $ wire
Rw17     w17      lo  1  $ wire
Rw18     w18      lo  1  $ wire
Rw19     w19      lo  1  $ wire
Rw20     w20      lo  1  $ wire
Rw21     w21      lo  1  $ wire
Rw22     w22      lo  1  $ wire
Rw23     w23      lo  1  $ wire
Rw24     w24      lo  1  $ wire
Rw25     w25      lo  1  $ wire
Rw26     w26      lo  1  $ wire
Rw27     w27      lo  1  $ wire
Rw28     w28      lo  1  $ wire
Rw29     w29      lo  1  $ wire
Rw30     w30      lo  1  $ wire
Rw31     w31      lo  1  $ wire

* ---------------------------------------------------------------- phase loads
Cfb      pdiv     0  2.4f  $ feedback divider input
Cw_p0    p0       0  5f    $ wire load, estimate
Cw_p1    p1       0  5f    $ wire load, estimate
Cw_p2    p2       0  5f    $ wire load, estimate
Cw_p3    p3       0  5f    $ wire load, estimate
Cw_p4    p4       0  5f    $ wire load, estimate
Cw_p5    p5       0  5f    $ wire load, estimate
Cw_p6    p6       0  5f    $ wire load, estimate
Cw_p7    p7       0  5f    $ wire load, estimate

* ---------------------------------------------------------------- divider
Xrdiv p0 p1 p2 p3 p4 p5 p6 p7 pdiv out_run hi level0 level1
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ clk_out vdd_div 0 helvo_rdiv
Xload    clk_out  0 0 vbench vbench tree  sky130_fd_sc_hd__clkbuf_16
Cwire    clk_out  0  60f  $ router clock wire, estimate

.ic v(xdco.xring.a0)={vdd_dco} v(xdco.xring.a1)=0 v(xdco.xring.a2)={vdd_dco} v(xdco.xring.a3)=0
.ic v(xdco.xring.b0)=0 v(xdco.xring.b1)={vdd_dco} v(xdco.xring.b2)=0 v(xdco.xring.b3)={vdd_dco}

.option method=trap klu
.control
set num_threads=1
tran $&t_step $&t_stop 0 $&t_step
set wr_singlescale
set wr_vecnames
wrdata stop.txt v(clk_out) v(out_run) v(p0)
.endc
.end

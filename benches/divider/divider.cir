* helvo divider bench, one worker's share of the sequence
* ============================================================================
* divider.cir : DCO and rotating divider, one share of the sequence
* ============================================================================

* setup.spice holds the corner's models, the cells, the DCO with its code
* and the parameters vdd, vdd_dco and tstep. drive.spice holds the router's
* inputs for this share and the parameter tstop.
.include setup.spice
.include drive.spice

* ---------------------------------------------------------------- supplies
* The divider's supply rises over the first nanosecond, so the operating
* point is the DCO's alone. With the divider's dynamic nodes floating in it,
* the operating point does not converge.
Vdd      vdd      0  {vdd}
Vdiv     vdd_div  0  pwl(0 0 1n {vdd})
Vdco     vdd_dco  0  {vdd_dco}
Vbench   vbench   0  {vdd}

* ---------------------------------------------------------------- static drivers
* The DCO code has its own pair, because the word select may join word bits
* of both values until the first output edge.
Vs_hi    s_hi     0  {vdd}
Rs_hi    s_hi     r_hi  1k
Xd_hi    r_hi     0 0 vbench vbench hi  sky130_fd_sc_hd__buf_1
Vs_lo    s_lo     0  0
Rs_lo    s_lo     r_lo  1k
Xd_lo    r_lo     0 0 vbench vbench lo  sky130_fd_sc_hd__buf_1
Vs_whi   s_whi    0  {vdd}
Rs_whi   s_whi    r_whi  1k
Xd_whi   r_whi    0 0 vbench vbench whi  sky130_fd_sc_hd__buf_1
Vs_wlo   s_wlo    0  0
Rs_wlo   s_wlo    r_wlo  1k
Xd_wlo   r_wlo    0 0 vbench vbench wlo  sky130_fd_sc_hd__buf_1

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

* The bias line takes about a microsecond to charge from power-down, so the
* run starts enabled from its operating point, with the ring held in its
* power-down state for that solution only.
.ic v(xdco.xring.a0)={vdd_dco} v(xdco.xring.a1)=0 v(xdco.xring.a2)={vdd_dco} v(xdco.xring.a3)=0
.ic v(xdco.xring.b0)=0 v(xdco.xring.b1)={vdd_dco} v(xdco.xring.b2)=0 v(xdco.xring.b3)={vdd_dco}

* KLU solves this deck about a tenth faster than the default solver.
.option method=trap klu
.tran {tstep} {tstop} 0 {tstep}

* control.spice runs the transient: in one piece for a schedule, or as
* the router that sets the next state after each rising output edge.
.include control.spice
.end

* ============================================================================
* core_loads.spice : loop core with its multiplexer and fallback loads
* ============================================================================

* ---------------------------------------------------------------- loop core
Xcore clk_ref bb_late dco_en div_run n_div0 n_div1 n_div2
+ band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop
+ p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_core

* ---------------------------------------------------------------- rotating and fallback loads
* the rotating divider's multiplexer on the phases with phase 0 selected, and
* the held fallback divider on pdiv, as in the whole top
Vs_lo     s_lo      0  0
Vs_hi     s_hi      0  {vdd}
Rs_lo     s_lo      r_lo    1k
Rs_hi     s_hi      r_hi    1k
Xd_lo     r_lo      0 0 vbench vbench lo     sky130_fd_sc_hd__buf_1
Xd_hi     r_hi      0 0 vbench vbench hi     sky130_fd_sc_hd__buf_1
Xpmux     p0 p1 p2 p3 p4 p5 p6 p7 hi lo lo lo lo lo lo lo mux_out vdd 0 helvo_pmux
Cw_mux    mux_out   0  5f   $ wire load, estimate
Xfall     pdiv lo lo lo
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         fb_out fb_last fq0 fq1 fq2 fq3 fb_mode vdd 0 helvo_evendiv

* ---------------------------------------------------------------- start state
* The bias line takes about a microsecond to charge from power-down, so each
* run starts enabled from its operating point, with the ring held in its
* power-down state for that solution only.
.ic v(xcore.xdco.xring.a0)={vdd_dco} v(xcore.xdco.xring.a1)=0
.ic v(xcore.xdco.xring.a2)={vdd_dco} v(xcore.xdco.xring.a3)=0
.ic v(xcore.xdco.xring.b0)=0 v(xcore.xdco.xring.b1)={vdd_dco}
.ic v(xcore.xdco.xring.b2)=0 v(xcore.xdco.xring.b3)={vdd_dco}

* The dividers' flip-flops, the detector and the multiplexer latches start
* from the states the held dividers settle to with the ring in power-down.
* Without these guesses the operating point took 1,845 Newton iterations and
* dynamic gmin stepping, with them about 50.
* feedback divider, held
.nodeset v(xcore.xfbdiv.xsync.a)={vdd} v(xcore.xfbdiv.xsync.b)={vdd} v(xcore.xfbdiv.runb)={vdd}
.nodeset v(xcore.xfbdiv.run)=0 v(xcore.xfbdiv.xff1.a)={vdd} v(xcore.xfbdiv.xff1.b)={vdd}
.nodeset v(xcore.xfbdiv.a)=0 v(xcore.xfbdiv.b)={vdd} v(xcore.xfbdiv.f)={vdd} v(xcore.xfbdiv.held)={vdd}
.nodeset v(xcore.xfbdiv.mc)={vdd} v(xcore.xfbdiv.q0)={vdd} v(xcore.xfbdiv.q1)=0 v(xcore.xfbdiv.q2)=0
* detector, cleared
.nodeset v(xcore.xpfd.up)=0 v(xcore.xpfd.dn)=0 v(xcore.xpfd.xl)={vdd} v(xcore.xpfd.xr)={vdd}
.nodeset v(xcore.xpfd.outl)={vdd} v(xcore.xpfd.outr)={vdd} v(xcore.xpfd.q)=0 v(xcore.xpfd.qb)={vdd}
* multiplexer latches, phase 0 selected
.nodeset v(xpmux.xl0.u)=0 v(xpmux.rb0)=0 v(xpmux.xl1.u)={vdd} v(xpmux.rb1)={vdd} v(xpmux.xl2.u)={vdd}
.nodeset v(xpmux.rb2)={vdd} v(xpmux.xl3.u)={vdd} v(xpmux.rb3)={vdd} v(xpmux.xl4.u)={vdd} v(xpmux.rb4)={vdd}
.nodeset v(xpmux.xl5.u)={vdd} v(xpmux.rb5)={vdd} v(xpmux.xl6.u)={vdd} v(xpmux.rb6)={vdd} v(xpmux.xl7.u)={vdd}
.nodeset v(xpmux.rb7)={vdd}
* fallback divider, held
.nodeset v(xfall.nq)={vdd} v(xfall.xff_l0.x)={vdd} v(xfall.xff_l0.y)={vdd} v(xfall.nl0)={vdd}
.nodeset v(xfall.xff_l1.x)={vdd} v(xfall.xff_l1.y)={vdd} v(xfall.nl1)={vdd} v(xfall.m0)=0 v(xfall.nm0)={vdd}
.nodeset v(xfall.m1)=0 v(xfall.nm1)={vdd} v(xfall.m2)=0 v(xfall.nm2)={vdd} v(xfall.nmode)={vdd}
.nodeset v(xfall.nc0)={vdd} v(xfall.xff_c0.x)={vdd} v(xfall.xff_c0.y)={vdd} v(xfall.xff_c1.x)={vdd}
.nodeset v(xfall.xff_c1.y)={vdd} v(xfall.nc1)={vdd} v(xfall.xff_c2.x)={vdd} v(xfall.xff_c2.y)={vdd}
.nodeset v(xfall.nc2)={vdd} v(xfall.xff_t.x)={vdd} v(xfall.xff_t.y)={vdd}

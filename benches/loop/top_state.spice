* ============================================================================
* top_state.spice : reset state of the whole top's dividers and detector
* ============================================================================

* The nets between the cells of every divider, the detector and the clock
* switch start from the states they settle to in reset with the ring in
* power-down. Without them the operating point failed dynamic gmin stepping
* and took 3,144 iterations (134 s) through true gmin stepping, with them
* about 40.
* feedback divider
.nodeset v(xtop.xcore.xfbdiv.runb)={vdd} v(xtop.xcore.xfbdiv.run)=0 v(xtop.xcore.xfbdiv.f)={vdd}
.nodeset v(xtop.xcore.xfbdiv.a)=0 v(xtop.xcore.xfbdiv.b)={vdd} v(xtop.xcore.xfbdiv.swallowb)=0
.nodeset v(xtop.xcore.xfbdiv.held)={vdd} v(xtop.xcore.xfbdiv.clkq)={vdd} v(xtop.xcore.xfbdiv.zero)=0
.nodeset v(xtop.xcore.xfbdiv.some)={vdd} v(xtop.xcore.xfbdiv.mcsetb)=0 v(xtop.xcore.xfbdiv.mcrstb)={vdd}
.nodeset v(xtop.xcore.xfbdiv.mc)={vdd} v(xtop.xcore.xfbdiv.mcb)=0
.nodeset v(xtop.xcore.xfbdiv.q2b)={vdd} v(xtop.xcore.xfbdiv.q0)={vdd} v(xtop.xcore.xfbdiv.q1)=0
.nodeset v(xtop.xcore.xfbdiv.q2)=0 v(xtop.xcore.xfbdiv.t1)=0 v(xtop.xcore.xfbdiv.t2)={vdd}
.nodeset v(xtop.xcore.xfbdiv.t4)={vdd} v(xtop.xcore.xfbdiv.t5)={vdd} v(xtop.xcore.xfbdiv.low)={vdd}
.nodeset v(xtop.xcore.xfbdiv.high)={vdd} v(xtop.xcore.xfbdiv.mcd)={vdd}
* detector
.nodeset v(xtop.xcore.xpfd.up)=0 v(xtop.xcore.xpfd.rstb)=0 v(xtop.xcore.xpfd.dn)=0
.nodeset v(xtop.xcore.xpfd.bothb)={vdd} v(xtop.xcore.xpfd.bothd)={vdd} v(xtop.xcore.xpfd.xl)={vdd}
.nodeset v(xtop.xcore.xpfd.tail)=0 v(xtop.xcore.xpfd.xr)={vdd} v(xtop.xcore.xpfd.outl)={vdd}
.nodeset v(xtop.xcore.xpfd.outr)={vdd} v(xtop.xcore.xpfd.setl)=0 v(xtop.xcore.xpfd.setr)=0
.nodeset v(xtop.xcore.xpfd.clr)={vdd} v(xtop.xcore.xpfd.q)=0 v(xtop.xcore.xpfd.qb)={vdd}
* multiplexer
.nodeset v(xtop.xrdiv.xpmux.rb0)=0 v(xtop.xrdiv.xpmux.rb1)={vdd} v(xtop.xrdiv.xpmux.rb2)={vdd}
.nodeset v(xtop.xrdiv.xpmux.rb3)={vdd} v(xtop.xrdiv.xpmux.rb4)={vdd} v(xtop.xrdiv.xpmux.rb5)={vdd}
.nodeset v(xtop.xrdiv.xpmux.rb6)={vdd} v(xtop.xrdiv.xpmux.rb7)={vdd} v(xtop.xrdiv.xpmux.y0)=0
.nodeset v(xtop.xrdiv.xpmux.y1)=0 v(xtop.xrdiv.xpmux.y2)=0 v(xtop.xrdiv.xpmux.y3)=0 v(xtop.xrdiv.xpmux.z0)={vdd}
.nodeset v(xtop.xrdiv.xpmux.z1)={vdd}
* rotator
.nodeset v(xtop.xrdiv.xrot.ckb)={vdd} v(xtop.xrdiv.xrot.ck)=0 v(xtop.xrdiv.xrot.run_b)={vdd}
.nodeset v(xtop.xrdiv.xrot.first_b)=0 v(xtop.xrdiv.xrot.first)={vdd} v(xtop.xrdiv.xrot.ws0)=0
.nodeset v(xtop.xrdiv.xrot.nws0)={vdd} v(xtop.xrdiv.xrot.ws1)=0 v(xtop.xrdiv.xrot.nws1)={vdd}
.nodeset v(xtop.xrdiv.xrot.ws2)={vdd} v(xtop.xrdiv.xrot.nws2)=0 v(xtop.xrdiv.xrot.ws3)=0
.nodeset v(xtop.xrdiv.xrot.nws3)={vdd} v(xtop.xrdiv.xrot.ws4)=0 v(xtop.xrdiv.xrot.nws4)={vdd}
.nodeset v(xtop.xrdiv.xrot.d_u0)=0 v(xtop.xrdiv.xrot.dec_u0)=0 v(xtop.xrdiv.xrot.nu0)={vdd}
.nodeset v(xtop.xrdiv.xrot.u0)=0 v(xtop.xrdiv.xrot.d_u1)={vdd} v(xtop.xrdiv.xrot.dec_u1)=0
.nodeset v(xtop.xrdiv.xrot.u1)=0 v(xtop.xrdiv.xrot.d_u2)=0 v(xtop.xrdiv.xrot.dec_u2)=0
.nodeset v(xtop.xrdiv.xrot.nu2)={vdd} v(xtop.xrdiv.xrot.u2)=0 v(xtop.xrdiv.xrot.d_r)=0
.nodeset v(xtop.xrdiv.xrot.dec_r)=0 v(xtop.xrdiv.xrot.nr)={vdd} v(xtop.xrdiv.xrot.r)=0 v(xtop.xrdiv.xrot.d_f)=0
.nodeset v(xtop.xrdiv.xrot.fwd)=0 v(xtop.xrdiv.xrot.nfwd)={vdd} v(xtop.xrdiv.xrot.zero)={vdd}
.nodeset v(xtop.xrdiv.xrot.xu)=0 v(xtop.xrdiv.xrot.one_b)={vdd} v(xtop.xrdiv.xrot.run_s)=0
.nodeset v(xtop.xrdiv.xrot.one)=0 v(xtop.xrdiv.xrot.two)=0 v(xtop.xrdiv.xrot.nrun_s)={vdd}
.nodeset v(xtop.xrdiv.xrot.f1_b)={vdd} v(xtop.xrdiv.xrot.f1)=0 v(xtop.xrdiv.xrot.r1_b)={vdd}
.nodeset v(xtop.xrdiv.xrot.r1)=0 v(xtop.xrdiv.xrot.f2_b)={vdd} v(xtop.xrdiv.xrot.f2)=0
.nodeset v(xtop.xrdiv.xrot.r2_b)={vdd} v(xtop.xrdiv.xrot.r2)=0 v(xtop.xrdiv.xrot.hold)={vdd}
.nodeset v(xtop.xrdiv.xrot.hold_b)=0 v(xtop.xrdiv.xrot.ns0)=0 v(xtop.xrdiv.xrot.ns1)={vdd}
.nodeset v(xtop.xrdiv.xrot.ns2)={vdd} v(xtop.xrdiv.xrot.ns3)={vdd} v(xtop.xrdiv.xrot.ns4)={vdd}
.nodeset v(xtop.xrdiv.xrot.ns5)={vdd} v(xtop.xrdiv.xrot.ns6)={vdd} v(xtop.xrdiv.xrot.ns7)={vdd}
* divide-by-2-or-3
.nodeset v(xtop.xrdiv.xd23.ckb)={vdd} v(xtop.xrdiv.xd23.ck)=0 v(xtop.xrdiv.xd23.d3)=0
.nodeset v(xtop.xrdiv.xd23.nd3)={vdd} v(xtop.xrdiv.xd23.a)=0 v(xtop.xrdiv.xd23.b)=0 v(xtop.xrdiv.xd23.na)={vdd}
.nodeset v(xtop.xrdiv.xd23.nb)={vdd}
* rotating even divider
.nodeset v(xtop.xrdiv.xeven.ckb)={vdd} v(xtop.xrdiv.xeven.ck)=0 v(xtop.xrdiv.xeven.nrun)={vdd}
.nodeset v(xtop.xrdiv.xeven.take_b)=0 v(xtop.xrdiv.xeven.take)={vdd} v(xtop.xrdiv.xeven.dl0)=0
.nodeset v(xtop.xrdiv.xeven.l0)=0 v(xtop.xrdiv.xeven.nl0)={vdd} v(xtop.xrdiv.xeven.dl1)=0
.nodeset v(xtop.xrdiv.xeven.l1)=0 v(xtop.xrdiv.xeven.nl1)={vdd} v(xtop.xrdiv.xeven.m0)=0
.nodeset v(xtop.xrdiv.xeven.nm0)={vdd} v(xtop.xrdiv.xeven.m1)=0 v(xtop.xrdiv.xeven.nm1)={vdd}
.nodeset v(xtop.xrdiv.xeven.m2)=0 v(xtop.xrdiv.xeven.nm2)={vdd} v(xtop.xrdiv.xeven.nmode)={vdd}
.nodeset v(xtop.xrdiv.xeven.d0)=0 v(xtop.xrdiv.xeven.nlast)=0 v(xtop.xrdiv.xeven.c0)=0 v(xtop.xrdiv.xeven.d1)=0
.nodeset v(xtop.xrdiv.xeven.c1)=0 v(xtop.xrdiv.xeven.d2)=0 v(xtop.xrdiv.xeven.dec2)=0
.nodeset v(xtop.xrdiv.xeven.nc2)={vdd} v(xtop.xrdiv.xeven.c2)=0 v(xtop.xrdiv.xeven.q)=0
* fallback divider
.nodeset v(xtop.xrdiv.xfall.ckb)={vdd} v(xtop.xrdiv.xfall.ck)=0 v(xtop.xrdiv.xfall.nrun)={vdd}
.nodeset v(xtop.xrdiv.xfall.take_b)=0 v(xtop.xrdiv.xfall.take)={vdd} v(xtop.xrdiv.xfall.dl0)=0
.nodeset v(xtop.xrdiv.xfall.l0)=0 v(xtop.xrdiv.xfall.nl0)={vdd} v(xtop.xrdiv.xfall.dl1)=0
.nodeset v(xtop.xrdiv.xfall.l1)=0 v(xtop.xrdiv.xfall.nl1)={vdd} v(xtop.xrdiv.xfall.m0)=0
.nodeset v(xtop.xrdiv.xfall.nm0)={vdd} v(xtop.xrdiv.xfall.m1)=0 v(xtop.xrdiv.xfall.nm1)={vdd}
.nodeset v(xtop.xrdiv.xfall.m2)={vdd} v(xtop.xrdiv.xfall.nm2)=0 v(xtop.xrdiv.xfall.nmode)={vdd}
.nodeset v(xtop.xrdiv.xfall.d0)=0 v(xtop.xrdiv.xfall.nlast)=0 v(xtop.xrdiv.xfall.c0)=0 v(xtop.xrdiv.xfall.d1)=0
.nodeset v(xtop.xrdiv.xfall.c1)=0 v(xtop.xrdiv.xfall.d2)={vdd} v(xtop.xrdiv.xfall.dec2)=0
.nodeset v(xtop.xrdiv.xfall.nc2)={vdd} v(xtop.xrdiv.xfall.c2)=0 v(xtop.xrdiv.xfall.q)=0
* clock switch
.nodeset v(xtop.xrdiv.xsw.nrun)={vdd} v(xtop.xrdiv.xsw.nsel_b)={vdd} v(xtop.xrdiv.xsw.na)={vdd}
.nodeset v(xtop.xrdiv.xsw.nb)={vdd} v(xtop.xrdiv.xsw.en_b)=0 v(xtop.xrdiv.xsw.en_a)=0
.nodeset v(xtop.xrdiv.xsw.ga_b)={vdd} v(xtop.xrdiv.xsw.gb_b)={vdd} v(xtop.xrdiv.xsw.off)=0
.nodeset v(xtop.xrdiv.xsw.still)={vdd} v(xtop.xrdiv.path_run)=0
* output buffer
.nodeset v(xtop.xrdiv.xbuf.ab)={vdd}
* rotating divider nets
.nodeset v(xtop.xrdiv.s0)={vdd} v(xtop.xrdiv.s1)=0 v(xtop.xrdiv.s2)=0 v(xtop.xrdiv.s3)=0 v(xtop.xrdiv.s4)=0
.nodeset v(xtop.xrdiv.s5)=0 v(xtop.xrdiv.s6)=0 v(xtop.xrdiv.s7)=0 v(xtop.xrdiv.mux_out)=0
.nodeset v(xtop.xrdiv.last)={vdd} v(xtop.xrdiv.nxa)={vdd} v(xtop.xrdiv.g0)={vdd} v(xtop.xrdiv.g1)=0
.nodeset v(xtop.xrdiv.g2)=0 v(xtop.xrdiv.g3)=0 v(xtop.xrdiv.div23)=0 v(xtop.xrdiv.rot_mode)=0
.nodeset v(xtop.xrdiv.rot_out)=0 v(xtop.xrdiv.fb_last)={vdd} v(xtop.xrdiv.fg0)={vdd} v(xtop.xrdiv.fg1)=0
.nodeset v(xtop.xrdiv.fg2)=0 v(xtop.xrdiv.fg3)=0 v(xtop.xrdiv.fb_mode)=0 v(xtop.xrdiv.fb_out)=0
.nodeset v(xtop.xrdiv.router_clk)=0

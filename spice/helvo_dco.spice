* ============================================================================
* helvo_dco.spice : digitally controlled oscillator, bias to phases
* ============================================================================

.subckt helvo_dco band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ prop en p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd vss
Xbias  band0 band1 band2 en nbias nfine nbase vdd vss helvo_bias
Xcdac  c0 c1 c2 c3 c4 c5 nbias nbase isum idump vdd vss helvo_cdac
Xfdac  f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop nfine isum idump vdd vss helvo_fdac
Xtune  isum idump en tunep tunen vdd_dco vss helvo_tune
Xring  tunep tunen en p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vss helvo_ring
Cw_isum isum vss 20f  $ wire load, estimate
Cw_idump idump vss 20f  $ wire load, estimate

* ring routes
* The drawn ring can't hold ideal capacitors, so the routes from its ports
* to the next stages are estimated here.
Cw_tunep tunep vss 10f  $ wire load, estimate
Cw_tunen tunen vss 10f  $ wire load, estimate
Cw_p0   p0   vss 5f   $ wire load, estimate
Cw_p1   p1   vss 5f   $ wire load, estimate
Cw_p2   p2   vss 5f   $ wire load, estimate
Cw_p3   p3   vss 5f   $ wire load, estimate
Cw_p4   p4   vss 5f   $ wire load, estimate
Cw_p5   p5   vss 5f   $ wire load, estimate
Cw_p6   p6   vss 5f   $ wire load, estimate
Cw_p7   p7   vss 5f   $ wire load, estimate
Cw_pdiv pdiv vss 10f  $ wire load, estimate
.ends helvo_dco

* ============================================================================
* helvo_top.spice : Helvo analog top, every block but the logic
* ============================================================================

* ---------------------------------------------------------------- loop core
.subckt helvo_core clk_ref bb_late dco_en div_run n_div0 n_div1 n_div2
+ band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop
+ p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd vss
Xdco   band0 band1 band2 c0 c1 c2 c3 c4 c5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+      f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+      prop dco_en p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd vss helvo_dco
Xfbdiv pdiv n_div0 n_div1 n_div2 div_run div vdd vss helvo_fbdiv
Xpfd   clk_ref div div_run bb_late vdd vss helvo_pfd
Cw_div    div        vss  4f     $ wire load, estimate
Cw_ref    clk_ref    vss  8f     $ wire load, estimate
Cw_bb     bb_late    vss  4f     $ wire load, estimate
.ends helvo_core

* ---------------------------------------------------------------- top
.subckt helvo_top clk_ref bb_late dco_en div_run out_run n_div0 n_div1 n_div2
+ band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ level0 level1 clk_router vdd_dco vdd vss
Xcore  clk_ref bb_late dco_en div_run n_div0 n_div1 n_div2 band0 band1 band2
+      c0 c1 c2 c3 c4 c5
+      f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+      f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop
+      p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd vss helvo_core
Xrdiv  p0 p1 p2 p3 p4 p5 p6 p7 pdiv out_run dco_en level0 level1
+      w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+      w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+      clk_router vdd vss helvo_rdiv
.ends helvo_top

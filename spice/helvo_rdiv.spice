* ============================================================================
* helvo_rdiv.spice : phase-rotating divider, fallback and output buffer
* ============================================================================

* Ports: the eight DCO phases p0..p7, the divider phase pdiv, out_run,
* dco_en, the router's level0 and level1, the four ratio words w0..w31
* (word k in bits 8k..8k+7), the buffered router clock clk_out, then vdd
* and vss. out_run stops the router clock through the clock switch, which
* holds the dividers in run (path_run) until its output gate has closed
* after a whole high time. Its release is taken without a synchroniser,
* because every state that it can leave is a legal one.
.subckt helvo_rdiv p0 p1 p2 p3 p4 p5 p6 p7 pdiv out_run dco_en level0 level1
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ clk_out vdd vss

* ------------------------------------------------------------- rotating path
Xpmux  p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7 mux_out vdd vss helvo_pmux
Xrot   mux_out path_run last nxa g0 g1 g2 g3
+      w0 w1 w2 w3 w4
+      w8 w9 w10 w11 w12
+      w16 w17 w18 w19 w20
+      w24 w25 w26 w27 w28
+      s0 s1 s2 s3 s4 s5 s6 s7 vdd vss helvo_rotator
Xd23   mux_out path_run g0 g1 g2 g3 w6 w14 w22 w30 div23 nxa vdd vss helvo_div23
Xeven  div23 path_run level0 level1
+      vss vss vss vss w5 w13 w21 w29 vss vss vss vss
+      w7 w15 w23 w31
+      rot_out last g0 g1 g2 g3 rot_mode vdd vss helvo_evendiv

* ------------------------------------------------------------- fallback path
Xfall  pdiv path_run level0 level1
+      w0 w8 w16 w24
+      w1 w9 w17 w25
+      w2 w10 w18 w26
+      w7 w15 w23 w31
+      fb_out fb_last fg0 fg1 fg2 fg3 fb_mode vdd vss helvo_evendiv

* ------------------------------------------------------------- output
Xsw    rot_out fb_out rot_mode fb_mode out_run dco_en router_clk path_run vdd vss helvo_clksw
Xbuf   router_clk clk_out vdd vss helvo_outbuf

Cw_mux  mux_out vss 5f  $ wire load, estimate
Cw_rclk router_clk vss 5f  $ wire load, estimate
Cw_run  path_run vss 5f  $ wire load, estimate
Cw_s0   s0 vss 3f  $ wire load, estimate
Cw_s1   s1 vss 3f  $ wire load, estimate
Cw_s2   s2 vss 3f  $ wire load, estimate
Cw_s3   s3 vss 3f  $ wire load, estimate
Cw_s4   s4 vss 3f  $ wire load, estimate
Cw_s5   s5 vss 3f  $ wire load, estimate
Cw_s6   s6 vss 3f  $ wire load, estimate
Cw_s7   s7 vss 3f  $ wire load, estimate
Cw_g0   g0 vss 2f  $ wire load, estimate
Cw_g1   g1 vss 2f  $ wire load, estimate
Cw_g2   g2 vss 2f  $ wire load, estimate
Cw_g3   g3 vss 2f  $ wire load, estimate
.ends helvo_rdiv

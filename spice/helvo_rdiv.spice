* ============================================================================
* helvo_rdiv.spice : phase-rotating divider, fallback and output buffer
* ============================================================================

* Ports: the eight DCO phases p0..p7, the divider phase pdiv, out_run, the
* router's level0 and level1, the four ratio words w0..w31 (word k in bits
* 8k..8k+7), the buffered router clock clk_out, then vdd and vss.
.subckt helvo_rdiv p0 p1 p2 p3 p4 p5 p6 p7 pdiv out_run level0 level1
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 
+ clk_out vdd vss

* ------------------------------------------------------------- rotating path
Xpmux  p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7 out_run mux_out vdd vss helvo_pmux
Xrot   mux_out wq4 wq0 wq1 wq2 wq3 j0 mlast run s0 s1 s2 s3 s4 s5 s6 s7 vdd vss helvo_rotator
Xd23   mux_out wq6 out_run run div23 j0 vdd vss helvo_div23
Xeven  div23 run level0 level1
+      w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 
+      rot_out mlast wq0 wq1 wq2 wq3 wq4 wq5 wq6 wq7 vdd vss helvo_evendiv

* ------------------------------------------------------------- fallback path
Xfall  pdiv run level0 level1
+      w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 
+      fb_out fb_last fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 vdd vss helvo_evendiv

* ------------------------------------------------------------- output
Xsw    rot_out fb_out wq7 run router_clk vdd vss helvo_clksw
Xbuf   router_clk clk_out vdd vss helvo_outbuf

Cw_mux  mux_out vss 5f  $ wire load, estimate
Cw_rclk router_clk vss 5f  $ wire load, estimate
.ends helvo_rdiv

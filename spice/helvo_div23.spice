* ============================================================================
* helvo_div23.spice : divide-by-2-or-3 of the mux output
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_div23_inv a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_div23_inv

.subckt helvo_div23_invx4 a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
.ends helvo_div23_invx4

.subckt helvo_div23_nand2 a b y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  n1   b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_div23_nand2

.subckt helvo_div23_nand3 a b c y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpc  y    c    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMnb  n1   b    n2   vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMnc  n2   c    vss  vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
.ends helvo_div23_nand3

* Dynamic flip-flop for a free-running clock. The output is the
* complement of d and floats while clk is low.
.subckt helvo_div23_tspc d clk qb vdd vss
XMp1  n1   d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp2  x    clk  n1   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn1  x    d    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMp3  y    clk  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn2  y    x    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn3  n2   clk  vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp4  qb   y    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMn4  qb   clk  n3   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn5  n3   y    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_div23_tspc

* -------------------------------------------------------------------- divider
.subckt helvo_div23 clk d3 out_run run div_out j0 vdd vss
* --------------------------------------------------------- falling-edge clock
Xck0           clk     ck0 vdd vss helvo_div23_inv
Xck1           ck0     ckb vdd vss helvo_div23_invx4
Xck2           ckb     ck vdd vss helvo_div23_invx4

* ----------------------------------------------------------- run synchroniser
Xff_s1         out_run ck      ra vdd vss helvo_div23_tspc
Xff_s2         ra      ck      rs vdd vss helvo_div23_tspc
Xrunb          rs      run_b vdd vss helvo_div23_inv
Xrun           run_b   run vdd vss helvo_div23_invx4

* ------------------------------------------------------------ count by 2 or 3
* States a b: 00 -> 10 -> 00, or 00 -> 10 -> 01 -> 00 with d3 set. It
* keeps dividing by 2 in reset, so the even divider behind it is clocked
* into its own reset state.
Xdb            run     a       d3      db vdd vss helvo_div23_nand3
Xff_a          j0_b    ck      ad vdd vss helvo_div23_tspc
Xff_b          db      ck      bd vdd vss helvo_div23_tspc
Xab            ad      a_b vdd vss helvo_div23_inv
Xa             a_b     a vdd vss helvo_div23_inv
Xbb            bd      b_b vdd vss helvo_div23_inv
Xj0b           a_b     b_b     j0_b vdd vss helvo_div23_nand2
Xj0            j0_b    j0 vdd vss helvo_div23_inv
Xout           a_b     div_out vdd vss helvo_div23_inv
.ends helvo_div23


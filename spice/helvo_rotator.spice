* ============================================================================
* helvo_rotator.spice : one-hot 8-bit phase select rotator
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_rotator_inv a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_rotator_inv

.subckt helvo_rotator_invx4 a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
.ends helvo_rotator_invx4

.subckt helvo_rotator_invx8 a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=6.72 l=0.15 ad=1.949 as=1.949 pd=14.02 ps=14.02 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m=1
.ends helvo_rotator_invx8

.subckt helvo_rotator_nand2 a b y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  n1   b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_rotator_nand2

.subckt helvo_rotator_nand3 a b c y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpc  y    c    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMnb  n1   b    n2   vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMnc  n2   c    vss  vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
.ends helvo_rotator_nand3

.subckt helvo_rotator_nand4 a b c d y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpc  y    c    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpd  y    d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMnb  n1   b    n2   vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMnc  n2   c    n3   vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMnd  n3   d    vss  vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
.ends helvo_rotator_nand4

.subckt helvo_rotator_nor3 a b c y vdd vss
XMpa  n1   a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=1
XMpb  n2   b    n1   vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=1
XMpc  y    c    n2   vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=1
XMna  y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnb  y    b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnc  y    c    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_rotator_nor3

.subckt helvo_rotator_aoi21 a b c y vdd vss
XMpa  n1   a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpb  n1   b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpc  y    c    n1   vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMna  y    a    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  n2   b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnc  y    c    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_rotator_aoi21

.subckt helvo_rotator_oai21 a b c y vdd vss
XMpa  n1   a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpb  y    b    n1   vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpc  y    c    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  y    b    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnc  n2   c    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_rotator_oai21

.subckt helvo_rotator_oai31 a b c d y vdd vss
XMpa  n1   a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=1
XMpb  n2   b    n1   vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=1
XMpc  y    c    n2   vdd  sky130_fd_pr__pfet_01v8      w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 m=1
XMpd  y    d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n3   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  y    b    n3   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnc  y    c    n3   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnd  n3   d    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_rotator_oai31

.subckt helvo_rotator_tg a y en enb vdd vss
XMn   y    en   a    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMp   y    enb  a    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_rotator_tg

* Dynamic flip-flop for a free-running clock. The output is the
* complement of d and floats while clk is low.
.subckt helvo_rotator_tspc d clk qb vdd vss
XMp1  n1   d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp2  x    clk  n1   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn1  x    d    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMp3  y    clk  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn2  y    x    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn3  n2   clk  vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp4  qb   y    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMn4  qb   clk  n3   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn5  n3   y    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_rotator_tspc

.subckt helvo_rotator_tspcf d clk qb vdd vss
XMp1  n1   d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp2  x    clk  n1   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn1  x    d    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMp3  y    clk  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn2  y    x    n2   vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn3  n2   clk  vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp4  qb   y    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMn4  qb   clk  n3   vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMn5  n3   y    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
.ends helvo_rotator_tspcf

* -------------------------------------------------------------------- rotator
.subckt helvo_rotator clk fwd q0 q1 q2 q3 last_a last_b run s0 s1 s2 s3 s4 s5 s6 s7 vdd vss
* ----------------------------------------------------------------- step clock
* Forward steps are taken on the rising edge of the mux output and reverse
* steps on its falling edge, so every new select bit is settled before its
* phase falls and is retimed in the multiplexer.
Xfwdb          fwd     fwd_b vdd vss helvo_rotator_inv
Xclkb          clk     clk_b vdd vss helvo_rotator_invx4
Xtgf           clk_b   nc      fwd     fwd_b vdd vss helvo_rotator_tg
Xtgr           clk     nc      fwd_b   fwd vdd vss helvo_rotator_tg
Xnclk          nc      nclk vdd vss helvo_rotator_invx8

* ------------------------------------------------------- remaining step count
* rem is loaded with |d| on the last mux cycle of a half period, then
* drops by two per cycle, and by one when only one eighth is left.
Xrunb          run     run_b vdd vss helvo_rotator_inv
Xloadb         last_a  last_b  load_b vdd vss helvo_rotator_nand2
Xld            load_b  run     ld vdd vss helvo_rotator_nand2
Xldb           ld      ld_b vdd vss helvo_rotator_inv
Xqb0           q0      qb0 vdd vss helvo_rotator_inv
Xqb1           q1      qb1 vdd vss helvo_rotator_inv
Xqb2           q2      qb2 vdd vss helvo_rotator_inv

Xdec2          r2      r1      r3      dec2_b vdd vss helvo_rotator_aoi21
Xdec1          r2      r3      r1_b    dec1_b vdd vss helvo_rotator_oai21
Xdec0          r1      r2      r3      r0      dec0_b vdd vss helvo_rotator_oai31

Xdr3           ld      q3      dr3 vdd vss helvo_rotator_nand2
Xtql0          qb0     dr0     ld      ld_b vdd vss helvo_rotator_tg
Xtqd0          dec0_b  dr0     ld_b    ld vdd vss helvo_rotator_tg
Xtql1          qb1     dr1     ld      ld_b vdd vss helvo_rotator_tg
Xtqd1          dec1_b  dr1     ld_b    ld vdd vss helvo_rotator_tg
Xtql2          qb2     dr2     ld      ld_b vdd vss helvo_rotator_tg
Xtqd2          dec2_b  dr2     ld_b    ld vdd vss helvo_rotator_tg

Xff_r0         dr0     nclk    rd0 vdd vss helvo_rotator_tspc
Xrb0           rd0     r0_b vdd vss helvo_rotator_inv
Xr0            r0_b    r0 vdd vss helvo_rotator_inv
Xff_r1         dr1     nclk    rd1 vdd vss helvo_rotator_tspc
Xrb1           rd1     r1_b vdd vss helvo_rotator_inv
Xr1            r1_b    r1 vdd vss helvo_rotator_inv
Xff_r2         dr2     nclk    rd2 vdd vss helvo_rotator_tspc
Xrb2           rd2     r2_b vdd vss helvo_rotator_inv
Xr2            r2_b    r2 vdd vss helvo_rotator_inv
Xff_r3         dr3     nclk    rd3 vdd vss helvo_rotator_tspc
Xrb3           rd3     r3_b vdd vss helvo_rotator_inv
Xr3            r3_b    r3 vdd vss helvo_rotator_inv

* ---------------------------------------------------------------- step decode
Xone           r1      r2      r3      one vdd vss helvo_rotator_nor3
Xtwo           one     two vdd vss helvo_rotator_inv
Xhb            run     one     r0_b    h_b vdd vss helvo_rotator_nand3
Xf1b           run     fwd     r0      one     f1_b vdd vss helvo_rotator_nand4
Xf2b           run     fwd     two     f2_b vdd vss helvo_rotator_nand3
Xb1b           run     fwd_b   r0      one     b1_b vdd vss helvo_rotator_nand4
Xb2b           run     fwd_b   two     b2_b vdd vss helvo_rotator_nand3
Xh             h_b     h vdd vss helvo_rotator_inv
Xf1            f1_b    f1 vdd vss helvo_rotator_inv
Xf2            f2_b    f2 vdd vss helvo_rotator_inv
Xb1            b1_b    b1 vdd vss helvo_rotator_inv
Xb2            b2_b    b2 vdd vss helvo_rotator_inv

* ---------------------------------------------------- one-hot select register
* The d node carries the complement of the next select bit. In reset every
* transmission gate is off and one pull device sets bit 0 alone.
Xth0           nb0     nd0     h       h_b vdd vss helvo_rotator_tg
Xtf10          nb7     nd0     f1      f1_b vdd vss helvo_rotator_tg
Xtf20          nb6     nd0     f2      f2_b vdd vss helvo_rotator_tg
Xtb10          nb1     nd0     b1      b1_b vdd vss helvo_rotator_tg
Xtb20          nb2     nd0     b2      b2_b vdd vss helvo_rotator_tg
XMrst0 nd0  run_b vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xth1           nb1     nd1     h       h_b vdd vss helvo_rotator_tg
Xtf11          nb0     nd1     f1      f1_b vdd vss helvo_rotator_tg
Xtf21          nb7     nd1     f2      f2_b vdd vss helvo_rotator_tg
Xtb11          nb2     nd1     b1      b1_b vdd vss helvo_rotator_tg
Xtb21          nb3     nd1     b2      b2_b vdd vss helvo_rotator_tg
XMrst1 nd1  run  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xth2           nb2     nd2     h       h_b vdd vss helvo_rotator_tg
Xtf12          nb1     nd2     f1      f1_b vdd vss helvo_rotator_tg
Xtf22          nb0     nd2     f2      f2_b vdd vss helvo_rotator_tg
Xtb12          nb3     nd2     b1      b1_b vdd vss helvo_rotator_tg
Xtb22          nb4     nd2     b2      b2_b vdd vss helvo_rotator_tg
XMrst2 nd2  run  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xth3           nb3     nd3     h       h_b vdd vss helvo_rotator_tg
Xtf13          nb2     nd3     f1      f1_b vdd vss helvo_rotator_tg
Xtf23          nb1     nd3     f2      f2_b vdd vss helvo_rotator_tg
Xtb13          nb4     nd3     b1      b1_b vdd vss helvo_rotator_tg
Xtb23          nb5     nd3     b2      b2_b vdd vss helvo_rotator_tg
XMrst3 nd3  run  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xth4           nb4     nd4     h       h_b vdd vss helvo_rotator_tg
Xtf14          nb3     nd4     f1      f1_b vdd vss helvo_rotator_tg
Xtf24          nb2     nd4     f2      f2_b vdd vss helvo_rotator_tg
Xtb14          nb5     nd4     b1      b1_b vdd vss helvo_rotator_tg
Xtb24          nb6     nd4     b2      b2_b vdd vss helvo_rotator_tg
XMrst4 nd4  run  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xth5           nb5     nd5     h       h_b vdd vss helvo_rotator_tg
Xtf15          nb4     nd5     f1      f1_b vdd vss helvo_rotator_tg
Xtf25          nb3     nd5     f2      f2_b vdd vss helvo_rotator_tg
Xtb15          nb6     nd5     b1      b1_b vdd vss helvo_rotator_tg
Xtb25          nb7     nd5     b2      b2_b vdd vss helvo_rotator_tg
XMrst5 nd5  run  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xth6           nb6     nd6     h       h_b vdd vss helvo_rotator_tg
Xtf16          nb5     nd6     f1      f1_b vdd vss helvo_rotator_tg
Xtf26          nb4     nd6     f2      f2_b vdd vss helvo_rotator_tg
Xtb16          nb7     nd6     b1      b1_b vdd vss helvo_rotator_tg
Xtb26          nb0     nd6     b2      b2_b vdd vss helvo_rotator_tg
XMrst6 nd6  run  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xth7           nb7     nd7     h       h_b vdd vss helvo_rotator_tg
Xtf17          nb6     nd7     f1      f1_b vdd vss helvo_rotator_tg
Xtf27          nb5     nd7     f2      f2_b vdd vss helvo_rotator_tg
Xtb17          nb0     nd7     b1      b1_b vdd vss helvo_rotator_tg
Xtb27          nb1     nd7     b2      b2_b vdd vss helvo_rotator_tg
XMrst7 nd7  run  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

Xff_n0         nd0     nclk    s0 vdd vss helvo_rotator_tspcf
Xff_n1         nd1     nclk    s1 vdd vss helvo_rotator_tspcf
Xff_n2         nd2     nclk    s2 vdd vss helvo_rotator_tspcf
Xff_n3         nd3     nclk    s3 vdd vss helvo_rotator_tspcf
Xff_n4         nd4     nclk    s4 vdd vss helvo_rotator_tspcf
Xff_n5         nd5     nclk    s5 vdd vss helvo_rotator_tspcf
Xff_n6         nd6     nclk    s6 vdd vss helvo_rotator_tspcf
Xff_n7         nd7     nclk    s7 vdd vss helvo_rotator_tspcf

Xnb0           s0      nb0 vdd vss helvo_rotator_inv
Xnb1           s1      nb1 vdd vss helvo_rotator_inv
Xnb2           s2      nb2 vdd vss helvo_rotator_inv
Xnb3           s3      nb3 vdd vss helvo_rotator_inv
Xnb4           s4      nb4 vdd vss helvo_rotator_inv
Xnb5           s5      nb5 vdd vss helvo_rotator_inv
Xnb6           s6      nb6 vdd vss helvo_rotator_inv
Xnb7           s7      nb7 vdd vss helvo_rotator_inv
.ends helvo_rotator


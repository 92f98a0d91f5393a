* ============================================================================
* helvo_evendiv.spice : even divider by 2M with ratio synchroniser
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_evendiv_inv a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_evendiv_inv

.subckt helvo_evendiv_invx4 a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
.ends helvo_evendiv_invx4

.subckt helvo_evendiv_nand2 a b y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  n1   b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_evendiv_nand2

.subckt helvo_evendiv_nand3 a b c y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpc  y    c    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMnb  n1   b    n2   vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMnc  n2   c    vss  vss  sky130_fd_pr__nfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
.ends helvo_evendiv_nand3

.subckt helvo_evendiv_nor2 a b y vdd vss
XMpa  n1   a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpb  y    b    n1   vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMna  y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnb  y    b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_evendiv_nor2

.subckt helvo_evendiv_aoi21 a b c y vdd vss
XMpa  n1   a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpb  n1   b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpc  y    c    n1   vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMna  y    a    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  n2   b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnc  y    c    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_evendiv_aoi21

.subckt helvo_evendiv_tg a y en enb vdd vss
XMn   y    en   a    vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMp   y    enb  a    vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_evendiv_tg

* Dynamic flip-flop for a free-running clock. The output is the
* complement of d and floats while clk is low.
.subckt helvo_evendiv_tspc d clk qb vdd vss
XMp1  n1   d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp2  x    clk  n1   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn1  x    d    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMp3  y    clk  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn2  y    x    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn3  n2   clk  vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp4  qb   y    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMn4  qb   clk  n3   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn5  n3   y    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_evendiv_tspc

* -------------------------------------------------------------------- divider
.subckt helvo_evendiv clk run level0 level1 w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13
+ w14 w15 w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31 out last wq0 wq1
+ wq2 wq3 wq4 wq5 wq6 wq7 vdd vss
Xck0           clk     ck0 vdd vss helvo_evendiv_inv
Xck1           ck0     ck vdd vss helvo_evendiv_invx4
Xrunb          run     run_b vdd vss helvo_evendiv_inv

* ------------------------------------------------------------- level register
* level is taken on the clock edge that raises the output, and follows
* level while the divider is held in reset.
Xtakeb         eq      out_b   run_b   take_b vdd vss helvo_evendiv_aoi21
Xtake          take_b  take vdd vss helvo_evendiv_inv
Xlvb0          level0  lvb0 vdd vss helvo_evendiv_inv
Xtl0           lvb0    dl0     take    take_b vdd vss helvo_evendiv_tg
Xth0           l0_b    dl0     take_b  take vdd vss helvo_evendiv_tg
Xff_l0         dl0     ck      ld0 vdd vss helvo_evendiv_tspc
Xlb0           ld0     l0_b vdd vss helvo_evendiv_inv
Xl0            l0_b    l0 vdd vss helvo_evendiv_inv
Xlvb1          level1  lvb1 vdd vss helvo_evendiv_inv
Xtl1           lvb1    dl1     take    take_b vdd vss helvo_evendiv_tg
Xth1           l1_b    dl1     take_b  take vdd vss helvo_evendiv_tg
Xff_l1         dl1     ck      ld1 vdd vss helvo_evendiv_tspc
Xlb1           ld1     l1_b vdd vss helvo_evendiv_inv
Xl1            l1_b    l1 vdd vss helvo_evendiv_inv

* ---------------------------------------------------------------- word select
Xg0            l1      l0      g0 vdd vss helvo_evendiv_nor2
Xg1            l1      l0_b    g1 vdd vss helvo_evendiv_nor2
Xg2            l1_b    l0      g2 vdd vss helvo_evendiv_nor2
Xg3            l1_b    l0_b    g3 vdd vss helvo_evendiv_nor2

* The words are static while they can be selected, so plain NMOS pass
* gates serve, and a weak PMOS restores the high level.
XMw00 wm0  g0   w0   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw01 wm0  g1   w8   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw02 wm0  g2   w16  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw03 wm0  g3   w24  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk0  wm0  wb0  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb0           wm0     wb0 vdd vss helvo_evendiv_inv
Xwq0           wb0     wq0 vdd vss helvo_evendiv_inv
XMw10 wm1  g0   w1   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw11 wm1  g1   w9   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw12 wm1  g2   w17  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw13 wm1  g3   w25  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk1  wm1  wb1  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb1           wm1     wb1 vdd vss helvo_evendiv_inv
Xwq1           wb1     wq1 vdd vss helvo_evendiv_inv
XMw20 wm2  g0   w2   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw21 wm2  g1   w10  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw22 wm2  g2   w18  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw23 wm2  g3   w26  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk2  wm2  wb2  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb2           wm2     wb2 vdd vss helvo_evendiv_inv
Xwq2           wb2     wq2 vdd vss helvo_evendiv_inv
XMw30 wm3  g0   w3   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw31 wm3  g1   w11  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw32 wm3  g2   w19  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw33 wm3  g3   w27  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk3  wm3  wb3  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb3           wm3     wb3 vdd vss helvo_evendiv_inv
Xwq3           wb3     wq3 vdd vss helvo_evendiv_inv
XMw40 wm4  g0   w4   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw41 wm4  g1   w12  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw42 wm4  g2   w20  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw43 wm4  g3   w28  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk4  wm4  wb4  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb4           wm4     wb4 vdd vss helvo_evendiv_inv
Xwq4           wb4     wq4 vdd vss helvo_evendiv_inv
XMw50 wm5  g0   w5   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw51 wm5  g1   w13  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw52 wm5  g2   w21  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw53 wm5  g3   w29  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk5  wm5  wb5  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb5           wm5     wb5 vdd vss helvo_evendiv_inv
Xwq5           wb5     wq5 vdd vss helvo_evendiv_inv
XMw60 wm6  g0   w6   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw61 wm6  g1   w14  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw62 wm6  g2   w22  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw63 wm6  g3   w30  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk6  wm6  wb6  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb6           wm6     wb6 vdd vss helvo_evendiv_inv
Xwq6           wb6     wq6 vdd vss helvo_evendiv_inv
XMw70 wm7  g0   w7   vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw71 wm7  g1   w15  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw72 wm7  g2   w23  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMw73 wm7  g3   w31  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMk7  wm7  wb7  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
Xwb7           wm7     wb7 vdd vss helvo_evendiv_inv
Xwq7           wb7     wq7 vdd vss helvo_evendiv_inv

* --------------------------------------------------------- half-period length
* M is bits 2..0 of a fallback word, else 1 or 2 from bit 5.
Xtm0a          wq0     mm0     wq7     wb7 vdd vss helvo_evendiv_tg
Xtm0b          wb5     mm0     wb7     wq7 vdd vss helvo_evendiv_tg
Xtm1a          wq1     mm1     wq7     wb7 vdd vss helvo_evendiv_tg
Xtm1b          wq5     mm1     wb7     wq7 vdd vss helvo_evendiv_tg
Xmm2b          wq7     wq2     mm2_b vdd vss helvo_evendiv_nand2
Xmm0b          mm0     mm0_b vdd vss helvo_evendiv_inv
Xmm1b          mm1     mm1_b vdd vss helvo_evendiv_inv
Xmm2           mm2_b   mm2 vdd vss helvo_evendiv_inv

* eq is asserted when the count m equals M
Xte0a          m0      e0      mm0     mm0_b vdd vss helvo_evendiv_tg
Xte0b          m0_b    e0      mm0_b   mm0 vdd vss helvo_evendiv_tg
Xte1a          m1      e1      mm1     mm1_b vdd vss helvo_evendiv_tg
Xte1b          m1_b    e1      mm1_b   mm1 vdd vss helvo_evendiv_tg
Xte2a          m2      e2      mm2     mm2_b vdd vss helvo_evendiv_tg
Xte2b          m2_b    e2      mm2_b   mm2 vdd vss helvo_evendiv_tg
Xeqb           e0      e1      e2      eq_b vdd vss helvo_evendiv_nand3
Xeq            eq_b    eq vdd vss helvo_evendiv_inv
Xlast          eq_b    last vdd vss helvo_evendiv_inv

* -------------------------------------------------------- counter from 1 to M
* Bit 0 is stored inverted, so reset gives m = 1.
Xdm0           run     eq_b    m0      dm0 vdd vss helvo_evendiv_nand3
Xff_m0         dm0     ck      md0 vdd vss helvo_evendiv_tspc
Xm0            md0     m0 vdd vss helvo_evendiv_inv
Xm0b           m0      m0_b vdd vss helvo_evendiv_inv

Xtx1a          m1      x1      m0_b    m0 vdd vss helvo_evendiv_tg
Xtx1b          m1_b    x1      m0      m0_b vdd vss helvo_evendiv_tg
Xdm1           run     eq_b    x1      dm1 vdd vss helvo_evendiv_nand3
Xff_m1         dm1     ck      md1 vdd vss helvo_evendiv_tspc
Xm1b           md1     m1_b vdd vss helvo_evendiv_inv
Xm1            m1_b    m1 vdd vss helvo_evendiv_inv

Xc2b           m1      m0      c2_b vdd vss helvo_evendiv_nand2
Xc2            c2_b    c2 vdd vss helvo_evendiv_inv
Xtx2a          m2      x2      c2_b    c2 vdd vss helvo_evendiv_tg
Xtx2b          m2_b    x2      c2      c2_b vdd vss helvo_evendiv_tg
Xdm2           run     eq_b    x2      dm2 vdd vss helvo_evendiv_nand3
Xff_m2         dm2     ck      md2 vdd vss helvo_evendiv_tspc
Xm2b           md2     m2_b vdd vss helvo_evendiv_inv
Xm2            m2_b    m2 vdd vss helvo_evendiv_inv

* -------------------------------------------------------------- output toggle
Xtxoa          out_s   xo      eq_b    eq vdd vss helvo_evendiv_tg
Xtxob          out_b   xo      eq      eq_b vdd vss helvo_evendiv_tg
Xdout          run     xo      dout vdd vss helvo_evendiv_nand2
Xff_o          dout    ck      od vdd vss helvo_evendiv_tspc
Xoutb          od      out_b vdd vss helvo_evendiv_inv
Xouts          out_b   out_s vdd vss helvo_evendiv_inv
Xout           out_b   out vdd vss helvo_evendiv_inv
.ends helvo_evendiv


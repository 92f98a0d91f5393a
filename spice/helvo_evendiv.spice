* ============================================================================
* helvo_evendiv.spice : even divider by 2M with ratio synchroniser
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_evendiv_inv a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ twice the NMOS for equal edges
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_evendiv_inv

.subckt helvo_evendiv_invx2 a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ drives the clock switch
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ half the PMOS
.ends helvo_evendiv_invx2

.subckt helvo_evendiv_invx3 a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62  m=1  $ drives four clock inputs
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ half the PMOS
.ends helvo_evendiv_invx3

.subckt helvo_evendiv_nor2 a b y vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpb  y     b     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMna  y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnb  y     b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_evendiv_nor2

.subckt helvo_evendiv_aoi21 a b c y vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpb  n1    b     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpc  y     c     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMna  y     a     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMnb  n2    b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMnc  y     c     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_evendiv_aoi21

.subckt helvo_evendiv_tg a y en enb vdd vss
XMn   y     en    a     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, drives one gate
XMp   y     enb   a     vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ matches the NMOS
.ends helvo_evendiv_tg

* Rising-edge dynamic flip-flop. The output is the complement of d and
* floats while clk is low.
.subckt helvo_evendiv_tspc d clk qb vdd vss
XMp1  n1    d     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage, ratioed against XMn2
XMp2  x     clk   n1    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMn1  x     d     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMp3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ precharge
XMn2  y     x     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn3  n2    clk   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMp4  qb    y     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ output pull-up, drives a few gates
XMn4  qb    clk   n3    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn5  n3    y     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
.ends helvo_evendiv_tspc

* As the flip-flop above with a NAND input stage, so qb = !(d & run).
.subckt helvo_evendiv_tspcr d run clk qb vdd vss
XMp1  n1    d     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMp1r n1    run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMp2  x     clk   n1    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMn1  x     d     n0    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn1r n0    run   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMp3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ precharge
XMn2  y     x     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn3  n2    clk   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMp4  qb    y     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ output pull-up, drives a few gates
XMn4  qb    clk   n3    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn5  n3    y     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
.ends helvo_evendiv_tspcr

* One bit of the selected ratio word. The words are static while they
* can be selected, so NMOS pass devices serve, and a weak PMOS restores
* the high level. The pass devices bring the high level only to about
* 0.8 V at ss and 125 C, so the inverter that turns the keeper on has a
* low threshold.
.subckt helvo_evendiv_sel g0 g1 g2 g3 w0 w1 w2 w3 q qb vdd vss
XMw0  q     g0    w0    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw1  q     g1    w1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw2  q     g2    w2    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw3  q     g3    w3    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMk   q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ weak keeper, loses to a pass device
XMp   qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, for a low threshold
XMn   qb    q     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ flips at the pass device's high level
.ends helvo_evendiv_sel

* -------------------------------------------------------------------- divider
.subckt helvo_evendiv clk run level0 level1
+ u0 u1 u2 u3 v0 v1 v2 v3 x0 x1 x2 x3 e0 e1 e2 e3
+ out last g0 g1 g2 g3 mode vdd vss
* Word K gives M in bits xK vK uK and the mode in eK. M of 0 or 1 both
* divide by 2.
Xck0           clk     ckb      vdd vss helvo_evendiv_inv
Xck1           ckb     ck       vdd vss helvo_evendiv_invx3

* ------------------------------------------------------------- level register
* The level is taken on the clock edge that raises the output, and the
* word it selects is loaded at the next toggle, half an output cycle
* later. The register follows the level in reset, so that one word is
* selected before the counter first loads.
Xrunb          run     nrun     vdd vss helvo_evendiv_inv
Xtakeb         last    nq      nrun    take_b   vdd vss helvo_evendiv_aoi21
Xtake          take_b  take     vdd vss helvo_evendiv_inv
Xtn0           level0  dl0     take    take_b   vdd vss helvo_evendiv_tg
Xth0           l0      dl0     take_b  take     vdd vss helvo_evendiv_tg
Xff_l0         dl0     ck      nl0      vdd vss helvo_evendiv_tspc
Xtn1           level1  dl1     take    take_b   vdd vss helvo_evendiv_tg
Xth1           l1      dl1     take_b  take     vdd vss helvo_evendiv_tg
Xff_l1         dl1     ck      nl1      vdd vss helvo_evendiv_tspc
Xl0            nl0     l0       vdd vss helvo_evendiv_inv
Xl1            nl1     l1       vdd vss helvo_evendiv_inv
Xg0            l1      l0      g0       vdd vss helvo_evendiv_nor2
Xg1            l1      nl0     g1       vdd vss helvo_evendiv_nor2
Xg2            nl1     l0      g2       vdd vss helvo_evendiv_nor2
Xg3            nl1     nl0     g3       vdd vss helvo_evendiv_nor2

* ---------------------------------------------------------------- word select
Xm0            g0      g1      g2      g3      u0      u1      u2      u3      m0      nm0      vdd vss helvo_evendiv_sel
Xm1            g0      g1      g2      g3      v0      v1      v2      v3      m1      nm1      vdd vss helvo_evendiv_sel
Xm2            g0      g1      g2      g3      x0      x1      x2      x3      m2      nm2      vdd vss helvo_evendiv_sel
Xmode          g0      g1      g2      g3      e0      e1      e2      e3      mode    nmode    vdd vss helvo_evendiv_sel

* --------------------------------------------------------------- down counter
* The count c is loaded with M at each toggle and counts down to 1.
* last is high while c is 1 or less, so the next clock toggles the
* output. Each bit's flip-flop holds its complement (nc).
Xtl0           m0      d0      last    nlast    vdd vss helvo_evendiv_tg
Xtd0           nc0     d0      nlast   last     vdd vss helvo_evendiv_tg
Xff_c0         d0      ck      nc0      vdd vss helvo_evendiv_tspc
Xc0            nc0     c0       vdd vss helvo_evendiv_inv
Xtl1           m1      d1      last    nlast    vdd vss helvo_evendiv_tg
Xtd1           dec1    d1      nlast   last     vdd vss helvo_evendiv_tg
Xff_c1         d1      ck      nc1      vdd vss helvo_evendiv_tspc
Xc1            nc1     c1       vdd vss helvo_evendiv_inv
Xtl2           m2      d2      last    nlast    vdd vss helvo_evendiv_tg
Xtd2           dec2    d2      nlast   last     vdd vss helvo_evendiv_tg
Xff_c2         d2      ck      nc2      vdd vss helvo_evendiv_tspc
Xc2            nc2     c2       vdd vss helvo_evendiv_inv

Xlast          c2      c1      last     vdd vss helvo_evendiv_nor2
Xnlast         last    nlast    vdd vss helvo_evendiv_inv
Xtx0           c1      dec1    c0      nc0      vdd vss helvo_evendiv_tg
Xtx1           nc1     dec1    nc0     c0       vdd vss helvo_evendiv_tg
Xdec2          nc1     nc0     nc2     dec2     vdd vss helvo_evendiv_aoi21

* -------------------------------------------------------------- output toggle
Xtt0           nq      dt      last    nlast    vdd vss helvo_evendiv_tg
Xtt1           q       dt      nlast   last     vdd vss helvo_evendiv_tg
Xff_t          dt      run     ck      nq       vdd vss helvo_evendiv_tspcr
Xq             nq      q        vdd vss helvo_evendiv_inv
Xout           nq      out      vdd vss helvo_evendiv_invx2

Cw_ck  ck vss 2f  $ wire load, estimate
.ends helvo_evendiv

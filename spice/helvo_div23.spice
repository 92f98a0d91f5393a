* ============================================================================
* helvo_div23.spice : divide-by-2-or-3 of the mux output
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_div23_inv a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ twice the NMOS for equal edges
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_div23_inv

.subckt helvo_div23_invx2 a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ drives the even divider's clock input
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ half the PMOS
.ends helvo_div23_invx2

.subckt helvo_div23_invx3 a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62  m=1  $ drives four clock inputs
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ half the PMOS
.ends helvo_div23_invx3

.subckt helvo_div23_nor2 a b y vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpb  y     b     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMna  y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnb  y     b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_div23_nor2

* Rising-edge dynamic flip-flop. The output is the complement of d and
* floats while clk is low.
.subckt helvo_div23_tspc d clk qb vdd vss
XMp1  n1    d     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage, ratioed against XMn2
XMp2  x     clk   n1    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMn1  x     d     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMp3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ precharge
XMn2  y     x     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn3  n2    clk   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMp4  qb    y     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ output pull-up, drives a few gates
XMn4  qb    clk   n3    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn5  n3    y     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
.ends helvo_div23_tspc

* As the flip-flop above with a NAND3 input stage, so qb = !(a & b & c).
.subckt helvo_div23_tspc3 a b c clk qb vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMpb  n1    b     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMpc  n1    c     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMp2  x     clk   n1    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMna  x     a     m1    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, tripled
XMnb  m1    b     m2    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, tripled
XMnc  m2    c     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, tripled
XMp3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ precharge
XMn2  y     x     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn3  n2    clk   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMp4  qb    y     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ output pull-up
XMn4  qb    clk   n3    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn5  n3    y     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
.ends helvo_div23_tspc3

* One bit of the selected ratio word. The words are static while they
* can be selected, so NMOS pass devices serve, and a weak PMOS restores
* the high level. The pass devices bring the high level only to about
* 0.8 V at ss and 125 C, so the inverter that turns the keeper on has a
* low threshold.
.subckt helvo_div23_sel g0 g1 g2 g3 w0 w1 w2 w3 q qb vdd vss
XMw0  q     g0    w0    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw1  q     g1    w1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw2  q     g2    w2    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw3  q     g3    w3    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMk   q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ weak keeper, loses to a pass device
XMp   qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, for a low threshold
XMn   qb    q     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ flips at the pass device's high level
.ends helvo_div23_sel

* -------------------------------------------------------------------- divider
.subckt helvo_div23 clk run g0 g1 g2 g3 w06 w16 w26 w36 div_out nxa vdd vss
Xck0           clk     ckb      vdd vss helvo_div23_inv
Xck1           ckb     ck       vdd vss helvo_div23_invx3

* -------------------------------------------------------------------- modulus
* Bit 6 of the selected word asks for a division by 3. The word changes
* once per output cycle, just after its rising edge.
Xd3            g0      g1      g2      g3      w06     w16     w26     w36     d3      nd3      vdd vss helvo_div23_sel

* ------------------------------------------------------------ count by 2 or 3
* States (a, b) run 10 -> 00 -> 10, or 10 -> 01 -> 00 -> 10 with d3 set,
* so a is high in the first cycle of each count. nxa, the next a, is
* high in the last cycle. Reset keeps the division by 2 running, which
* clocks the even divider behind it into its own reset state.
Xnxa           a       b       nxa      vdd vss helvo_div23_nor2
Xff_a          nxa     ck      na       vdd vss helvo_div23_tspc
Xff_b          a       d3      run     ck      nb       vdd vss helvo_div23_tspc3
Xa             na      a        vdd vss helvo_div23_inv
Xb             nb      b        vdd vss helvo_div23_inv
Xout           na      div_out  vdd vss helvo_div23_invx2

Cw_ck  ck vss 2f  $ wire load, estimate
.ends helvo_div23

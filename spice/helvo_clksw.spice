* ============================================================================
* helvo_clksw.spice : glitch-free clock switch, rotating path or fallback
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_clksw_inv a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ twice the NMOS for equal edges
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_clksw_inv

.subckt helvo_clksw_nand2 a b y vdd vss
XMpa  y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ parallel, drives the output buffer
XMpb  y     b     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ parallel, drives the output buffer
XMna  y     a     n1    vss  sky130_fd_pr__nfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series
XMnb  n1    b     vss   vss  sky130_fd_pr__nfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series
.ends helvo_clksw_nand2

* Rising-edge dynamic flip-flop with a NOR3 input stage and a reset, so
* q = !(a | b | c) after each edge, and q is held low while off is high.
.subckt helvo_clksw_ff a b c clk off q vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ four in series
XMpb  n0    b     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ four in series
XMpc  nc    c     n0    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ four in series
XMp2  x     clk   nc    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ four in series
XMna  x     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnb  x     b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnc  x     c     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMp3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ precharge
XMn2  y     x     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn3  n2    clk   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMp4  q     y     n4    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpr  n4    off   vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMn4  q     clk   n3    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn5  n3    y     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMnr  q     off   vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ reset only
.ends helvo_clksw_ff

.subckt helvo_clksw_nor3 a b c y vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, drives one inverter
XMpb  n0    b     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, drives one inverter
XMpc  y     c     n0    vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, drives one inverter
XMna  y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnb  y     b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnc  y     c     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_clksw_nor3

.subckt helvo_clksw_drv a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62  m=1  $ drives the run inputs of four dividers, about 40 fF
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ half the PMOS
.ends helvo_clksw_drv

* --------------------------------------------------------------------- switch
.subckt helvo_clksw a b sel_a sel_b run dco_en y path_run vdd vss
* a is the rotating path and b the fallback. sel_a and sel_b are the mode
* bits of the word each side has taken on its own clock. Each side is
* enabled on a falling edge of its own clock and only once the other side
* is disabled, so the switch waits for both clocks to be low. run is taken
* the same way, so the router clock stops after a whole high time, and the
* dividers run on through path_run until both sides are disabled. dco_en
* low clears both sides, since their clocks stop with the DCO.
Xrunb          run     nrun     vdd vss helvo_clksw_inv
Xoff           dco_en  off      vdd vss helvo_clksw_inv
Xselb          sel_b   nsel_b   vdd vss helvo_clksw_inv
Xna            a       na       vdd vss helvo_clksw_inv
Xnb            b       nb       vdd vss helvo_clksw_inv
Xff_a          sel_a   en_b    nrun    na      off     en_a     vdd vss helvo_clksw_ff
Xff_b          nsel_b  en_a    nrun    nb      off     en_b     vdd vss helvo_clksw_ff

* ---------------------------------------------------------------- divider run
Xstill         run     en_a    en_b    still    vdd vss helvo_clksw_nor3
Xpath          still   path_run vdd vss helvo_clksw_drv

* ---------------------------------------------------------------- output gate
Xga            a       en_a    ga_b     vdd vss helvo_clksw_nand2
Xgb            b       en_b    gb_b     vdd vss helvo_clksw_nand2
Xy             ga_b    gb_b    y        vdd vss helvo_clksw_nand2
.ends helvo_clksw

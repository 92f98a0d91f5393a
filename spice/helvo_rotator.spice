* ============================================================================
* helvo_rotator.spice : phase position and step counter of the rotator
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_rotator_inv a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ twice the NMOS for equal edges
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_rotator_inv

.subckt helvo_rotator_invx2 a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ drives the clock driver
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ half the PMOS
.ends helvo_rotator_invx2

.subckt helvo_rotator_invx6 a y vdd vss
XMp   y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=5.04  l=0.15  ad=1.4616  as=1.4616  pd=10.66 ps=10.66 m=1  $ drives fourteen clock inputs
XMn   y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=2.52  l=0.15  ad=0.7308  as=0.7308  pd=5.62  ps=5.62  m=1  $ half the PMOS
.ends helvo_rotator_invx6

.subckt helvo_rotator_nand2 a b y vdd vss
XMpa  y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ one PMOS matches the inverter
XMpb  y     b     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ one PMOS matches the inverter
XMna  y     a     n1    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMnb  n1    b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
.ends helvo_rotator_nand2

.subckt helvo_rotator_nand3 a b c y vdd vss
XMpa  y     a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ one PMOS matches the inverter
XMpb  y     b     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ one PMOS matches the inverter
XMpc  y     c     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ one PMOS matches the inverter
XMna  y     a     n1    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, tripled
XMnb  n1    b     n2    vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, tripled
XMnc  n2    c     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ three in series, tripled
.ends helvo_rotator_nand3

.subckt helvo_rotator_nor2 a b y vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpb  y     b     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMna  y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnb  y     b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_rotator_nor2

.subckt helvo_rotator_nor3 a b c y vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ three in series, slow edge is off the clock path
XMpb  n2    b     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ three in series, slow edge is off the clock path
XMpc  y     c     n2    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ three in series, slow edge is off the clock path
XMna  y     a     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnb  y     b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMnc  y     c     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_rotator_nor3

.subckt helvo_rotator_aoi21 a b c y vdd vss
XMpa  n1    a     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpb  n1    b     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMpc  y     c     n1    vdd  sky130_fd_pr__pfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ two in series, doubled
XMna  y     a     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMnb  n2    b     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMnc  y     c     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
.ends helvo_rotator_aoi21

.subckt helvo_rotator_tg a y en enb vdd vss
XMn   y     en    a     vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, drives one gate
XMp   y     enb   a     vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ matches the NMOS
.ends helvo_rotator_tg

* Rising-edge dynamic flip-flop. The output is the complement of d and
* floats while clk is low.
.subckt helvo_rotator_tspc d clk qb vdd vss
XMp1  n1    d     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage, ratioed against XMn2
XMp2  x     clk   n1    vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ input stage
XMn1  x     d     vss   vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum
XMp3  y     clk   vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ precharge
XMn2  y     x     n2    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn3  n2    clk   vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMp4  qb    y     vdd   vdd  sky130_fd_pr__pfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ output pull-up, drives a few gates
XMn4  qb    clk   n3    vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
XMn5  n3    y     vss   vss  sky130_fd_pr__nfet_01v8      w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1  $ two in series, doubled
.ends helvo_rotator_tspc

* One bit of the one-hot select. The step controls pick the next value
* from this bit or one of its four neighbours, and the flip-flop holds
* its complement ns.
.subckt helvo_rotator_bit sm2 sm1 s sp1 sp2 hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns vdd vss
Xth            s       d       hold    hold_b   vdd vss helvo_rotator_tg
Xtf1           sm1     d       f1      f1_b     vdd vss helvo_rotator_tg
Xtf2           sm2     d       f2      f2_b     vdd vss helvo_rotator_tg
Xtr1           sp1     d       r1      r1_b     vdd vss helvo_rotator_tg
Xtr2           sp2     d       r2      r2_b     vdd vss helvo_rotator_tg
Xff            d       ck      ns       vdd vss helvo_rotator_tspc
Xs             ns      s        vdd vss helvo_rotator_inv
Cw_d   d  vss 1f  $ wire load, estimate
.ends helvo_rotator_bit

* One bit of the selected ratio word. The words are static while they
* can be selected, so NMOS pass devices serve, and a weak PMOS restores
* the high level. The pass devices bring the high level only to about
* 0.8 V at ss and 125 C, so the inverter that turns the keeper on has a
* low threshold.
.subckt helvo_rotator_sel g0 g1 g2 g3 w0 w1 w2 w3 q qb vdd vss
XMw0  q     g0    w0    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw1  q     g1    w1    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw2  q     g2    w2    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMw3  q     g3    w3    vss  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, static word
XMk   q     qb    vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ weak keeper, loses to a pass device
XMp   qb    q     vdd   vdd  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42  m=1  $ minimum, for a low threshold
XMn   qb    q     vss   vss  sky130_fd_pr__nfet_01v8      w=1.26  l=0.15  ad=0.3654  as=0.3654  pd=3.1   ps=3.1   m=1  $ flips at the pass device's high level
.ends helvo_rotator_sel

* -------------------------------------------------------------------- rotator
.subckt helvo_rotator clk run last nxa g0 g1 g2 g3
+ w00 w01 w02 w03 w04
+ w10 w11 w12 w13 w14
+ w20 w21 w22 w23 w24
+ w30 w31 w32 w33 w34
+ s0 s1 s2 s3 s4 s5 s6 s7 vdd vss
* Word bits wKi: bits 0 to 3 of word K hold |d|, bit 4 is set for forward
* steps. sk selects phase k, and every register here is clocked by the
* rising edge of the multiplexer output.
Xck0           clk     ckb      vdd vss helvo_rotator_invx2
Xck1           ckb     ck       vdd vss helvo_rotator_invx6
Xrunb          run     run_b    vdd vss helvo_rotator_inv

* ------------------------------------------------------------------ step word
* first is high in the last multiplexer cycle of each half period, so
* the count is loaded on the edge that starts the next one.
Xfirstb        last    nxa     first_b  vdd vss helvo_rotator_nand2
Xfirst         first_b first    vdd vss helvo_rotator_inv
Xw0            g0      g1      g2      g3      w00     w10     w20     w30     ws0     nws0     vdd vss helvo_rotator_sel
Xw1            g0      g1      g2      g3      w01     w11     w21     w31     ws1     nws1     vdd vss helvo_rotator_sel
Xw2            g0      g1      g2      g3      w02     w12     w22     w32     ws2     nws2     vdd vss helvo_rotator_sel
Xw3            g0      g1      g2      g3      w03     w13     w23     w33     ws3     nws3     vdd vss helvo_rotator_sel
Xw4            g0      g1      g2      g3      w04     w14     w24     w34     ws4     nws4     vdd vss helvo_rotator_sel

* ------------------------------------------------------------ remaining steps
* u counts the steps of two eighths still to make in this half period,
* and r is set while one step of one eighth follows them. Each bit is
* stored inverted (nu, nr, nfwd) by its flip-flop.
Xtl_u0         ws1     d_u0    first   first_b  vdd vss helvo_rotator_tg
Xtd_u0         dec_u0  d_u0    first_b first    vdd vss helvo_rotator_tg
Xff_u0         d_u0    ck      nu0      vdd vss helvo_rotator_tspc
Xq_u0          nu0     u0       vdd vss helvo_rotator_inv
Xtl_u1         ws2     d_u1    first   first_b  vdd vss helvo_rotator_tg
Xtd_u1         dec_u1  d_u1    first_b first    vdd vss helvo_rotator_tg
Xff_u1         d_u1    ck      nu1      vdd vss helvo_rotator_tspc
Xq_u1          nu1     u1       vdd vss helvo_rotator_inv
Xtl_u2         ws3     d_u2    first   first_b  vdd vss helvo_rotator_tg
Xtd_u2         dec_u2  d_u2    first_b first    vdd vss helvo_rotator_tg
Xff_u2         d_u2    ck      nu2      vdd vss helvo_rotator_tspc
Xq_u2          nu2     u2       vdd vss helvo_rotator_inv
Xtl_r          ws0     d_r     first   first_b  vdd vss helvo_rotator_tg
Xtd_r          dec_r   d_r     first_b first    vdd vss helvo_rotator_tg
Xff_r          d_r     ck      nr       vdd vss helvo_rotator_tspc
Xq_r           nr      r        vdd vss helvo_rotator_inv

* The direction is loaded with the count. Read from the word select
* directly, it settles slowly after a word change at ss and can turn on a
* forward and a reverse step together, which sets two selects.
Xtl_f          ws4     d_f     first   first_b  vdd vss helvo_rotator_tg
Xtd_f          fwd     d_f     first_b first    vdd vss helvo_rotator_tg
Xff_f          d_f     ck      nfwd     vdd vss helvo_rotator_tspc
Xq_f           nfwd    fwd      vdd vss helvo_rotator_inv

Xzero          u2      u1      u0      zero     vdd vss helvo_rotator_nor3
Xdu0           u0      zero    dec_u0   vdd vss helvo_rotator_nor2
Xtx0           nu1     xu      u0      nu0      vdd vss helvo_rotator_tg
Xtx1           u1      xu      nu0     u0       vdd vss helvo_rotator_tg
Xdu1           zero    xu      dec_u1   vdd vss helvo_rotator_nor2
Xdu2           nu1     nu0     nu2     dec_u2   vdd vss helvo_rotator_aoi21
Xdr            nr      zero    dec_r    vdd vss helvo_rotator_nor2

* ------------------------------------------------------------------ step size
* At most one step of at most two eighths is made in a multiplexer cycle,
* and a half period has at least two cycles, so no half period can fall
* under 12 eighths whatever word is taken.
Xone_b         zero    r       run_s   one_b    vdd vss helvo_rotator_nand3
Xone           one_b   one      vdd vss helvo_rotator_inv
Xtwo           zero    nrun_s  two      vdd vss helvo_rotator_nor2

* The release of run reaches the step controls through a flip-flop on
* the select's own clock. Released near an edge, it could otherwise leave
* two selects set or none, and with none the multiplexer stops.
Xff_run        run     ck      nrun_s   vdd vss helvo_rotator_tspc
Xrun_s         nrun_s  run_s    vdd vss helvo_rotator_inv

* --------------------------------------------------------------- step controls
Xf1b           one     fwd     f1_b     vdd vss helvo_rotator_nand2
Xf1            f1_b    f1       vdd vss helvo_rotator_inv
Xr1b           one     nfwd    r1_b     vdd vss helvo_rotator_nand2
Xr1            r1_b    r1       vdd vss helvo_rotator_inv
Xf2b           two     fwd     f2_b     vdd vss helvo_rotator_nand2
Xf2            f2_b    f2       vdd vss helvo_rotator_inv
Xr2b           two     nfwd    r2_b     vdd vss helvo_rotator_nand2
Xr2            r2_b    r2       vdd vss helvo_rotator_inv
Xhold          one     two     hold     vdd vss helvo_rotator_nor2
Xholdb         hold    hold_b   vdd vss helvo_rotator_inv

* ------------------------------------------------------------- one-hot select
* A step moves the one bit by one or two places, so each select changes
* once and no other phase is ever selected on the way.
Xb0  s6 s7 s0 s1 s2  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns0 vdd vss helvo_rotator_bit
Xb1  s7 s0 s1 s2 s3  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns1 vdd vss helvo_rotator_bit
Xb2  s0 s1 s2 s3 s4  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns2 vdd vss helvo_rotator_bit
Xb3  s1 s2 s3 s4 s5  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns3 vdd vss helvo_rotator_bit
Xb4  s2 s3 s4 s5 s6  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns4 vdd vss helvo_rotator_bit
Xb5  s3 s4 s5 s6 s7  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns5 vdd vss helvo_rotator_bit
Xb6  s4 s5 s6 s7 s0  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns6 vdd vss helvo_rotator_bit
Xb7  s5 s6 s7 s0 s1  hold hold_b f1 f1_b f2 f2_b r1 r1_b r2 r2_b ck ns7 vdd vss helvo_rotator_bit

* Reset forces phase 0 alone, without waiting for a clock, because a
* one-hot register that powers up empty or with opposite phases set stops
* the multiplexer that clocks it. Each force outdrives its flip-flop's
* output stage only until the second edge in reset, from which the
* flip-flops hold the forced values.
XMr0  ns0   run_b vss   vss  sky130_fd_pr__nfet_01v8      w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1  $ outdrives the 1.26 um pull-up at ff and -40 C
XMr1  ns1   run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3   m=1  $ outdrives two 0.84 um NMOS in series at ff and -40 C
XMr2  ns2   run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3   m=1  $ outdrives two 0.84 um NMOS in series at ff and -40 C
XMr3  ns3   run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3   m=1  $ outdrives two 0.84 um NMOS in series at ff and -40 C
XMr4  ns4   run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3   m=1  $ outdrives two 0.84 um NMOS in series at ff and -40 C
XMr5  ns5   run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3   m=1  $ outdrives two 0.84 um NMOS in series at ff and -40 C
XMr6  ns6   run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3   m=1  $ outdrives two 0.84 um NMOS in series at ff and -40 C
XMr7  ns7   run   vdd   vdd  sky130_fd_pr__pfet_01v8      w=3.36  l=0.15  ad=0.9744  as=0.9744  pd=7.3   ps=7.3   m=1  $ outdrives two 0.84 um NMOS in series at ff and -40 C

Cw_ck  ck vss 6f  $ wire load, estimate
Cw_hd  hold vss 2f  $ wire load, estimate
Cw_f1  f1 vss 2f  $ wire load, estimate
Cw_f2  f2 vss 2f  $ wire load, estimate
Cw_r1  r1 vss 2f  $ wire load, estimate
Cw_r2  r2 vss 2f  $ wire load, estimate
.ends helvo_rotator

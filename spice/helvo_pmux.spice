* ============================================================================
* helvo_pmux.spice : glitch-free 8:1 phase multiplexer
* ============================================================================

* ---------------------------------------------------------------------- gates

.subckt helvo_pmux_inv a y vdd vss
XMp   y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn   y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_pmux_inv

.subckt helvo_pmux_nand2 a b y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMna  y    a    n1   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMnb  n1   b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_pmux_nand2

.subckt helvo_pmux_nand2s a b y vdd vss
XMpa  y    a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMpb  y    b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XMna1 y    a    n1   vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMnb1 n1   b    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMnb2 y    b    n2   vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMna2 n2   a    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends helvo_pmux_nand2s

.subckt helvo_pmux_nor2 a b y vdd vss
XMpa  n1   a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMpb  y    b    n1   vdd  sky130_fd_pr__pfet_01v8      w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XMna  y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnb  y    b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_pmux_nor2

.subckt helvo_pmux_nor4s a b c d y vdd vss
XMp00 s01  a    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp01 s02  b    s01  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp02 s03  c    s02  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp03 y    d    s03  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp10 s11  b    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp11 s12  c    s11  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp12 s13  d    s12  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp13 y    a    s13  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp20 s21  c    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp21 s22  d    s21  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp22 s23  a    s22  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp23 y    b    s23  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp30 s31  d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp31 s32  a    s31  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp32 s33  b    s32  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMp33 y    c    s33  vdd  sky130_fd_pr__pfet_01v8      w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XMna  y    a    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnb  y    b    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnc  y    c    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMnd  y    d    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends helvo_pmux_nor4s

* Dynamic flip-flop for a free-running clock. The output is the
* complement of d and floats while clk is low.
.subckt helvo_pmux_tspc d clk qb vdd vss
XMp1  n1   d    vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp2  x    clk  n1   vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn1  x    d    vss  vss  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMp3  y    clk  vdd  vdd  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn2  y    x    n2   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn3  n2   clk  vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMp4  qb   y    vdd  vdd  sky130_fd_pr__pfet_01v8      w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 m=1
XMn4  qb   clk  n3   vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMn5  n3   y    vss  vss  sky130_fd_pr__nfet_01v8      w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
.ends helvo_pmux_tspc

* ---------------------------------------------------------------- multiplexer
.subckt helvo_pmux p0 p1 p2 p3 p4 p5 p6 p7 s0 s1 s2 s3 s4 s5 s6 s7 out_run mux_out vdd vss
* ------------------------------------------------------------ select retiming
* Each select bit is retimed while its own phase is low, so its gate
* cannot glitch. It is sampled an eighth after that phase falls, on the
* rise of p(k+5), which gives the rotator an eighth more for a reverse
* step and still leaves three eighths to settle.
Xrunb          out_run run_b vdd vss helvo_pmux_inv
Xd0            s0      run_b   d0 vdd vss helvo_pmux_nor2
Xd1            s1      out_run d1 vdd vss helvo_pmux_nand2
Xd2            s2      out_run d2 vdd vss helvo_pmux_nand2
Xd3            s3      out_run d3 vdd vss helvo_pmux_nand2
Xd4            s4      out_run d4 vdd vss helvo_pmux_nand2
Xd5            s5      out_run d5 vdd vss helvo_pmux_nand2
Xd6            s6      out_run d6 vdd vss helvo_pmux_nand2
Xd7            s7      out_run d7 vdd vss helvo_pmux_nand2

Xff0           d0      p5      r0 vdd vss helvo_pmux_tspc
Xff1           d1      p6      r1 vdd vss helvo_pmux_tspc
Xff2           d2      p7      r2 vdd vss helvo_pmux_tspc
Xff3           d3      p0      r3 vdd vss helvo_pmux_tspc
Xff4           d4      p1      r4 vdd vss helvo_pmux_tspc
Xff5           d5      p2      r5 vdd vss helvo_pmux_tspc
Xff6           d6      p3      r6 vdd vss helvo_pmux_tspc
Xff7           d7      p4      r7 vdd vss helvo_pmux_tspc

Xrb0           r0      rb0 vdd vss helvo_pmux_inv
Xrb1           r1      rb1 vdd vss helvo_pmux_inv
Xrb2           r2      rb2 vdd vss helvo_pmux_inv
Xrb3           r3      rb3 vdd vss helvo_pmux_inv
Xrb4           r4      rb4 vdd vss helvo_pmux_inv
Xrb5           r5      rb5 vdd vss helvo_pmux_inv
Xrb6           r6      rb6 vdd vss helvo_pmux_inv
Xrb7           r7      rb7 vdd vss helvo_pmux_inv

* ------------------------------------------------------------ and-or selector
* p(k+4) is the complement of p(k), so x(k) = p(k) and r(k). The gates
* after it have one series stack for each order of their inputs, so the
* delay is the same from every phase.
Xx0            rb0     p4      x0 vdd vss helvo_pmux_nor2
Xx1            rb1     p5      x1 vdd vss helvo_pmux_nor2
Xx2            rb2     p6      x2 vdd vss helvo_pmux_nor2
Xx3            rb3     p7      x3 vdd vss helvo_pmux_nor2
Xx4            rb4     p0      x4 vdd vss helvo_pmux_nor2
Xx5            rb5     p1      x5 vdd vss helvo_pmux_nor2
Xx6            rb6     p2      x6 vdd vss helvo_pmux_nor2
Xx7            rb7     p3      x7 vdd vss helvo_pmux_nor2

Xya            x0      x1      x2      x3      ya vdd vss helvo_pmux_nor4s
Xyb            x4      x5      x6      x7      yb vdd vss helvo_pmux_nor4s
Xout           ya      yb      mux_out vdd vss helvo_pmux_nand2s
.ends helvo_pmux


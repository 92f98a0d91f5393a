* ============================================================================
* helvo_ring.spice : eight-phase current-starved ring oscillator
* ============================================================================

* ----------------------------------------------------------------- half stage
* The one-third cross-coupled inverter shares the starved rails of the main
* inverter, so the latch strength follows the tune current.
.subckt helvo_ring_half in other out tunep tunen vdd_dco vss
XMps    rp       tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1  $ half the tune diode; wide, so rp holds up at the top code
XMns    rn       tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1  $ 2x NMOS diode current
XMpi    out      in       rp       vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=4.5   l=0.35 ad=1.305  as=1.305  pd=9.58   ps=9.58   m=1  $ lvt minimum, over 2x Lmin
XMni    out      in       rn       vss      sky130_fd_pr__nfet_01v8_lvt  w=2.25  l=0.15 ad=0.6525 as=0.6525 pd=5.08   ps=5.08   m=1  $ Lmin, 2x Lmin is too slow at ss 125 C
XMpx    out      other    rp       vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=1.5   l=0.35 ad=0.435  as=0.435  pd=3.58   ps=3.58   m=1
XMnx    out      other    rn       vss      sky130_fd_pr__nfet_01v8_lvt  w=0.75  l=0.15 ad=0.2175 as=0.2175 pd=2.08   ps=2.08   m=1
.ends helvo_ring_half

* --------------------------------------------------------------- phase buffer
* The ring node's slow edge makes the first stage's threshold mismatch the
* main spacing error, so that stage is sized for matching rather than for
* the least load on the ring.
.subckt helvo_ring_buf a m y vdd_dco vss
XMp1    m        a        vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=4     l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1  $ worst of 20 samples 8.2 ps rms at 2.8 um, 6.3 here
XMn1    m        a        vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58   m=1
XMp2    y        m        vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38   ps=5.38   m=1  $ 14 fF of multiplexer inputs and route
XMn2    y        m        vss      vss      sky130_fd_pr__nfet_01v8      w=1.2   l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   m=1
.ends helvo_ring_buf

* ---------------------------------------------------------------- first-stage latch
* The ring node's rising edge is slower than its falling edge, so a phase
* buffer alone turns its first stage's threshold mismatch into spacing
* error. The pair joins the two first stages of antiphase nodes, and each
* output then switches with the faster of the two edges, at the mean of the
* two stages' thresholds.
.subckt helvo_ring_latch ma mb vdd_dco vss
XMpa    ma       mb       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18   m=1  $ a third of the first stage
XMna    ma       mb       vss      vss      sky130_fd_pr__nfet_01v8      w=0.65  l=0.15 ad=0.1885 as=0.1885 pd=1.88   ps=1.88   m=1
XMpb    mb       ma       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=1.3   l=0.15 ad=0.377  as=0.377  pd=3.18   ps=3.18   m=1
XMnb    mb       ma       vss      vss      sky130_fd_pr__nfet_01v8      w=0.65  l=0.15 ad=0.1885 as=0.1885 pd=1.88   ps=1.88   m=1
.ends helvo_ring_latch

* ------------------------------------------------------------- divider buffer
* It hangs on the phase buffer's first stage rather than on the ring node,
* which keeps a second gate load off every ring node.
.subckt helvo_ring_divbuf m y vdd_dco vss
XMp     y        m        vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=2.4   l=0.15 ad=0.696  as=0.696  pd=5.38   ps=5.38   m=1  $ 35 fF of divider clock inputs and route
XMn     y        m        vss      vss      sky130_fd_pr__nfet_01v8      w=1.2   l=0.15 ad=0.348  as=0.348  pd=2.98   ps=2.98   m=1
.ends helvo_ring_divbuf

* --------------------------------------------------------------- dummy load
* Gate area of the feedback divider's three clocked flip-flops and the
* fallback divider's clock inverter. The 13 fF route estimate of pdiv that
* it once carried is left out, because a drawn block holds no ideal
* capacitor, so the dummies load their stages less than pdiv does.
.subckt helvo_ring_dload y vdd_dco vss
XMp     vdd_dco  y        vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=8.4   l=0.15 ad=2.436  as=2.436  pd=17.38  ps=17.38  m=1
XMn     vss      y        vss      vss      sky130_fd_pr__nfet_01v8      w=5.46  l=0.15 ad=1.5834 as=1.5834 pd=11.5   ps=11.5   m=1
.ends helvo_ring_dload

* ----------------------------------------------------------------------- ring
.subckt helvo_ring tunep tunen en p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vss

* enable
XMep    en_n     en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMen    en_n     en       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* tune line clamps
XMcp    tunep    en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
XMcn    tunen    en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1

* stages, stage 3 fed back crossed
Xha0    b3   b0   a0   tunep tunen vdd_dco vss helvo_ring_half
Xhb0    a3   a0   b0   tunep tunen vdd_dco vss helvo_ring_half
Xha1    a0   b1   a1   tunep tunen vdd_dco vss helvo_ring_half
Xhb1    b0   a1   b1   tunep tunen vdd_dco vss helvo_ring_half
Xha2    a1   b2   a2   tunep tunen vdd_dco vss helvo_ring_half
Xhb2    b1   a2   b2   tunep tunen vdd_dco vss helvo_ring_half
Xha3    a2   b3   a3   tunep tunen vdd_dco vss helvo_ring_half
Xhb3    b2   a3   b3   tunep tunen vdd_dco vss helvo_ring_half

* power-down state a = 1010, b = 0101
* Every node carries one clamp of each type, one of them held off, so that
* all eight nodes see the same load and the phase spacing stays even.
XMkua0  a0       en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkda0  a0       vss      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkua1  a1       vdd_dco  vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkda1  a1       en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkua2  a2       en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkda2  a2       vss      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkua3  a3       vdd_dco  vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkda3  a3       en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkub0  b0       vdd_dco  vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkdb0  b0       en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkub1  b1       en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkdb1  b1       vss      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkub2  b2       vdd_dco  vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkdb2  b2       en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkub3  b3       en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMkdb3  b3       vss      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* phase buffers
Xbuf0   b0   m0 p0 vdd_dco vss helvo_ring_buf
Xbuf1   a1   m1 p1 vdd_dco vss helvo_ring_buf
Xbuf2   b2   m2 p2 vdd_dco vss helvo_ring_buf
Xbuf3   a3   m3 p3 vdd_dco vss helvo_ring_buf
Xbuf4   a0   m4 p4 vdd_dco vss helvo_ring_buf
Xbuf5   b1   m5 p5 vdd_dco vss helvo_ring_buf
Xbuf6   a2   m6 p6 vdd_dco vss helvo_ring_buf
Xbuf7   b3   m7 p7 vdd_dco vss helvo_ring_buf

* divider buffer and its dummies
* The feedback and fallback dividers have their own stage, so that their load
* stays off p0. Every other phase buffer carries an identical stage and load.
Xdiv0   m0   pdiv vdd_dco vss helvo_ring_divbuf
Xdum1   m1   d1   vdd_dco vss helvo_ring_divbuf
Xdum2   m2   d2   vdd_dco vss helvo_ring_divbuf
Xdum3   m3   d3   vdd_dco vss helvo_ring_divbuf
Xdum4   m4   d4   vdd_dco vss helvo_ring_divbuf
Xdum5   m5   d5   vdd_dco vss helvo_ring_divbuf
Xdum6   m6   d6   vdd_dco vss helvo_ring_divbuf
Xdum7   m7   d7   vdd_dco vss helvo_ring_divbuf

* first-stage latches, one for each core's antiphase pair
Xlat0   m0   m4   vdd_dco vss helvo_ring_latch
Xlat1   m1   m5   vdd_dco vss helvo_ring_latch
Xlat2   m2   m6   vdd_dco vss helvo_ring_latch
Xlat3   m3   m7   vdd_dco vss helvo_ring_latch
Xld1    d1   vdd_dco vss helvo_ring_dload
Xld2    d2   vdd_dco vss helvo_ring_dload
Xld3    d3   vdd_dco vss helvo_ring_dload
Xld4    d4   vdd_dco vss helvo_ring_dload
Xld5    d5   vdd_dco vss helvo_ring_dload
Xld6    d6   vdd_dco vss helvo_ring_dload
Xld7    d7   vdd_dco vss helvo_ring_dload
.ends helvo_ring

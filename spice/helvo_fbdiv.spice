* ============================================================================
* helvo_fbdiv.spice : TSPC pulse-swallow feedback divider, N = 12 to 18
* ============================================================================

* ---------------------------------------------------------------- TSPC flip-flop
* Positive-edge true single-phase clock flip-flop with an inverted output.
.subckt helvo_fbdiv_tspc d clk qb vdd vss
XMp1    n1   d    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  m=1
XMp2    a    clk  n1   vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  m=1
XMn1    a    d    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
XMp3    b    clk  vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  m=1
XMn2    b    a    n2   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
XMn3    n2   clk  vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
XMp4    qb   b    vdd  vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1  m=1
XMn4    qb   clk  n3   vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
XMn5    n3   b    vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=1
.ends helvo_fbdiv_tspc

.subckt helvo_fbdiv clk n0 n1 n2 div_run div_out vdd vss

* ---------------------------------------------------------------- run synchroniser
Xsync   div_run clk runb vdd vss                    helvo_fbdiv_tspc
Xrun    runb            vss vss vdd vdd run         sky130_fd_sc_hd__inv_2
Cw_run  run vss 3f                                  $ wire load, estimate

* ---------------------------------------------------------------- 2/3 prescaler
* a and b are the inverted flop outputs. In reset f is forced high, so a
* rests low as it does just after a rise of clkq, and the clock edge that
* raises run starts the first prescaler cycle as a rise of clkq would.
Xff1    f   clk a  vdd vss                          helvo_fbdiv_tspc
Xff2    a   clk b  vdd vss                          helvo_fbdiv_tspc
Xswal   b mc            vss vss vdd vdd swallowb    sky130_fd_sc_hd__nand2_1
Xloop   a swallowb      vss vss vdd vdd held        sky130_fd_sc_hd__nand2_1
Xnext   run held        vss vss vdd vdd f           sky130_fd_sc_hd__nand2_1
Xclkq   a               vss vss vdd vdd clkq        sky130_fd_sc_hd__inv_2
Cw_clk  clk vss 3f                                  $ wire load, estimate

* ---------------------------------------------------------------- program counter
* Johnson counter by 6 on the prescaler output, held at 100, the state that
* follows a rise of the output. The first rise of the output therefore comes
* N clock periods after the edge that raises run.
Xj0     clkq q2b run    vss vss vdd vdd q0          sky130_fd_sc_hd__dfstp_1
Xj1     clkq q0  run    vss vss vdd vdd q1          sky130_fd_sc_hd__dfrtp_1
Xj2     clkq q1  run    vss vss vdd vdd q2          sky130_fd_sc_hd__dfrtp_1
Xj2b    q2              vss vss vdd vdd q2b         sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------- swallow decode
* Each term is true in exactly k of the six counter states, so the prescaler
* divides by 3 on n of every 6 cycles whichever states are chosen.
Xt1     q0 q2           vss vss vdd vdd t1          sky130_fd_sc_hd__nor2_1
Xt2     q1 q2           vss vss vdd vdd t2          sky130_fd_sc_hd__nor2_1
Xt4     q1 q2           vss vss vdd vdd t4          sky130_fd_sc_hd__nand2_1
Xt5     q0 q2           vss vss vdd vdd t5          sky130_fd_sc_hd__nand2_1
Xlow    vss t1 t2 q2b n0 n1 vss vss vdd vdd low     sky130_fd_sc_hd__mux4_1
Xhigh   t4 t5 vdd vdd n0 n1 vss vss vdd vdd high    sky130_fd_sc_hd__mux4_1
Xsel    low high n2     vss vss vdd vdd mcd         sky130_fd_sc_hd__mux2_1

* The first prescaler cycle stands in for the one of state 000, which
* divides by 3 for every n other than 0, so mc rests at that cycle's bit.
Xnone   n0 n1 n2        vss vss vdd vdd zero        sky130_fd_sc_hd__nor3_1
Xsome   zero            vss vss vdd vdd some        sky130_fd_sc_hd__inv_1
Xmcset  runb some       vss vss vdd vdd mcsetb      sky130_fd_sc_hd__nand2_1
Xmcrst  runb zero       vss vss vdd vdd mcrstb      sky130_fd_sc_hd__nand2_1
Xmc     clkq mcd mcrstb mcsetb vss vss vdd vdd mc mcb sky130_fd_sc_hd__dfbbp_1

* ---------------------------------------------------------------- output
Xout    q0              vss vss vdd vdd div_out     sky130_fd_sc_hd__buf_2

.ends helvo_fbdiv

* ============================================================================
* ring_load.spice : tune feed and next-stage gates for the ring
* ============================================================================

* ---------------------------------------------------------------- tune feed
* The tune block's diode pair, drawn from kit devices. The enable switch
* carries the sum, so that the ring's clamps hold the tune lines in
* power-down without fighting the current.
.subckt ring_tune_feed isum en tunep tunen vdd_dco vss
XMep    en_n     en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMen    en_n     en       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMsn    isum     en       tunep    vss      sky130_fd_pr__nfet_01v8      w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  m=1
XMsp    isum     en_n     tunep    vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  m=1
XMpd    tunep    tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=4  $ ring starve devices mirror 4x
XMpm    tunen    tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1  $ quarter current
XMnd    tunen    tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=6.3   l=0.35 ad=1.827  as=1.827  pd=13.18  ps=13.18  m=1  $ ring starve devices mirror 16x
.ends ring_tune_feed

* ---------------------------------------------------------------- phase load
* Clock gates that one phase meets in the rotating divider's multiplexer: a
* latch's PMOS clock, another latch's NMOS clock and one OAI22 input pair.
* Sources and drains sit on their rails.
.subckt ring_phase_gates p vdd vss
XMpl    vdd  p  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1
XMnl    vss  p  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1
XMpo    vdd  p  vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.68  l=0.15  ad=0.4872  as=0.4872  pd=3.94  ps=3.94  m=1
XMno    vss  p  vss  vss  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26  m=1
.ends ring_phase_gates

.subckt ring_load p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd vss
Xg0      p0   vdd vss  ring_phase_gates
Xg1      p1   vdd vss  ring_phase_gates
Xg2      p2   vdd vss  ring_phase_gates
Xg3      p3   vdd vss  ring_phase_gates
Xg4      p4   vdd vss  ring_phase_gates
Xg5      p5   vdd vss  ring_phase_gates
Xg6      p6   vdd vss  ring_phase_gates
Xg7      p7   vdd vss  ring_phase_gates
Xdiv     pdiv vdd vss  phases_pdiv_load

* routes from the ring's ports
Cw_p0    p0   vss  5f   $ wire load, estimate
Cw_p1    p1   vss  5f   $ wire load, estimate
Cw_p2    p2   vss  5f   $ wire load, estimate
Cw_p3    p3   vss  5f   $ wire load, estimate
Cw_p4    p4   vss  5f   $ wire load, estimate
Cw_p5    p5   vss  5f   $ wire load, estimate
Cw_p6    p6   vss  5f   $ wire load, estimate
Cw_p7    p7   vss  5f   $ wire load, estimate
Cw_pdiv  pdiv vss  10f  $ wire load, estimate
.ends ring_load

* ============================================================================
* pdiv_load.spice : clock inputs of the feedback and fallback dividers
* ============================================================================

* Each clock device of the two dividers appears here with its source and
* drain on its own rail, as a gate capacitor of the same size.
.subckt phases_pdiv_load pdiv vdd vss

* ---------------------------------------------------------------- feedback divider
* three TSPC flip-flops, two PMOS and two NMOS clock devices each
XMp2s   vdd  pdiv vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1  ps=3.1  m=1
XMp3s   vdd  pdiv vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1  ps=3.1  m=1
XMn3s   vss  pdiv vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26 m=1
XMn4s   vss  pdiv vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26 m=1
XMp2a   vdd  pdiv vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1  ps=3.1  m=1
XMp3a   vdd  pdiv vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1  ps=3.1  m=1
XMn3a   vss  pdiv vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26 m=1
XMn4a   vss  pdiv vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26 m=1
XMp2b   vdd  pdiv vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1  ps=3.1  m=1
XMp3b   vdd  pdiv vdd  vdd  sky130_fd_pr__pfet_01v8  w=1.26 l=0.15 ad=0.365  as=0.365  pd=3.1  ps=3.1  m=1
XMn3b   vss  pdiv vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26 m=1
XMn4b   vss  pdiv vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.244  as=0.244  pd=2.26 ps=2.26 m=1
Cw_fb   pdiv vss  3f  $ wire load, estimate

* ---------------------------------------------------------------- fallback divider
* its clock inverter
XMpe    vdd  pdiv vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XMne    vss  pdiv vss  vss  sky130_fd_pr__nfet_01v8  w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends phases_pdiv_load

* ============================================================================
* helvo_outbuf.spice : router clock output buffer
* ============================================================================

.subckt helvo_outbuf a y vdd vss
XMp1  ab   a    vdd  vdd  sky130_fd_pr__pfet_01v8  w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58  m=1
XMn1  ab   a    vss  vss  sky130_fd_pr__nfet_01v8  w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
* about 60 ps edges into 100 fF
XMp2  y    ab   vdd  vdd  sky130_fd_pr__pfet_01v8  w=8    l=0.15 ad=2.32  as=2.32  pd=16.58 ps=16.58 m=1
XMn2  y    ab   vss  vss  sky130_fd_pr__nfet_01v8  w=3.4  l=0.15 ad=0.986 as=0.986 pd=7.38  ps=7.38  m=1
.ends helvo_outbuf

* ============================================================================
* helvo_bias.spice : beta multiplier and band-scaled unit bias
* ============================================================================

.subckt helvo_bias band0 band1 band2 en nbias vdd vss

* enable and band inverters
XMienp  en_n     en       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMienn  en_n     en       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMib0p  b0_n     band0    vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMib0n  b0_n     band0    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMib2p  b2_n     band2    vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMib2n  b2_n     band2    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* ------------------------------------------------------------ beta multiplier
XMp1    ng       pg       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1
XMp2    pg       pg       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=4     l=2    ad=1.16   as=1.16   pd=8.58   ps=8.58   m=1
XMn1    ng       ng       vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   m=1
XMn2    pg       ng       rs       vss      sky130_fd_pr__nfet_01v8      w=2     l=2    ad=0.58   as=0.58   pd=4.58   ps=4.58   m=4  $ K = 4
XR1     rs       vss      vss      sky130_fd_pr__res_high_po_0p35 l=20 mult=1

* start-up
* The weak pull-up holds st high while ng is low, so XMst pulls pg down and
* leaves the zero-current state. Once current flows XMsd pulls st low.
XMsu    st       en_n     vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42  l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ weak pull-up
XMsd    st       ng       vss      vss      sky130_fd_pr__nfet_01v8      w=2     l=0.5  ad=0.58   as=0.58   pd=4.58   ps=4.58   m=1
XMsc    st       en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMst    pg       st       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=1    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* power-down clamps
XMcp    pg       en       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMcn    ng       en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* --------------------------------------------------------------- band scaling
* Three cascaded mirrors give 1.25, 1.5625 and 2.446 (274/112 for 2.441),
* so the reference current scales by 1.25^band. Every leg has its series
* switch so that base and switched legs see the same drain voltage.

* x1.25 on band0
XMa0    ya0      pg       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=4
XMa0s   n1       en_n     ya0      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
XMa1    ya1      pg       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
XMa1s   n1       b0_n     ya1      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1     l=0.35 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
XMn1d   n1       n1       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=16

* x1.5625 on band1
XMb0    yb0      n1       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=16
XMb0s   p2       en       yb0      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
XMb1    yb1      n1       vss      vss      sky130_fd_pr__nfet_01v8      w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=9
XMb1s   p2       band1    yb1      vss      sky130_fd_pr__nfet_01v8      w=1     l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58   m=1
XMp2d   p2       p2       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=9

* x2.446 on band2, and x12.4 into the unit diode
XMc0    yc0      p2       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=112
XMc0s   nbias    en_n     yc0      vdd      sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  m=1
XMc1    yc1      p2       vdd      vdd      sky130_fd_pr__pfet_01v8_lvt  w=1     l=2    ad=0.29   as=0.29   pd=2.58   ps=2.58   m=162
XMc1s   nbias    b2_n     yc1      vdd      sky130_fd_pr__pfet_01v8_lvt  w=12    l=0.35 ad=3.48   as=3.48   pd=24.58  ps=24.58  m=1

* unit diode, same device as the DAC units
XMnb    nbias    nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=5300
XMnc    nbias    en_n     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
Cw_nbias nbias vss 20f  $ wire load, estimate
.ends helvo_bias

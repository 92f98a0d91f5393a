* ============================================================================
* helvo_cdac.spice : 6-bit binary coarse current DAC over a base
* ============================================================================

.subckt helvo_cdac c0 c1 c2 c3 c4 c5 nbias isum vss

* fixed base
XMbase  isum     nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=3300

* binary bits, 16 fine units per LSB
* The switches sit at the drains. A source switch leaves the unit to charge
* its own source when it opens, and its current then dies only as 1/t,
* still about 4 % of a 512-unit bit after 4 ns.
XMs0    isum     c0       x0       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu0    x0       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
XMs1    isum     c1       x1       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu1    x1       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=32
XMs2    isum     c2       x2       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu2    x2       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=64
XMs3    isum     c3       x3       vss      sky130_fd_pr__nfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMu3    x3       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=128
XMs4    isum     c4       x4       vss      sky130_fd_pr__nfet_01v8      w=1.68  l=0.15 ad=0.4872 as=0.4872 pd=3.94   ps=3.94   m=1
XMu4    x4       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=256
XMs5    isum     c5       x5       vss      sky130_fd_pr__nfet_01v8      w=3.36  l=0.15 ad=0.9744 as=0.9744 pd=7.3    ps=7.3    m=1
XMu5    x5       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=512
.ends helvo_cdac

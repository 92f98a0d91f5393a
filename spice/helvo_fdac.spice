* ============================================================================
* helvo_fdac.spice : 32-unit thermometer fine DAC and half unit
* ============================================================================

.subckt helvo_fdac f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop nbias isum vss

* thermometer units, switched at the drain
XMs0    isum     f0       x0       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu0    x0       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs1    isum     f1       x1       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu1    x1       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs2    isum     f2       x2       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu2    x2       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs3    isum     f3       x3       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu3    x3       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs4    isum     f4       x4       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu4    x4       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs5    isum     f5       x5       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu5    x5       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs6    isum     f6       x6       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu6    x6       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs7    isum     f7       x7       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu7    x7       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs8    isum     f8       x8       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu8    x8       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs9    isum     f9       x9       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu9    x9       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs10   isum     f10      x10      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu10   x10      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs11   isum     f11      x11      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu11   x11      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs12   isum     f12      x12      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu12   x12      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs13   isum     f13      x13      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu13   x13      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs14   isum     f14      x14      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu14   x14      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs15   isum     f15      x15      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu15   x15      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs16   isum     f16      x16      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu16   x16      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs17   isum     f17      x17      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu17   x17      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs18   isum     f18      x18      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu18   x18      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs19   isum     f19      x19      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu19   x19      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs20   isum     f20      x20      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu20   x20      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs21   isum     f21      x21      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu21   x21      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs22   isum     f22      x22      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu22   x22      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs23   isum     f23      x23      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu23   x23      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs24   isum     f24      x24      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu24   x24      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs25   isum     f25      x25      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu25   x25      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs26   isum     f26      x26      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu26   x26      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs27   isum     f27      x27      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu27   x27      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs28   isum     f28      x28      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu28   x28      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs29   isum     f29      x29      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu29   x29      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs30   isum     f30      x30      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu30   x30      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs31   isum     f31      x31      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu31   x31      nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* proportional half unit
* Two units in series make exactly a half unit, since a stack of equal
* devices on one gate acts as a single device of twice the length.
XMsp    isum     prop     xp       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMpa    xp       nbias    xq       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMpb    xq       nbias    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.5  ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
.ends helvo_fdac

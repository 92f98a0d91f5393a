* ============================================================================
* helvo_fdac.spice : 32-unit thermometer fine DAC and half unit
* ============================================================================

.subckt helvo_fdac f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop nfine isum idump vdd vss

* thermometer units, steered between isum and idump
XMi0p   f0_n     f0       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi0n   f0_n     f0       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs0    isum     f0       x0       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ minimum, a fine unit is under 0.4 uA
XMd0    idump    f0_n     x0       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu0    x0       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1  $ moderate inversion at band 0; shorter L starts too slowly
XMi1p   f1_n     f1       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi1n   f1_n     f1       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs1    isum     f1       x1       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd1    idump    f1_n     x1       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu1    x1       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi2p   f2_n     f2       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi2n   f2_n     f2       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs2    isum     f2       x2       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd2    idump    f2_n     x2       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu2    x2       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi3p   f3_n     f3       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi3n   f3_n     f3       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs3    isum     f3       x3       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd3    idump    f3_n     x3       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu3    x3       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi4p   f4_n     f4       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi4n   f4_n     f4       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs4    isum     f4       x4       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd4    idump    f4_n     x4       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu4    x4       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi5p   f5_n     f5       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi5n   f5_n     f5       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs5    isum     f5       x5       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd5    idump    f5_n     x5       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu5    x5       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi6p   f6_n     f6       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi6n   f6_n     f6       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs6    isum     f6       x6       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd6    idump    f6_n     x6       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu6    x6       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi7p   f7_n     f7       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi7n   f7_n     f7       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs7    isum     f7       x7       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd7    idump    f7_n     x7       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu7    x7       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi8p   f8_n     f8       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi8n   f8_n     f8       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs8    isum     f8       x8       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd8    idump    f8_n     x8       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu8    x8       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi9p   f9_n     f9       vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi9n   f9_n     f9       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs9    isum     f9       x9       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd9    idump    f9_n     x9       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu9    x9       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi10p  f10_n    f10      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi10n  f10_n    f10      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs10   isum     f10      x10      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd10   idump    f10_n    x10      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu10   x10      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi11p  f11_n    f11      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi11n  f11_n    f11      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs11   isum     f11      x11      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd11   idump    f11_n    x11      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu11   x11      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi12p  f12_n    f12      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi12n  f12_n    f12      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs12   isum     f12      x12      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd12   idump    f12_n    x12      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu12   x12      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi13p  f13_n    f13      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi13n  f13_n    f13      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs13   isum     f13      x13      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd13   idump    f13_n    x13      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu13   x13      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi14p  f14_n    f14      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi14n  f14_n    f14      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs14   isum     f14      x14      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd14   idump    f14_n    x14      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu14   x14      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi15p  f15_n    f15      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi15n  f15_n    f15      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs15   isum     f15      x15      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd15   idump    f15_n    x15      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu15   x15      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi16p  f16_n    f16      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi16n  f16_n    f16      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs16   isum     f16      x16      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd16   idump    f16_n    x16      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu16   x16      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi17p  f17_n    f17      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi17n  f17_n    f17      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs17   isum     f17      x17      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd17   idump    f17_n    x17      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu17   x17      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi18p  f18_n    f18      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi18n  f18_n    f18      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs18   isum     f18      x18      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd18   idump    f18_n    x18      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu18   x18      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi19p  f19_n    f19      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi19n  f19_n    f19      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs19   isum     f19      x19      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd19   idump    f19_n    x19      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu19   x19      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi20p  f20_n    f20      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi20n  f20_n    f20      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs20   isum     f20      x20      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd20   idump    f20_n    x20      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu20   x20      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi21p  f21_n    f21      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi21n  f21_n    f21      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs21   isum     f21      x21      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd21   idump    f21_n    x21      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu21   x21      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi22p  f22_n    f22      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi22n  f22_n    f22      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs22   isum     f22      x22      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd22   idump    f22_n    x22      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu22   x22      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi23p  f23_n    f23      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi23n  f23_n    f23      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs23   isum     f23      x23      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd23   idump    f23_n    x23      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu23   x23      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi24p  f24_n    f24      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi24n  f24_n    f24      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs24   isum     f24      x24      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd24   idump    f24_n    x24      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu24   x24      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi25p  f25_n    f25      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi25n  f25_n    f25      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs25   isum     f25      x25      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd25   idump    f25_n    x25      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu25   x25      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi26p  f26_n    f26      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi26n  f26_n    f26      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs26   isum     f26      x26      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd26   idump    f26_n    x26      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu26   x26      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi27p  f27_n    f27      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi27n  f27_n    f27      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs27   isum     f27      x27      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd27   idump    f27_n    x27      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu27   x27      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi28p  f28_n    f28      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi28n  f28_n    f28      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs28   isum     f28      x28      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd28   idump    f28_n    x28      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu28   x28      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi29p  f29_n    f29      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi29n  f29_n    f29      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs29   isum     f29      x29      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd29   idump    f29_n    x29      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu29   x29      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi30p  f30_n    f30      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi30n  f30_n    f30      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs30   isum     f30      x30      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd30   idump    f30_n    x30      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu30   x30      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMi31p  f31_n    f31      vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMi31n  f31_n    f31      vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMs31   isum     f31      x31      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMd31   idump    f31_n    x31      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMu31   x31      nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* proportional half unit
* Two units in series make a half unit, since a stack of equal devices on
* one gate acts as a single device of twice the length.
XMipp   prop_n   prop     vdd      vdd      sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMipn   prop_n   prop     vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMsp    isum     prop     xp       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMdp    idump    prop_n   xp       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMpa    xp       nfine    xq       vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
XMpb    xq       nfine    vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=3    ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1
.ends helvo_fdac

* ============================================================================
* helvo_pfd.spice : sense-amplifier bang-bang phase-frequency detector
* ============================================================================

.subckt helvo_pfd ref div div_run bb_late vdd vss

* ---------------------------------------------------------------- tri-state PFD
Xup     ref  vdd rstb vss vss vdd vdd up     sky130_fd_sc_hd__dfrtp_1
Xdn     div  vdd rstb vss vss vdd vdd dn     sky130_fd_sc_hd__dfrtp_1

* The reset is delayed so both flops clear fully and the sense amplifier has
* resolved before up and dn fall.
Xboth   up dn        vss vss vdd vdd bothb   sky130_fd_sc_hd__nand2_1
Xdelay  bothb        vss vss vdd vdd bothd   sky130_fd_sc_hd__buf_1
Xrst    bothd div_run vss vss vdd vdd rstb   sky130_fd_sc_hd__and2_1
Cw_rstb rstb vss 2f     $ wire load, estimate

* ---------------------------------------------------------------- sense amplifier
* Armed by rstb and precharged during the reset pulse. The keepers gated by up
* and dn hold both outputs high while the amplifier waits for the first edge,
* so leakage cannot tip it during a long reference cycle.
XMinl   xl   up   tail vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1
XMinr   xr   dn   tail vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1
XMtail  tail rstb vss  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58 m=1
XMnl    outl outr xl   vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1
XMnr    outr outl xr   vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1
XMpl    outl outr vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1
XMpr    outr outl vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58 m=1
XMprol  outl rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMpror  outr rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMprxl  xl   rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMprxr  xr   rstb vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMkpl   outl up   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
XMkpr   outr dn   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1

* ---------------------------------------------------------------- output latch
* Equal inverter loads on both outputs to avoid an offset.
Xsetl   outl         vss vss vdd vdd setl    sky130_fd_sc_hd__inv_1
Xsetr   outr         vss vss vdd vdd setr    sky130_fd_sc_hd__inv_1
Xclr    div_run      vss vss vdd vdd clr     sky130_fd_sc_hd__inv_1
Xq      setr clr qb  vss vss vdd vdd q       sky130_fd_sc_hd__nor3_1
Xqb     setl q       vss vss vdd vdd qb      sky130_fd_sc_hd__nor2_1
Xout    q            vss vss vdd vdd bb_late sky130_fd_sc_hd__buf_2

.ends helvo_pfd

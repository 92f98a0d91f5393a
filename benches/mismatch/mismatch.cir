* helvo rotating divider and fallback at 720 MHz, one mismatch sample
* ============================================================================
* mismatch.cir : DCO, rotating divider and fallback through a sequence
* ============================================================================

* drive.spice holds the router's inputs, written by helvo_meas jitplan.
.include header.spice
.include cells.spice
.include kit_cells.spice
.include helvo_dco.spice
.include helvo_rdiv.spice
.include fbdiv_load.spice

* ---------------------------------------------------------------- run
.param band   = 4
.param coarse = 63
.param fine   = 32
.param t_stop = 20n
.param t_step = 6.9p
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}

* ---------------------------------------------------------------- supplies
* The divider's supply rises over the first nanosecond, so the operating
* point is the DCO's alone, as in the divider bench.
Vdd      vdd      0  {vdd}
Vdco     vdd_dco  0  {vdd_dco}
Vdiv     vdd_div  0  pwl(0 0 1n {vdd})
Vbench   vbench   0  {vdd}

* ---------------------------------------------------------------- code drivers
* Mismatch is drawn device by device in netlist order, so the drivers, the
* DCO and the divider's multiplexer stand here exactly as in the phases
* bench's spacing deck, whose pilots give this sample's code. Everything
* else comes after them.
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}
.func unit(count, index) {count > index ? 1 : 0}
.subckt phases_driver y vdd level=0
Vs       s        0  {level}
Rs       s        r  1k
Xd       r        0 0 vdd vdd y  sky130_fd_sc_hd__buf_1
.ends phases_driver

Xd_en    en    vdd phases_driver level={vdd}
Xd_prop  prop  vdd phases_driver level=0
Xd_b0    b0    vdd phases_driver level={vdd * bit(band, 1)}
Xd_b1    b1    vdd phases_driver level={vdd * bit(band, 2)}
Xd_b2    b2    vdd phases_driver level={vdd * bit(band, 4)}
Xd_c0    c0    vdd phases_driver level={vdd * bit(coarse, 1)}
Xd_c1    c1    vdd phases_driver level={vdd * bit(coarse, 2)}
Xd_c2    c2    vdd phases_driver level={vdd * bit(coarse, 4)}
Xd_c3    c3    vdd phases_driver level={vdd * bit(coarse, 8)}
Xd_c4    c4    vdd phases_driver level={vdd * bit(coarse, 16)}
Xd_c5    c5    vdd phases_driver level={vdd * bit(coarse, 32)}
Xd_f0    f0    vdd phases_driver level={vdd * unit(fine, 0)}
Xd_f1    f1    vdd phases_driver level={vdd * unit(fine, 1)}
Xd_f2    f2    vdd phases_driver level={vdd * unit(fine, 2)}
Xd_f3    f3    vdd phases_driver level={vdd * unit(fine, 3)}
Xd_f4    f4    vdd phases_driver level={vdd * unit(fine, 4)}
Xd_f5    f5    vdd phases_driver level={vdd * unit(fine, 5)}
Xd_f6    f6    vdd phases_driver level={vdd * unit(fine, 6)}
Xd_f7    f7    vdd phases_driver level={vdd * unit(fine, 7)}
Xd_f8    f8    vdd phases_driver level={vdd * unit(fine, 8)}
Xd_f9    f9    vdd phases_driver level={vdd * unit(fine, 9)}
Xd_f10   f10   vdd phases_driver level={vdd * unit(fine, 10)}
Xd_f11   f11   vdd phases_driver level={vdd * unit(fine, 11)}
Xd_f12   f12   vdd phases_driver level={vdd * unit(fine, 12)}
Xd_f13   f13   vdd phases_driver level={vdd * unit(fine, 13)}
Xd_f14   f14   vdd phases_driver level={vdd * unit(fine, 14)}
Xd_f15   f15   vdd phases_driver level={vdd * unit(fine, 15)}
Xd_f16   f16   vdd phases_driver level={vdd * unit(fine, 16)}
Xd_f17   f17   vdd phases_driver level={vdd * unit(fine, 17)}
Xd_f18   f18   vdd phases_driver level={vdd * unit(fine, 18)}
Xd_f19   f19   vdd phases_driver level={vdd * unit(fine, 19)}
Xd_f20   f20   vdd phases_driver level={vdd * unit(fine, 20)}
Xd_f21   f21   vdd phases_driver level={vdd * unit(fine, 21)}
Xd_f22   f22   vdd phases_driver level={vdd * unit(fine, 22)}
Xd_f23   f23   vdd phases_driver level={vdd * unit(fine, 23)}
Xd_f24   f24   vdd phases_driver level={vdd * unit(fine, 24)}
Xd_f25   f25   vdd phases_driver level={vdd * unit(fine, 25)}
Xd_f26   f26   vdd phases_driver level={vdd * unit(fine, 26)}
Xd_f27   f27   vdd phases_driver level={vdd * unit(fine, 27)}
Xd_f28   f28   vdd phases_driver level={vdd * unit(fine, 28)}
Xd_f29   f29   vdd phases_driver level={vdd * unit(fine, 29)}
Xd_f30   f30   vdd phases_driver level={vdd * unit(fine, 30)}
Xd_f31   f31   vdd phases_driver level={vdd * unit(fine, 31)}

* ---------------------------------------------------------------- DCO and divider
Xdco     b0 b1 b2 c0 c1 c2 c3 c4 c5
+        f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+        f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+        prop en p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_dco
Xrdiv    p0 p1 p2 p3 p4 p5 p6 p7 pdiv out_run en level0 level1
+        w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+        w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+        clk_out vdd_div 0 helvo_rdiv

* ---------------------------------------------------------------- loads
Xload    clk_out  0 0 vbench vbench tree  sky130_fd_sc_hd__clkbuf_16
Cwire    clk_out  0  60f  $ router clock wire, estimate
Xfbdiv   pdiv vdd 0 mismatch_fbdiv_load

* ---------------------------------------------------------------- router inputs
* The word bits that never change share these two drivers.
Vs_whi   s_whi    0  {vdd}
Rs_whi   s_whi    r_whi  1k
Xd_whi   r_whi    0 0 vbench vbench whi  sky130_fd_sc_hd__buf_1
Vs_wlo   s_wlo    0  0
Rs_wlo   s_wlo    r_wlo  1k
Xd_wlo   r_wlo    0 0 vbench vbench wlo  sky130_fd_sc_hd__buf_1
.include drive.spice

* The bias line takes about a microsecond to charge from power-down, so the
* run starts enabled from its operating point, with the ring held in its
* power-down state for that solution only.
.ic v(xdco.xring.a0)={vdd_dco} v(xdco.xring.a1)=0 v(xdco.xring.a2)={vdd_dco} v(xdco.xring.a3)=0
.ic v(xdco.xring.b0)=0 v(xdco.xring.b1)={vdd_dco} v(xdco.xring.b2)=0 v(xdco.xring.b3)={vdd_dco}

* Only the measured vectors are kept, because the whole sequence with
* every node took gigabytes.
.option method=trap klu
.control
set num_threads=1
save v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(clk_out) v(xrdiv.fb_out)
+ v(xrdiv.mux_out) v(xrdiv.s0) v(xrdiv.s1) v(xrdiv.s2) v(xrdiv.s3) v(xrdiv.s4) v(xrdiv.s5)
+ v(xrdiv.s6) v(xrdiv.s7)
tran $&t_step $&t_stop 0 $&t_step
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(clk_out) v(xrdiv.fb_out)
+ v(xrdiv.mux_out) v(xrdiv.s0) v(xrdiv.s1) v(xrdiv.s2) v(xrdiv.s3) v(xrdiv.s4) v(xrdiv.s5)
+ v(xrdiv.s6) v(xrdiv.s7)
.endc
.end

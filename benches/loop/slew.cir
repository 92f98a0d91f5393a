* helvo loop core on transistors, slewing from a preset phase error
* ============================================================================
* slew.cir : loop core from a 500 ps error to its first changed decision
* ============================================================================

.include paths.spice
.include params.spice
.option method=trap klu

* ---------------------------------------------------------------- supplies
Vdd       vdd       0  {vdd}
Vdco      vdd_dco   0  {vdd_dco}
Vbench    vbench    0  {vdd}

* ---------------------------------------------------------------- reference
* Three fast edges take the logic through reset and release the divider.
* The second source waits a second, until the control block below places it
* at the first comparison from where the first divided edge is to fall.
Vref_a    ref_src   ref_mid  PULSE(0 {vdd} {ref_start} 100p 100p {fast_period/2 - 100p} {fast_period} {release_edges})
Vref_b    ref_mid   ref_low  PULSE(0 {vdd} 1 100p 100p {ref_period/2 - 100p} {ref_period})
* The reference also starts high and falls at once. d_cosim holds the logic's
* outputs at 0 until its first falling edge, and 3.7 ns of code 0 and dco_en
* low at the start moved the DCO by up to 0.5 % for over 100 ns.
Vref_c    ref_low   0        PWL(0 {vdd} 10p {vdd} 60p 0)
Rref      ref_src   ref_in   50
Xrefbuf   ref_in    0 0 vbench vbench clk_ref  sky130_fd_sc_hd__clkbuf_4

* ---------------------------------------------------------------- reset
Vrst      rst_src   0  PWL(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
Rrst      rst_src   rst_in   1k
Xrstbuf   rst_in    0 0 vbench vbench rst_n    sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- logic
Xctrl clk_ref rst_n bb_late dco_en div_run n_div0 n_div1 n_div2
+ band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop lock lost
+ vbench 0 helvo_ctrl_cosim_status

* ---------------------------------------------------------------- loop core
Xcore clk_ref bb_late dco_en div_run n_div0 n_div1 n_div2
+ band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop
+ p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_core

* ---------------------------------------------------------------- rotating divider loads
* the multiplexer on the phases and the held fallback divider on pdiv, as in
* the whole top
Vs_lo     s_lo      0  0
Vs_hi     s_hi      0  {vdd}
Rs_lo     s_lo      r_lo    1k
Rs_hi     s_hi      r_hi    1k
Xd_lo     r_lo      0 0 vbench vbench lo     sky130_fd_sc_hd__buf_1
Xd_hi     r_hi      0 0 vbench vbench hi     sky130_fd_sc_hd__buf_1
Xpmux     p0 p1 p2 p3 p4 p5 p6 p7 hi lo lo lo lo lo lo lo mux_out vdd 0 helvo_pmux
Cw_mux    mux_out   0  5f   $ wire load, estimate
Xfall     pdiv lo lo lo
+         lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+         fb_out fb_last fq0 fq1 fq2 fq3 fb_mode vdd 0 helvo_evendiv

* ---------------------------------------------------------------- start state
* The logic's outputs are undefined while the operating point is solved, so
* the enable, the start code and the run line are held there, with the ring
* in its power-down state. The divider starts from its reset state.
.ic v(dco_en)={vdd} v(prop)=0
.ic v(div_run)=0 v(n_div0)=0 v(n_div1)={vdd} v(n_div2)={vdd}
.ic v(band0)={band0*vdd} v(band1)={band1*vdd} v(band2)={band2*vdd}
.ic v(c0)={coarse0*vdd} v(c1)={coarse1*vdd} v(c2)={coarse2*vdd}
.ic v(c3)={coarse3*vdd} v(c4)={coarse4*vdd} v(c5)={coarse5*vdd}
.ic v(f0)={(0 < fine_units)*vdd} v(f1)={(1 < fine_units)*vdd} v(f2)={(2 < fine_units)*vdd} v(f3)={(3 < fine_units)*vdd}
.ic v(f4)={(4 < fine_units)*vdd} v(f5)={(5 < fine_units)*vdd} v(f6)={(6 < fine_units)*vdd} v(f7)={(7 < fine_units)*vdd}
.ic v(f8)={(8 < fine_units)*vdd} v(f9)={(9 < fine_units)*vdd} v(f10)={(10 < fine_units)*vdd} v(f11)={(11 < fine_units)*vdd}
.ic v(f12)={(12 < fine_units)*vdd} v(f13)={(13 < fine_units)*vdd} v(f14)={(14 < fine_units)*vdd} v(f15)={(15 < fine_units)*vdd}
.ic v(f16)={(16 < fine_units)*vdd} v(f17)={(17 < fine_units)*vdd} v(f18)={(18 < fine_units)*vdd} v(f19)={(19 < fine_units)*vdd}
.ic v(f20)={(20 < fine_units)*vdd} v(f21)={(21 < fine_units)*vdd} v(f22)={(22 < fine_units)*vdd} v(f23)={(23 < fine_units)*vdd}
.ic v(f24)={(24 < fine_units)*vdd} v(f25)={(25 < fine_units)*vdd} v(f26)={(26 < fine_units)*vdd} v(f27)={(27 < fine_units)*vdd}
.ic v(f28)={(28 < fine_units)*vdd} v(f29)={(29 < fine_units)*vdd} v(f30)={(30 < fine_units)*vdd} v(f31)={(31 < fine_units)*vdd}
* The logic's start-up holds take the same values.
.ic v(xctrl.h_dco_en)={vdd} v(xctrl.h_prop)=0 v(xctrl.h_div_run)=0 v(xctrl.h_n_div0)=0 v(xctrl.h_n_div1)={vdd}
.ic v(xctrl.h_n_div2)={vdd} v(xctrl.h_band0)={band0*vdd} v(xctrl.h_band1)={band1*vdd}
.ic v(xctrl.h_band2)={band2*vdd} v(xctrl.h_c0)={coarse0*vdd} v(xctrl.h_c1)={coarse1*vdd}
.ic v(xctrl.h_c2)={coarse2*vdd} v(xctrl.h_c3)={coarse3*vdd} v(xctrl.h_c4)={coarse4*vdd}
.ic v(xctrl.h_c5)={coarse5*vdd} v(xctrl.h_f0)={(0 < fine_units)*vdd} v(xctrl.h_f1)={(1 < fine_units)*vdd}
.ic v(xctrl.h_f2)={(2 < fine_units)*vdd} v(xctrl.h_f3)={(3 < fine_units)*vdd}
.ic v(xctrl.h_f4)={(4 < fine_units)*vdd} v(xctrl.h_f5)={(5 < fine_units)*vdd}
.ic v(xctrl.h_f6)={(6 < fine_units)*vdd} v(xctrl.h_f7)={(7 < fine_units)*vdd}
.ic v(xctrl.h_f8)={(8 < fine_units)*vdd} v(xctrl.h_f9)={(9 < fine_units)*vdd}
.ic v(xctrl.h_f10)={(10 < fine_units)*vdd} v(xctrl.h_f11)={(11 < fine_units)*vdd}
.ic v(xctrl.h_f12)={(12 < fine_units)*vdd} v(xctrl.h_f13)={(13 < fine_units)*vdd}
.ic v(xctrl.h_f14)={(14 < fine_units)*vdd} v(xctrl.h_f15)={(15 < fine_units)*vdd}
.ic v(xctrl.h_f16)={(16 < fine_units)*vdd} v(xctrl.h_f17)={(17 < fine_units)*vdd}
.ic v(xctrl.h_f18)={(18 < fine_units)*vdd} v(xctrl.h_f19)={(19 < fine_units)*vdd}
.ic v(xctrl.h_f20)={(20 < fine_units)*vdd} v(xctrl.h_f21)={(21 < fine_units)*vdd}
.ic v(xctrl.h_f22)={(22 < fine_units)*vdd} v(xctrl.h_f23)={(23 < fine_units)*vdd}
.ic v(xctrl.h_f24)={(24 < fine_units)*vdd} v(xctrl.h_f25)={(25 < fine_units)*vdd}
.ic v(xctrl.h_f26)={(26 < fine_units)*vdd} v(xctrl.h_f27)={(27 < fine_units)*vdd}
.ic v(xctrl.h_f28)={(28 < fine_units)*vdd} v(xctrl.h_f29)={(29 < fine_units)*vdd}
.ic v(xctrl.h_f30)={(30 < fine_units)*vdd} v(xctrl.h_f31)={(31 < fine_units)*vdd}
.ic v(xcore.xdco.xring.a0)={vdd_dco} v(xcore.xdco.xring.a1)=0
.ic v(xcore.xdco.xring.a2)={vdd_dco} v(xcore.xdco.xring.a3)=0
.ic v(xcore.xdco.xring.b0)=0 v(xcore.xdco.xring.b1)={vdd_dco}
.ic v(xcore.xdco.xring.b2)=0 v(xcore.xdco.xring.b3)={vdd_dco}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
*
* As in the whole-top run, the run stops a few DCO periods before the first
* divided edge, which the measurement tool predicts from the divider clock's
* edges so far, and the reference resumes so that the edge meets it the
* preset error late.
stop when time > $&t_predict
tran $&t_max $&t_stop 0 $&t_max
wrdata predict.dat v(pdiv) v(div_run)
shell bash predict.sh
set tran_plot = $curplot
load first_edge.raw
let t_resume = first_edge + $&resume_offset
let t_armed = t_resume + 0.75 * $&ref_period
set resume_at = "$&t_resume"
set armed_at = "$&t_armed"
setplot $tran_plot
echo "reference resumes at $resume_at"
alter @vref_b[pulse] = [ 0 $&ref_high $resume_at 100p 100p $&pulse_width $&ref_period ]
*
* The first decision says late, and the run goes on for three reference
* cycles after the first decision that says early.
delete all
stop when time > $armed_at when v(bb_late) < $&half_level
resume
let t_changed = time[length(time) - 1]
let t_end = t_changed + 3 * $&ref_period
echo "decision changed at $&t_changed"
delete all
stop when time > $&t_end
resume
wrdata slew.dat v(clk_ref) v(xcore.div) v(p0) v(bb_late) v(div_run) v(lock) v(lost)
rusage all
quit
.endc
.end

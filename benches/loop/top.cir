* helvo whole top on transistors, started in lock
* ============================================================================
* top.cir : ten locked reference cycles of the whole top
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

* ---------------------------------------------------------------- reset and level
Vrst      rst_src   0  PWL(0 0 {reset_release} 0 {reset_release + 100p} {vdd})
Rrst      rst_src   rst_in   1k
Xrstbuf   rst_in    0 0 vbench vbench rst_n    sky130_fd_sc_hd__buf_1
Vlevel    lev_src   0  0
Rlevel    lev_src   lev_in   1k
Xlevel0   lev_in    0 0 vbench vbench level0   sky130_fd_sc_hd__buf_1
Xlevel1   lev_in    0 0 vbench vbench level1   sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- logic
Xctrl clk_ref rst_n bb_late dco_en div_run out_run n_div0 n_div1 n_div2
+ band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop lock lost cal_fail
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ vbench 0 helvo_ctrl_cosim

* ---------------------------------------------------------------- top
Xtop clk_ref bb_late dco_en div_run out_run n_div0 n_div1 n_div2
+ band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ level0 level1 clk_router vdd_dco vdd 0 helvo_top

* ---------------------------------------------------------------- router clock load
Xload     clk_router 0 0 vbench vbench tree  sky130_fd_sc_hd__clkbuf_16
Cwire     clk_router 0  60f  $ router clock wire, estimate

* ---------------------------------------------------------------- start state
* The logic's outputs are undefined while the operating point is solved, so
* the enable, the start code, the ratio words and both run lines are held
* there, with the ring in its power-down state. The dividers start from their
* reset state.
.ic v(dco_en)={vdd} v(prop)=0
.ic v(div_run)=0 v(out_run)=0 v(n_div0)=0 v(n_div1)={vdd} v(n_div2)={vdd}
.ic v(w0)=0 v(w1)=0 v(w2)={vdd} v(w3)=0 v(w4)=0 v(w5)=0 v(w6)=0 v(w7)=0
.ic v(w8)={vdd} v(w9)=0 v(w10)=0 v(w11)=0 v(w12)={vdd} v(w13)=0 v(w14)=0 v(w15)=0
.ic v(w16)={vdd} v(w17)={vdd} v(w18)=0 v(w19)=0 v(w20)=0 v(w21)=0 v(w22)=0 v(w23)={vdd}
.ic v(w24)=0 v(w25)=0 v(w26)={vdd} v(w27)=0 v(w28)=0 v(w29)={vdd} v(w30)={vdd} v(w31)=0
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
.ic v(xctrl.h_dco_en)={vdd} v(xctrl.h_prop)=0 v(xctrl.h_div_run)=0 v(xctrl.h_out_run)=0 v(xctrl.h_n_div0)=0
.ic v(xctrl.h_n_div1)={vdd} v(xctrl.h_n_div2)={vdd} v(xctrl.h_div_words0)=0 v(xctrl.h_div_words1)=0
.ic v(xctrl.h_div_words2)={vdd} v(xctrl.h_div_words3)=0 v(xctrl.h_div_words4)=0 v(xctrl.h_div_words5)=0
.ic v(xctrl.h_div_words6)=0 v(xctrl.h_div_words7)=0 v(xctrl.h_div_words8)={vdd} v(xctrl.h_div_words9)=0
.ic v(xctrl.h_div_words10)=0 v(xctrl.h_div_words11)=0 v(xctrl.h_div_words12)={vdd} v(xctrl.h_div_words13)=0
.ic v(xctrl.h_div_words14)=0 v(xctrl.h_div_words15)=0 v(xctrl.h_div_words16)={vdd}
.ic v(xctrl.h_div_words17)={vdd} v(xctrl.h_div_words18)=0 v(xctrl.h_div_words19)=0 v(xctrl.h_div_words20)=0
.ic v(xctrl.h_div_words21)=0 v(xctrl.h_div_words22)=0 v(xctrl.h_div_words23)={vdd} v(xctrl.h_div_words24)=0
.ic v(xctrl.h_div_words25)=0 v(xctrl.h_div_words26)={vdd} v(xctrl.h_div_words27)=0 v(xctrl.h_div_words28)=0
.ic v(xctrl.h_div_words29)={vdd} v(xctrl.h_div_words30)={vdd} v(xctrl.h_div_words31)=0
.ic v(xctrl.h_band0)={band0*vdd} v(xctrl.h_band1)={band1*vdd} v(xctrl.h_band2)={band2*vdd}
.ic v(xctrl.h_c0)={coarse0*vdd} v(xctrl.h_c1)={coarse1*vdd} v(xctrl.h_c2)={coarse2*vdd}
.ic v(xctrl.h_c3)={coarse3*vdd} v(xctrl.h_c4)={coarse4*vdd} v(xctrl.h_c5)={coarse5*vdd}
.ic v(xctrl.h_f0)={(0 < fine_units)*vdd} v(xctrl.h_f1)={(1 < fine_units)*vdd}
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
.ic v(xtop.xcore.xdco.xring.a0)={vdd_dco} v(xtop.xcore.xdco.xring.a1)=0
.ic v(xtop.xcore.xdco.xring.a2)={vdd_dco} v(xtop.xcore.xdco.xring.a3)=0
.ic v(xtop.xcore.xdco.xring.b0)=0 v(xtop.xcore.xdco.xring.b1)={vdd_dco}
.ic v(xtop.xcore.xdco.xring.b2)=0 v(xtop.xcore.xdco.xring.b3)={vdd_dco}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
* Gmin stepping fails on the rotating divider's latches and source stepping
* takes about six minutes. A short transient operating point (optran) is
* quicker but leaves the bias line unsettled, and the DCO then starts about
* 20 % fast, so the full operating point is kept.
*
* The run stops a few DCO periods before the first divided edge, which the
* measurement tool predicts from the divider clock's edges so far, and the
* reference resumes so that the edge meets it with the settled time error.
* A probe from another start state placed it 1 ns off (design notes 1.63).
stop when time > $&t_predict
tran $&t_max $&t_stop 0 $&t_max
wrdata predict.dat v(xtop.pdiv) v(div_run)
shell bash predict.sh
set tran_plot = $curplot
load first_edge.raw
let t_resume = first_edge + $&resume_offset
set resume_at = "$&t_resume"
setplot $tran_plot
echo "reference resumes at $resume_at"
alter @vref_b[pulse] = [ 0 $&ref_high $resume_at 100p 100p $&pulse_width $&ref_period ]
delete all
resume
let p_total_mw = -1e3 * (v(vdd) * i(vdd) + v(vdd_dco) * i(vdco))
let p_dco_mw   = -1e3 * v(vdd_dco) * i(vdco)
wrdata top.dat v(clk_ref) v(xtop.xcore.div) v(xtop.p0) v(bb_late) v(div_run) v(out_run) v(clk_router) v(lock) p_total_mw p_dco_mw
rusage all
quit
.endc
.end

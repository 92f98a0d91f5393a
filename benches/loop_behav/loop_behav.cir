* helvo loop_behav : fine loop around behavioural DCO, divider and detector
* ============================================================================
* loop_behav.cir : helvo_ctrl closed on behavioural blocks
* ============================================================================

.include paths.spice
.include params.spice

* ---------------------------------------------------------------- supplies
Vdd  vdd 0 {vdd}
Vss  vss 0 0

* ---------------------------------------------------------------- reference and reset
* tmax must not divide the reference period, see the run script.
Vref clk_ref 0 pulse(0 {vdd} 12.5n 50p 50p 12.45n 25n)
Vrst rst_n   0 pwl(0 0 40n 0 40.05n {vdd})

* ---------------------------------------------------------------- logic
Xctrl clk_ref rst_n bb_late dco_en div_run out_run
+ n_div0 n_div1 n_div2 band0 band1 band2 c0 c1 c2 c3 c4 c5
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ prop lock lost cal_fail
+ w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15
+ w16 w17 w18 w19 w20 w21 w22 w23 w24 w25 w26 w27 w28 w29 w30 w31
+ vdd vss helvo_ctrl_cosim

* ---------------------------------------------------------------- code decode
Bfine   fine   0 v = (v(f0)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)
+ + v(f8)+v(f9)+v(f10)+v(f11)+v(f12)+v(f13)+v(f14)+v(f15)
+ + v(f16)+v(f17)+v(f18)+v(f19)+v(f20)+v(f21)+v(f22)+v(f23)
+ + v(f24)+v(f25)+v(f26)+v(f27)+v(f28)+v(f29)+v(f30)+v(f31)) / {vdd}
Bcoarse coarse 0 v = (v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5)) / {vdd}
Bband   band   0 v = (v(band0)+2*v(band1)+4*v(band2)) / {vdd}
Bunits  units  0 v = 16*v(coarse) + v(fine) + 0.5*v(prop)/{vdd}

* ---------------------------------------------------------------- DCO and divider by 18
* The DCO and the divider are modelled together by the time error of the
* divided clock (te, in ns, positive when late), which integrates the
* fractional frequency error once div_run is high.
Bratio ratio 0 v = pwr(1.25, v(band) - {preset_band})
+ * (1 + {k_unit} * (v(units) - {lock_units}))
Bte    0 te  i = -(v(ratio) - 1) * 1e9 * (v(div_run) > {vdd/2} ? 1 : 0)
Cte    te  0 1
Rte    te  0 1e15
.ic v(te)={te_start}

* ---------------------------------------------------------------- bang-bang detector
* Sampled on the reference edge and cleared while div_run is low.
Apfd_in  [clk_ref div_run] [d_ref d_run] pfd_adc
.model pfd_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=10p fall_delay=10p
Apfd_cmp [te] [d_late] pfd_cmp
.model pfd_cmp adc_bridge in_low=-1e-6 in_high=1e-6
+ rise_delay=10p fall_delay=10p
Apfd_clr d_run d_clear pfd_inv
.model pfd_inv d_inverter rise_delay=10p fall_delay=10p
Apfd     d_late d_ref null d_clear d_bb null pfd_ff
.model pfd_ff d_dff clk_delay=30p set_delay=10p reset_delay=10p
+ rise_delay=10p fall_delay=10p
Apfd_out [d_bb] [bb_raw] pfd_dac
.model pfd_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p
Xpfd_buf bb_raw vss vss vdd vdd bb_late sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- run
.option method=trap
.control
set num_threads=1
tran @TSTEP@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata loop_behav.txt v(clk_ref) v(te) v(fine) v(coarse) v(band) v(prop) v(bb_late) v(div_run) v(out_run) v(dco_en)
quit
.endc
.end

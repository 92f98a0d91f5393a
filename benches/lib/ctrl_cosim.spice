* ============================================================================
* ctrl_cosim.spice : helvo_ctrl through d_cosim with kit buffers
* ============================================================================

* ports: clk_ref rst_n bb_late dco_en div_run out_run n_div0..2 band0..2 c0..c5 f0..f31 prop lock lost cal_fail div_words0..31 vdd vss
*
* The register port is tied off inside. ngspice-45 replaces a node of an
* instance line from the 100th on by a parameter of the same name (vdd),
* so the port count is kept well under 100.
*
* Keep tmax from dividing the reference period. Time points that creep onto
* a reference edge by rounding stop ngspice with "timestep too small".

* ---------------------------------------------------------------- logic core
* The digital outputs leave as event-driven nodes, and each wrapper below
* bridges the ones it needs.
.subckt helvo_ctrl_cosim_logic clk_ref rst_n bb_late
+ d_dco_en d_div_run d_out_run d_n_div0 d_n_div1 d_n_div2 d_band0 d_band1
+ d_band2 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6
+ d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18 d_f19
+ d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30 d_f31
+ d_prop d_lock d_lost d_cal_fail d_div_words0 d_div_words1 d_div_words2
+ d_div_words3 d_div_words4 d_div_words5 d_div_words6 d_div_words7
+ d_div_words8 d_div_words9 d_div_words10 d_div_words11 d_div_words12
+ d_div_words13 d_div_words14 d_div_words15 d_div_words16 d_div_words17
+ d_div_words18 d_div_words19 d_div_words20 d_div_words21 d_div_words22
+ d_div_words23 d_div_words24 d_div_words25 d_div_words26 d_div_words27
+ d_div_words28 d_div_words29 d_div_words30 d_div_words31
+ vdd vss

* ---------------------------------------------------------------- input bridges
* Thresholds at 40 and 60 % of vdd. The logic samples only on clean clk_ref
* edges, so the one-step jitter of the bridge does not reach the loop.
Ain
+ [ %vd(clk_ref vss) %vd(rst_n vss) %vd(bb_late vss) ]
+ [ d_clk_ref d_rst_n d_bb_late ]
+ helvo_ctrl_cosim_adc
.model helvo_ctrl_cosim_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd}
+ rise_delay=10p fall_delay=10p

* ---------------------------------------------------------------- register port tie-off
Atie d_tie helvo_ctrl_cosim_tie
.model helvo_ctrl_cosim_tie d_pulldown load=1f

* ---------------------------------------------------------------- logic
* The library is loaded from the run folder of the deck.
Actrl
+ [ d_clk_ref d_rst_n d_bb_late d_tie d_tie d_tie d_tie d_tie d_tie d_tie
+ d_tie d_tie d_tie d_tie d_tie d_tie d_tie d_tie ]
+ [ d_dco_en d_div_run d_out_run d_n_div0 d_n_div1 d_n_div2 d_band0 d_band1
+ d_band2 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6
+ d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18
+ d_f19 d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30
+ d_f31 d_prop d_lock d_lost d_cal_fail d_reg_rdata0 d_reg_rdata1
+ d_reg_rdata2 d_reg_rdata3 d_reg_rdata4 d_reg_rdata5 d_reg_rdata6
+ d_reg_rdata7 d_div_words0 d_div_words1 d_div_words2 d_div_words3
+ d_div_words4 d_div_words5 d_div_words6 d_div_words7 d_div_words8
+ d_div_words9 d_div_words10 d_div_words11 d_div_words12 d_div_words13
+ d_div_words14 d_div_words15 d_div_words16 d_div_words17 d_div_words18
+ d_div_words19 d_div_words20 d_div_words21 d_div_words22 d_div_words23
+ d_div_words24 d_div_words25 d_div_words26 d_div_words27 d_div_words28
+ d_div_words29 d_div_words30 d_div_words31 ]
+ helvo_ctrl_cosim_logic
.model helvo_ctrl_cosim_logic d_cosim simulation="./helvo_ctrl_cosim.so" delay=20p

* ---------------------------------------------------------------- output bridges
.ends helvo_ctrl_cosim_logic

* ---------------------------------------------------------------- every output
.subckt helvo_ctrl_cosim
+ clk_ref rst_n bb_late dco_en div_run out_run n_div0 n_div1 n_div2 band0
+ band1 band2 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13
+ f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ prop lock lost cal_fail div_words0 div_words1 div_words2 div_words3
+ div_words4 div_words5 div_words6 div_words7 div_words8 div_words9
+ div_words10 div_words11 div_words12 div_words13 div_words14 div_words15
+ div_words16 div_words17 div_words18 div_words19 div_words20 div_words21
+ div_words22 div_words23 div_words24 div_words25 div_words26 div_words27
+ div_words28 div_words29 div_words30 div_words31 vdd vss
Xlogic clk_ref rst_n bb_late
+ d_dco_en d_div_run d_out_run d_n_div0 d_n_div1 d_n_div2 d_band0 d_band1
+ d_band2 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6
+ d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18 d_f19
+ d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30 d_f31
+ d_prop d_lock d_lost d_cal_fail d_div_words0 d_div_words1 d_div_words2
+ d_div_words3 d_div_words4 d_div_words5 d_div_words6 d_div_words7
+ d_div_words8 d_div_words9 d_div_words10 d_div_words11 d_div_words12
+ d_div_words13 d_div_words14 d_div_words15 d_div_words16 d_div_words17
+ d_div_words18 d_div_words19 d_div_words20 d_div_words21 d_div_words22
+ d_div_words23 d_div_words24 d_div_words25 d_div_words26 d_div_words27
+ d_div_words28 d_div_words29 d_div_words30 d_div_words31
+ vdd vss helvo_ctrl_cosim_logic

* ---------------------------------------------------------------- output bridges
* Outputs are referred to ground, because %vd on this many dac_bridge ports
* crashes ngspice-45 while it reads the deck. The kit buffers restore vss.
Aout
+ [ d_dco_en d_div_run d_out_run d_n_div0 d_n_div1 d_n_div2 d_band0 d_band1
+ d_band2 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6
+ d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18 d_f19
+ d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30 d_f31
+ d_prop d_lock d_lost d_cal_fail d_div_words0 d_div_words1 d_div_words2
+ d_div_words3 d_div_words4 d_div_words5 d_div_words6 d_div_words7
+ d_div_words8 d_div_words9 d_div_words10 d_div_words11 d_div_words12
+ d_div_words13 d_div_words14 d_div_words15 d_div_words16 d_div_words17
+ d_div_words18 d_div_words19 d_div_words20 d_div_words21 d_div_words22
+ d_div_words23 d_div_words24 d_div_words25 d_div_words26 d_div_words27
+ d_div_words28 d_div_words29 d_div_words30 d_div_words31 ]
+ [ a_dco_en a_div_run a_out_run a_n_div0 a_n_div1 a_n_div2 a_band0 a_band1
+ a_band2 a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_f0 a_f1 a_f2 a_f3 a_f4 a_f5 a_f6
+ a_f7 a_f8 a_f9 a_f10 a_f11 a_f12 a_f13 a_f14 a_f15 a_f16 a_f17 a_f18 a_f19
+ a_f20 a_f21 a_f22 a_f23 a_f24 a_f25 a_f26 a_f27 a_f28 a_f29 a_f30 a_f31
+ a_prop a_lock a_lost a_cal_fail a_div_words0 a_div_words1 a_div_words2
+ a_div_words3 a_div_words4 a_div_words5 a_div_words6 a_div_words7
+ a_div_words8 a_div_words9 a_div_words10 a_div_words11 a_div_words12
+ a_div_words13 a_div_words14 a_div_words15 a_div_words16 a_div_words17
+ a_div_words18 a_div_words19 a_div_words20 a_div_words21 a_div_words22
+ a_div_words23 a_div_words24 a_div_words25 a_div_words26 a_div_words27
+ a_div_words28 a_div_words29 a_div_words30 a_div_words31 ]
+ helvo_ctrl_cosim_dac
.model helvo_ctrl_cosim_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=30p t_fall=30p

* ---------------------------------------------------------------- output buffers
* buf_2 on the loop and tuning lines, buf_1 on static words and status
Xbuf_dco_en          h_dco_en          vss vss vdd vdd dco_en          sky130_fd_sc_hd__buf_2
Xbuf_div_run         h_div_run         vss vss vdd vdd div_run         sky130_fd_sc_hd__buf_2
Xbuf_out_run         h_out_run         vss vss vdd vdd out_run         sky130_fd_sc_hd__buf_2
Xbuf_n_div0          h_n_div0          vss vss vdd vdd n_div0          sky130_fd_sc_hd__buf_1
Xbuf_n_div1          h_n_div1          vss vss vdd vdd n_div1          sky130_fd_sc_hd__buf_1
Xbuf_n_div2          h_n_div2          vss vss vdd vdd n_div2          sky130_fd_sc_hd__buf_1
Xbuf_band0           h_band0           vss vss vdd vdd band0           sky130_fd_sc_hd__buf_2
Xbuf_band1           h_band1           vss vss vdd vdd band1           sky130_fd_sc_hd__buf_2
Xbuf_band2           h_band2           vss vss vdd vdd band2           sky130_fd_sc_hd__buf_2
Xbuf_c0              h_c0              vss vss vdd vdd c0              sky130_fd_sc_hd__buf_2
Xbuf_c1              h_c1              vss vss vdd vdd c1              sky130_fd_sc_hd__buf_2
Xbuf_c2              h_c2              vss vss vdd vdd c2              sky130_fd_sc_hd__buf_2
Xbuf_c3              h_c3              vss vss vdd vdd c3              sky130_fd_sc_hd__buf_2
Xbuf_c4              h_c4              vss vss vdd vdd c4              sky130_fd_sc_hd__buf_2
Xbuf_c5              h_c5              vss vss vdd vdd c5              sky130_fd_sc_hd__buf_2
Xbuf_f0              h_f0              vss vss vdd vdd f0              sky130_fd_sc_hd__buf_2
Xbuf_f1              h_f1              vss vss vdd vdd f1              sky130_fd_sc_hd__buf_2
Xbuf_f2              h_f2              vss vss vdd vdd f2              sky130_fd_sc_hd__buf_2
Xbuf_f3              h_f3              vss vss vdd vdd f3              sky130_fd_sc_hd__buf_2
Xbuf_f4              h_f4              vss vss vdd vdd f4              sky130_fd_sc_hd__buf_2
Xbuf_f5              h_f5              vss vss vdd vdd f5              sky130_fd_sc_hd__buf_2
Xbuf_f6              h_f6              vss vss vdd vdd f6              sky130_fd_sc_hd__buf_2
Xbuf_f7              h_f7              vss vss vdd vdd f7              sky130_fd_sc_hd__buf_2
Xbuf_f8              h_f8              vss vss vdd vdd f8              sky130_fd_sc_hd__buf_2
Xbuf_f9              h_f9              vss vss vdd vdd f9              sky130_fd_sc_hd__buf_2
Xbuf_f10             h_f10             vss vss vdd vdd f10             sky130_fd_sc_hd__buf_2
Xbuf_f11             h_f11             vss vss vdd vdd f11             sky130_fd_sc_hd__buf_2
Xbuf_f12             h_f12             vss vss vdd vdd f12             sky130_fd_sc_hd__buf_2
Xbuf_f13             h_f13             vss vss vdd vdd f13             sky130_fd_sc_hd__buf_2
Xbuf_f14             h_f14             vss vss vdd vdd f14             sky130_fd_sc_hd__buf_2
Xbuf_f15             h_f15             vss vss vdd vdd f15             sky130_fd_sc_hd__buf_2
Xbuf_f16             h_f16             vss vss vdd vdd f16             sky130_fd_sc_hd__buf_2
Xbuf_f17             h_f17             vss vss vdd vdd f17             sky130_fd_sc_hd__buf_2
Xbuf_f18             h_f18             vss vss vdd vdd f18             sky130_fd_sc_hd__buf_2
Xbuf_f19             h_f19             vss vss vdd vdd f19             sky130_fd_sc_hd__buf_2
Xbuf_f20             h_f20             vss vss vdd vdd f20             sky130_fd_sc_hd__buf_2
Xbuf_f21             h_f21             vss vss vdd vdd f21             sky130_fd_sc_hd__buf_2
Xbuf_f22             h_f22             vss vss vdd vdd f22             sky130_fd_sc_hd__buf_2
Xbuf_f23             h_f23             vss vss vdd vdd f23             sky130_fd_sc_hd__buf_2
Xbuf_f24             h_f24             vss vss vdd vdd f24             sky130_fd_sc_hd__buf_2
Xbuf_f25             h_f25             vss vss vdd vdd f25             sky130_fd_sc_hd__buf_2
Xbuf_f26             h_f26             vss vss vdd vdd f26             sky130_fd_sc_hd__buf_2
Xbuf_f27             h_f27             vss vss vdd vdd f27             sky130_fd_sc_hd__buf_2
Xbuf_f28             h_f28             vss vss vdd vdd f28             sky130_fd_sc_hd__buf_2
Xbuf_f29             h_f29             vss vss vdd vdd f29             sky130_fd_sc_hd__buf_2
Xbuf_f30             h_f30             vss vss vdd vdd f30             sky130_fd_sc_hd__buf_2
Xbuf_f31             h_f31             vss vss vdd vdd f31             sky130_fd_sc_hd__buf_2
Xbuf_prop            h_prop            vss vss vdd vdd prop            sky130_fd_sc_hd__buf_2
Xbuf_lock            h_lock            vss vss vdd vdd lock            sky130_fd_sc_hd__buf_1
Xbuf_lost            h_lost            vss vss vdd vdd lost            sky130_fd_sc_hd__buf_1
Xbuf_cal_fail        h_cal_fail        vss vss vdd vdd cal_fail        sky130_fd_sc_hd__buf_1
Xbuf_div_words0      h_div_words0      vss vss vdd vdd div_words0      sky130_fd_sc_hd__buf_1
Xbuf_div_words1      h_div_words1      vss vss vdd vdd div_words1      sky130_fd_sc_hd__buf_1
Xbuf_div_words2      h_div_words2      vss vss vdd vdd div_words2      sky130_fd_sc_hd__buf_1
Xbuf_div_words3      h_div_words3      vss vss vdd vdd div_words3      sky130_fd_sc_hd__buf_1
Xbuf_div_words4      h_div_words4      vss vss vdd vdd div_words4      sky130_fd_sc_hd__buf_1
Xbuf_div_words5      h_div_words5      vss vss vdd vdd div_words5      sky130_fd_sc_hd__buf_1
Xbuf_div_words6      h_div_words6      vss vss vdd vdd div_words6      sky130_fd_sc_hd__buf_1
Xbuf_div_words7      h_div_words7      vss vss vdd vdd div_words7      sky130_fd_sc_hd__buf_1
Xbuf_div_words8      h_div_words8      vss vss vdd vdd div_words8      sky130_fd_sc_hd__buf_1
Xbuf_div_words9      h_div_words9      vss vss vdd vdd div_words9      sky130_fd_sc_hd__buf_1
Xbuf_div_words10     h_div_words10     vss vss vdd vdd div_words10     sky130_fd_sc_hd__buf_1
Xbuf_div_words11     h_div_words11     vss vss vdd vdd div_words11     sky130_fd_sc_hd__buf_1
Xbuf_div_words12     h_div_words12     vss vss vdd vdd div_words12     sky130_fd_sc_hd__buf_1
Xbuf_div_words13     h_div_words13     vss vss vdd vdd div_words13     sky130_fd_sc_hd__buf_1
Xbuf_div_words14     h_div_words14     vss vss vdd vdd div_words14     sky130_fd_sc_hd__buf_1
Xbuf_div_words15     h_div_words15     vss vss vdd vdd div_words15     sky130_fd_sc_hd__buf_1
Xbuf_div_words16     h_div_words16     vss vss vdd vdd div_words16     sky130_fd_sc_hd__buf_1
Xbuf_div_words17     h_div_words17     vss vss vdd vdd div_words17     sky130_fd_sc_hd__buf_1
Xbuf_div_words18     h_div_words18     vss vss vdd vdd div_words18     sky130_fd_sc_hd__buf_1
Xbuf_div_words19     h_div_words19     vss vss vdd vdd div_words19     sky130_fd_sc_hd__buf_1
Xbuf_div_words20     h_div_words20     vss vss vdd vdd div_words20     sky130_fd_sc_hd__buf_1
Xbuf_div_words21     h_div_words21     vss vss vdd vdd div_words21     sky130_fd_sc_hd__buf_1
Xbuf_div_words22     h_div_words22     vss vss vdd vdd div_words22     sky130_fd_sc_hd__buf_1
Xbuf_div_words23     h_div_words23     vss vss vdd vdd div_words23     sky130_fd_sc_hd__buf_1
Xbuf_div_words24     h_div_words24     vss vss vdd vdd div_words24     sky130_fd_sc_hd__buf_1
Xbuf_div_words25     h_div_words25     vss vss vdd vdd div_words25     sky130_fd_sc_hd__buf_1
Xbuf_div_words26     h_div_words26     vss vss vdd vdd div_words26     sky130_fd_sc_hd__buf_1
Xbuf_div_words27     h_div_words27     vss vss vdd vdd div_words27     sky130_fd_sc_hd__buf_1
Xbuf_div_words28     h_div_words28     vss vss vdd vdd div_words28     sky130_fd_sc_hd__buf_1
Xbuf_div_words29     h_div_words29     vss vss vdd vdd div_words29     sky130_fd_sc_hd__buf_1
Xbuf_div_words30     h_div_words30     vss vss vdd vdd div_words30     sky130_fd_sc_hd__buf_1
Xbuf_div_words31     h_div_words31     vss vss vdd vdd div_words31     sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- start-up holds
* d_cosim gives 0 on every output until the logic's first falling clock
* edge, 0.2 ns into a run at the earliest, and 0.2 ns of code 0 moves the DCO
* for over 30 ns. An RC of 1 ns before each buffer, set by the deck's initial
* conditions to the reset value, holds the line across it.
Rh_dco_en            a_dco_en            h_dco_en            10k
Ch_dco_en            h_dco_en            vss                100f
Rh_div_run           a_div_run           h_div_run           10k
Ch_div_run           h_div_run           vss                100f
Rh_out_run           a_out_run           h_out_run           10k
Ch_out_run           h_out_run           vss                100f
Rh_n_div0            a_n_div0            h_n_div0            10k
Ch_n_div0            h_n_div0            vss                100f
Rh_n_div1            a_n_div1            h_n_div1            10k
Ch_n_div1            h_n_div1            vss                100f
Rh_n_div2            a_n_div2            h_n_div2            10k
Ch_n_div2            h_n_div2            vss                100f
Rh_band0             a_band0             h_band0             10k
Ch_band0             h_band0             vss                100f
Rh_band1             a_band1             h_band1             10k
Ch_band1             h_band1             vss                100f
Rh_band2             a_band2             h_band2             10k
Ch_band2             h_band2             vss                100f
Rh_c0                a_c0                h_c0                10k
Ch_c0                h_c0                vss                100f
Rh_c1                a_c1                h_c1                10k
Ch_c1                h_c1                vss                100f
Rh_c2                a_c2                h_c2                10k
Ch_c2                h_c2                vss                100f
Rh_c3                a_c3                h_c3                10k
Ch_c3                h_c3                vss                100f
Rh_c4                a_c4                h_c4                10k
Ch_c4                h_c4                vss                100f
Rh_c5                a_c5                h_c5                10k
Ch_c5                h_c5                vss                100f
Rh_f0                a_f0                h_f0                10k
Ch_f0                h_f0                vss                100f
Rh_f1                a_f1                h_f1                10k
Ch_f1                h_f1                vss                100f
Rh_f2                a_f2                h_f2                10k
Ch_f2                h_f2                vss                100f
Rh_f3                a_f3                h_f3                10k
Ch_f3                h_f3                vss                100f
Rh_f4                a_f4                h_f4                10k
Ch_f4                h_f4                vss                100f
Rh_f5                a_f5                h_f5                10k
Ch_f5                h_f5                vss                100f
Rh_f6                a_f6                h_f6                10k
Ch_f6                h_f6                vss                100f
Rh_f7                a_f7                h_f7                10k
Ch_f7                h_f7                vss                100f
Rh_f8                a_f8                h_f8                10k
Ch_f8                h_f8                vss                100f
Rh_f9                a_f9                h_f9                10k
Ch_f9                h_f9                vss                100f
Rh_f10               a_f10               h_f10               10k
Ch_f10               h_f10               vss                100f
Rh_f11               a_f11               h_f11               10k
Ch_f11               h_f11               vss                100f
Rh_f12               a_f12               h_f12               10k
Ch_f12               h_f12               vss                100f
Rh_f13               a_f13               h_f13               10k
Ch_f13               h_f13               vss                100f
Rh_f14               a_f14               h_f14               10k
Ch_f14               h_f14               vss                100f
Rh_f15               a_f15               h_f15               10k
Ch_f15               h_f15               vss                100f
Rh_f16               a_f16               h_f16               10k
Ch_f16               h_f16               vss                100f
Rh_f17               a_f17               h_f17               10k
Ch_f17               h_f17               vss                100f
Rh_f18               a_f18               h_f18               10k
Ch_f18               h_f18               vss                100f
Rh_f19               a_f19               h_f19               10k
Ch_f19               h_f19               vss                100f
Rh_f20               a_f20               h_f20               10k
Ch_f20               h_f20               vss                100f
Rh_f21               a_f21               h_f21               10k
Ch_f21               h_f21               vss                100f
Rh_f22               a_f22               h_f22               10k
Ch_f22               h_f22               vss                100f
Rh_f23               a_f23               h_f23               10k
Ch_f23               h_f23               vss                100f
Rh_f24               a_f24               h_f24               10k
Ch_f24               h_f24               vss                100f
Rh_f25               a_f25               h_f25               10k
Ch_f25               h_f25               vss                100f
Rh_f26               a_f26               h_f26               10k
Ch_f26               h_f26               vss                100f
Rh_f27               a_f27               h_f27               10k
Ch_f27               h_f27               vss                100f
Rh_f28               a_f28               h_f28               10k
Ch_f28               h_f28               vss                100f
Rh_f29               a_f29               h_f29               10k
Ch_f29               h_f29               vss                100f
Rh_f30               a_f30               h_f30               10k
Ch_f30               h_f30               vss                100f
Rh_f31               a_f31               h_f31               10k
Ch_f31               h_f31               vss                100f
Rh_prop              a_prop              h_prop              10k
Ch_prop              h_prop              vss                100f
Rh_lock              a_lock              h_lock              10k
Ch_lock              h_lock              vss                100f
Rh_lost              a_lost              h_lost              10k
Ch_lost              h_lost              vss                100f
Rh_cal_fail          a_cal_fail          h_cal_fail          10k
Ch_cal_fail          h_cal_fail          vss                100f
Rh_div_words0        a_div_words0        h_div_words0        10k
Ch_div_words0        h_div_words0        vss                100f
Rh_div_words1        a_div_words1        h_div_words1        10k
Ch_div_words1        h_div_words1        vss                100f
Rh_div_words2        a_div_words2        h_div_words2        10k
Ch_div_words2        h_div_words2        vss                100f
Rh_div_words3        a_div_words3        h_div_words3        10k
Ch_div_words3        h_div_words3        vss                100f
Rh_div_words4        a_div_words4        h_div_words4        10k
Ch_div_words4        h_div_words4        vss                100f
Rh_div_words5        a_div_words5        h_div_words5        10k
Ch_div_words5        h_div_words5        vss                100f
Rh_div_words6        a_div_words6        h_div_words6        10k
Ch_div_words6        h_div_words6        vss                100f
Rh_div_words7        a_div_words7        h_div_words7        10k
Ch_div_words7        h_div_words7        vss                100f
Rh_div_words8        a_div_words8        h_div_words8        10k
Ch_div_words8        h_div_words8        vss                100f
Rh_div_words9        a_div_words9        h_div_words9        10k
Ch_div_words9        h_div_words9        vss                100f
Rh_div_words10       a_div_words10       h_div_words10       10k
Ch_div_words10       h_div_words10       vss                100f
Rh_div_words11       a_div_words11       h_div_words11       10k
Ch_div_words11       h_div_words11       vss                100f
Rh_div_words12       a_div_words12       h_div_words12       10k
Ch_div_words12       h_div_words12       vss                100f
Rh_div_words13       a_div_words13       h_div_words13       10k
Ch_div_words13       h_div_words13       vss                100f
Rh_div_words14       a_div_words14       h_div_words14       10k
Ch_div_words14       h_div_words14       vss                100f
Rh_div_words15       a_div_words15       h_div_words15       10k
Ch_div_words15       h_div_words15       vss                100f
Rh_div_words16       a_div_words16       h_div_words16       10k
Ch_div_words16       h_div_words16       vss                100f
Rh_div_words17       a_div_words17       h_div_words17       10k
Ch_div_words17       h_div_words17       vss                100f
Rh_div_words18       a_div_words18       h_div_words18       10k
Ch_div_words18       h_div_words18       vss                100f
Rh_div_words19       a_div_words19       h_div_words19       10k
Ch_div_words19       h_div_words19       vss                100f
Rh_div_words20       a_div_words20       h_div_words20       10k
Ch_div_words20       h_div_words20       vss                100f
Rh_div_words21       a_div_words21       h_div_words21       10k
Ch_div_words21       h_div_words21       vss                100f
Rh_div_words22       a_div_words22       h_div_words22       10k
Ch_div_words22       h_div_words22       vss                100f
Rh_div_words23       a_div_words23       h_div_words23       10k
Ch_div_words23       h_div_words23       vss                100f
Rh_div_words24       a_div_words24       h_div_words24       10k
Ch_div_words24       h_div_words24       vss                100f
Rh_div_words25       a_div_words25       h_div_words25       10k
Ch_div_words25       h_div_words25       vss                100f
Rh_div_words26       a_div_words26       h_div_words26       10k
Ch_div_words26       h_div_words26       vss                100f
Rh_div_words27       a_div_words27       h_div_words27       10k
Ch_div_words27       h_div_words27       vss                100f
Rh_div_words28       a_div_words28       h_div_words28       10k
Ch_div_words28       h_div_words28       vss                100f
Rh_div_words29       a_div_words29       h_div_words29       10k
Ch_div_words29       h_div_words29       vss                100f
Rh_div_words30       a_div_words30       h_div_words30       10k
Ch_div_words30       h_div_words30       vss                100f
Rh_div_words31       a_div_words31       h_div_words31       10k
Ch_div_words31       h_div_words31       vss                100f
.ends helvo_ctrl_cosim

* ---------------------------------------------------------------- loop outputs and status
* The settling run bridges the loop outputs and the status only, because every
* buffer costs time at every step. out_run and the ratio words stay digital.
.subckt helvo_ctrl_cosim_status
+ clk_ref rst_n bb_late dco_en div_run n_div0 n_div1 n_div2 band0 band1 band2
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop lock lost
+ vdd vss
Xlogic clk_ref rst_n bb_late
+ d_dco_en d_div_run d_out_run d_n_div0 d_n_div1 d_n_div2 d_band0 d_band1
+ d_band2 d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6
+ d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18 d_f19
+ d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30 d_f31
+ d_prop d_lock d_lost d_cal_fail d_div_words0 d_div_words1 d_div_words2
+ d_div_words3 d_div_words4 d_div_words5 d_div_words6 d_div_words7
+ d_div_words8 d_div_words9 d_div_words10 d_div_words11 d_div_words12
+ d_div_words13 d_div_words14 d_div_words15 d_div_words16 d_div_words17
+ d_div_words18 d_div_words19 d_div_words20 d_div_words21 d_div_words22
+ d_div_words23 d_div_words24 d_div_words25 d_div_words26 d_div_words27
+ d_div_words28 d_div_words29 d_div_words30 d_div_words31
+ vdd vss helvo_ctrl_cosim_logic

* ---------------------------------------------------------------- output bridges
* Outputs are referred to ground, because %vd on this many dac_bridge ports
* crashes ngspice-45 while it reads the deck. The kit buffers restore vss.
Aout
+ [ d_dco_en d_div_run d_n_div0 d_n_div1 d_n_div2 d_band0 d_band1 d_band2
+ d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8
+ d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15 d_f16 d_f17 d_f18 d_f19 d_f20
+ d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30 d_f31 d_prop
+ d_lock d_lost ]
+ [ a_dco_en a_div_run a_n_div0 a_n_div1 a_n_div2 a_band0 a_band1 a_band2
+ a_c0 a_c1 a_c2 a_c3 a_c4 a_c5 a_f0 a_f1 a_f2 a_f3 a_f4 a_f5 a_f6 a_f7 a_f8
+ a_f9 a_f10 a_f11 a_f12 a_f13 a_f14 a_f15 a_f16 a_f17 a_f18 a_f19 a_f20
+ a_f21 a_f22 a_f23 a_f24 a_f25 a_f26 a_f27 a_f28 a_f29 a_f30 a_f31 a_prop
+ a_lock a_lost ]
+ helvo_ctrl_cosim_loop_dac
.model helvo_ctrl_cosim_loop_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ input_load=1f t_rise=30p t_fall=30p

* ---------------------------------------------------------------- output buffers
* buf_1 everywhere, the smallest kit buffer, to keep the step time down
Xbuf_dco_en          h_dco_en          vss vss vdd vdd dco_en          sky130_fd_sc_hd__buf_1
Xbuf_div_run         h_div_run         vss vss vdd vdd div_run         sky130_fd_sc_hd__buf_1
Xbuf_n_div0          h_n_div0          vss vss vdd vdd n_div0          sky130_fd_sc_hd__buf_1
Xbuf_n_div1          h_n_div1          vss vss vdd vdd n_div1          sky130_fd_sc_hd__buf_1
Xbuf_n_div2          h_n_div2          vss vss vdd vdd n_div2          sky130_fd_sc_hd__buf_1
Xbuf_band0           h_band0           vss vss vdd vdd band0           sky130_fd_sc_hd__buf_1
Xbuf_band1           h_band1           vss vss vdd vdd band1           sky130_fd_sc_hd__buf_1
Xbuf_band2           h_band2           vss vss vdd vdd band2           sky130_fd_sc_hd__buf_1
Xbuf_c0              h_c0              vss vss vdd vdd c0              sky130_fd_sc_hd__buf_1
Xbuf_c1              h_c1              vss vss vdd vdd c1              sky130_fd_sc_hd__buf_1
Xbuf_c2              h_c2              vss vss vdd vdd c2              sky130_fd_sc_hd__buf_1
Xbuf_c3              h_c3              vss vss vdd vdd c3              sky130_fd_sc_hd__buf_1
Xbuf_c4              h_c4              vss vss vdd vdd c4              sky130_fd_sc_hd__buf_1
Xbuf_c5              h_c5              vss vss vdd vdd c5              sky130_fd_sc_hd__buf_1
Xbuf_f0              h_f0              vss vss vdd vdd f0              sky130_fd_sc_hd__buf_1
Xbuf_f1              h_f1              vss vss vdd vdd f1              sky130_fd_sc_hd__buf_1
Xbuf_f2              h_f2              vss vss vdd vdd f2              sky130_fd_sc_hd__buf_1
Xbuf_f3              h_f3              vss vss vdd vdd f3              sky130_fd_sc_hd__buf_1
Xbuf_f4              h_f4              vss vss vdd vdd f4              sky130_fd_sc_hd__buf_1
Xbuf_f5              h_f5              vss vss vdd vdd f5              sky130_fd_sc_hd__buf_1
Xbuf_f6              h_f6              vss vss vdd vdd f6              sky130_fd_sc_hd__buf_1
Xbuf_f7              h_f7              vss vss vdd vdd f7              sky130_fd_sc_hd__buf_1
Xbuf_f8              h_f8              vss vss vdd vdd f8              sky130_fd_sc_hd__buf_1
Xbuf_f9              h_f9              vss vss vdd vdd f9              sky130_fd_sc_hd__buf_1
Xbuf_f10             h_f10             vss vss vdd vdd f10             sky130_fd_sc_hd__buf_1
Xbuf_f11             h_f11             vss vss vdd vdd f11             sky130_fd_sc_hd__buf_1
Xbuf_f12             h_f12             vss vss vdd vdd f12             sky130_fd_sc_hd__buf_1
Xbuf_f13             h_f13             vss vss vdd vdd f13             sky130_fd_sc_hd__buf_1
Xbuf_f14             h_f14             vss vss vdd vdd f14             sky130_fd_sc_hd__buf_1
Xbuf_f15             h_f15             vss vss vdd vdd f15             sky130_fd_sc_hd__buf_1
Xbuf_f16             h_f16             vss vss vdd vdd f16             sky130_fd_sc_hd__buf_1
Xbuf_f17             h_f17             vss vss vdd vdd f17             sky130_fd_sc_hd__buf_1
Xbuf_f18             h_f18             vss vss vdd vdd f18             sky130_fd_sc_hd__buf_1
Xbuf_f19             h_f19             vss vss vdd vdd f19             sky130_fd_sc_hd__buf_1
Xbuf_f20             h_f20             vss vss vdd vdd f20             sky130_fd_sc_hd__buf_1
Xbuf_f21             h_f21             vss vss vdd vdd f21             sky130_fd_sc_hd__buf_1
Xbuf_f22             h_f22             vss vss vdd vdd f22             sky130_fd_sc_hd__buf_1
Xbuf_f23             h_f23             vss vss vdd vdd f23             sky130_fd_sc_hd__buf_1
Xbuf_f24             h_f24             vss vss vdd vdd f24             sky130_fd_sc_hd__buf_1
Xbuf_f25             h_f25             vss vss vdd vdd f25             sky130_fd_sc_hd__buf_1
Xbuf_f26             h_f26             vss vss vdd vdd f26             sky130_fd_sc_hd__buf_1
Xbuf_f27             h_f27             vss vss vdd vdd f27             sky130_fd_sc_hd__buf_1
Xbuf_f28             h_f28             vss vss vdd vdd f28             sky130_fd_sc_hd__buf_1
Xbuf_f29             h_f29             vss vss vdd vdd f29             sky130_fd_sc_hd__buf_1
Xbuf_f30             h_f30             vss vss vdd vdd f30             sky130_fd_sc_hd__buf_1
Xbuf_f31             h_f31             vss vss vdd vdd f31             sky130_fd_sc_hd__buf_1
Xbuf_prop            h_prop            vss vss vdd vdd prop            sky130_fd_sc_hd__buf_1
Xbuf_lock            h_lock            vss vss vdd vdd lock            sky130_fd_sc_hd__buf_1
Xbuf_lost            h_lost            vss vss vdd vdd lost            sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- start-up holds
* d_cosim gives 0 on every output until the logic's first falling clock
* edge, 0.2 ns into a run at the earliest, and 0.2 ns of code 0 moves the DCO
* for over 30 ns. An RC of 1 ns before each buffer, set by the deck's initial
* conditions to the reset value, holds the line across it.
Rh_dco_en            a_dco_en            h_dco_en            10k
Ch_dco_en            h_dco_en            vss                100f
Rh_div_run           a_div_run           h_div_run           10k
Ch_div_run           h_div_run           vss                100f
Rh_n_div0            a_n_div0            h_n_div0            10k
Ch_n_div0            h_n_div0            vss                100f
Rh_n_div1            a_n_div1            h_n_div1            10k
Ch_n_div1            h_n_div1            vss                100f
Rh_n_div2            a_n_div2            h_n_div2            10k
Ch_n_div2            h_n_div2            vss                100f
Rh_band0             a_band0             h_band0             10k
Ch_band0             h_band0             vss                100f
Rh_band1             a_band1             h_band1             10k
Ch_band1             h_band1             vss                100f
Rh_band2             a_band2             h_band2             10k
Ch_band2             h_band2             vss                100f
Rh_c0                a_c0                h_c0                10k
Ch_c0                h_c0                vss                100f
Rh_c1                a_c1                h_c1                10k
Ch_c1                h_c1                vss                100f
Rh_c2                a_c2                h_c2                10k
Ch_c2                h_c2                vss                100f
Rh_c3                a_c3                h_c3                10k
Ch_c3                h_c3                vss                100f
Rh_c4                a_c4                h_c4                10k
Ch_c4                h_c4                vss                100f
Rh_c5                a_c5                h_c5                10k
Ch_c5                h_c5                vss                100f
Rh_f0                a_f0                h_f0                10k
Ch_f0                h_f0                vss                100f
Rh_f1                a_f1                h_f1                10k
Ch_f1                h_f1                vss                100f
Rh_f2                a_f2                h_f2                10k
Ch_f2                h_f2                vss                100f
Rh_f3                a_f3                h_f3                10k
Ch_f3                h_f3                vss                100f
Rh_f4                a_f4                h_f4                10k
Ch_f4                h_f4                vss                100f
Rh_f5                a_f5                h_f5                10k
Ch_f5                h_f5                vss                100f
Rh_f6                a_f6                h_f6                10k
Ch_f6                h_f6                vss                100f
Rh_f7                a_f7                h_f7                10k
Ch_f7                h_f7                vss                100f
Rh_f8                a_f8                h_f8                10k
Ch_f8                h_f8                vss                100f
Rh_f9                a_f9                h_f9                10k
Ch_f9                h_f9                vss                100f
Rh_f10               a_f10               h_f10               10k
Ch_f10               h_f10               vss                100f
Rh_f11               a_f11               h_f11               10k
Ch_f11               h_f11               vss                100f
Rh_f12               a_f12               h_f12               10k
Ch_f12               h_f12               vss                100f
Rh_f13               a_f13               h_f13               10k
Ch_f13               h_f13               vss                100f
Rh_f14               a_f14               h_f14               10k
Ch_f14               h_f14               vss                100f
Rh_f15               a_f15               h_f15               10k
Ch_f15               h_f15               vss                100f
Rh_f16               a_f16               h_f16               10k
Ch_f16               h_f16               vss                100f
Rh_f17               a_f17               h_f17               10k
Ch_f17               h_f17               vss                100f
Rh_f18               a_f18               h_f18               10k
Ch_f18               h_f18               vss                100f
Rh_f19               a_f19               h_f19               10k
Ch_f19               h_f19               vss                100f
Rh_f20               a_f20               h_f20               10k
Ch_f20               h_f20               vss                100f
Rh_f21               a_f21               h_f21               10k
Ch_f21               h_f21               vss                100f
Rh_f22               a_f22               h_f22               10k
Ch_f22               h_f22               vss                100f
Rh_f23               a_f23               h_f23               10k
Ch_f23               h_f23               vss                100f
Rh_f24               a_f24               h_f24               10k
Ch_f24               h_f24               vss                100f
Rh_f25               a_f25               h_f25               10k
Ch_f25               h_f25               vss                100f
Rh_f26               a_f26               h_f26               10k
Ch_f26               h_f26               vss                100f
Rh_f27               a_f27               h_f27               10k
Ch_f27               h_f27               vss                100f
Rh_f28               a_f28               h_f28               10k
Ch_f28               h_f28               vss                100f
Rh_f29               a_f29               h_f29               10k
Ch_f29               h_f29               vss                100f
Rh_f30               a_f30               h_f30               10k
Ch_f30               h_f30               vss                100f
Rh_f31               a_f31               h_f31               10k
Ch_f31               h_f31               vss                100f
Rh_prop              a_prop              h_prop              10k
Ch_prop              h_prop              vss                100f
Rh_lock              a_lock              h_lock              10k
Ch_lock              h_lock              vss                100f
Rh_lost              a_lost              h_lost              10k
Ch_lost              h_lost              vss                100f
.ends helvo_ctrl_cosim_status

* ---------------------------------------------------------------- loop outputs
* The same without the status ports, with lock and lost on their buffers' own
* load.
.subckt helvo_ctrl_cosim_loop
+ clk_ref rst_n bb_late dco_en div_run n_div0 n_div1 n_div2 band0 band1 band2
+ c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop vdd vss
Xstatus clk_ref rst_n bb_late dco_en div_run n_div0 n_div1 n_div2 band0 band1
+ band2 c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14
+ f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 prop
+ lock lost vdd vss helvo_ctrl_cosim_status
.ends helvo_ctrl_cosim_loop

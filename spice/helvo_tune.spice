* ============================================================================
* helvo_tune.spice : DAC sum to ring starve gate voltages
* ============================================================================

.subckt helvo_tune isum idump en tunep tunen vdd_dco vss

* enable
XMep    en_n     en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.84  l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26   m=1
XMen    en_n     en       vss      vss      sky130_fd_pr__nfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* PMOS diode load
* The enable switch sits between the DAC and the diode, where it carries the
* sum. In the gate-drain loop it would make the diode ring against the
* drain capacitance of the DAC.
XMpd    tunep    tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=4  $ ring starve devices mirror 4x
XMsn    isum     en       tunep    vss      sky130_fd_pr__nfet_01v8      w=8     l=0.15 ad=2.32   as=2.32   pd=16.58  ps=16.58  m=1
XMsp    isum     en_n     tunep    vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=8     l=0.35 ad=2.32   as=2.32   pd=16.58  ps=16.58  m=1
XMcp    tunep    en       vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8      w=0.42  l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=1

* NMOS gate line
XMpm    tunen    tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1  $ quarter current
XMnd    tunen    tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=6.3   l=0.35 ad=1.827  as=1.827  pd=13.18  ps=13.18  m=1  $ ring starve devices mirror 16x

* dump diode
* Sized for a quarter of the sum, so that idump sits near tunep and a
* steered unit keeps its drain voltage.
XMdd    idump    idump    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
.ends helvo_tune

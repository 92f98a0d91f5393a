* ============================================================================
* tune_load.spice : the ring's starve devices on the tune lines
* ============================================================================

* ---------------------------------------------------------------- tune load
* The eight half stages' starve devices as the tune lines see them while the
* ring is held: the PMOS drains sit at vdd_dco and the NMOS drains at vss,
* so each device is a gate load with its drain and source on its rail.
.subckt dco_tune_load tunep tunen vdd_dco vss
XMps0   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMps1   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMps2   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMps3   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMps4   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMps5   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMps6   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMps7   vdd_dco  tunep    vdd_dco  vdd_dco  sky130_fd_pr__pfet_01v8_lvt  w=25.2  l=0.35 ad=7.308  as=7.308  pd=50.98  ps=50.98  m=1
XMns0   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
XMns1   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
XMns2   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
XMns3   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
XMns4   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
XMns5   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
XMns6   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
XMns7   vss      tunen    vss      vss      sky130_fd_pr__nfet_01v8      w=12.6  l=0.35 ad=3.654  as=3.654  pd=25.78  ps=25.78  m=1
.ends dco_tune_load

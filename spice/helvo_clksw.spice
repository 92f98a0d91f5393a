* ============================================================================
* helvo_clksw.spice : glitch-free clock switch, rotating path or fallback
* ============================================================================

* Each side is enabled through two falling-edge flip-flops on its own clock
* and only once the other side is disabled, so the switch waits for both
* clocks to be low. Static kit flip-flops hold their state while the
* dividers are stopped in reset.
.subckt helvo_clksw a b sel run y vdd vss

* ------------------------------------------------------------- enable, side a
Xselb  sel              vss vss vdd vdd sel_b  sky130_fd_sc_hd__inv_1
Xda    sel    en_b      vss vss vdd vdd da     sky130_fd_sc_hd__nor2_1
Xfa1   a      da   run  vss vss vdd vdd qa1    sky130_fd_sc_hd__dfrtn_1
Xfa2   a      qa1  run  vss vss vdd vdd en_a   sky130_fd_sc_hd__dfrtn_1

* ------------------------------------------------------------- enable, side b
Xdb    sel_b  en_a      vss vss vdd vdd db     sky130_fd_sc_hd__nor2_1
Xfb1   b      db   run  vss vss vdd vdd qb1    sky130_fd_sc_hd__dfrtn_1
Xfb2   b      qb1  run  vss vss vdd vdd en_b   sky130_fd_sc_hd__dfrtn_1

* ------------------------------------------------------------- output gate
Xga    a      en_a      vss vss vdd vdd ga_b   sky130_fd_sc_hd__nand2_1
Xgb    b      en_b      vss vss vdd vdd gb_b   sky130_fd_sc_hd__nand2_1
Xy     ga_b   gb_b      vss vss vdd vdd y      sky130_fd_sc_hd__nand2_1
.ends helvo_clksw

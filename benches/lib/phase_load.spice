* ============================================================================
* phase_load.spice : real next stages on the DCO phases
* ============================================================================

* The eight phases drive the rotating divider's multiplexer, and pdiv drives
* the feedback divider (N = 18, running) and the fallback even divider (held).
* Benches without the rotating divider or the loop load the DCO with this.
.subckt helvo_phase_load p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd vss

* ---------------------------------------------------------------- multiplexer
Xpmux   p0 p1 p2 p3 p4 p5 p6 p7 vdd vss vss vss vss vss vss vss mux_out vdd vss helvo_pmux
Cw_mux  mux_out vss 5f  $ wire load, estimate

* ---------------------------------------------------------------- feedback divider
Xfbdiv  pdiv vss vdd vdd vdd div_out vdd vss helvo_fbdiv
Cw_div  div_out vss 4f  $ wire load, estimate

* ---------------------------------------------------------------- fallback divider
Xfall   pdiv vss vss vss
+       vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+       fb_out fb_last fg0 fg1 fg2 fg3 fb_mode vdd vss helvo_evendiv
.ends helvo_phase_load

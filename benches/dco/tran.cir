* helvo DCO frequency at a list of codes, real phase loads
.include header.spice
.include netlist.spice
.include kit_cells.spice
.include helvo_dco.spice
.include pdiv_load.spice

.param vdd_v  = 1.8
.param vdco_v = 1.8

* ============================================================================
* supplies
* ============================================================================
Vdd      vdd      0        {vdd_v}
Vdco     vdd_dco  0        {vdco_v}

* ============================================================================
* code drivers
* ============================================================================
* Two kit buffers, each behind its source and 1k, drive every code line
* through a 1-ohm or a 1-gigaohm link, which the control loop alters.
Vs_on    s_on     0        {vdd_v}
Rs_on    s_on     r_on     1k
Xd_on    r_on     0 0 vdd vdd on     sky130_fd_sc_hd__buf_4
Vs_off   s_off    0        0
Rs_off   s_off    r_off    1k
Xd_off   r_off    0 0 vdd vdd off    sky130_fd_sc_hd__buf_4
Rn_b0    b0       on       1e9
Rf_b0    b0       off      1
Rn_b1    b1       on       1e9
Rf_b1    b1       off      1
Rn_b2    b2       on       1e9
Rf_b2    b2       off      1
Rn_c0    c0       on       1e9
Rf_c0    c0       off      1
Rn_c1    c1       on       1e9
Rf_c1    c1       off      1
Rn_c2    c2       on       1e9
Rf_c2    c2       off      1
Rn_c3    c3       on       1e9
Rf_c3    c3       off      1
Rn_c4    c4       on       1e9
Rf_c4    c4       off      1
Rn_c5    c5       on       1e9
Rf_c5    c5       off      1
Rn_f0    f0       on       1e9
Rf_f0    f0       off      1
Rn_f1    f1       on       1e9
Rf_f1    f1       off      1
Rn_f2    f2       on       1e9
Rf_f2    f2       off      1
Rn_f3    f3       on       1e9
Rf_f3    f3       off      1
Rn_f4    f4       on       1e9
Rf_f4    f4       off      1
Rn_f5    f5       on       1e9
Rf_f5    f5       off      1
Rn_f6    f6       on       1e9
Rf_f6    f6       off      1
Rn_f7    f7       on       1e9
Rf_f7    f7       off      1
Rn_f8    f8       on       1e9
Rf_f8    f8       off      1
Rn_f9    f9       on       1e9
Rf_f9    f9       off      1
Rn_f10   f10      on       1e9
Rf_f10   f10      off      1
Rn_f11   f11      on       1e9
Rf_f11   f11      off      1
Rn_f12   f12      on       1e9
Rf_f12   f12      off      1
Rn_f13   f13      on       1e9
Rf_f13   f13      off      1
Rn_f14   f14      on       1e9
Rf_f14   f14      off      1
Rn_f15   f15      on       1e9
Rf_f15   f15      off      1
Rn_f16   f16      on       1e9
Rf_f16   f16      off      1
Rn_f17   f17      on       1e9
Rf_f17   f17      off      1
Rn_f18   f18      on       1e9
Rf_f18   f18      off      1
Rn_f19   f19      on       1e9
Rf_f19   f19      off      1
Rn_f20   f20      on       1e9
Rf_f20   f20      off      1
Rn_f21   f21      on       1e9
Rf_f21   f21      off      1
Rn_f22   f22      on       1e9
Rf_f22   f22      off      1
Rn_f23   f23      on       1e9
Rf_f23   f23      off      1
Rn_f24   f24      on       1e9
Rf_f24   f24      off      1
Rn_f25   f25      on       1e9
Rf_f25   f25      off      1
Rn_f26   f26      on       1e9
Rf_f26   f26      off      1
Rn_f27   f27      on       1e9
Rf_f27   f27      off      1
Rn_f28   f28      on       1e9
Rf_f28   f28      off      1
Rn_f29   f29      on       1e9
Rf_f29   f29      off      1
Rn_f30   f30      on       1e9
Rf_f30   f30      off      1
Rn_f31   f31      on       1e9
Rf_f31   f31      off      1
Cw_on    on       0        20f  $ wire load, estimate
Cw_off   off      0        20f  $ wire load, estimate

* ============================================================================
* DCO and its phase loads
* ============================================================================
Xdco     b0 b1 b2 c0 c1 c2 c3 c4 c5
+        f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+        f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+        off on p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_dco
* The multiplexer on the phases, and the dividers' clock inputs on pdiv
* rather than the running dividers, which doubled the run time and moved
* the frequency by no more than 6 ppm.
Xpmux    p0 p1 p2 p3 p4 p5 p6 p7 vdd 0 0 0 0 0 0 0 mux_out vdd 0 helvo_pmux
Cw_mux   mux_out  0        5f  $ wire load, estimate
Xpdiv    pdiv     vdd 0    phases_pdiv_load

* The ring starts from its power-down state, held for the operating point
* only.
.ic v(xdco.xring.a0)={vdco_v} v(xdco.xring.a1)=0 v(xdco.xring.a2)={vdco_v} v(xdco.xring.a3)=0
.ic v(xdco.xring.b0)=0 v(xdco.xring.b1)={vdco_v} v(xdco.xring.b2)=0 v(xdco.xring.b3)={vdco_v}

.option method=trap klu

* ============================================================================
* runs
* ============================================================================
* Each point is band * 4096 + fine * 64 + coarse, with its time step and
* stop time, and writes wave_POINT.txt. A point above 32767 runs at 27 C,
* and such points come last, because the temperature is not set back.
.control
set num_threads=1
set points = ( 0 )
set steps  = ( 5e-12 )
set stops  = ( 10e-9 )
set wr_singlescale
set wr_vecnames
let n = 0
foreach point $points
  let n = n + 1
  let code = $point
  let room = floor(code / 32768)
  let code = code - 32768 * room
  if room > 0
    set temp = 27
  end
  let band = floor(code / 4096)
  let fine = floor(code / 64) - 64 * band
  let coarse = code - 4096 * band - 64 * fine
  if band - 2 * floor(band / 2) > 0
    alter rn_b0 = 1
    alter rf_b0 = 1e9
  else
    alter rn_b0 = 1e9
    alter rf_b0 = 1
  end
  if floor(band / 2) - 2 * floor(band / 4) > 0
    alter rn_b1 = 1
    alter rf_b1 = 1e9
  else
    alter rn_b1 = 1e9
    alter rf_b1 = 1
  end
  if floor(band / 4) > 0
    alter rn_b2 = 1
    alter rf_b2 = 1e9
  else
    alter rn_b2 = 1e9
    alter rf_b2 = 1
  end
  if floor(coarse / 1) - 2 * floor(coarse / 2) > 0
    alter rn_c0 = 1
    alter rf_c0 = 1e9
  else
    alter rn_c0 = 1e9
    alter rf_c0 = 1
  end
  if floor(coarse / 2) - 2 * floor(coarse / 4) > 0
    alter rn_c1 = 1
    alter rf_c1 = 1e9
  else
    alter rn_c1 = 1e9
    alter rf_c1 = 1
  end
  if floor(coarse / 4) - 2 * floor(coarse / 8) > 0
    alter rn_c2 = 1
    alter rf_c2 = 1e9
  else
    alter rn_c2 = 1e9
    alter rf_c2 = 1
  end
  if floor(coarse / 8) - 2 * floor(coarse / 16) > 0
    alter rn_c3 = 1
    alter rf_c3 = 1e9
  else
    alter rn_c3 = 1e9
    alter rf_c3 = 1
  end
  if floor(coarse / 16) - 2 * floor(coarse / 32) > 0
    alter rn_c4 = 1
    alter rf_c4 = 1e9
  else
    alter rn_c4 = 1e9
    alter rf_c4 = 1
  end
  if floor(coarse / 32) - 2 * floor(coarse / 64) > 0
    alter rn_c5 = 1
    alter rf_c5 = 1e9
  else
    alter rn_c5 = 1e9
    alter rf_c5 = 1
  end
  if fine > 0
    alter rn_f0 = 1
    alter rf_f0 = 1e9
  else
    alter rn_f0 = 1e9
    alter rf_f0 = 1
  end
  if fine > 1
    alter rn_f1 = 1
    alter rf_f1 = 1e9
  else
    alter rn_f1 = 1e9
    alter rf_f1 = 1
  end
  if fine > 2
    alter rn_f2 = 1
    alter rf_f2 = 1e9
  else
    alter rn_f2 = 1e9
    alter rf_f2 = 1
  end
  if fine > 3
    alter rn_f3 = 1
    alter rf_f3 = 1e9
  else
    alter rn_f3 = 1e9
    alter rf_f3 = 1
  end
  if fine > 4
    alter rn_f4 = 1
    alter rf_f4 = 1e9
  else
    alter rn_f4 = 1e9
    alter rf_f4 = 1
  end
  if fine > 5
    alter rn_f5 = 1
    alter rf_f5 = 1e9
  else
    alter rn_f5 = 1e9
    alter rf_f5 = 1
  end
  if fine > 6
    alter rn_f6 = 1
    alter rf_f6 = 1e9
  else
    alter rn_f6 = 1e9
    alter rf_f6 = 1
  end
  if fine > 7
    alter rn_f7 = 1
    alter rf_f7 = 1e9
  else
    alter rn_f7 = 1e9
    alter rf_f7 = 1
  end
  if fine > 8
    alter rn_f8 = 1
    alter rf_f8 = 1e9
  else
    alter rn_f8 = 1e9
    alter rf_f8 = 1
  end
  if fine > 9
    alter rn_f9 = 1
    alter rf_f9 = 1e9
  else
    alter rn_f9 = 1e9
    alter rf_f9 = 1
  end
  if fine > 10
    alter rn_f10 = 1
    alter rf_f10 = 1e9
  else
    alter rn_f10 = 1e9
    alter rf_f10 = 1
  end
  if fine > 11
    alter rn_f11 = 1
    alter rf_f11 = 1e9
  else
    alter rn_f11 = 1e9
    alter rf_f11 = 1
  end
  if fine > 12
    alter rn_f12 = 1
    alter rf_f12 = 1e9
  else
    alter rn_f12 = 1e9
    alter rf_f12 = 1
  end
  if fine > 13
    alter rn_f13 = 1
    alter rf_f13 = 1e9
  else
    alter rn_f13 = 1e9
    alter rf_f13 = 1
  end
  if fine > 14
    alter rn_f14 = 1
    alter rf_f14 = 1e9
  else
    alter rn_f14 = 1e9
    alter rf_f14 = 1
  end
  if fine > 15
    alter rn_f15 = 1
    alter rf_f15 = 1e9
  else
    alter rn_f15 = 1e9
    alter rf_f15 = 1
  end
  if fine > 16
    alter rn_f16 = 1
    alter rf_f16 = 1e9
  else
    alter rn_f16 = 1e9
    alter rf_f16 = 1
  end
  if fine > 17
    alter rn_f17 = 1
    alter rf_f17 = 1e9
  else
    alter rn_f17 = 1e9
    alter rf_f17 = 1
  end
  if fine > 18
    alter rn_f18 = 1
    alter rf_f18 = 1e9
  else
    alter rn_f18 = 1e9
    alter rf_f18 = 1
  end
  if fine > 19
    alter rn_f19 = 1
    alter rf_f19 = 1e9
  else
    alter rn_f19 = 1e9
    alter rf_f19 = 1
  end
  if fine > 20
    alter rn_f20 = 1
    alter rf_f20 = 1e9
  else
    alter rn_f20 = 1e9
    alter rf_f20 = 1
  end
  if fine > 21
    alter rn_f21 = 1
    alter rf_f21 = 1e9
  else
    alter rn_f21 = 1e9
    alter rf_f21 = 1
  end
  if fine > 22
    alter rn_f22 = 1
    alter rf_f22 = 1e9
  else
    alter rn_f22 = 1e9
    alter rf_f22 = 1
  end
  if fine > 23
    alter rn_f23 = 1
    alter rf_f23 = 1e9
  else
    alter rn_f23 = 1e9
    alter rf_f23 = 1
  end
  if fine > 24
    alter rn_f24 = 1
    alter rf_f24 = 1e9
  else
    alter rn_f24 = 1e9
    alter rf_f24 = 1
  end
  if fine > 25
    alter rn_f25 = 1
    alter rf_f25 = 1e9
  else
    alter rn_f25 = 1e9
    alter rf_f25 = 1
  end
  if fine > 26
    alter rn_f26 = 1
    alter rf_f26 = 1e9
  else
    alter rn_f26 = 1e9
    alter rf_f26 = 1
  end
  if fine > 27
    alter rn_f27 = 1
    alter rf_f27 = 1e9
  else
    alter rn_f27 = 1e9
    alter rf_f27 = 1
  end
  if fine > 28
    alter rn_f28 = 1
    alter rf_f28 = 1e9
  else
    alter rn_f28 = 1e9
    alter rf_f28 = 1
  end
  if fine > 29
    alter rn_f29 = 1
    alter rf_f29 = 1e9
  else
    alter rn_f29 = 1e9
    alter rf_f29 = 1
  end
  if fine > 30
    alter rn_f30 = 1
    alter rf_f30 = 1e9
  else
    alter rn_f30 = 1e9
    alter rf_f30 = 1
  end
  if fine > 31
    alter rn_f31 = 1
    alter rf_f31 = 1e9
  else
    alter rn_f31 = 1e9
    alter rf_f31 = 1
  end
  set step = $steps[$&n]
  set stop = $stops[$&n]
  tran $step $stop 0 $step
  wrdata wave_$point v(p0)
  destroy all
end
.endc
.end

* helvo DCO frequency at a list of codes, real phase loads
.include header.spice
.include netlist.spice
.include kit_cells.spice
.include helvo_dco.spice
.include phase_load.spice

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
* source, 1k and a kit buffer on every code line; the control loop alters
* the sources and, for the fine count, the 1-ohm or 1-gigaohm links that
* tie each thermometer line to the high or the low driver
Vs_hi    s_hi     0        {vdd_v}
Rs_hi    s_hi     r_hi     1k
Xd_hi    r_hi     0 0 vdd vdd hi     sky130_fd_sc_hd__buf_1
Vs_lo    s_lo     0        0
Rs_lo    s_lo     r_lo     1k
Xd_lo    r_lo     0 0 vdd vdd lo     sky130_fd_sc_hd__buf_1
Vs_b0    s_b0     0        0
Rs_b0    s_b0     r_b0     1k
Xd_b0    r_b0     0 0 vdd vdd band0  sky130_fd_sc_hd__buf_1
Vs_b1    s_b1     0        0
Rs_b1    s_b1     r_b1     1k
Xd_b1    r_b1     0 0 vdd vdd band1  sky130_fd_sc_hd__buf_1
Vs_b2    s_b2     0        0
Rs_b2    s_b2     r_b2     1k
Xd_b2    r_b2     0 0 vdd vdd band2  sky130_fd_sc_hd__buf_1
Vs_c0    s_c0     0        0
Rs_c0    s_c0     r_c0     1k
Xd_c0    r_c0     0 0 vdd vdd c0     sky130_fd_sc_hd__buf_1
Vs_c1    s_c1     0        0
Rs_c1    s_c1     r_c1     1k
Xd_c1    r_c1     0 0 vdd vdd c1     sky130_fd_sc_hd__buf_1
Vs_c2    s_c2     0        0
Rs_c2    s_c2     r_c2     1k
Xd_c2    r_c2     0 0 vdd vdd c2     sky130_fd_sc_hd__buf_1
Vs_c3    s_c3     0        0
Rs_c3    s_c3     r_c3     1k
Xd_c3    r_c3     0 0 vdd vdd c3     sky130_fd_sc_hd__buf_1
Vs_c4    s_c4     0        0
Rs_c4    s_c4     r_c4     1k
Xd_c4    r_c4     0 0 vdd vdd c4     sky130_fd_sc_hd__buf_1
Vs_c5    s_c5     0        0
Rs_c5    s_c5     r_c5     1k
Xd_c5    r_c5     0 0 vdd vdd c5     sky130_fd_sc_hd__buf_1
Vs_fon   s_fon    0        {vdd_v}
Rs_fon   s_fon    r_fon    1k
Xd_fon   r_fon    0 0 vdd vdd fon    sky130_fd_sc_hd__buf_4
Vs_foff  s_foff   0        0
Rs_foff  s_foff   r_foff   1k
Xd_foff  r_foff   0 0 vdd vdd foff   sky130_fd_sc_hd__buf_4
Rn0      f0       fon      1e9
Rf0      f0       foff     1
Rn1      f1       fon      1e9
Rf1      f1       foff     1
Rn2      f2       fon      1e9
Rf2      f2       foff     1
Rn3      f3       fon      1e9
Rf3      f3       foff     1
Rn4      f4       fon      1e9
Rf4      f4       foff     1
Rn5      f5       fon      1e9
Rf5      f5       foff     1
Rn6      f6       fon      1e9
Rf6      f6       foff     1
Rn7      f7       fon      1e9
Rf7      f7       foff     1
Rn8      f8       fon      1e9
Rf8      f8       foff     1
Rn9      f9       fon      1e9
Rf9      f9       foff     1
Rn10     f10      fon      1e9
Rf10     f10      foff     1
Rn11     f11      fon      1e9
Rf11     f11      foff     1
Rn12     f12      fon      1e9
Rf12     f12      foff     1
Rn13     f13      fon      1e9
Rf13     f13      foff     1
Rn14     f14      fon      1e9
Rf14     f14      foff     1
Rn15     f15      fon      1e9
Rf15     f15      foff     1
Rn16     f16      fon      1e9
Rf16     f16      foff     1
Rn17     f17      fon      1e9
Rf17     f17      foff     1
Rn18     f18      fon      1e9
Rf18     f18      foff     1
Rn19     f19      fon      1e9
Rf19     f19      foff     1
Rn20     f20      fon      1e9
Rf20     f20      foff     1
Rn21     f21      fon      1e9
Rf21     f21      foff     1
Rn22     f22      fon      1e9
Rf22     f22      foff     1
Rn23     f23      fon      1e9
Rf23     f23      foff     1
Rn24     f24      fon      1e9
Rf24     f24      foff     1
Rn25     f25      fon      1e9
Rf25     f25      foff     1
Rn26     f26      fon      1e9
Rf26     f26      foff     1
Rn27     f27      fon      1e9
Rf27     f27      foff     1
Rn28     f28      fon      1e9
Rf28     f28      foff     1
Rn29     f29      fon      1e9
Rf29     f29      foff     1
Rn30     f30      fon      1e9
Rf30     f30      foff     1
Rn31     f31      fon      1e9
Rf31     f31      foff     1
Cw_fon   fon      0        20f  $ wire load, estimate
Cw_foff  foff     0        20f  $ wire load, estimate

* ============================================================================
* DCO and its phase loads
* ============================================================================
Xdco     band0 band1 band2 c0 c1 c2 c3 c4 c5
+        f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+        f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+        lo hi p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco vdd 0 helvo_dco
Xload    p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd 0 helvo_phase_load

* The ring starts from its power-down state, held for the operating point
* only.
.ic v(xdco.xring.a0)={vdco_v} v(xdco.xring.a1)=0 v(xdco.xring.a2)={vdco_v} v(xdco.xring.a3)=0
.ic v(xdco.xring.b0)=0 v(xdco.xring.b1)={vdco_v} v(xdco.xring.b2)=0 v(xdco.xring.b3)={vdco_v}

.option method=trap klu

* ============================================================================
* runs
* ============================================================================
* Each point is band * 4096 + fine * 64 + coarse, with its time step and
* stop time, and writes wave_POINT.txt.
.control
set num_threads=1
set points = ( 0 )
set steps  = ( 5e-12 )
set stops  = ( 10e-9 )
let vdd_v = 1.8
set wr_singlescale
set wr_vecnames
let n = 0
foreach point $points
  let n = n + 1
  let code = $point
  let band = floor(code / 4096)
  let fine = floor(code / 64) - 64 * band
  let coarse = code - 4096 * band - 64 * fine
  let v = vdd_v * (band - 2 * floor(band / 2))
  alter vs_b0 dc = $&v
  let v = vdd_v * (floor(band / 2) - 2 * floor(band / 4))
  alter vs_b1 dc = $&v
  let v = vdd_v * floor(band / 4)
  alter vs_b2 dc = $&v
  let v = vdd_v * (floor(coarse / 1) - 2 * floor(coarse / 2))
  alter vs_c0 dc = $&v
  let v = vdd_v * (floor(coarse / 2) - 2 * floor(coarse / 4))
  alter vs_c1 dc = $&v
  let v = vdd_v * (floor(coarse / 4) - 2 * floor(coarse / 8))
  alter vs_c2 dc = $&v
  let v = vdd_v * (floor(coarse / 8) - 2 * floor(coarse / 16))
  alter vs_c3 dc = $&v
  let v = vdd_v * (floor(coarse / 16) - 2 * floor(coarse / 32))
  alter vs_c4 dc = $&v
  let v = vdd_v * (floor(coarse / 32) - 2 * floor(coarse / 64))
  alter vs_c5 dc = $&v
  if fine > 0
    alter rn0 = 1
    alter rf0 = 1e9
  else
    alter rn0 = 1e9
    alter rf0 = 1
  end
  if fine > 1
    alter rn1 = 1
    alter rf1 = 1e9
  else
    alter rn1 = 1e9
    alter rf1 = 1
  end
  if fine > 2
    alter rn2 = 1
    alter rf2 = 1e9
  else
    alter rn2 = 1e9
    alter rf2 = 1
  end
  if fine > 3
    alter rn3 = 1
    alter rf3 = 1e9
  else
    alter rn3 = 1e9
    alter rf3 = 1
  end
  if fine > 4
    alter rn4 = 1
    alter rf4 = 1e9
  else
    alter rn4 = 1e9
    alter rf4 = 1
  end
  if fine > 5
    alter rn5 = 1
    alter rf5 = 1e9
  else
    alter rn5 = 1e9
    alter rf5 = 1
  end
  if fine > 6
    alter rn6 = 1
    alter rf6 = 1e9
  else
    alter rn6 = 1e9
    alter rf6 = 1
  end
  if fine > 7
    alter rn7 = 1
    alter rf7 = 1e9
  else
    alter rn7 = 1e9
    alter rf7 = 1
  end
  if fine > 8
    alter rn8 = 1
    alter rf8 = 1e9
  else
    alter rn8 = 1e9
    alter rf8 = 1
  end
  if fine > 9
    alter rn9 = 1
    alter rf9 = 1e9
  else
    alter rn9 = 1e9
    alter rf9 = 1
  end
  if fine > 10
    alter rn10 = 1
    alter rf10 = 1e9
  else
    alter rn10 = 1e9
    alter rf10 = 1
  end
  if fine > 11
    alter rn11 = 1
    alter rf11 = 1e9
  else
    alter rn11 = 1e9
    alter rf11 = 1
  end
  if fine > 12
    alter rn12 = 1
    alter rf12 = 1e9
  else
    alter rn12 = 1e9
    alter rf12 = 1
  end
  if fine > 13
    alter rn13 = 1
    alter rf13 = 1e9
  else
    alter rn13 = 1e9
    alter rf13 = 1
  end
  if fine > 14
    alter rn14 = 1
    alter rf14 = 1e9
  else
    alter rn14 = 1e9
    alter rf14 = 1
  end
  if fine > 15
    alter rn15 = 1
    alter rf15 = 1e9
  else
    alter rn15 = 1e9
    alter rf15 = 1
  end
  if fine > 16
    alter rn16 = 1
    alter rf16 = 1e9
  else
    alter rn16 = 1e9
    alter rf16 = 1
  end
  if fine > 17
    alter rn17 = 1
    alter rf17 = 1e9
  else
    alter rn17 = 1e9
    alter rf17 = 1
  end
  if fine > 18
    alter rn18 = 1
    alter rf18 = 1e9
  else
    alter rn18 = 1e9
    alter rf18 = 1
  end
  if fine > 19
    alter rn19 = 1
    alter rf19 = 1e9
  else
    alter rn19 = 1e9
    alter rf19 = 1
  end
  if fine > 20
    alter rn20 = 1
    alter rf20 = 1e9
  else
    alter rn20 = 1e9
    alter rf20 = 1
  end
  if fine > 21
    alter rn21 = 1
    alter rf21 = 1e9
  else
    alter rn21 = 1e9
    alter rf21 = 1
  end
  if fine > 22
    alter rn22 = 1
    alter rf22 = 1e9
  else
    alter rn22 = 1e9
    alter rf22 = 1
  end
  if fine > 23
    alter rn23 = 1
    alter rf23 = 1e9
  else
    alter rn23 = 1e9
    alter rf23 = 1
  end
  if fine > 24
    alter rn24 = 1
    alter rf24 = 1e9
  else
    alter rn24 = 1e9
    alter rf24 = 1
  end
  if fine > 25
    alter rn25 = 1
    alter rf25 = 1e9
  else
    alter rn25 = 1e9
    alter rf25 = 1
  end
  if fine > 26
    alter rn26 = 1
    alter rf26 = 1e9
  else
    alter rn26 = 1e9
    alter rf26 = 1
  end
  if fine > 27
    alter rn27 = 1
    alter rf27 = 1e9
  else
    alter rn27 = 1e9
    alter rf27 = 1
  end
  if fine > 28
    alter rn28 = 1
    alter rf28 = 1e9
  else
    alter rn28 = 1e9
    alter rf28 = 1
  end
  if fine > 29
    alter rn29 = 1
    alter rf29 = 1e9
  else
    alter rn29 = 1e9
    alter rf29 = 1
  end
  if fine > 30
    alter rn30 = 1
    alter rf30 = 1e9
  else
    alter rn30 = 1e9
    alter rf30 = 1
  end
  if fine > 31
    alter rn31 = 1
    alter rf31 = 1e9
  else
    alter rn31 = 1e9
    alter rf31 = 1
  end
  set step = $steps[$&n]
  set stop = $stops[$&n]
  tran $step $stop 0 $step
  wrdata wave_$point v(p0)
  destroy all
end
.endc
.end

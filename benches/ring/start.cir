* helvo DCO ring start from power-down
* ============================================================================
* start.cir : DCO ring start from power-down
* ============================================================================

.include $ROOT/benches/phases/pdiv_load.spice
.include $ROOT/benches/ring/ring_load.spice

* ---------------------------------------------------------------- run
.param i_tune = 600u
.param t_en   = 5n
.param t_stop = 40n
.param t_step = 10p
.csparam t_en   = {t_en}
.csparam t_stop = {t_stop}
.csparam t_step = {t_step}
.csparam supply     = {vdd}
.csparam supply_dco = {vdd_dco}

* ---------------------------------------------------------------- supplies
Vdd      vdd      0  {vdd}
Vdco     vdd_dco  0  {vdd_dco}

* ---------------------------------------------------------------- enable
Ven      en_s     0  pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
Ren      en_s     en_r  1k
Xden     en_r     0 0 vdd vdd en  sky130_fd_sc_hd__buf_1

* ---------------------------------------------------------------- tune lines
Iref     vdd      iref  {i_tune}
XMr      iref     iref  0  0  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  m=4
XMs      isum     iref  0  0  sky130_fd_pr__nfet_01v8  w=8  l=1  ad=2.32  as=2.32  pd=16.58  ps=16.58  m=4
Xfeed    isum     en tunep tunen vdd_dco 0  ring_tune_feed
Cw_isum  isum     0  20f  $ wire load, estimate
Cw_tunep tunep    0  10f  $ wire load, estimate
Cw_tunen tunen    0  10f  $ wire load, estimate

* ---------------------------------------------------------------- ring and its loads
Xring    tunep tunen en p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd_dco 0 helvo_ring
Xload    p0 p1 p2 p3 p4 p5 p6 p7 pdiv vdd 0 ring_load

.control
set num_threads=1
option method=trap
tran $&t_step $&t_stop 0 $&t_step

* Levels and times pass to meas through string variables, since meas
* does not read vector expressions. The supplies have their own names here,
* because the nodes vdd and vdd_dco are vectors of the transient.
let low  = 0.1 * supply_dco
let high = 0.9 * supply_dco
let half = 0.5 * supply_dco
let en_half = 0.5 * supply
set low = "$&low"
set high = "$&high"
set half = "$&half"
set en_half = "$&en_half"
meas tran t_enable when v(en)=$en_half rise=1
set t_enable = "$&t_enable"

* first full swing of each phase: down through 10 %, then up through 90 %
let t_all = 0
foreach phase p0 p1 p2 p3 p4 p5 p6 p7
    meas tran t_low when v($phase)=$low fall=1 td=$t_enable
    set t_low = "$&t_low"
    meas tran t_high when v($phase)=$high rise=1 td=$t_low
    if t_high > t_all
        let t_all = t_high
    end
end
set t_all = "$&t_all"

* order of the running phases after the last full swing
meas tran r0 when v(p0)=$half rise=1 td=$t_all
meas tran r0_next when v(p0)=$half rise=2 td=$t_all
set r0 = "$&r0"
let period = r0_next - r0
let in_order = 1
let last = 0
foreach phase p1 p2 p3 p4 p5 p6 p7
    meas tran r_k when v($phase)=$half rise=1 td=$r0
    let offset = (r_k - r0) / period
    let offset = offset - floor(offset)
    if offset <= last
        let in_order = 0
    end
    let last = offset
end

let start_ns = (t_all - t_enable) * 1e9
let freq_mhz = 1e-6 / period
print freq_mhz
if in_order > 0
    print start_ns
else
    echo "ring: the phases do not run in order p0 to p7"
end
.endc

.end

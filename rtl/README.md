# helvo_ctrl loop logic

## 1. Design

helvo_ctrl is the loop logic of the ADPLL, written in synthesisable SystemVerilog and clocked by the 40 MHz reference. This release contains the start-up sequence and the fine loop. The coarse search, the lock and loss-of-lock detectors and the register block are not implemented yet. Their ports are present, the status outputs are held low and every register reads as zero. Band, coarse and the fine integral start from preset parameters.

The detector decision `bb_late` is sampled on the falling edge of `clk_ref`, and the new code is loaded on that same edge, half a reference cycle after the detector has latched. A decision registered one edge later would add a full cycle of latency and triple the limit cycle.

## 2. Ports

The ports are listed below. Buses are little-endian.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 40 MHz reference |
| rst_n | in | 1 | asynchronous assert, release synchronised to the rising edge of clk_ref |
| bb_late | in | 1 | detector decision, 1 when the divided clock is late |
| dco_en | out | 1 | 0 holds the ring in power-down; held at 1 in this release |
| div_run | out | 1 | clears the detector and releases the feedback divider |
| out_run | out | 1 | releases the rotator and the router clock |
| n_div | out | 3 | N − 12 |
| band | out | 3 | band code |
| coarse | out | 6 | coarse code |
| fine | out | 32 | fine thermometer code, bits 0 up |
| prop | out | 1 | half-weight proportional unit |
| lock, lost, cal_fail | out | 1 each | status, held at 0 in this release |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register write port, ignored in this release |
| reg_rdata | out | 8 | register read data, 0 in this release |
| level_sync | in | 2 | synchronised router level, ignored in this release |
| div_words | out | 32 | {word3, word2, word1, word0} for helvo_evendiv |

## 3. Parameters

The parameters below are set at elaboration and passed through the co-simulation wrapper.

| Parameter | Default | Function |
|---|---|---|
| PRESET_BAND | 4 | band after reset |
| PRESET_COARSE | 32 | coarse code after reset |
| PRESET_FINE | 16 | integer part of the fine integral after reset |
| N_DIV | 6 | n_div output (N = 18) |
| DIV_WORDS | 32'h6483_1104 | ratio words |
| RUN_DELAY | 8 | reference cycles from reset release to div_run |

The default ratio words are decoded as in the table below.

| Word | Value | Ratio | n | Mode | D | M | Step |
|---|---|---|---|---|---|---|---|
| 0 | 8'h04 | 3 | 12 | rotating | 2 | 1 | reverse 4 |
| 1 | 8'h11 | 4.25 | 17 | rotating | 2 | 1 | forward 1 |
| 2 | 8'h83 | 6 | – | fallback | – | 3 | – |
| 3 | 8'h64 | 11 | 44 | rotating | 3 | 2 | reverse 4 |

## 4. Start-up

`dco_en` is held high, reset included, because the start-up sequencer is not built and the bias line takes a few hundred nanoseconds to charge from power-down. The rising edge of clk_ref that ends the reset synchroniser starts the count, and `div_run` rises on the rising edge RUN_DELAY cycles later. The loop is armed on the next rising edge, so that the first decision, taken on the falling edge that follows, belongs to the first divided edge and not to the restart. `out_run` rises on that same edge as the arming. It will move to the lock event once the lock detector exists.

## 5. Fine loop

The fine loop is a proportional-integral bang-bang filter. The integral holds 8 fractional bits and is reduced to the fine code by a first-order delta-sigma modulator on the fraction. Its gains are given below, in fine units per decision.

| Quantity | Tracking | Acquisition |
|---|---|---|
| proportional swing | prop toggles (0.5 unit) | fine ±2 with prop held at 1 (4 units) |
| integral step | 1/32 | 1/32 |
| carry up when integral ≥ | 30.0 | 28.0 |
| carry down when integral < | 3.0 | 5.0 |

The acquisition gear runs from the first decision until 16 sign changes have been seen, and again for 64 decisions after every carry. A carry moves coarse by one and the integral by 16 units the other way. At coarse 0 and 63 the carry is suppressed and the integral saturates at 0 and 32.0. The band does not move in this release.

## 6. Co-simulation

`rtl/build_cosim.sh OUTDIR [-GNAME=VALUE ...]` builds `OUTDIR/helvo_ctrl_cosim.so` through ngspice's vlnggen script, for example

    rtl/build_cosim.sh build/cosim_b3c40 -GPRESET_BAND=3 -GPRESET_COARSE=40

`make cosim` builds the default library in `build/cosim`. One build takes about 10 s of wall time with two compile jobs. The script checks the port order that Verilator produced and fails if it differs.

The wrapper `helvo_ctrl_cosim` packs the ports into one 18-bit input word and three output words of 32, 32 and 27 bits, because the d_cosim shim handles at most 32 bits a port. The SPICE side is `benches/lib/ctrl_cosim.spice`. Its port order is:

    clk_ref rst_n bb_late dco_en div_run out_run n_div0 n_div1 n_div2
    band0 band1 band2 c0..c5 f0..f31 prop lock lost cal_fail
    div_words0..div_words31 vdd vss

The register port is tied low inside and `reg_rdata` is left open, because ngspice-45 substitutes a parameter of the same name for a node from the 100th node of an instance line on. The deck loads the library as `./helvo_ctrl_cosim.so`, so it must run in the folder that holds it.

The bridges are set as in the table below.

| Element | Setting |
|---|---|
| adc_bridge in | thresholds 0.4 and 0.6 vdd, 10 ps delays, inputs referred to vss |
| d_cosim | 20 ps output delay |
| dac_bridge out | 0 to vdd, 30 ps edges, referred to ground |
| output drivers | sky130_fd_sc_hd__buf_2 on dco_en, div_run, out_run, band, coarse, fine, prop; buf_1 on the rest |

The 83 output buffers of `helvo_ctrl_cosim` cost about 10 ms of CPU a time point at tt. The loop bench's settling run therefore uses `helvo_ctrl_cosim_loop`, which bridges only the 47 outputs that reach the loop core, each into a `buf_1`. Both wrappers share the logic core `helvo_ctrl_cosim_logic`, whose outputs are event-driven nodes. The maximum time step of a deck must not divide the reference period, otherwise ngspice can stop with "timestep too small" on a reference edge.

## 7. Checks

`make rtl-check` runs Verilator lint, an Icarus elaboration and a Yosys synthesis that fails on any latch. `benches/loop_behav.sh` closes the loop on a behavioural DCO, divider and detector and prints the settling and the limit cycle.

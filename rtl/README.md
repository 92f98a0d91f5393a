# helvo_ctrl loop logic

## 1. Design

helvo_ctrl is the loop logic of the ADPLL, written in synthesisable SystemVerilog and clocked by the 40 MHz reference. This release contains the start-up sequence, the fine loop with its two gears, and the lock and loss-of-lock detectors. The coarse search and the register block are not implemented yet. Their ports are present, `cal_fail` is held low and every register reads as zero. Band, coarse and the fine loop's state start from preset parameters, so a run can also begin in lock where an earlier run left off.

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
| lock | out | 1 | lock declared |
| lost | out | 1 | loss of lock, sticky until reset (until read once the register block exists) |
| cal_fail | out | 1 | calibration failure, held at 0 in this release |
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
| PRESET_FINE | 16 | fine code after reset |
| PRESET_INTEGRAL | PRESET_FINE × 256 | fine integral after reset, 8 fractional bits (0 to 8192) |
| PRESET_DSM | 0 | delta-sigma accumulator after reset |
| PRESET_LOCKED | 0 | 1 starts in the tracking gear with lock asserted and loss of lock armed |
| GEAR_CYCLES | 48 | quiet decisions that end the acquisition gear (not passed by the co-simulation wrapper) |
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

`dco_en` is held high, reset included, because the start-up sequencer is not built and the bias line takes a few hundred nanoseconds to charge from power-down. The rising edge of clk_ref that ends the reset synchroniser starts the count, and `div_run` rises on the rising edge RUN_DELAY cycles later. The loop is armed on the next rising edge, so that the first decision, taken on the falling edge that follows, belongs to the first divided edge and not to the restart. `out_run` rises on the first rising edge after `lock` and then stays high, so the rotator and the router clock are held through acquisition. A logic started in lock (`PRESET_LOCKED`) raises `out_run` together with the arming instead.

## 5. Fine loop

The fine loop is a proportional-integral bang-bang filter. The integral holds 8 fractional bits and is reduced to the fine code by a first-order delta-sigma modulator on the fraction. The half-weight unit `prop` follows the decision in both gears, so the centre of the code does not move at a gear change. The gains are given below, in fine units per decision.

| Quantity | Tracking | Acquisition |
|---|---|---|
| proportional swing | prop (0.5 unit) | fine ±4 and prop (8.5 units) |
| integral step | 1/32 | 1/4 |
| carry up when integral ≥ | 30.0 | 28.0 |
| carry down when integral < | 3.0 | 5.0 |

The acquisition gear runs from the first decision until GEAR_CYCLES (48) decisions in a row have come with no run of more than 6 equal decisions, and it hands over to tracking with the integral kept. The count starts again after any longer run, because a long run means the phase is still slewing, and a hand-over then leaves the slow tracking integral to remove the rest of the frequency error. In the acquisition gear the integral settles with a time constant of Kp/Ki, about 17 decisions, so 48 quiet decisions leave a few tenths of a unit at most. A carry moves coarse by one and the integral by 16 units the other way, and starts the acquisition gear again. At coarse 0 and 63 the carry is suppressed and the integral saturates at 0 and 32.0. The band does not move in this release.

## 6. Lock and loss of lock

Both detectors count the decisions of the fine loop. Lock is declared after 64 decisions in the tracking gear with no run of more than 6 equal decisions. Lock is counted in the tracking gear only, because the acquisition's proportional step keeps the runs short while the integral is still far from the target. Once lock is declared, a run of 64 equal decisions or a band-and-coarse word of all zeros or all ones clears `lock` and sets `lost`. `lost` stays set until reset, and `lock` may be declared again by the same rule.

## 7. Co-simulation

`rtl/build_cosim.sh OUTDIR [-GNAME=VALUE ...]` builds `OUTDIR/helvo_ctrl_cosim.so` through ngspice's vlnggen script, for example

    rtl/build_cosim.sh build/cosim_b3c40 -GPRESET_BAND=3 -GPRESET_COARSE=40

`make cosim` builds the default library in `build/cosim`. One build takes about 10 s of wall time with two compile jobs. The script checks the port order that Verilator produced and fails if it differs, and it stops on a preset out of range.

The wrapper has one parameter of its own, `TRACE_STATE` (default 0). When it is set, every decision writes one line to the ngspice log on the next rising edge of `clk_ref`, for example

    helvo_ctrl_state decision=2 band=4 coarse=32 fine=16 prop=1 integral=4100 dsm=33 acquire=0 lock=1 lost=0

A run that continues in lock from a settling run takes the last such line as its presets: `PRESET_BAND`, `PRESET_COARSE`, `PRESET_FINE` from `fine`, `PRESET_INTEGRAL`, `PRESET_DSM`, and `PRESET_LOCKED=1` when `lock` is 1 and `acquire` is 0. `prop` is not preset and starts at 0.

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

The 83 output buffers of `helvo_ctrl_cosim` cost about 10 ms of CPU a time point at tt. For the settling run, `helvo_ctrl_cosim_status` bridges only the 47 outputs that reach the loop core, with `lock` and `lost`, each into a `buf_1`. Its port list is that of `helvo_ctrl_cosim_loop` with `lock lost` inserted after `prop`, ahead of `vdd vss`. `helvo_ctrl_cosim_loop` keeps its port list and leaves the two status outputs on their buffers. The wrappers share the logic core `helvo_ctrl_cosim_logic`, whose outputs are event-driven nodes. The maximum time step of a deck must not divide the reference period, otherwise ngspice can stop with "timestep too small" on a reference edge.

## 8. Checks

`make rtl-check` runs Verilator lint, an Icarus elaboration and a Yosys synthesis mapped to sky130_fd_sc_hd at tt that fails on any latch, generic or from the kit. `benches/loop_behav.sh` closes the loop on a behavioural DCO, divider and detector and prints the settling and the limit cycle.

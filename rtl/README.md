# helvo_ctrl loop logic

## 1. Design

helvo_ctrl is the loop logic of the ADPLL, written in synthesisable SystemVerilog and clocked by the 40 MHz reference. After reset it powers up the bias and ring, finds band and coarse by a successive-approximation search that uses the detector as a frequency detector, and then runs the fine loop, a proportional-integral bang-bang filter with a first-order delta-sigma modulator that dithers half steps through the half-weight unit. Carries move the coarse code as the DCO drifts, and at the end of a band the code moves to the overlapping code of the next band. The logic declares lock and loss of lock, and holds the register block with the router's four ratio entries.

The detector decision `bb_late` is sampled on the falling edge of `clk_ref`, and the new code is loaded on that same edge, half a reference cycle after the detector has latched. A decision registered one edge later would add a full cycle of latency and triple the limit cycle. The sequencer and search share that edge. The next state is worked out for both decisions from the registers alone, and `bb_late` only selects between the two, so the decision can arrive late in the half cycle while the datapath behind it takes most of a cycle at ss. `div_run` is requested on a falling edge and changes on the rising edge that follows, so the divider is always released on a reference edge.

## 2. Ports

The ports are listed below. Buses are little-endian.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk_ref | in | 1 | 40 MHz reference |
| rst_n | in | 1 | asynchronous assert, release synchronised to the rising edge of clk_ref |
| bb_late | in | 1 | detector decision, 1 when the divided clock is late |
| dco_en | out | 1 | 0 holds the ring in power-down |
| div_run | out | 1 | 0 clears the detector and holds the feedback divider, the rise releases it |
| out_run | out | 1 | releases the rotator and the router clock |
| n_div | out | 3 | N − 12 |
| band | out | 3 | band code |
| coarse | out | 6 | coarse code |
| fine | out | 32 | fine thermometer code, bits 0 up |
| prop | out | 1 | half-weight proportional unit |
| lock | out | 1 | lock declared |
| lost | out | 1 | loss of lock, sticky until the status register is read |
| cal_fail | out | 1 | the search ended at an end of the range |
| reg_addr, reg_wdata, reg_we | in | 4, 8, 1 | register port, written on the rising edge of clk_ref |
| reg_rdata | out | 8 | register read data, from reg_addr |
| level_sync | in | 2 | the router's level after its two-flop synchroniser |
| div_words | out | 32 | {word3, word2, word1, word0} for helvo_evendiv |

## 3. Parameters

The parameters below are set at elaboration and passed through the co-simulation wrapper, except where noted. The defaults give the product's cold start.

| Parameter | Default | Function |
|---|---|---|
| PRESET_BAND | −1 | −1 starts with the power-up and search; 0 to 7 starts in the fine loop at this band |
| PRESET_COARSE | 32 | coarse code of a preset start |
| PRESET_FINE | 16 | fine code of a preset start |
| PRESET_INTEGRAL | PRESET_FINE × 256 | fine integral of a preset start, 8 fractional bits (0 to 8192) |
| PRESET_DSM | 0 | delta-sigma accumulator of a preset start, bits 6..0 |
| PRESET_LOCKED | 0 | 1 starts a preset start in the tracking gear with lock asserted |
| N_DIV | 6 | reset value of the N register (N = 18) |
| RUN_DELAY | 8 | preset start only, reference cycles from reset release to div_run |
| GEAR_CYCLES | 48 | quiet decisions that end the acquisition gear (not passed by the wrapper) |
| POWER_UP_CYCLES | 40 | reference cycles of bias and ring power-up (not passed by the wrapper) |

A preset start keeps `dco_en` high through reset, because the transistor benches restart the loop from codes at once and the bias line takes about a microsecond to charge. It releases the divider RUN_DELAY cycles after reset and skips the search, as the earlier releases did.

## 4. Start-up and coarse search

`dco_en` is low in reset and rises on the rising edge that ends the reset synchroniser. The logic then waits POWER_UP_CYCLES reference cycles (1 µs) for the bias and ring to start, with `div_run` low.

The search is a successive approximation over the 9-bit word {band, coarse}, MSB first, with fine at 16 during every trial. Each bit takes one frame, as follows. The trial code is loaded with `div_run` low, which clears the detector and holds the divider, and held for 4 cycles to settle. `div_run` then rises on a reference edge, the decision of the half cycle before the first divided edge is skipped, and decisions are taken until one of the rules below ends the frame. After the search the divider is restarted in the same way with the end code and fine at 16, and the fine loop starts in the acquisition gear.

| Decisions taken | Condition | Answer |
|---|---|---|
| 4 or more | the last 4 early | fast, bit cleared |
| 28 | all late | bit kept without proof |
| 28 or more | the last 4 late after an early one | slow, bit kept |
| 64, long frame only | all late | slow, bit kept |
| 67 | none of the above | the frame repeats, at most twice, then the latest decision stands |

The restart leaves the divided clock late by the release delay and up to one DCO period, 0.89 to 2.15 ns at 720 MHz at tt and 0.63 to 2.41 ns over the corners (the feedback divider's `fbdiv` bench, schematic). An early decision therefore proves the trial fast, and a trial far off ends its frame after 9 or 10 cycles, 10 where its first sample still reads the restart's lateness. A trial read late through 28 samples is slow, or fast by less than that offset over 28 cycles, which is up to 0.31 % of f at 720 MHz and about 1.3 coarse steps at tt. Its bit is kept without proof. A later trial of the same search is at least one code faster, so when it also reads late through 28 samples the kept bit is proven slow. The last bit kept without proof belongs to the end code, which is then tested again in a long frame of up to 64 samples. That frame resolves 0.134 % of f from a start 2.15 ns late, which is 0.57 of the 0.235 % step near 720 MHz at tt, and 0.148 % from 2.37 ns at ss and 125 °C, about one 0.15 % step in band 7 there. If the long frame reads fast, the end code moves one code down inside its band. At coarse 0 it stays, because the code below lies in the band below and is faster where the bands overlap, and the edge search then looks there. The frame at an end of the range that decides `cal_fail` is also long.

A frame thus takes 9 to 72 reference cycles, and a search usually takes one long frame more than its bits, two where the edge search runs. The logic bench checks that every decided frame half a coarse step or more off its target decides right. Trials run at fine 16, the fine loop's start code, so the target lies within the fine range of the end code.

Bands overlap by only a few coarse steps (4.1 to 7.2 at tt, 27 °C), so a target near a band end could sit at coarse 0 to 3 of one band. When the search ends within 8 codes of a band's end, the quarter of the adjacent band next to the shared edge (coarse 48 to 63 of the band below, 0 to 15 of the band above) is searched in 4 more frames, and the code further from its band's ends is kept.

The cold-start lock time comes from the loop model (helvo_model, section 5), with the ring's noise on. On the DCO table at tt and 27 °C with the typical noise file the worst of 128 starts at N = 18 is 17.6 µs, of which the fine loop takes 150 reference cycles at the median and 273 at worst.

`cal_fail` is set when the search ends at word 0 or 511 and one more frame at that word, with fine at 0 or 32, still asks to move further out. The logic then stops with the divider held and `out_run` low, until reset or a write to N.

## 5. Fine loop

The integral holds 8 fractional bits. Its whole half steps set the fine code and the half-weight unit `prop`, and a first-order delta-sigma modulator on the remaining 7 bits dithers `prop` by one half step, so the dither stays below the proportional path's whole steps. The fine code is the integral's whole steps plus or minus the proportional step, as the decision asks. Near either end of the fine range the proportional step is cut to the room left on the nearer side, because a clipped step would pull the integral off the target. The gains at reset are given below, in fine steps per decision, and every one of them is a register. A write to KI takes effect on the second falling edge after it, because the loop reads its integral steps through copies made on the falling edge.

| Quantity | Tracking | Acquisition |
|---|---|---|
| proportional step | kp_track, 1 | kp_acquire, 8 |
| integral step | 1/32 | 1/2 |
| carry up when integral ≥ | 30.0 | 28.0 |
| carry down when integral < | 3.0 | 5.0 |

The acquisition gear runs from the start of the fine loop until GEAR_CYCLES (48) decisions in a row have come with no run of more than 6 equal decisions. The count starts again after any longer run, because a long run means the phase is still slewing. At the hand-over the integral is set to its mean over the last 8 of those decisions, because the acquisition's half-step integral steps leave it up to a step off. In tracking, a run of more than 24 equal decisions starts the acquisition gear again, because the tracking gains slew a 500 ps phase step too slowly. The acquisition gains were raised from Kp 4 and Ki 1/4 so that the gear moves the time error about as fast at ss, where a fine step is about 112 to 125 ppm, as at tt.

After the search the divided clock starts 0.6 to 2.4 ns late at 720 MHz, and the acquisition gear slews that out with every decision late. The integral winds up during the slew and then overshoots. At the first change of decision after the search, and after a band move, the integral is therefore set to its midpoint between its start and that decision, with the carries of the slew taken out. A preset start does not do this.

A carry moves coarse by one and the integral by the carry ratio the other way, and starts the acquisition gear again. The ratio is 16 steps at reset. After a carry taken in the tracking gear, the next hand-over to tracking measures the step that the carry really made as the difference between the integral at the carry and the mean integral at the hand-over, and this becomes the ratio, limited to 8 to 24 steps. A carry taken in acquisition is not measured, because the integral is then still moving towards its target.

A carry down at coarse 0, or up at coarse 63, moves the band instead. Each band scales the whole DAC sum by 1.25, the base current of 3712 fine steps under the coarse DAC included, so the move lands where the next band carries the same current. The landings at reset are listed below, counted from the tracking carry points.

| Move | From | Lands at | Integral |
|---|---|---|---|
| down | band b, coarse 0, integral 3.0 | band b − 1, coarse 57 | + 16.75 steps |
| up | band b, coarse 63, integral 30.0 | band b + 1, coarse 4 | − 6 steps |

A move clears `lock`, which also disarms loss of lock, and leaves `out_run` high. The acquisition gear then runs until the lock rule's sign test holds over 64 of its decisions, because a landing a few steps off leaves runs far longer than the quiet count allows. At that hand-over the settled integral, less the landing and counting the carries since, gives the landing's error. The landing of that direction moves by the error, and the other by 0.8 of it (an error met going down) or 1.25 of it (going up), because the two landings describe the same band edge. Each landing is kept between integral 8 and 24 by moving its coarse code, one code a cycle. The learned landing serves every band edge, and the bands' edges differ by a few coarse steps in the DCO table, so a move to an edge not yet crossed can still land that far off. In the model, on the tt table with each band 1 % off the nominal ratio, the first move across an edge landed up to about 4 coarse steps off, and the time error then peaked at up to 10 ns before the gear brought it back.

When a carry at band 7, coarse 63 or band 0, coarse 0 finds the integral saturated at the end of the fine range and the decision asking for more, the target has left the whole range. The logic clears `lock` and `out_run`, sets `lost` if lock was held, and searches again. `cal_fail` is set if that search ends at an end of the range.

## 6. Lock and loss of lock

Lock is declared on a decision in the tracking gear that completes 64 decisions since the window started, when the signs of the last 64 decisions sum to within ±8. The window starts again at the hand-over to tracking, at any carry, band move or return to acquisition, and whenever the integral moves more than one fine step from its value at the window's start. The sum slides, so a window that fails its test needs no full window more before lock can be declared. A rule on run lengths failed with the ring's noise, which makes runs over 6 common.

Once lock is declared, a run of 64 equal decisions clears `lock` and sets `lost`. A band move clears `lock` without setting `lost`, and the end of the whole range clears it and sets `lost`. `lost` stays set until the status register is read, and `lock` may be declared again by the same rule. `out_run` rises on the first rising edge after `lock` and then stays high until a search starts, after a write to N or at the end of the range.

## 7. Registers

The register port is written on the rising edge of `clk_ref` when `reg_we` is high, and `reg_rdata` shows the register that `reg_addr` selects. A read is a cycle with the status address selected and `reg_we` low, and it clears `lost` and `refused` at the end of that cycle. The registers are listed below.

| Address | Name | Access | Bits | Reset |
|---|---|---|---|---|
| 0 to 3 | ENTRY0 to ENTRY3 | read, write | 6 fallback, 5..0 n = 4R | 0x0c, 0x11, 0x58, 0x2c |
| 4 | N | read, write | 2..0 N − 12, 0 to 6 | N_DIV |
| 5 | KI | read, write | 7..4 acquisition shift, 3..0 tracking shift, Ki = 2^−shift | 0x15 |
| 6 | KP | read, write | 7..4 tracking proportional steps, 3..0 acquisition proportional steps | 0x18 |
| 7 | STATUS | read | 5 acquire, 4 searching, 3 refused, 2 cal_fail, 1 lost, 0 lock | 0x30 |
| 8 | RATIO | read | carry ratio in eighths of a fine step | 0x80 |
| 9 | BAND | read | 2..0 band | 0 |
| 10 | COARSE | read | 5..0 coarse | 0 |

A write to a ratio entry is refused, and `refused` set, when `level_sync` selects that entry or selected it on any of the last 4 rising edges, or when the value is not a ratio. A rotating entry must hold n from 12 to 44, and a fallback entry n of 16, 24, 32 or 40. A write to N of a value above 6 (N above 18) is refused and flagged the same way, and the loop runs on. A write to N that is taken restarts the search once the power-up has ended, with `lock` and `out_run` cleared.

Each entry is decoded into its 8-bit word for helvo_evendiv as in the table below, where d = n − 8·D·M.

| n | Word bit 7 (fallback) | bit 6 (D = 3) | bit 5 (M = 2) | bit 4 (forward) | bits 3..0 |
|---|---|---|---|---|---|
| 12 to 20 | 0 | 0 | 0 | d > 0 | \|d\| |
| 21 to 27 | 0 | 1 | 0 | d > 0 | \|d\| |
| 28 to 40 | 0 | 0 | 1 | d > 0 | \|d\| |
| 41 to 44 | 0 | 1 | 1 | d > 0 | \|d\| |
| fallback | 1 | 0 | 0 | 0 | M = n / 8 in bits 2..0 |

The reset entries decode into 32'h6483_1104, as shown below.

| Word | Entry | Ratio | n | Mode | D | M | Step |
|---|---|---|---|---|---|---|---|
| 0 | 0x0c | 3 | 12 | rotating | 2 | 1 | reverse 4 |
| 1 | 0x11 | 4.25 | 17 | rotating | 2 | 1 | forward 1 |
| 2 | 0x58 | 6 | 24 | fallback | – | 3 | – |
| 3 | 0x2c | 11 | 44 | rotating | 3 | 2 | reverse 4 |

## 8. Co-simulation

`rtl/build_cosim.sh OUTDIR [-GNAME=VALUE ...]` builds `OUTDIR/helvo_ctrl_cosim.so` through ngspice's vlnggen script, for example

    rtl/build_cosim.sh build/cosim_b3c40 -GPRESET_BAND=3 -GPRESET_COARSE=40

`make cosim` builds the default library, with the cold start, in `build/cosim`. One build takes about 10 s of wall time with two compile jobs. The script checks the port order that Verilator produced and fails if it differs, and it stops on a preset out of range.

The wrapper has one parameter of its own, `TRACE_STATE` (default 0). When it is set, every decision writes one line to the ngspice log on the next rising edge of `clk_ref`, for example

    helvo_ctrl_state decision=2 band=4 coarse=32 fine=16 prop=1 integral=4100 dsm=33 acquire=0 lock=1 lost=0

A run that continues in lock from a settling run takes the last such line as its presets: `PRESET_BAND`, `PRESET_COARSE`, `PRESET_FINE` from `fine`, `PRESET_INTEGRAL`, `PRESET_DSM`, and `PRESET_LOCKED=1` when `lock` is 1 and `acquire` is 0. `prop` is not preset and starts at 0. The carry ratio is not preset and starts at 16 units.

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

## 9. Checks

`make rtl-check` runs Verilator lint, an Icarus elaboration and a Yosys synthesis mapped to sky130_fd_sc_hd at tt that fails on any latch, generic or from the kit. `benches/logic.sh` is the logic bench: the Icarus reset test (`benches/logic_reset.sh`), then the cases of the loop model closed around the cold-start logic on the DCO table at tt (helvo_model, section 5). `benches/loop_behav.sh` closes the loop on a behavioural DCO, divider and detector and prints the settling and the limit cycle.

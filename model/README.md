# helvo_model

## 1. Design

`helvo_model` is the event-driven loop model of the ADPLL. The loop logic is the Verilated `helvo_ctrl` itself, so the model runs exactly the sequencer, search, gears, carries, delta-sigma, lock rules and registers of the RTL. The model supplies the analog parts around it: the DCO and feedback divider, the detector and the DAC delay. It runs in two forms.

The preset form starts the logic in the fine loop from band 4, coarse 32 and fine 16 (a build with `PRESET_BAND=4`), with the DCO a straight line in the position of the tuning word, counted in fine units:

    u = coarse_step_units × coarse + fine + prop_weight_units × prop
    f = dco_mhz × (1 + fine_gain_ppm × 1e-6 × (u − u_preset))

where `u_preset` is the position of the preset code. The band must not move, because this form has no band ratio. It pairs divided and reference edges by count, so it holds no cycle slip, and a run whose divided edge never comes stops with a message.

The table form runs the logic with its defaults, the cold start, and takes f from a DCO table (section 3) for every band, coarse and fine code. It reads the search frame's end, agreement, kept bit and proof inside the Verilated logic, to record which search frames decided their bit and how. A frame read late through 28 samples counts as decided slow once a later frame proves it, and as undecided when the logic tests its code again. The DCO starts when `dco_en` rises, at a given start phase, and runs on while the divider is held. The divider is released on the rising reference edge where `div_run` is first seen high: it counts from the first DCO edge after `restart_delay_ps`, so its first edge comes N less `first_short_periods` DCO periods later, late by the release delay plus up to one DCO period when the first division is whole. The detector is a tri-state phase-frequency detector with an output latch. A pair of edges sets the latch by their order, a pair still open at the sample gives the order of the edge that opened it, and `div_run` low clears it. A fast DCO therefore reads early however many cycles it has gained, as the search needs.

In both forms each reference cycle runs as follows. On the rising edge the logic is clocked. On the falling edge the detector's decision goes to `bb_late` and the logic is clocked again. A new code reaches the DCO `dac_delay_ns` after that edge. The detector flips at `offset_ps` and keeps its last decision inside a dead zone of `dead_zone_ps` around it. The DCO phase is advanced exactly between events. The ring's phase noise (section 6) enters the jitter runs, the cold starts of `lock` and of the logic bench's noise cases, and a `cold` run given a noise file.

## 2. Parameter file

The parameter file holds one `name value` pair a line, and `#` starts a comment. Every parameter below must be given once, and the model takes every figure of the corner from it. A corner bench therefore writes its own measured `fine_gain_ppm`, `coarse_step_units`, `prop_weight_units`, `dac_delay_ns` (the fine code's settling at the locked band), `dead_zone_ps`, `offset_ps`, `restart_delay_ps` and `first_short_periods` (the divider's first edge after eight release phases at N = 18), and passes its DCO table to the table form. A missing, repeated, unknown or garbled entry stops the model with a message that names the file, and the line where there is one.

| Parameter | Unit | Typical at tt | Meaning |
|---|---|---|---|
| ref_mhz | MHz | 40 | reference frequency |
| n_div | | 18 | feedback division of the preset form, 12 to 18 |
| dco_mhz | MHz | 720 | DCO at the preset code |
| fine_gain_ppm | ppm | 300 | frequency step of one fine unit, preset form |
| coarse_step_units | fine units | 16 | coarse step, preset form |
| prop_weight_units | fine units | 0.5 | proportional unit |
| dac_delay_ns | ns | 5 | code load to new frequency, under two reference periods |
| dead_zone_ps | ps | 0.5 | detector dead zone |
| offset_ps | ps | −1 | time error at which the decision flips |
| phase_error_ps | ps | 500 | divided clock late at the first comparison, preset form |
| restart_delay_ps | ps | 890 | reference edge that releases the divider to the first DCO edge it counts, table form |
| first_short_periods | DCO periods | 0 | periods missing from the divider's first division after a release, table form |

The typical file is `tests/cases/model/tt.params`.

## 3. DCO table

The table is the file that `helvo_meas dcotable` writes from the dco bench: a header line `band coarse fine f_mhz`, then one row for each band (0 to 7), coarse code (0 to 63) and fine end code (0 and 32). Lines that start with `#` and blank lines are skipped. f is taken as linear in fine between fine 0 and 32, and the proportional unit adds `prop_weight_units` to fine. A missing, repeated or garbled row, a code out of range, or a code that is not faster at fine 32 than at fine 0 stops the model with a message that names the file and line.

The typical table, `tests/cases/model/tt.table`, comes from the dco bench at tt, 1.80 V and 27 °C. Its first line names the run.

A run of the table form can change the table as listed below.

| Change | Effect on f |
|---|---|
| scale | every entry times the scale, to place the target against the codes |
| temperature | times (1 + drift × (T − 27 °C)), with T piecewise linear in reference cycles |
| step error | each coarse step within 8 codes of a centre code made longer by a number of fine units |
| frequency jump | times (1 + jump) from a given cycle |

The reference can be stopped for a number of cycles, or moved later by a phase step, and register accesses and `level_sync` changes can be given for any cycle.

## 4. Preset cases and figures

`build/bin/helvo_model PARAMS` runs the standard cases of the preset form below, and `make model-run` runs them on the typical file. `--offset UNITS`, `--latency CYCLES` or `--jump UNITS --jump-cycle N` runs one case instead, and `--trace FILE` writes its cycle-by-cycle table.

| Case | DCO at the preset | Decision latency |
|---|---|---|
| off_0 | on target | none |
| slow_4, slow_8, slow_16 | 4, 8, 16 fine units slow | none |
| fast_4, fast_8, fast_16 | 4, 8, 16 fine units fast | none |
| latency_1 | on target | one reference cycle added |
| jump_8 | on target, then 8 fine units slow from decision 300 | none |
| fraction_02 to fraction_98 | 0.02, 0.1, 0.2 to 0.9 and 0.98 fine units slow | none |

Each case runs 600 decisions and prints the figures below as `case.figure = value`. The fraction cases run 3000 decisions and read their figures over the last 1000, so that their limit cycle is the settled one of an integral with that fraction. They also print `integral_fraction`, the fraction of the mean integral over those decisions, and the runs end with `limit_cycle_worst_pp_ps`, the largest of their limit cycles. Cycles are counted from the first decision.

| Figure | Meaning |
|---|---|
| settle_cycles | first cycle from which the time error stays within ±30 ps to the end (`--window`), −1 if never |
| lock_cycle | cycle on which `lock` is first high, −1 if never |
| lost | 1 if `lost` was ever high |
| limit_cycle_pp_ps | peak-to-peak time error from the lock cycle to the end, or to the jump |
| runs_of_N | runs of N equal decisions over the same cycles, the first and last runs left out |
| final_error_ppm | mean frequency error over the last 100 cycles |

A third use of the preset form starts from a given tracking state. `helvo_model state PARAMS --code B,C,F,P
--integral I --dsm D [--anchor B,C,F,P] [--last 0|1] [--cycles N] [--trace FILE]` writes the band, coarse and fine
code, the proportional bit, the integral (in 1/256 fine units) and the delta-sigma state into the logic after its
reset, with the tracking gear and `lock` set, as a locked preset of the RTL leaves them. The decision before the start,
when given, counts as a run of one. The first comparison is `phase_error_ps` late, and `dco_mhz` holds at the anchor
code, the start code unless given. It prints `state.first_error_ps`, `state.last_error_ps` and `state.correction_ps`,
and the trace holds the time error of each comparison. The loop bench starts it from the transistor run's state at a
phase step.

## 5. Cold start and the logic bench

The table form has the three commands below. Each reads a parameter file and a DCO table.

| Command | Prints |
|---|---|
| `helvo_model lock PARAMS TABLE [--targets 16] [--phases 8] [--noise NOISE]` | `lock_us`, the worst cold-start lock time at N = 18 |
| `helvo_model cases PARAMS TABLE [--noise NOISE]` | the logic bench's figures, one `# case NAME:` line a case, `cases` and `failures` |
| `helvo_model cold PARAMS TABLE [--scale X] [--phase P] [--n N] [--cycles C] [--trace FILE] [--noise NOISE]` | one cold start, its divider releases and its cycle-by-cycle table |

`lock_us` is the time from the reset release to the falling edge on which `lock` rises, the worst over targets spread evenly across one coarse step around the code nearest 720 MHz and DCO start phases spread evenly across one period. With a noise file each run takes the ring's noise with a seed of its own, the file's seed plus the run's number, and `lock_worst_seed` names the worst. A run that does not lock within 4,000 reference cycles counts in `lock_missed`, and its length then stands in `lock_us` as a lower bound. `make model-lock` prints the figure for the typical table without noise, and a corner bench gets its own figure by passing its own table and noise file.

The logic bench (`benches/logic.sh`) runs the cases below on the typical table and noise file. A case passes when every check in it holds, and a failed check is listed with its reason.

| Case | Run | Checks |
|---|---|---|
| cold_n18, cold_n12 | cold start, target half a coarse step from a code's centre, N written in the power-up for 12 | lock within 20 µs, no lost or cal_fail, out_run and lock at the end, under 50 ppm over the last 200 cycles |
| cold_sweep | every N from 12 to 18, 16 targets across a coarse step, 8 start phases | lock within 20 µs and no lost, in every run |
| search_trials | the second trial (band 6, coarse 0) 0.25, 0.5, 1 and 2 coarse steps fast and slow, the first (band 4, coarse 0) 20 steps, 8 start phases each | that trial decides right from half a step on, every decided frame half a step or more off its target decides right, and the target lies within the fine range of the search's end code in every run |
| out_of_range | table scaled to 0.9 of 720 MHz at its top, and to 1.1 of it at its bottom | cal_fail, no lock, no out_run, no fine loop |
| phase_step | cold start, then the reference 500 ps later, 100 cycles after lock | lost stays low, lock at the end |
| stopped_reference | cold start, then the reference stopped for 2 µs and back 9 ns later | lost rises, stays up until the status read, the read returns it and clears it |
| frequency_jump | cold start, then the DCO 1 % faster | as stopped_reference |
| refused_write | writes with level_sync at 1, then at 3 | writes to the entry in use, left 2 cycles ago, or with no ratio are refused and flagged, others taken and decoded, the flag cleared by a read |
| ramp_plus4, ramp_minus4 | cold start at −40 °C at a mid-band code, to 125 °C over 60,000 cycles and back, drift of 3.5 coarse steps, steps 4 units long or short | lost stays low, three carries each way, lock at the end, the carry ratio learned within 2 units of the step |
| ramp_band_edge | as ramp_plus4, the target at coarse 1 of the band with the least overlap below it | as ramp_plus4 |
| ramp_flat_plus, ramp_flat_minus | cold start at −40 °C next to a band edge (band 6, coarse 2 and band 3, coarse 61), to 125 °C and back at +510 and −510 ppm/°C, each band 1 % faster than the nominal ratio makes it | no lost or cal_fail, out_run held after lock, a band move, lock after every move before the next and at the end |
| ramp_2040, ramp_3000 | as ramp_flat_plus from band 7, coarse 2 at 2040 and 3000 ppm/°C | as ramp_flat_plus |
| range_end | locked at band 7, coarse 60, then cooled at 1000 ppm/°C until the DCO leaves the top of the range | out_run falls with lost set, cal_fail and no lock at the end |
| cold_noise_n18, cold_noise_n12 | as cold_n18 and cold_n12 with the ring's noise of the typical file | as cold_n18 |
| n_refused | after lock, writes of 7 and 14 to N | both refused and flagged, the flag cleared by a read, N still 6, no new search, lock and out_run held |
| jump_8 | the preset form's jump_8 case | lock before the jump, no lost, no run of 64 after it, lock at the end, under 50 ppm over the last 100 cycles |

The first three ramps compress the temperature range into 3 ms and take the drift that leaves 3.5 coarse steps over it (62 to 63 ppm/°C at tt). The band ramps take ±510 ppm/°C, the most a DCO within ±5 % of its 27 °C frequency from −40 to 125 °C can drift linearly, as the corner's drift until the DCO bench measures it, and 2040 and 3000 ppm/°C for the plain bias. Their length is set so that the drift is a third of 1/256 fine step a decision, the most the lock rule's sign test follows (8 net signs in 64 at Ki = 1/32). A real temperature ramp is slower still. Each band ramp prints every move's band, its largest frequency error in ppm and time error in ps until lock, and its length in cycles to lock.

## 6. Ring noise and jitter

`helvo_model PARAMS --noise NOISE` estimates the jitter in lock instead of running the cases. The loop runs 140,000 decisions on target twice, once without and once with the ring's random phase, which is added to every advance of the DCO phase, and then twice more with the ring 3 and 6 dB louder. The DCO time error against N times the reference is sampled on both reference edges (80 MHz), from 1000 cycles after the quiet run's lock to the end, in both runs. The noisy run is read from the same cycle, because the lock detector may flag it late while its phase is held. Its integrated jitter from 10 kHz to 20 MHz comes from Welch's average of Hann-windowed half-overlapping segments of 2^15 samples, with the bins at the band's ends counted for their part inside it.

The noise file has the form of the parameter file, with the parameters below.

| Parameter | Unit | Meaning |
|---|---|---|
| ring_white_1mhz_dbc | dBc/Hz | 1/f² part of the DCO's phase noise at 1 MHz, the ring's own and its tune path's |
| ring_corner_hz | Hz | where the 1/f³ part meets it |
| seed | | seed of the random phase |

A phase noise L(f) = L1 (1 MHz / f)² is white frequency noise, under which the phase in cycles diffuses by L1 (1 MHz)² a second. The 1/f³ part is flicker frequency noise K / f with K = 2 L1 (1 MHz)² fc. It is made of Ornstein-Uhlenbeck processes with corners four a decade from 100 Hz to 1 GHz, each of variance K ln r for a corner ratio r, and each process is stepped together with its integral exactly over any time step.

| Figure | Meaning |
|---|---|
| quiet.*, noisy.* | lock cycle, lost, limit cycle peak to peak and run lengths in lock, without and with the ring noise |
| jitter_loop_rms_ps | limit cycle and delta-sigma alone, from the run without the ring noise |
| jitter_ring_rms_ps | the ring noise's share, the two runs' difference in power |
| jitter_rms_ps | total, from the run with the ring noise |
| noisy_3db.*, noisy_6db.* | lock cycle and lost of the louder runs |
| jitter_3db_rms_ps, jitter_6db_rms_ps | total with the ring 3 and 6 dB louder |

At tt the model bench (`benches/model.sh`) writes the noise file from two parts, both estimates. The ring's own noise comes from the extracted ring's impulse sensitivity and the device noise of the schematic's half stage. The tune path's is the `.noise` of the schematic's bias, DACs and tune mirror at the locked code, taken as a slow modulation of the ring's current through the DCO's measured gain. Every jitter figure is therefore an estimate.

## 7. Building and tests

`make model` verilates `rtl/helvo_ctrl.sv` twice, with its defaults into `build/model/verilated` and with the preset into `build/model/verilated_preset`, both with their internal signals kept because the model reads where the fine loop starts and where the integral settles, and builds `build/bin/helvo_model`. `make model-test` builds and runs the known-answer tests, which read `tests/cases/model` and end with a line `N passed, M failed`.

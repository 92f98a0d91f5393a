# helvo_model

## 1. Design

`helvo_model` is the event-driven loop model of the ADPLL. The loop logic is the Verilated `helvo_ctrl` itself, with its default parameters, so the model runs exactly the gears, carries, delta-sigma and lock rules of the RTL. The model supplies the analog parts around it: the DCO and feedback divider, the detector and the DAC delay.

The DCO frequency is a straight line in the position of the tuning word, counted in fine units:

    u = coarse_step_units × coarse + fine + prop_weight_units × prop
    f = dco_mhz × (1 + fine_gain_ppm × 1e-6 × (u − u_preset))

where `u_preset` is the position of the logic's code after reset. The band must not move, because the model has no band ratio. The DCO phase is advanced exactly between events, so a divided edge falls where the phase reaches the next multiple of N.

Each reference cycle runs as follows. On the rising edge the logic is clocked, and the divider is released on the edge where `div_run` is first seen high, with its first edge placed `phase_error_ps` after the next reference edge. On the falling edge the detector compares divided edge m with reference edge m, the decision goes to `bb_late` and the logic is clocked. A new code reaches the DCO `dac_delay_ns` after that edge. The detector flips at `offset_ps` and keeps its last decision inside a dead zone of `dead_zone_ps` around it. A divided edge that has not come by the falling edge counts as late.

The model pairs divided and reference edges by count, so it holds no cycle slip, and a run whose divided edge never comes stops with a message. It has no temperature drift yet, and the ring's phase noise enters only in the jitter run of section 5.

## 2. Parameter file

The parameter file holds one `name value` pair a line, and `#` starts a comment. Every parameter below must be given once. A missing, repeated, unknown or garbled entry stops the model with a message that names the file, and the line where there is one.

| Parameter | Unit | Typical at tt | Meaning |
|---|---|---|---|
| ref_mhz | MHz | 40 | reference frequency |
| n_div | | 18 | feedback division, 12 to 18 |
| dco_mhz | MHz | 720 | DCO at the logic's preset code |
| fine_gain_ppm | ppm | 300 | frequency step of one fine unit |
| coarse_step_units | fine units | 16 | coarse step |
| prop_weight_units | fine units | 0.5 | proportional unit |
| dac_delay_ns | ns | 5 | code load to new frequency, under half a reference period |
| dead_zone_ps | ps | 0.5 | detector dead zone |
| offset_ps | ps | −1 | time error at which the decision flips |
| phase_error_ps | ps | 500 | divided clock late at the first comparison |

The typical file is `tests/cases/model/tt.params`.

## 3. Cases and figures

`build/bin/helvo_model PARAMS` runs the standard cases below, and `make model-run` runs them on the typical file. `--offset UNITS`, `--latency CYCLES` or `--jump UNITS --jump-cycle N` runs one case instead, and `--trace FILE` writes its cycle-by-cycle table.

| Case | DCO at the preset | Decision latency |
|---|---|---|
| off_0 | on target | none |
| slow_4, slow_8, slow_16 | 4, 8, 16 fine units slow | none |
| fast_4, fast_8, fast_16 | 4, 8, 16 fine units fast | none |
| latency_1 | on target | one reference cycle added |
| jump_8 | on target, then 8 fine units slow from decision 300 | none |

Each case runs 600 decisions and prints the figures below as `case.figure = value`. Cycles are counted from the first decision.

| Figure | Meaning |
|---|---|
| settle_cycles | first cycle from which the time error stays within ±30 ps to the end (`--window`), −1 if never |
| lock_cycle | cycle on which `lock` is first high, −1 if never |
| lost | 1 if `lost` was ever high |
| limit_cycle_pp_ps | peak-to-peak time error from the lock cycle to the end, or to the jump |
| runs_of_N | runs of N equal decisions over the same cycles, the first and last runs left out |
| final_error_ppm | mean frequency error over the last 100 cycles |

## 4. Building and tests

`make model` verilates `rtl/helvo_ctrl.sv` into `build/model/verilated` and builds `build/bin/helvo_model`. `make model-test` builds and runs the known-answer tests, which read `tests/cases/model` and end with a line `N passed, M failed`.

## 5. Ring noise and jitter

`helvo_model PARAMS --noise NOISE` estimates the jitter in lock instead of running the cases. The loop runs 140,000 decisions on target twice, once without and once with the ring's random phase, which is added to every advance of the DCO phase. The DCO time error against N times the reference is sampled on both reference edges (80 MHz), from 1000 cycles after the quiet run's lock to the end, in both runs. The noisy run is read from the same cycle, because the lock detector may flag it late while its phase is held. Its integrated jitter from 10 kHz to 20 MHz comes from Welch's average of Hann-windowed half-overlapping segments of 2^15 samples, with the bins at the band's ends counted for their part inside it.

The noise file has the form of the parameter file, with the parameters below.

| Parameter | Unit | Meaning |
|---|---|---|
| ring_white_1mhz_dbc | dBc/Hz | 1/f² part of the ring's phase noise at 1 MHz |
| ring_corner_hz | Hz | where the 1/f³ part meets it |
| seed | | seed of the random phase |

A phase noise L(f) = L1 (1 MHz / f)² is white frequency noise, under which the phase in cycles diffuses by L1 (1 MHz)² a second. The 1/f³ part is flicker frequency noise K / f with K = 2 L1 (1 MHz)² fc. It is made of Ornstein-Uhlenbeck processes with corners four a decade from 100 Hz to 1 GHz, each of variance K ln r for a corner ratio r, and each process is stepped together with its integral exactly over any time step.

| Figure | Meaning |
|---|---|
| quiet.*, noisy.* | lock cycle, lost, limit cycle peak to peak and run lengths in lock, without and with the ring noise |
| jitter_loop_rms_ps | limit cycle and delta-sigma alone, from the run without the ring noise |
| jitter_ring_rms_ps | the ring noise's share, the two runs' difference in power |
| jitter_rms_ps | total, from the run with the ring noise |

The ring noise comes from the schematic's impulse sensitivity and device noise at tt (`benches/model.sh`), so every jitter figure is an estimate.

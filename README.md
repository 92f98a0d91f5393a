# Helvo

Helvo is a per-router fabric clock generator for a network-on-chip switch on SKY130 (1.8 V ± 5 %, −40 to 125 °C).
A bang-bang all-digital PLL locks an eight-phase current-starved ring DCO to a 40 MHz reference at 480 to 720 MHz
(N = 12 to 18). An open-loop phase-rotating divider then gives each router its clock at 33 ratios, 3 to 11 DCO periods
in quarter-period steps, changeable at any output cycle. A plain even divider on phase 0 is the fallback mode.

```
                 +-----------+   bb_late   +-------------------------------------+
 clk_ref 40 MHz->| helvo_pfd |------------>| helvo_ctrl (SystemVerilog)          |
            +--->|           |             | PI filter, delta-sigma, carries,    |
            |    +-----------+             | lock and loss of lock               |
            |                              +--+------------+--------------+------+
            |                       band, coarse, fine, prop   n_div       div_words, out_run
            |                                 |            |              |
            |    +-------------+   +----------v---------+  |              |
            |    | helvo_fbdiv |<--| helvo_dco          |  |              |
            +----| N = 12..18  |<-----------------------+--+              |
       div       +-------------+pdiv bias, cdac, fdac, |                  |
                                   | tune, ring         |  p0..p7, pdiv   |
                                   +---------+----------+                 |
                                             |                            |
                       +---------------------v----------------------------v----+
                       | pmux -> div23 -> evendiv (2M, ratio synchroniser)      |
                       | rotator (steps of 1 or 2 eighths)                      |
                       | fallback evendiv on pdiv -> clksw -> outbuf -> clk_router|
                       +-------------------------------------------------------+
```

## Results

Every analog block is a hand-written SPICE subcircuit on the SKY130 PDK, and the loop logic is SystemVerilog,
co-simulated in ngspice through d_cosim. No layout is drawn yet, so every transistor figure below comes from the
schematic. The figures come from one run of `.ci/run` on a clean clone of this release (`signoff run` on
`signoff/helvo.toml`, which took 16 min 15 s of wall time and 94 min 44 s of CPU time on eight cores), unless the
run named beside them says otherwise. Rows still open are listed in `signoff/pending` with their reasons.

The figures are summarised in the table below.

| Figure | Value | Limit | Run |
|---|---|---|---|
| DCO, lowest frequency (every code at its minimum) | 137.9 to 331.1 MHz over tt, ss, ff at −40 and 125 °C | ≤ 480 MHz | `dco` bench (schematic) |
| DCO, highest frequency (every code at its maximum) | 763.5 MHz at ss 125 °C, up to 1243 MHz at ff −40 °C | ≥ 720 MHz | `dco` bench (schematic) |
| DCO, least overlap of adjacent coarse codes | 76.8 % at ss 125 °C, up to 96.8 % | ≥ 0 % | `dco` bench (schematic) |
| DCO, coarse step | 13.4 to 18.1 fine steps | 12 to 20 | `dco` bench (schematic) |
| DCO, fine step on the codes that reach 480 to 720 MHz | at most 285 ppm of f | 300 ppm | `dco` bench (schematic) |
| Bias start, gate lines at 90 % after `dco_en` | 33 to 100.9 ns | 100 ns | `dco` bench (schematic) |
| DAC settling at band 0 | 4.0 to 7.3 ns at −40 °C, 26 to 33 ns at 125 °C | 5 ns at ss −40 °C | `dco` bench (schematic) |
| Eight-phase spacing error at 720 MHz, 20 mismatch samples at tt | 2.36 to 6.29 ps rms, worst at sample 12 | ≤ 8 ps every sample | `phases` bench (schematic, mismatch) |
| Coarse step over the same samples | 13.35 to 18.72 fine steps | 12 to 20 | `phases` bench (schematic, mismatch) |
| Shortest output period after changes between ratios 3 and 11 | 24 eighths at tt, ss and ff | ≥ 24 | `divider` bench, default run (schematic) |
| Output duty over all 33 ratios and the fallback ratios | 49.96 to 50.99 % at tt in a first sweep, 44.64 to 59.40 % at tt in a second, set by five wrong settings | 47 to 53 % | whole divider sweep at tt, first with the earlier one-inverter phase buffers and DAC, then (`make divider-sweep CORNER=tt`) with the 2.8/1.4 µm first stage of the phase buffers (schematic) |
| Closed loop, frequency error over 20 cycles after lock, from 500 ps at `clk_ref` | tt 6.34, ss 0.74, ff 10.03 ppm, lock after 158, 177 and 168 cycles | ≤ 200 ppm | `loop` bench settling run: DCO and feedback divider behavioural, fitted to the DCO measured at the corner; detector on transistors; logic through d_cosim |
| Bang-bang limit cycle and power in lock, whole top on transistors | not measured in lock yet | ≤ 30 ps, ≤ 34 mW | `make loop-top CORNER=tt`, run once, started 0.97 ns off the settled error (design notes 1.63) |
| Reset test of the logic | 0 unknown output bits | 0 | `logic` bench (Icarus) |
| Loop model, settling from presets 0, 4, 8 and 16 fine units off | 75, 72 to 78, 91 to 102, 203 to 211 cycles; limit cycle 5.25 to 11.6 ps pp | | `build/bin/helvo_model` on typed-in typical parameters (model) |
| Detector dead zone, offset | 0.5 ps, −0.75 ps at tt | 5 ps, 10 ps | `make pfd-char`, tt only (schematic) |

The duty figures come from the whole divider sweep, which takes 64 CPU-minutes a corner and runs outside CI. The
second sweep at tt and a partial sweep at ss show faults of the rotator's select that are still open (design notes
1.49 and 1.60). No figure here is of random jitter, which is not estimated yet.

The tuning curves at tt (fine 0, every band and coarse code, −40 and 125 °C) and the settling run at tt, both from
the CI run named above, are plotted below.

![DCO tuning at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

## Layout of the repository

The project's folders are listed below.

| Folder | Contents |
|---|---|
| `spice/` | one block a file as a SPICE subcircuit, and the levels above (`helvo_dco`, `helvo_rdiv`, `helvo_top`) |
| `rtl/` | `helvo_ctrl` in SystemVerilog, its d_cosim wrapper and build script |
| `benches/` | the command benches that `signoff` runs (`dco`, `phases`, `divider`, `loop`, `model`, `logic`), the ring noise runs of the model bench (`benches/noise/`), the characterisation benches (`pfd`, `fbdiv`) on their own configuration `benches/sweeps.toml`, and the shared phase load and logic wrapper in `benches/lib/` |
| `meas/` | the C++17 measurement tool `helvo_meas` and its tests |
| `model/` | the event-driven C++17 loop model around the Verilated logic (preset and cold-start forms, ring noise), and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review record and plots |
| `tests/cases/` | test inputs written for the project |

## Set-up and use

Helvo needs the tools of this machine image: ngspice 45 with its `vlnggen` script, Verilator, Yosys, Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`,
which CI prints. `scripts/setup.sh` installs the Debian packages that the build and the plots use and checks for the
rest.

The main job runs the loop bench and the DCO bench at the typical corner, and draws the lock transient and the
tuning curves into `doc/img/`:

    make setup loop-tt dco-tt plots

The tests (the C++ measurement and model tests, the logic's synthesis check, then `signoff run` on every
configuration in `signoff/`) are run by

    make setup check

which is what `.ci/run` calls. It prints `signoff/pending` and its own wall and CPU time.

The runs below stay out of CI because of their cost, and their results are recorded in the design notes.

| Target | Run |
|---|---|
| `make loop-top CORNER=tt` | the loop bench, then ten locked cycles of the whole top on transistors (limit cycle, power) |
| `make loop-slew CORNER=tt` | the loop bench, then the loop core on transistors from the 500 ps error to its first changed decision, against the model on the corner's DCO figures (model agreement) |
| `make loop-full CORNER=tt` | the whole loop core on transistors from the preset error |
| `make divider-sweep CORNER=tt` | every ratio, the fallback ratios, and the ratio, level and mode changes |
| `make dco-sweep` | a transient of every band and coarse end code at tt and 125 °C |
| `make pfd-char`, `make fbdiv-sweep` | the detector's dead zone and offset, and the feedback divider up to 3.2 GHz, at every corner |

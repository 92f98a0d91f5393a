# Helvo

Helvo is a per-router fabric clock generator for a network-on-chip switch on SKY130 (1.8 V ± 5 %, −40 to 125 °C).
A bang-bang all-digital PLL locks an eight-phase current-starved ring DCO to a 40 MHz reference at 480 to 720 MHz
(N = 12 to 18). An open-loop phase-rotating divider then gives each router its clock at 33 ratios, 3 to 11 DCO periods
in quarter-period steps, changeable at any output cycle. A plain even divider on phase 0 is the fallback mode.

```
                 +-----------+   bb_late   +------------------------------------+
 clk_ref 40 MHz->| helvo_pfd |------------>| helvo_ctrl (SystemVerilog)          |
            +--->|           |             | PI filter, delta-sigma, carries     |
            |    +-----------+             +--+------------+--------------+------+
            |                       band, coarse, fine, prop   n_div       div_words
            |                                 |            |              |
            |    +-------------+   +----------v---------+  |              |
            |    | helvo_fbdiv |<--| helvo_dco          |  |              |
            +----| N = 12..18  |<-----------------------+--+              |
       div       +-------------+ p0| bias, cdac, fdac,  |                 |
                                   | tune, ring         |  p0..p7         |
                                   +---------+----------+                 |
                                             |                            |
                       +---------------------v----------------------------v----+
                       | pmux -> div23 -> evendiv (2M, ratio synchroniser)      |
                       | rotator (one-hot, steps of 1 or 2 eighths)             |
                       | fallback evendiv on p0 -> clksw -> outbuf -> clk_router|
                       +-------------------------------------------------------+
```

## Results

Release 1 is the loop on first-cut transistors, every analog block a hand-written SPICE subcircuit on the SKY130 PDK
and the loop logic in SystemVerilog, co-simulated in ngspice through d_cosim. Every figure below comes from the
schematic (no layout is drawn yet), from the run named beside it. Rows still open are listed in `signoff/pending`,
with their reasons.

The results so far are summarised in the table below.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Closed loop, frequency error over the last 20 of 64 reference cycles, from a preset phase error (343 ps at the detector at tt) | 73.7 ppm at tt (ss 103.3, ff 2569.3) | ≤ 200 ppm | `loop` bench through `signoff sim` at each corner, third attempt of the design notes, section 2 (schematic) |
| Time error pp over the same cycles, the drift of a loop not yet settled rather than its limit cycle | 31.7 ps at tt (ss 39.8, ff 1219.7) | ≤ 30 ps | `loop` bench through `signoff sim` at each corner, third attempt of the design notes, section 2 (schematic) |
| Power of the loop core (DCO, feedback divider, detector) at 720 MHz, tt | 1.84 mW at tt, 1.44 mW of it from `vdd_dco` (ring, tune path and phase buffers) | (34 mW with the divider) | `loop` bench through `signoff sim` at each corner, third attempt of the design notes, section 2 (schematic) |
| DCO bench at tt, 125 °C | fmin 329.1 MHz, fmax 1066.6 MHz, least overlap 23 % | ≤ 480, ≥ 720 MHz, ≥ 0 % | `dco` bench in the CI run of `signoff run` (schematic) |
| DCO bench at ss, 125 °C | fmin 279.7 MHz, fmax 909.9 MHz, least overlap −6544 % | same | same run (schematic); the overlap is the bench's settling, see `signoff/pending` |
| DCO range, f(band 0, coarse 0, fine 0) | 174 to 425 MHz over tt, ss, ff at −40 and 125 °C | ≤ 480 MHz | short DCO runs from the operating point, one code each (schematic) |
| DCO range, f(band 7, coarse 63, fine 32) | 907 to 1397 MHz over the same points | ≥ 720 MHz | same runs (schematic) |
| Detector dead zone, offset | ≤ 0.5 ps, −0.75 to −1.25 ps over tt, ss, ff | 5 ps, 10 ps | `benches/pfd.sh` through `signoff sim` (schematic) |
| Feedback divider, highest input frequency | 2.4 GHz at ss, 2.2 GHz at ss −40 °C, above 3.2 GHz at tt and ff | counts every N | `benches/fbdiv.sh` through `signoff sim` (schematic) |
| Rotating divider, 4-setting subset at tt, with about a tenth of the real phase-0 load | ratios 3, 4.25, 10.75 and fallback 4 right, duty 48.85 to 49.65 %, shortest period 24 eighths | 47 to 53 %, ≥ 24 | scratch copy of `benches/divider.sh` (schematic) |

The DCO range figures come from short runs made while the blocks were designed, one code a run. The rotating divider's
figures come from a 4-setting subset of its bench, because the whole bench does not yet finish within its limit. No
figure here is of random jitter, which is not estimated yet.

The tuning curve at tt and 125 °C (fine 0, every band and coarse code, from the CI run of the `dco` bench, whose −40 °C run stopped in its pilot before the fix in section 1.28 of the design notes) and the lock transient at tt are plotted below.

![DCO tuning at tt](doc/img/tuning_tt.png)

![Lock transient at tt](doc/img/lock_tt.png)

## Layout of the repository

The project's folders are listed below.

| Folder | Contents |
|---|---|
| `spice/` | one block a file as a SPICE subcircuit, and the levels above (`helvo_dco`, `helvo_rdiv`, `helvo_top`) |
| `rtl/` | `helvo_ctrl` in SystemVerilog, its d_cosim wrapper and build script |
| `benches/` | the command benches that `signoff` runs (`dco`, `divider`, `loop`, `pfd`, `fbdiv`) and the logic's ngspice wrapper |
| `meas/` | the C++17 measurement tool `helvo_meas` and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review record and plots |
| `tests/cases/` | test inputs written for the project |

## Set-up and use

Helvo needs the tools of this machine image: ngspice 45 with its `vlnggen` script, Verilator, Yosys, Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`,
which CI prints. `scripts/setup.sh` installs the Debian packages that the build and the plots use and checks for the
rest.

The main job runs the closed loop on transistors and the DCO bench at the typical corner, and draws the lock
transient and the tuning curves into `doc/img/`:

    make setup loop-tt dco-tt plots

The tests (the C++ measurement tests, then `signoff run` on every configuration in `signoff/`) are run by

    make setup check

which is what `.ci/run` calls.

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

RESULTS_TABLE

## Set-up and use

Helvo needs the tools of this machine image: ngspice 45 with its `vlnggen` script, Verilator, Yosys, Icarus
Verilog, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on `signoff/pending`,
which CI prints. `scripts/setup.sh` installs the Debian packages that the build and the plots use and checks for the
rest.

The main job runs the closed loop on transistors at the typical corner and draws its plots:

    make setup loop-tt plots

The tests (the C++ measurement tests, then `signoff run` on every configuration in `signoff/`) are run by

    make setup check

which is what `.ci/run` calls.

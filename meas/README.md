# helvo_meas

## 1. Design

`helvo_meas` measures clocks and supplies in waveform files written by ngspice. The file must be made with
`set wr_singlescale` and `set wr_vecnames` before `wrdata FILE v(a) v(b) ...`, so that it holds one header line of
names and then rows of `time a b ...`. Columns are chosen by name, without regard to case. A name given as `a` also
finds `v(a)`, `i(a)` or `a#branch`. Times are in seconds and levels in volts.

An edge is placed where the signal crosses the level, by linear interpolation between the two samples on either
side. A sample exactly at the level counts as high. With `--from` and `--to` only edges inside the window are used.

## 2. Building

`make meas` builds `build/bin/helvo_meas` and `make meas-test` builds and runs the known-answer tests. The test
runner reads its input files from `tests/cases/meas` and ends with a line `N passed, M failed`.

## 3. Subcommands

The subcommands below all take `FILE` as their first argument and print one result line unless noted.

| command | options | result |
|---|---|---|
| `freq` | `--sig NAME --level V --from T0 --to T1` | mean frequency of the rising edges in MHz, (edges − 1) / (last − first) |
| `windows` | `--sig NAME --level V --windows WFILE` | one line `t0 t1 f_mhz` for each line `t0 t1` of WFILE |
| `periods` | `--sig NAME --level V [--from T0 --to T1]` | one rising-to-rising period a line, in s |
| `duty` | `--sig NAME --level V [--from T0 --to T1]` | `duty_min_pct duty_max_pct` over whole periods |
| `tie` | `--sig NAME --level V --period T [--from T0 --to T1]` | `pp_s rms_s` of the rising-edge time error |
| `ppm` | `--sig NAME --level V --target-mhz F --from T0 --to T1` | (f − F) / F in ppm, positive when fast |
| `power` | `--cur NAME --volts V [--from T0 --to T1]` | mean power in mW |
| `minperiod` | `--sig NAME --level V --unit T [--from T0 --to T1]` | shortest period in eighths of T, as an integer |
| `edges` | `--sig NAME --level V [--from T0 --to T1]` | one rising-edge time a line, in s |
| `errors` | `--sig NAME --ref NAME --level V [--from T0 --to T1]` | one line `cycle t_ref t_sig error_s` for each rising edge of the signal |
| `skew` | `--sig NAME --ref NAME --level V [--from T0 --to T1]` | `pp_s mean_s first_s last_s count` of the errors above |
| `lag` | `--sig NAME --ref NAME --level V [--from T0 --to T1]` | one line a signal edge, the time since the latest reference edge |
| `sample` | `--sig NAME --clock NAME --level V --edge rise\|fall [--from T0 --to T1]` | one line `t bit` at each clock edge |
| `mean` | `--sig NAME [--from T0 --to T1]` | time-weighted mean of the column |
| `count` | `--sig NAME --ref NAME --level V [--from T0 --to T1]` | `fewest most` signal edges in one reference period |
| `settled` | `--sig NAME --mark NAME --ref NAME --level V --periods N --target-mhz F` | `ppm cycles t_mark` after the marker's first rising edge |
| `correction` | `--sig NAME --clock NAME --decision NAME --level V --delay T [--from T0 --to T1]` | `late_mhz early_mhz late early` |
| `code` | `--target-mhz F` on a gain table | `coarse fine fine_exact` nearest the target |

## 4. Methods

The duty cycle of a period is the time from its rising edge to the first falling edge before the next rising edge,
divided by the period. Periods with no falling edge inside are skipped.

The time error compares rising edge k with an ideal clock t0 + kT. When `--period` is given, T is fixed and t0 is the
mean residual. With `--period 0` both t0 and T are fitted by least squares. The peak-to-peak and RMS values are taken
over the residuals.

The power is −V times the time-weighted mean of the current column, because ngspice prints `i(vsource)` as the current
into the source's positive terminal. The mean uses the trapezoidal rule with the window ends interpolated, since the
time steps of a transient are uneven.

`errors` pairs each rising edge of the signal with the nearest rising edge of the reference column. The error is
positive when the signal is late, and it is right only while it stays within half a reference period.

`settled` takes the first rising edge of the marker (the lock output) and the N whole periods of the signal that
follow it, and gives their frequency error against the target in ppm. It also counts the reference edges up to the
marker. It fails when the run holds fewer than N periods after the marker.

`correction` samples the decision on each falling clock edge, and measures the signal's mean frequency from that
edge plus the delay to the next rising clock edge. The means after late and after early decisions are given
separately, so a loop that corrects in the right direction shows the higher frequency after late decisions.

`code` reads a gain table with one line `coarse f0_mhz f32_mhz` a measured coarse code (f at fine codes 0 and 32),
interpolates the fine code for the target linearly, and picks the coarse code whose fine code lies nearest the middle
of the range.

`minperiod` rounds the shortest period to the nearest eighth of T. A divider output whose half periods are 12 eighths
of a DCO period, for example, reports 24 for a clean clock and less when a runt pulse appears.

## 5. Errors

The program exits with status 1 and a message on standard error, and prints no result, when the file or window file
cannot be opened, a column is missing, a number cannot be read (the message gives the file and line), a row has the
wrong number of fields, time runs backwards, an option is missing or garbled, or there are too few edges for the
measurement. A usage error exits with status 2.

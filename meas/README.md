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
| `divplan` | `SEQUENCE --period T --release T0 --workers N --vdd V --out DIR` | writes `DIR/wK/schedule.txt` and `DIR/wK/drive.spice` for each share, and prints `wK t_stop` a share |
| `divcheck` | `--schedule SFILE --sig NAME --ref NAME --level V [--position A,B,C]` | one line a setting, change and change of mode, then `shortest N` |
| `divworst` | `RESULT...` (files written by `divcheck`) | `duty_min_pct`, `duty_max_pct`, `min_period_eighths`, `ratio_errors` and `settings` as `name = value` lines |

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

`minperiod` rounds the shortest period to the nearest eighth of T. A divider output whose half periods are 12 eighths
of a DCO period, for example, reports 24 for a clean clock and less when a runt pulse appears.

The divider bench decodes each ratio into its word as in the table below, with n = 4R and d = n − 8·D·M. The fallback
word is 128 + M for the even ratio 2M.

| n | D | M | word |
|---|---|---|---|
| 12 to 20 | 2 | 1 | 16 if d > 0, plus \|d\| |
| 21 to 27 | 3 | 1 | 64, plus 16 if d > 0, plus \|d\| |
| 28 to 40 | 2 | 2 | 32, plus 16 if d > 0, plus \|d\| |
| 41 to 44 | 3 | 2 | 96 plus \|d\| |

`divplan` shares the sequence out by length among the workers. Every share after the first starts with the last
setting of the share before it, unjudged, so that every change of the sequence is made in some run. A setting lasts
long enough for the new level to be taken on the next rising output edge, for one mixed cycle and for one clean
period, and a change of mode also waits for the clock switch. `divcheck` takes T from the mean period of the
reference column over the share, and judges each setting on the last whole output period before its stop: its
length against R·T within T/16, and its duty cycle. The shortest period is taken over the whole share, from the
release, and rounded to eighths of T as in `minperiod`.

## 5. Errors

The program exits with status 1 and a message on standard error, and prints no result, when the file or window file
cannot be opened, a column is missing, a number cannot be read (the message gives the file and line), a row has the
wrong number of fields, time runs backwards, an option is missing or garbled, or there are too few edges for the
measurement. A usage error exits with status 2.

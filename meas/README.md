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
| `dcoerrors` | `--sig NAME --div NAME --ref NAME --level V --lag T [--from T0 --to T1]` | as `errors`, for the DCO edge of each divided edge |
| `skew` | `--sig NAME --ref NAME --level V [--from T0 --to T1]` | `pp_s mean_s first_s last_s count` of the errors above |
| `lag` | `--sig NAME --ref NAME --level V [--from T0 --to T1]` | one line a signal edge, the time since the latest reference edge |
| `sample` | `--sig NAME --clock NAME --level V --edge rise\|fall [--from T0 --to T1]` | one line `t bit` at each clock edge |
| `mean` | `--sig NAME [--from T0 --to T1]` | time-weighted mean of the column |
| `count` | `--sig NAME --ref NAME --level V [--from T0 --to T1]` | `fewest most` signal edges in one reference period |
| `settled` | `--sig NAME --mark NAME --ref NAME --level V --periods N --target-mhz F` | `ppm cycles t_mark` after the marker's first rising edge |
| `correction` | `--sig NAME --clock NAME --decision NAME --level V --delay T [--from T0 --to T1]` | `late_mhz early_mhz late early` |
| `code` | `--target-mhz F` on a gain table | `coarse fine fine_exact` nearest the target |
| `settle` | `--sig NAME --from T0 --to T1 --tol X` | settling time in ns after T0 |
| `settleworst` | `--sig NAME --edges T0,T1,.. --span T --tol X` | the longest settling time in ns, each taken as `settle` over the span from its edge |
| `unitsettle` | `--sig NAME[,NAME..] --edges T0,T1,.. --span T --frac X` | the longest settling time in ns over every signal and edge, to within X of the step at the first edge |
| `drift` | `--base FILE --sig NAME --level V --from T0 --to T1 [--max-step T]` | (f / f_base − 1) × 100, the frequency of FILE against that of the base run over the same window, in % |
| `reach` | `--sig NAME --from T0 --to T1 --frac X` | time in ns after T0 at which the signal first covers the fraction X of its change |
| `dacsteps` | `TABLE --sig NAME` | `coarse_step_min_fine = N` and `coarse_step_max_fine = N` |
| `dactop` | `TABLE --sig NAME` | least value of the column at coarse 63 and fine 32 of any band |
| `dacunit` | `TABLE --sig NAME --band B --coarse C [--frac X]` | X times the fine unit current at that code, in A |
| `dcopoints` | `TABLE --sig NAME --count N --gain-low G --gain-high G [--knee A]` | one transient point a line, `point band coarse fine isum from stop step` |
| `driftpoints` | `TABLE --sig NAME --band B --coarse C --fine F --gain-low G --gain-high G [--knee A]` | two point lines for that code, the second run at 27 °C, both with the same window and step |
| `dcofreq` | `TABLE --sig NAME --points PFILE --lock-min F --lock-max F` | the DCO figures as `name = number` lines |
| `dcotable` | `TABLE --sig NAME --points PFILE` | `band coarse fine f_mhz` for every band, coarse and fine end code, after a header line |
| `dcotune` | `TABLE --sig NAME --points PFILE --target-mhz F --gain-low G --gain-high G [--knee A] [--miss fail\|nearest]` | the point line of the code nearest F |
| `spacing` | `--sig P0,P1,.. --level V [--from T0 --to T1]` | `rms_ps max_ps` of the phase spacing errors against T / phases |
| `swing` | `--sig P0,P1,.. --level V [--from T0 --to T1]` | smallest swing in V of any period of any phase |
| `interpolate` | `--target-mhz F` | `side word`, the word for F from a file of `word f_mhz` rows |
| `nearest` | `--target-mhz F` | `band word ppm` of the row of `band word f_mhz` nearest F |
| `divplan` | `SEQUENCE --period T --release T0 --workers N --vdd V --out DIR --save VECTORS [--drive schedule\|cycles]` | writes `DIR/wK/drive.spice` and `DIR/wK/control.spice` for each share, with `schedule.txt` or `cycles.txt`, and prints `wK t_stop` a share (and the number of states for cycles) |
| `divcheck` | `--schedule SFILE --sig NAME --ref NAME --level V [--select S0,..,S7]`, or `--cycles CFILE --release T0 --sig NAME --ref NAME --level V`; both take `[--max-step T] [--min-steps N]` | one line a setting, change and change of mode (with the select of phases 0 to 7), then `shortest N` |
| `divworst` | `RESULT...` (files written by `divcheck`) | `duty_min_pct`, `duty_max_pct`, `min_period_eighths`, `ratio_errors` and `settings` as `name = value` lines |
| `firstedge` | `--sig NAME --clock NAME --ref NAME --release NAME --start NAME --level V --n N` | one line a rise of the release line: `n clock_s reference_s periods delay_s late_s`, then the later divided periods in clock periods. `periods` counts the clock edges after the one that raised the run line (`--start`) up to the one before the first divided edge, `delay_s` is that edge to the divided edge, and `late_s` is the divided edge less the last reference edge before the release and N clock periods |
| `stopcheck` | `--sig NAME --run NAME --ref NAME --level V --ratios R,R,..` (a ratio for each fall of `--run`) | one line a fall of `--run`: `stop k ratio R at P high H low L rises_after N ends_high B`, with P the fall after the last rise of the signal in output periods, H and L its shortest high time and shortest low time between two rises, in % of the output period, from two output periods before the fall to the next rise of `--run`; then `stop_count`, `stop_high_min_pct`, `stop_low_min_pct`, `stop_ends_high` and `stop_rises_after_max` as `name = value` lines. The DCO period is the mean period of `--ref` |
| `firstworst` | `RESULT...` (files written by `firstedge`) | `first_edge_releases`, `first_edge_count_error`, `first_edge_short_periods`, `first_edge_late_min_ps`, `first_edge_late_max_ps`, `first_edge_delay_max_ps`, `first_edge_restart_ps` (the least lateness a whole first division would have had), `steady_periods` and `period_errors` as `name = value` lines |
| `dcogain` | `TABLE --sig NAME --points PFILE --target-mhz F` | `band coarse fine f_mhz fine_gain_ppm coarse_step_units hz_per_a` at the code `dcotune` picks |
| `bracket` | `POINTS --target-mhz F` | the one or two `isum_a f_mhz` points of a search's next run |
| `jitplan` | `SEQUENCE --period T --release T0 --vdd V --out DIR` | writes `DIR/schedule.txt` and `DIR/drive.spice` for the mismatch bench, and prints the stop time |
| `mismatch` | `--schedule SFILE --sig NAME --fallback NAME --phases P0,..,P7 --level V --from T0 --rotating R,.. --fallback-ratios R,.. --relation R,.. [--table OUT] [--mux NAME --select S0,..,S7]` | the mismatch figures as `name = value` lines |
| `ripple` | `--sig NAME --level V --trough T0,T1 --crest T0,T1 --step T --tol T [--swing V]` | the ripple figures as `name = value` lines |
| `propweight` | `SWEEP --table TABLE --sig NAME --band B --coarse C --fine F` | the proportional unit's step in fine units at that code |
| `pfdplan` | `OUT (--deltas D0,D1,.. \| --between LOW,HIGH --step S) --cycle T --preset T` | writes the detector's stimulus to OUT and prints the plan, one line `test\|preset delta_s reference_s sample_s` a cycle |
| `pfdread` | `FILE --plan PLAN --sig NAME --vdd V` | one line `delta_s bit` a difference, the bit 1 late, 0 early and −1 held or in between |
| `pfdzone` | `DECISIONS...` (files written by `pfdread`) | `low_s high_s dead_zone_ps offset_ps` |
| `isf` | `REF --kicked FILE --kick NAME --node NAME --edges A,B,.. --level V --out TABLE [--bias NAME=COLUMN,.. --bias-out FILE]` | the impulse sensitivity figures as `name = value` lines, and its table of one kick a row |
| `phasenoise` | `TABLE --noise FILE --nodes N --flicker-at F` | the node noise and the ring's phase noise as `name = value` lines |
| `tunenoise` | `NOISE --gain-hz-per-a G --white-at F --flicker-at F [--leave-out NAME,..] [--devices FILE] [--op FILE]` | the tune path's noise and phase noise as `name = value` lines |
| `pnsum` | `FIGURES --parts NAME,NAME,.. --name NAME` | the sum of independent phase noise parts as `name = value` lines |
| `neighbours` | `TABLE --sig NAME --band B --gain GAIN_TABLE` | `coarse f0_mhz f32_mhz` for each unmeasured coarse code next to a measured one |
| `lockfreq` | `ERRORS --codes CODES --n N --share X --gain-ppm G [--cycles K]` | `origin_mhz f_mhz mean_units` of a locked run |
| `stepagree` | `ERRORS --trace MODEL_TRACE` | `correction_s model_correction_s error_pct cycles` after a phase step |

`freq` also takes `--max-step T` and then fails when the run had fewer than 50 time steps a period.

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

`dcoerrors` takes each rising edge of the divided clock, the DCO edge nearest to it less the divider's delay T, and
the reference edge nearest to the divided edge. It fails when that DCO edge lies more than a quarter of its period
from the divided edge less T. The error is the DCO edge less the reference edge, so it holds the divider's delay as a
constant.

`spacing` takes the phases in their order of rising edges. Each whole cycle of the first phase must hold exactly one
rising edge of every other phase, or the command fails. The spacing from phase k to phase k + 1, and from the last
phase to the next edge of the first, is averaged over the cycles. The errors are taken against T divided by the
number of phases, with T the mean period of the first phase, so they sum to zero. The result is their RMS and the
largest magnitude, in ps.

`swing` takes the lowest and highest sample between consecutive rising edges of each phase.

`interpolate` reads a file whose columns are named `word` and `f_mhz`, with the words rising, and interpolates the
word for the target linearly between the nearest measured frequencies below and above it. The words need not be in
the order of their frequencies, because a DAC under mismatch may be neither linear nor monotonic. The side is 0
inside the measured range, and −1 or +1 when the target lies below or above every measured frequency, with the
word of the lowest or highest frequency.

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

`neighbours` reads a DC sweep of the DAC sum whose sweep column holds codes as in section 5, over any part of the
table, and a gain table of measured codes. Each unmeasured code next to a measured one follows the nearest measured
code as a power of the DAC sum, whose exponent comes from that code's fine ends, at fine 0 and at fine 32 alike.

`lockfreq` takes the first K lines of an `errors` file of a locked loop and a file of one code a line in fine units,
the code before the first decision and then the code after each decision. Its frequency is N times the divided
periods over their span. Each period runs at the code before its decision for the share X of the period and at the
new code for the rest, and the mean of those codes is the code that gave the frequency. The frequency at code 0
follows as f / (1 + G · 1e-6 · mean).

`stepagree` compares the time errors of an `errors` file with the `error_ps` column of a model trace, each taken
less its own first value, over the shorter of the two. The error is the largest difference over the transistor run's
whole correction, in percent. A transistor run that does not move fails.

## 5. DCO tables

A DAC table is the `wrdata` file of the DC sweep, whose sweep column counts band × 128 + (fine / 32) × 64 + coarse
from 0 to 1023 and whose `--sig` column holds the DAC sum. The sum of a fine count between 0 and 32 is interpolated
linearly, since the fine DAC is a thermometer. A coarse step in fine units is the sum's step to the next coarse code
at fine 0, divided by one thirty-second of the fine range at the lower code.

A points file holds lines `isum_a f_mhz` from the transients. The frequency of any code is read from a monotonic
cubic (Fritsch and Carlson) through these points in log-log coordinates, so the points must rise in both columns, and
a code whose sum lies outside them fails. The overlap of a code is (f(c, 32) − f(c + 1, 0)) / (f(c + 1, 0) − f(c, 0))
in percent, and at a band edge it is taken against the first coarse step of the band above. `fine_step_max_ppm`
counts the codes whose fine range meets the lock range, and `fine_step_max_ppm_all` every code. The margins are
`fmax_margin_pct` = (fmax / lock-max − 1) × 100 and `fmin_margin_pct` = (1 − fmin / lock-min) × 100, so both are
positive when the range covers the lock range with room to spare.

`dcopoints` spreads its points evenly in log(DAC sum) from the lowest to the highest sum. Its time step gives 55 steps
a period at gain-high × isum, and its window runs from max(2 ns, 1 period) for three periods, both at gain-low ×
min(isum, knee), where `--knee` (optional) is the current above which the frequency a unit of current falls below
gain-low: f still rises with the current there, so the knee's frequency bounds it from below. `dcotune` takes, among the codes whose fine range holds the target, the one whose fine count lies nearest 16. When no
fine range holds it, it fails, or with `--miss nearest` takes the end of a fine range nearest the target.
`driftpoints` prints its code twice with one window and step, and the second point, numbered 32768 higher,
runs at 27 °C.

`settle` takes the final value as the mean of the last tenth of the window and reports the last time the signal lies
farther than the tolerance from it. It fails when that time falls inside the last tenth. `settleworst` applies
`settle` from each edge and fails when any one of them fails. `reach` interpolates the crossing and starts from the
value at T0. `drift` takes each run's mean frequency over the same window as `freq` does, and with `--max-step` it
fails when either run had fewer than 50 time steps a period.

`unitsettle` takes as its unit the step at the first edge, which is the mean of the last tenth of its span less the
mean of the tenth before the edge. A step below 1e-8 of the signal's value fails. The tolerance is the fraction of
that unit, and every edge is judged against its own final value as in `settle`, except that the crossing into the
tolerance band is interpolated between the last sample outside it and the next. A kick against the step therefore
counts until the signal has come back through the band. The model bench steps one fine unit up and back and the
proportional unit on and off at the locked code, and takes half a fine unit on the tune lines, as the DCO bench does
on the DAC sum.

`propweight` reads the DC table deck's sweep of one coarse code at fine 0 and 32 with the proportional unit on
(codes band × 128 + coarse and 64 more), and takes each row against the same code of the full table, where the unit
is off. The step at the fine count F is interpolated linearly between the two rows and divided by the code's fine
unit, one thirty-second of its fine range.

## 6. Detector dead zone

`pfdplan` places one comparison every `--cycle`, the first reference edge at 2 ns, with 30 ps source edges and a
high time of half a cycle. Each difference is tested twice, after a preset late by `--preset` and after a preset as
early, and `--between` plans the steps strictly inside the bracket. `pfdread` reads the output half a cycle after
each reference edge, late above 0.8 and early below 0.2 of `--vdd`, and fails when a preset was not decided. A
difference reads early or late only when both of its tests agree, so a decision held over from the preset reads as
neither. `pfdzone` takes every difference of its files together. The low end is the largest difference at and below
which every one read early, and the high end the smallest at and above which every one read late. The dead zone is
their distance and the offset their mid-point, so a detector with no dead zone reads one step of the plan. A set
with no such ends fails.

The model bench runs a coarse pass at 0, ±1, ±2, ±4, ±8 and ±16 ps, and a second pass at 0.25 ps inside the coarse
bracket.

## 7. Divider bench

The divider bench decodes each ratio into its word as in the table below, with n = 4R and d = n − 8·D·M. The fallback
word is 128 + M for the even ratio 2M.

| n | D | M | word |
|---|---|---|---|
| 12 to 20 | 2 | 1 | 16 if d > 0, plus \|d\| |
| 21 to 27 | 3 | 1 | 64, plus 16 if d > 0, plus \|d\| |
| 28 to 40 | 2 | 2 | 32, plus 16 if d > 0, plus \|d\| |
| 41 to 44 | 3 | 2 | 96 plus \|d\| |

`divplan` shares the sequence out by length among the workers. Every share after the first starts with the last
setting of the share before it, unjudged, so that every change of the sequence is made in some run. `--save` names
the vectors that the control block writes.

With `--drive schedule` each level change is set at a fixed time. A setting lasts long enough for the new level to be
taken on the next rising output edge, for one mixed cycle and for one clean period, and a change of mode also waits
for the clock switch. `divcheck` judges each setting on the last whole output period before its stop.

With `--drive cycles` the control block acts as the router. It waits for each rising output edge after the release
and then sets the level and the word of the next state, so state m holds from the m-th rising edge. Each setting takes
its own slot, the slots in the order 0, 1, 3, 2 so that one level bit changes at a time. Pair P is the low half after
rising edge P and the high half after edge P + 1, and it belongs to state P − 1. It is settled when states P − 2,
P − 1 and P take the same path (rotating or fallback) and, on the rotating path, the same modulus, and when state
P − 2 carries the same step into the next half period as state P − 1. A word carries its last step when it makes a
step in every cycle, because that step falls on the edge that starts the next half. A pair at the release, or on the
fallback path, also needs state P − 3 on the same path. A setting is held for more states only where no pair of its
word would otherwise settle, on the occurrence where that costs the fewest DCO periods. `divcheck` judges each
setting on its last settled pair, and a setting whose word has no settled pair fails the check.

In both drives `divcheck` takes T from the mean period of the reference column over the share, and judges a period
against R·T within T/16 and its duty cycle. The shortest period is taken over the whole share, from the release, and
rounded to eighths of T as in `minperiod`. With `--max-step` it fails when a DCO period holds fewer than 50 time
steps, or fewer than `--min-steps`. `divworst` prints the duty figures only when the judged words cover every row of
the decode table, every step pattern (none, one eighth, steps of two, steps of two and a last one, each way) and
every fallback ratio.

## 8. Phase mismatch

At a rotating ratio R each half period of n = 4R eighths moves the selected phase by d = n − 8c eighths, in steps
of two and one last step of one where d is odd, so an output period makes 2·⌈|d|/2⌉ switchings and advances the
phase by 2d eighths. Its effective switching k is 2d modulo 8, and the output starts from the same phase again after
8 / gcd(k, 8) periods. The fallback divider divides pdiv by 2M, with M in bits 0 to 2 of the word that is selected
(2 for M of 0 or 1), so it runs beside every rotating setting at a ratio of its own.

`jitplan` reads a sequence in the divider bench's form, where a rotating line may end in `beside` to judge the
fallback divider as well. Each setting waits one old period for its level to be taken and half of the old and new
periods for the mixed period, and at a change of mode half an old period and one new period more. It then holds one
whole pattern (at least two periods) and 1.2 periods to spare. The first setting waits four periods from the release
in place of the change. A `beside` setting is long enough for the fallback divider too, with two of its periods
judged.

`mismatch` takes the DCO period and the phase spacings from `--phases` over the run from `--from`, as `spacing`
does. The stage error is the standard deviation of the spacings, with divisor 7 because the eight sum to the
period. Each setting is judged on the last whole pattern of `--sig` before its stop, and a `beside` setting also on
two periods of `--fallback`. Every judged period must lie within T/16 of its ratio. The period jitter is the RMS
deviation of those periods from their mean. `rotating_jitter_rms_ps` and `fallback_jitter_rms_ps` are the worst
over the ratios listed, each of which must have been judged. The predicted jitter at a rotating ratio is
σ·√(k(8 − k)/8), with σ the stage error, and `relation_error_pct` is 100 · √(Σ(predicted − measured)² / Σ measured²)
over the `--relation` ratios. `--table` writes one line a judged path.

With `--mux`, each rising edge of the multiplexer's output after the first setting's start is assigned to the input
whose select is the only one high at that edge, and the input's delay is the time from that input's last rising edge.
An edge more than half a period after its input fails. `mux_skew_pp_ps` is the largest mean delay less the smallest,
and the table ends with each input's mean delay.

## 9. Ring noise

`isf` compares a reference run with a run whose ring node takes small charge kicks, read from the kick current column of the kicked run. A kick runs from the last quiet sample before it to the first quiet sample after it (below a millionth of the largest current), and its charge is the trapezoid sum. Every rising and falling edge of the `--edges` columns in the reference run is paired with the nearest edge of the kicked run, which must lie within a quarter period. A kick's time shift is the change of the mean edge shift across it, the mean taken from one period after the kick's end up to the next kick. The phase step is −2π times the shift over the period, so a delay is a negative step, and the sensitivity is that step over the kick's charge in rad/C. The kicks must lie at least one and a half periods apart.

The phase of a kick is the time from the node's last rising edge to the kick's centre, in periods of the reference run. The node capacitance is the kick's charge over the largest voltage step between the runs at a kick's end, where the node is least driven, and q_max is that capacitance times the node's swing. Γ is the sensitivity times q_max, and its RMS and mean are cycle means: trapezoids round the cycle over the kick phases, which must leave no gap above a quarter cycle. The table also holds each `--bias` column at each kick's centre, and `--bias-out` writes them as ngspice `compose` lines for the noise deck.

`phasenoise` reads the noise deck's file, one block of a header and rows a bias point, and takes each device with its total (`onoise.NAME`) and 1/f part (`onoise.NAME.1overf`) in A/√Hz. A device's white noise is its total less its 1/f part at the highest frequency, and its flicker coefficient is the 1/f part times f at the frequency nearest `--flicker-at`. Each device is a source of its own. Its white part adds h²·W and its flicker part (mean of h·√K)², both over the cycle, where h is the sensitivity. The nodes add in power. The 1/f² sideband at 1 MHz follows Hajimiri and Lee's relation L = Γrms²/q_max² · (i²/Δf) / (2Δω²), the 1/f³ part takes the mean of the sensitivity in place of its RMS, and the corner is where the two meet.

`dcogain` also gives the DCO's gain at its code in Hz per A of DAC sum, the frequency span of the code's fine range over its span of current.

`tunenoise` reads one noise analysis of the ring's current path, whose output is the equivalent noise of the DAC sum in A/√Hz, and adds every device except those with a part of the instance path that starts with a `--leave-out` name. Each such name must match some device. The white part is the kept total less its 1/f part at the frequency nearest `--white-at`, and the flicker coefficient is the 1/f part times f nearest `--flicker-at`. The gain G turns the current into frequency noise, so that L(f) = G² · (W + K/f) / (2f²), and the corner of the phase noise is K/W. The figures are listed below.

| Figure | Meaning |
|---|---|
| tune_white_a2hz | white noise of the DAC sum, A²/Hz |
| tune_pn_white_1mhz_dbc, tune_pn_1mhz_dbc | 1/f² part and total of the phase noise at 1 MHz, dBc/Hz |
| tune_pn_corner_hz | where the 1/f³ part meets the 1/f² part |
| tune_fit_over_db, tune_fit_under_db | largest excess and shortfall of W + K/f against the kept spectrum over the run |
| tune_left_out_db | the devices left out against those kept, at the white reading |
| tune_tunep_v, tune_tunen_v | the tune lines in the `--op` file (`v(tunep)`, `v(tunen)`, one row) |

`--devices` writes each kept device's noise at the white reading and its share in percent, largest first.

`pnsum` reads `PART_pn_white_1mhz_dbc` and `PART_pn_corner_hz` of each part from a file of `name = value` lines, where blank lines and `#` lines are skipped and a name given twice is an error. Each part is L1 (1 MHz/f)² (1 + fc/f), so the 1/f² levels L1 add and so do the 1/f³ levels L1·fc. It prints `NAME_pn_white_1mhz_dbc`, `NAME_pn_1mhz_dbc` and `NAME_pn_corner_hz` of the sum.

## 10. Errors

The program exits with status 1 and a message on standard error, and prints no result, when the file or window file
cannot be opened, a column is missing, a number cannot be read (the message gives the file and line), a row has the
wrong number of fields, time runs backwards, an option is missing or garbled, or there are too few edges for the
measurement. A usage error exits with status 2.

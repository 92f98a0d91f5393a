=====================
Helvo design notes
=====================

1. Design failures
==================

Each failure met while designing is kept here with its cause and its fix, in the order it was met.

1.1 No library from vlnggen
---------------------------

ngspice's ``vlnggen`` names its library after the first argument that ends in ``.v``, so the SystemVerilog wrapper
gave a hidden ``.so`` file. ``rtl/build_cosim.sh`` now links the wrapper as ``helvo_ctrl_cosim.v`` in a private build
folder. Verilator still parses it as SystemVerilog.

1.2 Output word wider than 32 bits
----------------------------------

The d_cosim shim reads each port bit by bit through an ``int`` mask, and Verilator sorts ports by width, so one
91-bit output vector came out scrambled. The wrapper now has three output words of at most 32 bits, named so that
their sorted order is their order on the instance, and ``build_cosim.sh`` checks that order in the generated
headers.

1.3 Supply node read as a parameter
-----------------------------------

With the whole register port on the subcircuit, the instance had 111 nodes. From the 100th node on, ngspice 45
replaced a node named ``vdd`` by the parameter ``{vdd}``, so the kit buffers were left unpowered and the run stopped
with "timestep too small". The register inputs are tied low inside ``ctrl_cosim.spice`` until the register block is
built, which keeps the subcircuit at 88 nodes.

1.4 Parse crash on many differential bridges
--------------------------------------------

``%vd`` on 83 or more ``dac_bridge`` outputs crashed ngspice 45 while reading the deck (a negative ``realloc``). The
outputs are now referred to ground, and the kit buffers restore ``vss``.

1.5 Time step stuck on a reference edge
---------------------------------------

A ``tmax`` of 20 ps divides the 25 ns reference period, so rounding let the time points creep onto a source edge and
ngspice stopped with "timestep too small" next to the bridges. The loop decks use a ``tmax`` that does not divide the
reference period (27.3 ps in the transistor loop).

1.6 Slow settling from a 500 ps error
-------------------------------------

With the acquisition gear at one fine unit either way and Ki of 1/8 unit, the behavioural loop took 90 to 117
reference cycles to settle a 500 ps phase error, so the 80-cycle transistor loop would have ended before its 20
settled cycles. A discrete-time check of the same filter showed 35 to 55 cycles with two units either way, so the
acquisition proportional step is now two fine units, and the transistor loop starts from the searched fine code
(``PRESET_FINE``) instead of 16.

1.7 Slow rotator clock edges
----------------------------

The rotator clock passed through a transmission gate into twelve flip-flops and had 0.5 ns edges, so the flip-flops
mis-sampled. The gates now only select, and a strong inverter drives the clock.

1.8 Step counter never reloaded
-------------------------------

The even divider's ``last`` output had the wrong polarity, so the rotator's step counter never reloaded. The polarity
was corrected.

1.9 Rotating even divider without a clock in reset
--------------------------------------------------

The rotating even divider got no clock while ``helvo_div23`` was held in reset, so its output kept its power-up state.
``helvo_div23`` now keeps dividing by 2 in reset, which clocks the even divider into its reset state.

1.10 Multiplexer delay depending on the phase
---------------------------------------------

The position of each input in the 4-input NOR's series stack made the multiplexer delay depend on the phase. Steps
came out at 0.10 to 0.19 T instead of 0.125 T, and ratio 4.25 alternated between 4.20 and 4.30 T. The gate now has one
series stack for each input order.

1.11 Missed reverse steps at ss
-------------------------------

At ss, 125 °C and 720 MHz, back-to-back reverse steps of two eighths missed the new phase's sampling edge, and ratio 3
lost multiplexer cycles (5.25 T instead of 3). Each select bit is now sampled one eighth after its phase falls, on
p(k+5), which widens the rotator's window from 4/8 to 5/8 T.

1.12 Divider load pulling the DCO
---------------------------------

The divider's load moved the DCO about 1 % from the frequency found by the code search, so ratio 3 read 2.966 T. The
divider bench now takes T from p0 in the same run.

1.13 Mode change longer than a setting
--------------------------------------

A change of mode takes about four cycles of the clock switch, which is longer than one setting of the bench, so the
bench waits longer at mode changes.

1.14 No lvt PMOS at minimum length
----------------------------------

``sky130_fd_pr__pfet_01v8_lvt`` has no model at L = 0.15 µm, so the divider uses standard PMOS devices there.

1.15 First divided edge at the release
--------------------------------------

The feedback divider's Johnson counter was held at 000, so its output rose one prescaler cycle after ``div_run`` and
the detector's first comparison was 23 ns off, a whole reference cycle of phase to slip. The first stage is now a
set flip-flop, so the counter starts at 100 and its first rising edge comes one whole division after the release.

1.16 Divider edge lost at a cycle slip
--------------------------------------

In the detector's frequency test (divider 10 % slow, then 10 % fast) a divider edge that arrived within about 0.5 ns
of the detector's reset was ignored, so one decision in 22 was wrong at tt and ss. The reset delay was shortened from
a ``dlygate4sd3_1`` to a ``buf_1``, which did not remove it. The window is about 2 % of a reference cycle, and the
coarse search's agreement filter is meant to absorb it. It stays open until the logic bench shows that it does.

1.17 Sense amplifier outputs drooping
-------------------------------------

While armed and waiting up to a whole reference cycle, the sense amplifier's outputs floated high and drooped
through leakage. Pull-ups driven by ``up`` and ``dn`` now hold them, and both outputs drive identical inverters so
that their loads add no offset.

1.18 Feedback divider mode bit too late
---------------------------------------

With the counter clocked on the rising prescaler output, the mode bit had one prescaler cycle to settle. The counter
is now clocked on the falling edge and the mode bit is registered, which gives it two cycles.

1.19 Weak PMOS in the tune path
-------------------------------

``pfet_01v8`` has a threshold near 1 V (about 16 µA at 1.2 V of gate drive for W = 4 µm, L = 0.5 µm), so the tune
lines ran out of headroom. The starve, diode and mirror PMOS devices are now ``pfet_01v8_lvt``, which has no model
below L = 0.35 µm, so every lvt PMOS has L of 0.35 µm or more.

1.20 Tune diode ringing
-----------------------

With the enable switch closing the tune diode's gate against the DAC drain capacitance, the tune line rang with a
period of about 30 ns. The switch now sits in series with the DAC current.

1.21 Slow bias start
--------------------

The DAC gate line (tens of pF) was charged by a few µA and took microseconds. The units were shortened to
L = 0.5 µm and the unit diode raised to m = 5300, which brings the gate line to 90 % in 140 to 440 ns over the corners.
It is still too slow for a loop that restarts from reset, so the loop bench starts from an operating point with the
bias enabled, and ``dco_en`` stays high through reset until the sequencer is built.

1.22 Source-switched DAC units
------------------------------

A unit opened at its source charges its own source node, so its current died only as 1/t and the major carries were
not monotonic. The switches were moved back to the drains.

1.23 DAC settling in the DCO bench
----------------------------------

The DAC and tune lines settle in a time inverse to the unit current, about 2.3 ns at band 7 and 10 ns at band 0 at tt,
and units switched on draw their drain charge from the sum line. At ss and −40 °C, with 8 nA units, the bench's
windows at the major carries of bands 4 and 5 read a large negative overlap. No bench showed whether the DAC itself
is monotonic there, since the windows mix the DAC with its settling. It is open (``dac_settling`` and the
``dco_overlap`` row on the pending list).

1.24 Fixed time step a band
---------------------------

Band 6 reached 1088 MHz against a plan of 1085 MHz, so its fixed time step gave fewer than 50 steps a period. Each
deck of the DCO bench now measures its fastest code first and sets its own step, and the pilot windows were
lengthened to catch two periods at the slowest corner.

1.25 Loop bench past its limit
------------------------------

The first settling run of the transistor loop (about 2,300 devices with the rotating divider and every logic output
buffered) took 87 ms a time step, and the kit's models expand per instance, so the deck alone took two and a half
minutes to set up. The settling run now holds the loop core and only the logic outputs that reach it, on ``buf_1``
buffers, with KLU, at about 35 ms a step. Its first run at this size still passed the bench's 40-minute limit under
the load of other runs, so the limit was raised to 100 minutes and the run time is printed.

1.26 Whole top without an operating point
-----------------------------------------

The operating point of the whole top (loop core, rotating divider and every logic output) did not converge through
gmin and source stepping. Started with ``uic`` from the loop core's operating point, the DCO came up at 79 MHz and the
router clock stuck high. The power run was taken out of the loop bench, so the ``power`` row is open.

1.27 Preset code off in the loop deck
-------------------------------------

The DCO search runs the DCO alone, and in the loop deck the feedback divider's load on p0 slowed the DCO by 0.1 to
0.4 % (5 to 14 fine steps at the three corners). From a 500 ps phase error the first transistor loop then took about
60 reference cycles to turn round at tt and did not turn round at ss within its 64 cycles, so it ended 679 ppm off at
tt. The loop bench now measures the DCO in its own probe run before the release and moves the preset fine code by the
difference, carrying into the next coarse code near either end of the fine range.

1.28 Pilot run too short at ss and −40 °C
-----------------------------------------

Each band's deck sets its time step from a pilot run that measures two periods of its fastest code. At ss and
−40 °C the fastest codes of bands 0 and 1 run at about 200 MHz, and the 12 ns pilot held fewer than three rising
edges after its 3 ns start, so the measure failed and the band had no time step. The pilot now runs for 24 ns.

1.29 Integral overshoot in the acquisition gear
-----------------------------------------------

With the preset corrected, the transistor loop at tt crossed zero phase error after 14 reference cycles but
overshot to −158 ps, because the acquisition gear's integral (1/8 unit a decision) had run on through the slew. It
came back only after 56 cycles, so the last 20 cycles still carried 269 ppm of frequency error. With the preset
within a fine step the integral has little to acquire, so the acquisition gear now raises the proportional step
alone and keeps the integral at 1/32 unit a decision.

1.30 Hand-over on a count after the first sign change
-----------------------------------------------------

The acquisition gear first handed over to tracking a fixed 24 decisions after the first sign change of the
decision. That change comes during the slew from a 500 ps error, long before the integral has moved, so in the loop
model a preset 8 fine units fast never settled in 600 cycles and one 16 units fast ended 1,847 ppm off. The count
now restarts after any run of more than 6 equal decisions, so it counts only while the loop cycles, and tracking
starts after 48 such decisions.

1.31 Integral residue at the hand-over
--------------------------------------

A residue of r fine units left in the integral at the hand-over makes a tracking excursion of about 120·r² ps (with
a count of 24 the model showed −115 ps and 117 cycles to settle). In acquisition the integral settles with a time
constant of Kp/Ki, about 17 decisions, so the 48 quiet decisions leave a few tenths of a unit.

1.32 Preset range check passed by Verilator
-------------------------------------------

An ``$error`` at elaboration is only a warning under Verilator's ``-Wno-fatal``, so presets out of range built
anyway. The check is now ``$fatal``, and both Verilator builds pass ``-Werror-USERFATAL``.

1.33 No reset in Verilator at time zero
---------------------------------------

Verilator starts every flop at 0 and sees no falling edge on the internal reset, so the asynchronous reset never
fired in the model. The model releases reset for two cycles and asserts it again. Under d_cosim the outputs stay 0
until the first falling edge of ``clk_ref``, and the loop decks cover that with ``.ic`` lines.

1.34 State trace printed nothing under d_cosim
----------------------------------------------

A ``$display`` with a concatenated format string printed nothing under d_cosim. It now uses one literal that starts
with a line break, because ngspice's progress output ends without one.

1.35 Start-up cost of the DCO decks
-----------------------------------

Each ngspice process with the phase load spends about 22 s setting up the kit cells, and a control loop of ``op``
calls took 80 ms a code. The DCO bench therefore takes its DC table from one DC sweep of a counting source decoded
into the code bits, and runs all its transients in one process by altering sources.

1.36 Leaking band switches
--------------------------

Off lvt PMOS band switches leaked about 0.4 µA, a fifth of a leg, at ff and 125 °C. The band ratio fell to 1.17
and a band edge read −2.2 coarse steps of overlap. The band switches are now standard-threshold devices.

1.37 Fine units strong at 125 °C
--------------------------------

Fine units of L = 2 µm with their drains on the tune line at 1.2 V, while their diode sat at 0.55 V, ran about
15 % strong through drain-induced barrier lowering, and the coarse step fell to 13.6 fine units. The fine units are
now L = 3 µm and the fine diode has 66 devices.

1.38 Slow bias start after the repair
-------------------------------------

The repaired bias took 130 to 175 ns to start, because the beta multiplier started slowly and the ``p2`` line
(0.9 pF) discharged at about 9 µA. A stronger start-up and a 25 ns kick that pulls ``p2`` down bring it to 33 to
101 ns.

1.39 Bias ringing at −40 °C
---------------------------

The beta multiplier rang with a period of 12 to 14 ns at −40 °C, first at ss and again at tt once ``nbase`` was
made stiffer. A 20/20 µm capacitor on ``pg`` stops it, but it slows the start at 125 °C.

1.40 Code steps kicking the base line
-------------------------------------

Code steps kicked ``nbase`` through the drain capacitance of the base devices, and a diode of 1/29 of the base
took 15 to 30 ns to recover. The diode is now 4/29 of the base.

1.41 Coarse units out of saturation at high bands
-------------------------------------------------

Coarse units of W = 1 µm lost saturation at bands 6 and 7 when hot, and the coarse step dropped to 10.7 fine units.
They are now 1.5/8 µm.

1.42 Ammeter ringing under trap
-------------------------------

The trapezoidal method rang on the ammeter current of the settling deck, so that deck integrates with gear.

1.43 Sign-off netlist overwritten
---------------------------------

In a command bench's run folder ``$SIGNOFF_NETLIST`` is ``cells.spice``, and the DCO bench's own cell include first
overwrote it. The DCO decks now work in a ``dco/`` subfolder and write ``kit_cells.spice``.

1.44 Word ports shorted to the counter
--------------------------------------

In the rebuilt even divider the word-bit ports had the same names as the counter bits, so the two were shorted and
M was wrong (ratio 11 read 5.0). The ports were renamed.

1.45 Clock switch never enabled
-------------------------------

The series PMOS in the output stage of the clock switch's flip-flops was gated by ``run`` rather than its
complement, so the enable could never rise. It is now gated by ``nrun``.

1.46 Fallback divider stuck at start
------------------------------------

The fallback divider's level register was clocked by its own output. At start-up several words were selected at
once, M was undefined and the counter never toggled. The register now runs on the input clock, takes the level at
the rising toggle and follows it in reset.

1.47 Code driver shared with the word bits
------------------------------------------

In the divider bench the static code driver was shared with the ratio word bits, and contention in the word select
pulled it to 0.13 V, which left the bias at zero current. The code now has its own driver pair.

1.48 Divider operating point
----------------------------

The divider's floating dynamic nodes stopped the operating point. A 1 TΩ shunt made it converge but left the bias at
zero current. The divider's supply now rises over the first nanosecond in the bench, so the operating point is the
DCO's alone.

1.49 Binary select glitch at ss
-------------------------------

The rebuilt rotator keeps its position as 3 binary bits, decoded by the eight multiplexer latches. At ss the position
changes 0.45 to 0.5 ns after each step edge, close to the moment the latch of the phase opposite the current one
closes. A step of two eighths that changes two bits switched them 84 ps apart, the code read as the opposite phase
for that instant, that latch closed on the wrong value, and one multiplexer edge was swallowed (ratios 3.25, 5.25 and
10.75 read 3.512, 6.239 and 11.722 T at ss). The position changes 374 to 458 ps after its phase's rising edge at ff,
481 to 588 ps at tt and 668 to 801 ps at ss (720 MHz), and the opposite latch closes at 694 ps, so moving the update
in time cannot clear every corner. A one-hot select, which has no false intermediate code, leaves a window of 347 to
1042 ps at 720 MHz, with 27 ps of margin at ff and less at 480 MHz. It is open (``divider_select``).

1.60 Forward steps after a fallback setting
-------------------------------------------

In the whole divider sweep at tt, after the bench's release moved from 8 to 3 ns, five settings that take forward
steps of two eighths read wrong (4.5 read 4.067 T, 5 read 3.996, 6.5 read 5.490, 9.5 read 7.865, 9.75 read 8.489),
each after a fallback setting. The same settings started fresh from position 0 were right with either solver. The
rotator is sensitive to the position it resumes from and to timing, already at tt. The mechanism is not found, and
it is open (``divider_select``).

1.50 Phase buffer threshold mismatch
------------------------------------

With minimum first stages in the two-stage phase buffers the spacing read 10.6 and 14.6 ps rms on two mismatch
samples, although the ring nodes themselves were within 2.4 ps rms. The ring nodes rise slowly (225 ps from 20 to
80 %), so each first stage's threshold mismatch becomes 72 to 101 ps of delay spread. A first stage of 2.8/1.4 µm
gave 4.5 and 5.2 ps on the same samples (see 1.64 for the final size).

1.51 Second gate load on the ring nodes
---------------------------------------

A divider buffer or dummy on every ring node, beside the phase buffer, cost about 11 % of ring frequency. The
divider buffer and its dummies now hang on the phase buffers' first-stage outputs, so each ring node carries one
gate load, and the cost fell to about 5 %.

1.52 Code search on a mismatched DAC
------------------------------------

Under mismatch the DAC was far from linear in the code word, so one straight line across a band put the phases
bench's code 6.8 % fast, and in one sample the DAC jumped over 720 MHz at a major carry (620 to 786 MHz). The bench
refines the code with two pilots at the interpolated code and takes a measured code within 1 % of the target.
Pilot windows that held one edge at 280 MHz were lengthened to hold two periods down to 250 MHz.

1.53 Select-dependent phase load
--------------------------------

With nominal devices p4 is about 3 ps late, because the multiplexer's selected path loads its phase more. It moves
with the select and is what the real next stage does, so it is kept in the spacing figure.

1.54 Loop settling run on buffered codes
----------------------------------------

The behavioural settling run first bridged every logic output into a kit buffer and ran at 10 ms a time point (78 s
for 20 cycles). The codes now reach the behavioural DCO through their bridges alone, since no transistor block
reads them there, and only ``div_run`` goes through a ``buf_2`` into the detector and divider, which gives about
0.45 s a reference cycle.

1.55 Preset off with the real loads
-----------------------------------

The code search's result (coarse 12, fine 18, 719.98 MHz with 2.4 fF loads) ran at about 718.7 MHz with the loop
core's loads. The loop bench now interpolates its preset from the DCO gain measured around the searched code with
the real loads.

1.56 Whole-top operating point
------------------------------

Gmin stepping fails on the whole top, and source stepping takes 6 to 8 minutes, only when the rotating divider is in
the deck. Holding the ratio words and run lines did not help, nor did ``rshunt``. ``optran`` was fast but left the
bias line unsettled, so the DCO started 20 % fast. The full operating point is kept.

1.57 Bypass moving the DCO
--------------------------

``.option bypass`` saved a quarter of the loop's run time but moved the DCO by 590 ppm, so it is not used.

1.58 Icarus reset from a low start
----------------------------------

With ``rst_n`` starting low Icarus sees no falling edge, so the replayed logic state stayed unknown. The replay
testbench pulses reset.

1.59 Floating node in the gain runs
-----------------------------------

A leftover shared fine driver with no source left a floating node, and the loop bench's gain runs did not converge.
It was removed.

1.61 Gain runs on the old divider ports
---------------------------------------

After the smaller rotating divider landed, the loop bench's gain deck stopped with "Too many parameters for subcircuit
type helvo_pmux", because it still listed the old select and word ports. The deck now loads the phases as the shared
phase-load subcircuit does.

1.62 Silent stop in the loop bench
----------------------------------

The loop bench's coarse-range check piped the codes through ``tr``, which leaves a line without an end, and ``read``
returns 1 on such a line, so ``set -e`` ended the bench with no message. The check now reads both codes from one
complete line and fails with a message when there are none.

1.63 Whole-top run started 1 ns late
------------------------------------

In the ten-cycle run of the whole top, the first divided edge came 0.97 ns later than in the first-edge probe,
although the divider release matched to 10 ps. The likely cause, not yet confirmed, is that the whole top starts
from its full operating point while the probe starts from the ring's held ``.ic``, so the ring's phase at release
differs by a fraction of a ``pdiv`` period. With a 1 ns error the loop only slews for ten cycles, every decision says
late, and the bench fails on its correction check, as it should. The probe must start from the same operating point
as the top run. It is open (``limit_cycle`` and ``power`` on the pending list).

1.64 One mismatch sample over the spacing limit
-----------------------------------------------

With the repaired DAC and a 2.8/1.4 µm first stage, every one of the 20 samples reached 720 MHz, but sample 12 read
8.20 ps rms, the first stage's threshold mismatch against the slow ring edge still the main error. The first stage
is now 4/2 µm, which brought the worst of 20 to 6.29 ps. It costs about 6 % of ring frequency, and the top code at
ss and 125 °C still reaches 798.6 MHz.

1.65 Phases bench code search off by a band
-------------------------------------------

Frequency goes roughly as the DAC sum to the power 0.7 to 0.8, and at one DAC sum it differs between bands, so a law
through a band-6 and a band-5 pilot (fitted exponent 0.31) aimed at 720 MHz and landed at 673 MHz, and sample 4 ended
its search at 753.6 MHz, outside the bench's 3 % window. The pilots now fit through the two measured points that
bracket the target, and a fourth pilot is allowed. Sample 4 then read 721.5 MHz and 5.89 ps in a scratch run.

1.66 Mismatch draws depend on the start-up file
-----------------------------------------------

The same deck and seed gave 761.2 MHz and 4.89 ps without ``set ngbehavior=hsa`` and 718.3 MHz and 6.82 ps with it,
so a scratch run draws another sample than the sign-off run. The phases bench writes a ``.spiceinit`` with that
setting into its run folders, and its scratch coarse steps of sample 12 then match the sign-off run's exactly.

1.67 Phases bench cost in the DAC table
---------------------------------------

Every point of the DAC's DC table in band 0 falls back to dynamic gmin stepping, at 0.28 s a point against 0.08 s in
the other bands, so the table takes 73 to 100 s of the phases bench's 85 to 110 s a sample. ``.option gmin=1e-10``
halves it but moves the DAC sum by up to 0.1 %, a sizeable part of a coarse step, so it is not used. It is open
(``phases_time``).

1.68 Whole-top reference placed from another start
--------------------------------------------------

(See 1.63.) The whole-top run now stops 2.5 ns before the divider clock edge that the first-edge run counts to the
first divided edge, the measurement tool extrapolates that edge from the run's own divider clock, and the reference
is placed from it with ``alter`` before the run resumes. A parameter set with ``.csparam`` cannot reach a netlist
line, so the first try stopped with "Undefined parameter"; the held reference now waits a literal second.

1.69 Search frames near 720 MHz
-------------------------------

The restart leaves the divided clock up to 1.7 ns late (0.3 ns of release delay and up to one DCO period). Near 720
MHz a coarse step is 0.23 to 0.30 % of f at tt and 0.15 % at ss 125 °C, against the 0.45 % the plan's frame was sized
for, so in the logic bench 19 of 112 frames between 0.5 and 1 coarse step off decided the wrong way (none at one step
or more). Trials at fine 16 keep the target inside the fine range after the search in 80 of 80 cases, so the loop
still locks, but slower. Frames of 40 or 56 samples on the last bits resolved more and made the worst lock slower.
Note 1.93 gives the rule that replaced the plain frame.

1.70 Tracking run over a phase step
-----------------------------------

At 183 ppm a fine unit, tracking (Ki 1/32) needed more than 64 equal decisions to slew a 500 ps phase step, so
``lost`` rose. A run of more than 24 equal decisions in tracking now returns to the acquisition gear. A limit of 12
made the gears alternate and the worst cold start 28.8 µs.

1.71 Integral residue at the hand-over, again
---------------------------------------------

The quarter-unit steps of the acquisition integral left up to half a unit at the hand-over, and tracking fell back to
acquisition, with a worst cold start of 23.7 µs at tt. The hand-over now takes the mean of the integral over the last
8 quiet decisions (20.2 µs). A 32-decision mean reached back into the slew and raised the limit cycle from 5.25 to
7.5 ps in the model.

1.72 Search of the adjacent band
--------------------------------

A search that ends within 8 codes of a band end now searches the quarter of the adjacent band next to that edge in
4 frames and keeps the code further from its band's ends. A full 6-bit search there cost 5 µs of lock time.

1.73 Divider held after a write to N
------------------------------------

In a preset start, a register write to N restarted the search but left the divider held. An Icarus run showed it,
and the restart now releases the divider.

1.74 Band held against the plain bias
-------------------------------------

A held band covers only about half the band overlap each way, about two coarse steps at tt, while the plain bias
moves f at a fixed code 1.39 to 1.62 times from −40 to 125 °C. The logic bench's temperature ramps therefore assume a
corrected drift of 62 to 63 ppm/°C, and none crosses a band edge. Either the bias's temperature correction or a
band ratio measured in calibration is needed (``carry_ratio``, ``bias_temperature``).

1.75 Kick phases clustered
--------------------------

The impulse sensitivity runs first spaced their charge kicks 2.382 periods of the DCO curve's estimated frequency,
which was 0.6 % off, so the phase stepped by about 2/5 of a period, the kicks fell into 5 clusters and the ISF's peak
was missed. The reference run now comes first, and the kicks are spaced 1.5 + 1/20 periods of its measured
frequency.

1.76 Node capacitance depending on the kick phase
-------------------------------------------------

The node capacitance read from the kicked run came out 11.7 to 21 fF, because the kicked run trails the reference
by the shift of the earlier kicks and the waveform's slope times that shift added about 0.1 V to the step. The step
is now taken against the reference delayed by that shift, and reads 25.3 to 26.1 fF across kick sizes and runs.

1.77 Flicker cancelled between devices
--------------------------------------

Taken as one source at the node, the PMOS and NMOS flicker noise cancelled through the ISF's change of sign and
gave a 1/f³ corner of 2.7 kHz. Each device is now its own source, from the per-device output of ``.noise``, and
the corner is 1.29 to 1.51 MHz.

1.78 Flicker fitted with one slope
----------------------------------

A white-plus-1/f fit of the node noise missed by up to 60 %, because the devices' flicker slopes run from 0.85 to
1.17. Each device's 1/f part is now read at 300 kHz and its white part at 1 GHz.

1.79 Lock flag late under ring noise
------------------------------------

With the ring's noise in the model, the lock detector asserted only after 4,500 to 91,000 cycles while the phase
stayed held, so the jitter run, which waited for the flag, had too few cycles left. The jitter runs are now read
from 1000 cycles after the quiet run's lock. The late flag itself is open (``lock_under_noise``).

1.80 Code 0 at the start of the transistor loop decks
-----------------------------------------------------

d_cosim holds the logic's outputs at 0 until the first falling edge of ``clk_ref``, 3.7 ns into the run, and the
``.ic`` lines hold the preset code only for the operating point. For those 3.7 ns the DCO saw band, coarse and fine
0 and ``dco_en`` low, the DAC's gate lines were kicked, and the ring ran 0.3 to 0.5 % fast for over 100 ns while
they recovered (724.2 MHz before the first comparison against 720.0 MHz in the gain run at the same code, 721.3
MHz after 200 ns). The first slew run therefore slewed in 9.6 cycles against the model's 17.0, and the whole-top run
started in that drift, as the run of note 1.63 most likely did too. The reference in the slew and whole-top decks
now starts high and falls at 60 ps, so that the logic loads its reset code within 0.2 ns. That still left the DCO
500 ppm fast in the next slew run (11.6 cycles against the model's 17.0), and a gain run with 0.15 ns of code 0 at
its start ran at 855 MHz instead of 720 MHz 30 ns later, because ``dco_en`` low for that long already drops the
bias. The logic wrappers now hold each output line with an RC of 1 ns before its kit buffer, set by the decks'
initial conditions to the reset value, so that no line moves before the logic's first falling edge.

1.81 Binary select false code at tt
-----------------------------------

(See 1.60.) The tt fault of the whole sweep came back in a scratch run of 9.25, 9.5 and 9.75 with no fallback
setting, so the fallback was a coincidence. On a step of two from position 7 to 1, bit 2 of the binary position fell
27 to 53 ps before bit 1, the code read 3 for that time while latch 3 was open, and the latch's minimum pull-up had
only brought its output back to 0.6 to 0.75 V when p3 closed it. Phase 3 stayed half selected and gave an early
multiplexer edge (9.5 read 7.247 T). The position is now a one-hot register of eight flip-flops that moves one bit
one or two places, which has no false intermediate code (9.5 read 9.512 T).

1.82 Word select high level at ss
---------------------------------

At ss and 125 °C the NMOS pass devices of the word selects bring a selected high bit only to about 0.81 V, under the
threshold of the inverter that turns on the keeper, so the bit stayed low and ratio 3.25 after 3 lost its eighth
step (3.514 T, the figure of note 1.49, put down there to the binary select). The inverter now has a 1.26 µm NMOS and
a 0.42 µm PMOS in all three word selects.

1.83 Step direction read from the word
--------------------------------------

In the first ss sweep with the one-hot select, one edge after the fallback setting at 10 set phases 6, 0 and 4
together and then two opposite phases, which stopped the multiplexer for good (no output at 8.75). The direction was
the one step control read live from the word, and from the select pattern it was still settling; that was not
probed. The direction now has a flip-flop loaded with the count.

1.84 Release of the one-hot select
----------------------------------

A one-hot register can be left with no bit or two bits set, and no bit set stops its own clock, so the release of
``run`` may no longer reach the step controls unsynchronised. The force of phase 0 acts at once, and the step
controls see ``run`` one multiplexer edge later. This was a design decision, not a failure seen in a run.

1.85 Bias start-up left on at the lowest bias current
-----------------------------------------------------

At ff, high resistance and −40 °C the start-up pull-up XMsu was about as strong as XMsd at the lowest bias current,
so ``st`` sat at 0.63 V, XMst fed current into ``pg`` and the bias oscillated at about 86 MHz, and the DCO bench's
settling measure failed (crossing run ``ff_high_rc``). The same leak raised the reference current by 9 % at ss
−40 °C, 17 % at ff low resistance −40 °C and 68 % at ff high resistance −40 °C. XMsu is now 4 µm long, ``st`` stays at
10 to 50 mV at every corner probed, and the oscillation is gone. The leak had padded the slowest corner: the DCO's
top frequency at ss −40 °C fell from 779.2 to 749.7 MHz in a scratch run.

1.86 Coarse and base switches out of saturation
-----------------------------------------------

Each coarse and base leg of the bias (1024 units) had a switch of 4 µm, at eight times the fine switch's current
density. In band 3 at 125 °C with low resistance the switch dropped 0.47 V, the legs left saturation, and the band
3 to 4 step grew to 1.34 at ss and 1.28 at ff against a coarse span of 1.27, a gap of about twelve coarse steps
(overlap −1195 % and −124.5 % in the crossing runs ``ss_low_rc`` and ``ff_hot``). The switches now carry the fine
switch's current density (m = 32), and the band step is 1.22 to 1.26 at every corner checked.

1.87 Word select at the slow and cold crossing
----------------------------------------------

In the crossing run ``ss_cold`` the rotating divider stayed at ratio 4 after its release: the NMOS pass devices of
``helvo_rotator``'s word select brought a high bit only to 0.75 to 0.83 V, about the trip point of the restoring
inverter, so the step count loaded 0. This is the fault of note 1.82, found there at ss 125 °C. The low-threshold
inverter of note 1.82 was made in parallel and has not been run at this crossing yet.

1.88 CI over its CPU budget
---------------------------

The CI run of this release on a clean clone took 196 min 21 s of CPU time and 29 min 48 s of wall time on eight cores,
against 95 to 105 CPU-minutes for the previous release. The new model bench adds about 13 CPU-minutes and the one-hot
rotator makes the divider runs longer, but every bench also ran 1.5 to 2 times slower than before: a phases sample
took 148 to 381 s against 85 to 115 s, and the loop bench's DCO search 270 to 477 s. A first CI run alongside two
loop runs took 160 CPU-minutes and a second one on an otherwise idle machine 196, so the machine's speed varied.
The phases bench's DAC table (20 samples) is the largest part and the first cut to make.

Eight copies of one DC sweep run at once each took 1.47 times the CPU time of one run alone, and six copies 1.26
times, so ``make check`` now runs at most six sign-off jobs. With the phases bench aiming from the sparse sweep of
note 1.89, the next CI run on a clean clone took 105 min 10 s of CPU time and 23 min 24 s of wall time: phases
17 CPU-minutes, dco 23, divider 19, loop 27 and model 11.

1.89 DC sweep accuracy after a jump
-----------------------------------

To cut the phases bench, a DC sweep through 176 chosen codes (both sides of each coarse bit's first and last carry in
every band) was tried in place of the table of all 1024 codes. On sample 1 at tt it read a widest coarse step of 21.9
fine units against 18.5 from the full table, and 4 of the 20 samples missed by 0.3 to 6.6 units; a sweep through every
coarse code of each band in order (528 codes) missed as badly. A point reached by a jump of several code lines settles
up to 1.5e-3 off the full table's DAC sum: at the default ``reltol`` the solver stops once its update is below about
0.7 mV, and 0.2 mV on the base DAC's gate line is 1e-3 of the sum. The full table reaches each code from its
neighbour and agrees with a run at ``reltol = 1e-6`` within 5e-9. The chosen codes at ``reltol = 1e-6`` cost 279 s
against 70 s for the full table and still read 8e-5 off.

The full table therefore stays the only source of coarse steps. A sparse sweep of 80 codes (in each band coarse 0,
each coarse bit alone and coarse 63 at fine 0, and the fine range at both ends; every other code by superposition)
now only aims the phases bench's pilots and the loop and divider benches' DCO search, whose transients give the
frequency. The coarse steps over the mismatch run are printed by ``make phases-steps``, outside CI.

1.90 Guard ring contacts at the corners
---------------------------------------

The first drawing of the ring (``layout/helvo_ring.py``) repeated the corner contacts of each guard ring on its
vertical sides, which gave four contact-spacing errors in Magic. The vertical sides now start their contacts half a
tap width past each corner, and both DRC decks report no error.

1.91 Route estimates in a drawn block
-------------------------------------

Sign-off's LVS refuses ideal elements in a drawn block, so the ring's route estimates (tune lines, phases, ``pdiv``)
moved from ``helvo_ring`` into ``helvo_dco``, where every bench still sees them. The dummy loads' 13 fF route
estimate had no such place and is gone, so the dummies load their divider-buffer stages 13 fF less than ``pdiv``.

1.92 Extracted ring at 0.36 to 0.40 of its schematic speed
----------------------------------------------------------

The first drawing puts the eight tiles on one 124.7 µm node bus on metal 3, and each ring node carries 43.7 to 44.0 fF
of wire, more than its own gate and drain load. At a tune current of 600 µA the extracted ring ran 257 MHz at tt
against 642 to 717 MHz for the schematic, 0.36 at −40 °C and 0.40 at 125 °C, below the 0.45 to 0.8 expected, and
the DCO would no longer reach 720 MHz. Moving each node's devices next to the bus brought the wire from 50 to 44 fF
only. Ordering the tiles a0 b0 a1 b1 a3 b3 a2 b2 and cutting each node line to one equal 70.1 µm span brought the
nodes to 33.3 to 33.8 fF and the ratio to 0.42 at −40 °C and 0.46 at 125 °C (297 to 304 MHz). In one row of tiles
some node always reaches five tiles, so the ring needs a compact floorplan, its eight cores around a short loop with
node wires well under 20 µm.

1.93 Search frames that cannot see a late start
-----------------------------------------------

After the late restart, a slow trial reads late through its whole frame exactly as a trial up to a coarse step fast
does (note 1.69). Carrying every such frame on to 64 samples without a restart decided every trial right, but every
slow trial then paid the long frame and the worst cold start rose to 26.2 µs; ending a frame as soon as four early
decisions agree brought it to 22.3 µs. A bit read late through its 28 samples now stays unproven until a later trial
at least one code faster also reads late, and only the search's end code is tested again, in one frame of up to 64
samples (67, so that four agreeing decisions can still arrive after a late crossing). A first try moved a re-test at
coarse 0 that read fast into the band below, whose overlapping codes are faster, and N = 15 never locked; at coarse 0
the code now stays and the edge search finds the code in the band below.

1.94 Acquisition integral wound up by the restart
-------------------------------------------------

The restart leaves the divided clock up to 1.7 ns late, and the acquisition integral winds up while the fine loop
slews it out, so a target above the start code took up to 372 reference cycles to lock. At the fine loop's first
change of decision after the search the integral is now set to its midpoint between its start and that point, with
the carries taken out (without that the worst slews, which carry, gained nothing). The worst cold start fell from
20.16 to 18.24 µs at tt. The logic grew from 1,789 to 2,085 cells.

1.95 Ring start bench with schematic blocks
-------------------------------------------

Sign-off refused the ring's start row while its bench held the tune block and the next stages as schematics, because
those blocks have no layout. The bench now holds the ring alone, with the tune block's diode pair and each phase's
next-stage gates drawn from kit devices in ``benches/ring/ring_load.spice``. The tune feed keeps the enable switch:
without it the 600 µA sink fought the ring's tune clamps in power-down.

1.96 Ring frequency against the time step
-----------------------------------------

Scratch runs at tt of the loop bench's gain deck and slew deck at one code found the DCO offset between them (section
2). At the loop decks' 27.3 ps step, about 51 steps a period, the trapezoidal rule runs the ring about 2000 ppm slow,
and the logic's bridges shorten the steps of the slew and whole-top decks, so their DCO ran 550 ppm faster than the
gain runs. At 9.1 ps both decks take every step at the limit and agree within 1 ppm, and the gain runs then read
718.52 MHz at coarse 55, fine 0 against 717.37 MHz at 27.3 ps. The gain runs' 4 to 12 ns window also read 90 ppm under
the mean over one divided period, over which the feedback divider's load repeats. The finer step triples the cost of
every transistor loop deck, which CI's loop bench cannot carry as it stands, so the loop bench keeps 27.3 ps for now
(``loop_dco_offset``). The other benches' transients run at about 50 steps a period as well and read the ring slow by
a similar share.

1.97 Node wires of the first compact ring
-----------------------------------------

The first compact drawing of the ring put both node lanes on metal 1 in a 1.9 µm gap between the NMOS and PMOS rows,
together with the input bars, with a vss track between the lanes. Each node carried 21.1 µm of routed wire and 6.6 to
6.9 fF, and the extracted ring ran at 0.76 of the schematic's frequency at tt and −40 °C (600 µA, ``ring`` bench).
Without the shield the partners' coupling doubled to 0.89 fF and the ring got slightly slower, so the shield was not
the cause. The input bars now run under the NMOS rows and the lanes on metal 2 over the rows, which leaves a 0.78 µm
gap with no shield. Each node then carries 17.4 µm of routed wire and 5.3 to 5.6 fF, and the ratio is 0.79 at
−40 °C and 0.81 at 125 °C.

1.98 Unequal input bars
-----------------------

Extending the input bar of each hb half under the cross-coupled gates shortened the b nodes' links by 3.3 µm, but put
0.27 fF more poly on the four nodes that drive those bars, so the node wires spread from 5.0 to 5.8 fF. Both bars are
now the same length, and the nodes carry 5.26 to 5.57 fF.

1.99 Slips in the compact drawing
---------------------------------

The first DRC pass of the compact drawing failed on contacts off the li strips in the NMOS rows' end regions (Magic
licon.1), via2 pads with 0.06 µm of metal-2 enclosure, an n-tap 0.25 µm from the buffer PMOS, bar contacts 0.16 to
0.21 µm from diffusion (licon.14, licon.9), input contacts 0.195 µm from the substrate tap, and gate-contact li pads
0.15 µm from the drain strips (li.3). Later, after the periphery rows moved down, the enable block's metal-2 drop
landed on stage 1's vss strap and LVS found ``vdd_dco`` shorted to ``vss``, and in the crossed link from stage 3 to
stage 0 a via of b3 sat 0.09 µm from a via of ha0's input contact (via.2). Each was moved or resized until Magic and
KLayout reported no error and LVS matched.

1.100 Beta multiplier on n+ diffusion alone
-------------------------------------------

With the beta multiplier's resistor on n+ diffusion (1.42e-3/K) in place of ``res_high_po``, the DAC sum at band 4,
coarse 32, fine 16 still rose 1.25 to 1.31 times from −40 to 125 °C (scratch DC sweep of bias, DACs and tune path,
schematic, tt, ss and ff), against 1.55 to 1.60 before. About 2000 ppm/K is needed to cancel the mobility, and no kit
resistor that ngspice can instantiate has it. A current referenced to a threshold voltage, which falls as the chip
warms, is now summed with the multiplier's.

1.101 Isolated p-well resistor in series
----------------------------------------

n+ diffusion with an isolated p-well resistor in series made the reference current flat to within 1.11 to 1.14, but
it peaked near 27 °C, and the p-well's ±27 % corner spread widened the ratio of ff to ss current so that the top code
at ss and the bottom code at ff, both at 125 °C, could not both be met (estimate from DC sweeps and ring-alone curves).
It was not taken.

1.102 Threshold loop out of regulation
--------------------------------------

With standard-threshold devices in the threshold loop, ``vy`` sat at 1.70 V at ss, −40 °C and 1.71 V, the loop's
PMOS mirror was in triode and the loop did not regulate (scratch operating point). The loop's NMOS are low-threshold
devices and its mirror is 32 µm wide, and ``vy`` reads 1.42 V there.

1.103 Slow start of the threshold loop
--------------------------------------

The threshold loop started only from its small feed from the multiplier, which held it off for about 35 ns, and the
coarse gate line then reached 90 % in 113.8 ns at ss and 125 °C (``dco`` bench on the schematic ring with 8 fF a
node). The start kick now also pulls the loop's PMOS gate down, and its compensation device is half as large. The same
bench read 85.5 ns, and the extracted ring's bench 85.4 ns.

1.104 Resistor of the multiplier beside the threshold loop
----------------------------------------------------------

With poly alone in the multiplier the bottom code at ff and 125 °C was estimated at 441 MHz, above the 436 MHz the
range needs, and with n+ diffusion alone the DCO was estimated 5.5 to 5.7 % slow at 125 °C (tt, ss). The multiplier's
resistor is therefore 28.6 µm of narrow n+ diffusion in series with 7.9 µm of ``res_high_po``.

1.105 Enable switch in the summed path
--------------------------------------

The tune block's 8/0.15 µm enable switch carried the whole DAC sum and dropped 0.31 V at the top code at ss, 125 °C
with low resistance, so ``isum`` sat at 0.31 V and the DAC units left saturation. The switch did no work, because the
bias holds every DAC gate line low while ``en`` is low, and the ring's clamp holds ``tunep``. It is gone, and a metal
strap joins ``isum`` to the diode. ``isum`` read 0.624 V or more at 1.8 mA at every corner, crossing and temperature
(scratch DC, schematic), and 0.682 V or more at the top code in the ``dco`` bench on the extracted ring.

1.106 Coarse bits in triode at 1.8 mA
-------------------------------------

Without the enable switch, the bit 5 switch (3.36 µm for 32 units) still dropped 0.17 V at ss, 125 °C with low
resistance and 1.8 mA, the coarse units (0.60 V of saturation voltage) left saturation, and band 7's coarse steps read
13.3 to 22.7 fine units. Every switch above bit 0 is now a low-threshold device of 0.21 µm a unit, so every bit drops
the same voltage, and band 7 reads 17.06 to 17.76 fine units there (scratch DC, schematic).

1.107 Base line kicked by the summing node
------------------------------------------

The base DAC's drain sat on ``isum``, so each coarse step moved ``nbase`` through the base devices' gate-drain
capacitance, and ``nbase`` recovered with a time constant of about 4 ns: the coarse up-step took 6.9 ns at ss,
125 °C with a settled bias. A cascode with its gate on ``vdd`` now holds the base drain, and the step takes 2.9 ns
(scratch, schematic).

1.108 Settling read during the bias start
-----------------------------------------

At 125 °C the DCO bench read 25 to 34 ns of DAC settling (18 to 24 ns for the fine steps alone), while the same steps
settled in 1.6 to 2.9 ns in scratch runs started from the operating point. The bench stepped the codes 800 ns after
``dco_en``, when the bias was still settling with a time constant of about 130 ns and the DAC sum drifted by about
7.5 nA/ns, several times half a fine unit over the 40 ns of each step. The logic holds the codes through its 1 µs
power-up, so the settling deck now steps them 1.6 µs after ``dco_en``, and the bench reads 1.6 to 2.9 ns at both
temperatures and every corner (``dco`` bench, extracted ring). The bias's own tail is left as it is.

1.109 Bit inverters sized to their switches
-------------------------------------------

Sizing the inverters of coarse bits 3 to 5 to their switch loads loaded the code lines unevenly and made the coarse
step at ss, −40 °C read 5.6 ns instead of 3.8 ns. It was reverted. Low-threshold steering switches at half the width
cut the glitch on ``isum`` from 14 to 8 mV and brought that step to 3.6 ns (scratch, schematic).

1.110 Quarter mirror compressed at the top code
-----------------------------------------------

At 1.8 mA and ss, 125 °C with low resistance, the quarter mirror ``XMpm`` of the tune block sits at 0.589 V across
against a saturation voltage of 0.600 V, so the NMOS side receives 0.157 of each increment of the sum at the top of
band 7 instead of 0.25 (scratch DC, schematic). Doubling ``XMnd`` and the ring's ``XMns`` would raise it to 0.193. The
coarse steps there stay within 12 to 20 fine units, so nothing was changed.

1.111 DC sweep solved afresh at every point
-------------------------------------------

Under sign-off's HSPICE compatibility mode ngspice solved every point of the DCO bench's DC sweep from scratch, and
647 of the 1024 points fell back to gmin stepping at tt and −40 °C, so the table took 238 s. One event-driven bridge
that loads nothing makes each point start from the last, and the table takes 38 to 53 s and agrees with the old one
within 3.7e-7. Note 1.89's statement that the full table reached each code from its neighbour was untrue before this
change.

1.112 Scratch decks without sign-off's start-up file
----------------------------------------------------

Scratch DCO decks run without sign-off's ``.spiceinit`` (``ngbehavior=hsa``) read bands 4 to 7 at −40 °C 5.5e-4 to
6.3e-4 lower, whatever the ``reltol``. Every scratch DCO deck now runs with that file, as note 1.66 found for the
phases bench.

1.113 Phases DAC sweep on another mismatch draw
-----------------------------------------------

Mismatch is drawn device by device in netlist order, and the phases bench's sparse DAC sweep placed 11 kit buffers
ahead of the bias where its transient deck has 47, so the sweep measured another sample: for sample 1 at band 4,
``nbias`` read 0.83386 V in the sweep and 0.83747 V in the transient deck, and the DAC sum was about 2 % off, which
needed two to four pilot runs a sample. The sweep's deck now lists its devices in the transient deck's order and
matches its gate lines exactly, and every sample needs one pilot. Driving the phases deck's code lines from two
buffers instead of one each moved sample 1 from 721.8 to 569.5 MHz for the same reason, so each line keeps its own
buffer.

1.114 Transient windows at the top code
---------------------------------------

With the new bias the DCO bench failed at ss and at ff, 125 °C, with one edge in the window of the top code. The
windows were sized for 1.0e12 Hz/A, but the ring's frequency a unit of current falls as the current rises (1.15e12 at
0.29 mA and 0.49e12 at 1.64 mA at ss, 125 °C, extracted ring). Above a knee current of 0.45 mA the window is now
sized for the knee's frequency at 0.9e12 Hz/A (``helvo_meas --knee``), since the frequency still rises with the
current there.

1.115 Phase spacing on the extracted ring
-----------------------------------------

On the extracted ring the ``phases`` bench read 1.64 to 6.69 ps rms over 19 of its 20 mismatch samples at tt, but
9.11 ps in sample 3, over the 8 ps row. In that sample the ring nodes themselves are spaced within 1.53 ps rms, the
first stages of the phase buffers within 4.14 ps on their rising edges, and the outputs within 9.11 ps (scratch rerun
of the sample's deck to 14 ns, the same figure in every 4.2 ns window). The error is the first stage's threshold
mismatch against the ring node's slow rising edge, which takes 210 ps from 20 to 80 % against 142 ps for the falling
edge. Three attempts were made (section 4, attempts 6 to 8), and none brought the sample under 8 ps without costing the
range, so ``signoff/helvo.toml`` still simulates the ring's schematic, on which the same bench reads 1.20 to 7.03 ps,
and the drawn ring's benches run through ``benches/drawn.toml`` (``make drawn``).

1.116 Rotator reset lost at ff and −40 °C
-----------------------------------------

With the new bias the divider bench at ff read no output period: the operating point left the multiplexer's output
high, so every select flip-flop's output stage stayed enabled, and the reset's force devices (a 1.68 µm PMOS against
two 0.84 µm NMOS in series, and a 0.84 µm NMOS against a 1.26 µm PMOS) lost to them at ff and −40 °C. All eight selects
went high within 2 ns and stopped the multiplexer for good. The force devices are now twice as wide, and the same run
read 24 eighths and no ratio error.

1.117 Preset on the last measured code
--------------------------------------

At ss the loop bench's search ended at coarse 53 and its gain runs covered coarse 52 to 54, but the preset for 720 MHz
fell on coarse 54 at fine 29. The behavioural DCO took the unmeasured coarse 55 as a copy of 54, so every carry upward
lowered the frequency by 16 fine steps, and the divided clock slid 4 ns late in 400 cycles with no lock. The bench now
measures a preset's missing neighbour too, and the same corner locked in 208 cycles at 0.051 ppm.

1.118 Band gap in one mismatch sample
-------------------------------------

In sample 19 of the ``phases`` bench (tt, extracted ring) the top of band 3 gave 742.6 µA and the bottom of band 4
757.7 µA in the sample's DAC sweep, a gap of about 2 % around 720 MHz (716 to 727 MHz on the sample's curve), so no
code reached 720 MHz and the code search failed. The nominal overlap of adjacent bands is about 2.4 % of the DAC sum,
and the mismatch of the band legs can exceed it. The phases bench now takes the end of a fine range nearest the target
in such a sample and says so in its log, and its ``f_mhz`` shows the frequency it ran at. At the final DAC level of
note 1.120 every sample reached 720 MHz. The gap itself is open (``band_overlap``).

1.119 Fine legs out of saturation at the raised current
-------------------------------------------------------

With the raised bias current the fine legs' series switches (0.5 and 0.72 µm) dropped up to 0.74 V at ss, −40 °C with
low resistance, because the fine DAC's long diode stands higher than the coarse one, and the fine leg left
saturation. The fine current fell against the coarse one, and the widest coarse step read 20.71 fine units on the
extracted ring in the crossing run ``ss_low_rc`` at −40 °C, over the plan's 20. The switches are four times wider, and
the same run reads 16.06 to 17.25 fine units.

1.120 Bottom code on the schematic ring
---------------------------------------

The bias's level was first set on the extracted ring, whose bottom code at ff and 125 °C ran at 422.7 MHz. The CI
configuration simulates the ring's schematic, which has no node wire and ran that code at 517.9 MHz, over the 480 MHz
of ``dco_fmin``. The diode of the second band stage now has ten units instead of nine, which sets every DAC line 10 %
lower, and the schematic ring's bottom code reads 469.4 MHz there (``dco`` bench, CI configuration).

1.121 First stages latched in antiphase pairs
--------------------------------------------

The spacing error of note 1.115 was traced on sample 3's deck (scratch runs, extracted ring, tt, 720 MHz): the ring
nodes' rising crossings were spaced within 1.01 ps rms of their ideal phases, the first stages' falling outputs within
4.16 ps, and the outputs' rising edges within 5.26 ps, so the first stage on the ring node's slow rising edge made most
of the error, and each adjacent interval carried two such errors (9.13 ps rms). The two first stages of a stage core
drive antiphase nodes, and a cross-coupled pair of a third of their size (1.3/0.65 µm, ``helvo_ring_latch``) now joins
their outputs, so that each pair switches together at the mean of the two stages' thresholds, pulled by the partner's
fast falling edge. In the same deck the pair brought the sample to 6.56 ps, and a second pair on the outputs only to
5.78 ps, which was not worth its load on the multiplexer. The pairs are drawn in a fourth row at the outer end of each
core (``latch_row`` in ``layout/helvo_ring.py``), which raises the ring's area from 2,116 to 2,923.6 µm² and leaves the
ring nodes' wire as it was. On the drawn and extracted ring the ``phases`` bench reads 2.99 to 6.86 ps rms over its 20
samples at tt (``signoff sim signoff/helvo.toml phases --corner tt``), and ``signoff/helvo.toml`` now simulates the
extracted ring in every bench. The configuration ``benches/drawn.toml`` and its make target are gone, so the runs
named ``make drawn`` in these notes are now made by ``make crossings`` and ``make sim``.

1.122 Phases bench on the extracted ring's cost
----------------------------------------------

On the extracted ring the ``phases`` bench took 54 to 76 s a sample in the CI run of 0d822d9 (1,285 s for 20), about
11 s of DAC sweep, two pilots of 13 s and a spacing run of 29 s, because its first guess of the DAC sum for 720 MHz
still held the schematic ring's 569 µA. The guess is now the extracted ring's 720 µA, the pilots end at 4 ns and the
spacing run after two periods at 720 MHz instead of three, which the spacing of a noiseless run does not need. The
same bench then read 3.01 to 6.83 ps rms over the 20 samples at 716 to 725 MHz, in 36 to 70 s a sample and 920 s in
all with three sign-off jobs beside other work (``signoff sim signoff/helvo.toml phases --corner tt``), still over
the plan's 30 s a sample (``phases_time``).

1.123 Model figures from the corner
-----------------------------------

The model bench took the detector's dead zone and offset, the DAC delay and the proportional weight from the typical
file. It now measures them at its corner: the tune lines' settling over one fine unit and the proportional unit at
the locked code (``unitsettle``), the proportional unit's DC step against a fine unit there (``propweight``), and
the detector over time differences at 0.25 ps, each difference tested after both a late and an early preset, so that
a decision held over from the preset cannot pass for a decided one. At tt, ss and ff the bench read weights of 0.456,
0.448 and 0.460 units, DAC delays of 1.07, 1.11 and 1.01 ns, no dead zone at the 0.25 ps step and offsets of −0.875,
−1.125 and −0.875 ps (``signoff sim`` of the model bench at each corner, extracted ring, before the quiet current
path of note 1.125). The detector's deck runs at a 10 ps step limit, which put the switching point within 0.05 ps of
a 2 ps run at a third of the cost.

1.124 Temperature ramps at the measured drift
---------------------------------------------

The logic bench's ramps across band edges ran at 510 ppm/°C, a straight line that the temperature-flat bias does not
have: the dco bench reads the fixed-code frequency lower at both −40 and 125 °C than at 27 °C at every corner. The
ramps now take each corner's two ends from ``tests/cases/model/drift.txt`` (typed in from the CI run of 0d822d9)
and run a parabola through them from −40 to 125 °C and back, next to a band edge with the band ratio 1 % off. At tt,
ss and ff each made one band move down, of 6,163 to 6,165 ppm and 239 to 240 cycles to lock again, with ``lost``
low (logic bench, model on the typical table). The linear ramps at 2040 and 3000 ppm/°C stay.

1.125 Current path noise
------------------------

The model bench's noise estimate took the ring's own devices only. With the current path that feeds the ring
(``benches/noise/tune_noise.cir``: bias, coarse and fine DACs and tune mirror at the locked code, the tune lines'
noise referred to the DAC sum and turned into phase noise by the DCO's measured gain of 6.95e11 Hz/A at tt), the
DCO read −74.6 dBc/Hz at 1 MHz against the ring's −98.0, the model's jitter 121.4 ps and 20 of 128 noisy cold starts
at tt never locked. About 95 % of it came from the bias's reference and band mirrors, whose noise reached the DAC
gates unfiltered. Raising the tracking gain alone did not close it (30.3, 18.5 and 18.5 ps at ``kp_track`` 1, 2 and
4 with the bias's noise removed in a scratch run, and limit cycles of 12.3, 24.6 and 49.3 ps pp). The coarse and
base gate lines now reach the DACs through 1 and 3 MΩ of poly into the units' own gate capacitance, with a
low-threshold switch across each resistor that ``helvo_bias`` closes for about 1 µs after ``en`` and about 350 ns
after any band bit changes, its gates opening slowly so that the switches leave 1 to 2 fine units of charge on the
lines. Standard-threshold switches barely conducted at the lines' 0.9 V, and ``res_xhigh_po`` broke the DC table at
−40 °C, so the resistors are ``res_high_po``. The NMOS tune diode then dominated, and it now carries four times the
DAC sum, and the base DAC is 8/4 µm a device. The tune path reads −97.0 dBc/Hz at 1 MHz, the DCO −94.4 dBc/Hz, and
the model 5.69 ps of jitter with every noisy cold start locked (model bench at tt, estimate). The bias start grew to
97.7 ns at ss and 125 °C, and the top code's margin at ss and 125 °C is 10.98 %.

1.126 Slow corner's cold start with the DCO's whole noise
--------------------------------------------------------

With the typical noise file raised to the DCO's summed estimate at tt (−99.2 dBc/Hz white at 1 MHz, 2.0 MHz corner,
note 1.125), the model bench's cold starts at ss read a worst lock of 34.36 µs over 128 targets and start phases,
all locked, against 16.89 µs with the ring's own noise and the 20 µs row. The fine step at ss is 74 ppm of f at
720 MHz against 170 at tt, so a tracking step of one unit corrects 1.8 ps a cycle there, less than the noise's
random walk of about 2.4 ps a cycle, and runs over 24 sent the loop back to acquisition several times before the
lock rule held. The noise at ss is not the typical figure, though: the tune path's gain is 2.1·10¹¹ Hz/A there
against 7.0·10¹¹ at tt. The model bench now estimates the DCO's noise at ss as it does at tt, and reads −103.6
dBc/Hz white at 1 MHz with a 0.96 MHz corner (ring −101.9 and tune path −106.8 dBc/Hz at 1 MHz). The cold starts at
ss with it lock within 15.24 µs at worst (model bench at ss, extracted ring). The noise runs add about 350 s to the
bench at ss. Two logic changes were tried in the model first, with the typical noise at ss: a tracking step of two
units at reset (18.81 µs, but a noiseless limit cycle of 21.5 ps at tt) and twice ``kp_track`` after 4, 6 or 8
equal decisions (20.29, 24.41 and 24.49 µs). Neither was kept.

1.127 Loop core on transistors at ff
-----------------------------------

The loop bench's transistor run of the loop core (started in lock, gain measured in the same deck) read a limit
cycle of 17.10 ps pp at tt, 9.01 at ss and 30.58 at ff against the 30 ps row, and ``model_error_pct`` of 5.90, 18.47
and 6.75 % (loop bench at each corner, extracted ring, before the quiet current path of note 1.125), in 1,264, 1,040
and 1,560 CPU-s. The ff limit cycle follows its larger fine step and is not yet worked on.

1.128 Phases bench cost
----------------------

Every sample of the phases bench ran a pilot transient and then a spacing run, and the bench read 1.51 to 5.71 ps
rms at 717.8 to 727.1 MHz in 18.5 CPU-minutes (``signoff sim`` at tt, extracted ring, before the cut). The pilots'
spread of 700 to 736 MHz at a 720 µA DAC sum follows the difference of the tune lines in each sample's own sparse DAC
sweep, so the first guess now reads that difference (717.3 MHz at 0.140 V, falling 1,486 MHz per volt, fitted to the
20 samples at tt). 19 of the 20 samples end on their first spacing run. The spacing run also opens its window at
0.6 ns, stops at 3.5 ns and steps at 10 ps at most, which moved the spacing by at most 0.03 ps rms at the old codes
(a 13 ps step moved it by up to 0.054 ps and was not taken). The bench then read 1.50 to 5.72 ps rms at 714.5 to
722.8 MHz in 11.6 CPU-minutes. The guess is fitted at tt, so a sample at another corner or after a change to the
ring needs more runs until its constants are fitted again.

1.129 Divider bench cost
-----------------------

The divider bench spent 116 of its 538 CPU-s at tt on a four-point curve of the whole DCO range to aim its code, and
501 s on the main transient (23 states, 137 DCO periods). It now runs the DAC sweep and one pilot transient at a
measured (current, frequency) guess of its corner, and aims again only when the pilot lies 1 % or more from
720 MHz. The bench read duty 49.81 to 50.77 % at tt, 50.03 to 50.99 % at ss and 50.07 to 50.75 % at ff, the
shortest period after a change 24 eighths and no ratio error at any corner, in 440, 421 and 630 CPU-s (``signoff
sim`` of the divider bench, extracted ring). Every setting read within 0.039 of a DCO period and 0.21 % duty of the
old bench, the difference following the code, since the divider's load holds the DCO about 0.3 % under the pilot's
720 MHz. The main transient did not come down: the solver takes about 236 Newton iterations a nanosecond whatever
the step, the divider adds 5,300 of the 9,665 equations, and neither solver options nor node sets paid. The three
corners take about 25 CPU-minutes against the plan's 15.

1.130 Word select at the slow and cold crossing
----------------------------------------------

At the ss_cold crossing (1.71 V, −40 °C, high resistance and capacitance) the low-threshold word select of note 1.87
now brings every word bit to 1.5 to 1.79 V, and ratio 3 reads 3.0007 (4.000 before). Six settings still read the
wrong ratio (7.75 as 7.813, 7 as 6.767, 4.25 as 4.153, 5.25 as 8.244, 11 as 15.003, 10.25 as 16.249), with duty
44.67 to 52.15 %. A selected high bit crosses mid-rail 1.41 to 2.41 ns after the output edge that changed the level,
and for 7.75, 4.25 and 5.25 the step count loads 1.91 to 2.30 ns after that edge, before the bit arrives. The
multiplexer selects are not the cause (416 to 433 ps after each multiplexer edge, inside their 351 to 1,054 ps
window). The word select's pass devices must pull up faster at slow and cold; this is not fixed yet (divider bench
at the ss_cold crossing, extracted ring, 511 CPU-s, and a probe run of the same deck).

1.131 Multiplexer latch at ff between 480 and 560 MHz
-----------------------------------------------------

A forward step of two eighths reaches the new select latch 83 to 104 ps before it closes at 480 MHz and 8 to 29 ps
before at 560 MHz (scratch decks with ideal 50 ps phases, ratio 5). In between the latch is left partly set and
resolves with a time constant of about 25 to 30 ps: at 510.3 MHz it closed at 0.646 V and reached the rail after
262 ps, 227 ps before the old phase fell. With the real DCO at ff (499.2 to 509.6 MHz) the step arrived 84 to 91 ps
before close and the latch reached a rail within 108 to 164 ps. No output period was wrong and no runt appeared in
any run. A latch left within about a microvolt of its trip point would still be deciding when the old phase falls,
which is an extrapolation from the time constant and not a run, so the select is not yet shown safe.

1.132 Loop core started off lock by a short anchor reading
--------------------------------------------------------

With the quiet current path the loop bench read ``model_error_pct`` of 56.57 % at tt (limit cycle 16.17 ps, loop bench
at tt, extracted ring). The anchor run had read the lock code's frequency over six periods only (3 to 11 ns), which
at the 27.3 ps step read 247 ppm low at tt and 114 ppm high at ff against the loop core deck at the same code. The
settling run's table was then up to a fine unit off, the transistor core started 183 ppm fast, every locked decision
said early, and the step's correction (3.6 ps) was too small to compare with the model. The anchor is now read from
the divider's release to the end of its run (11 to 39 ns), the window in which the core runs its divider before
its first comparison, and the two decks then agree within 11 ppm at tt and 25 ppm at ff. The bench then read at tt a
limit cycle of 14.02 ps, ``model_error_pct`` 5.32 %, 9.14 ppm and 11.47 mW (9.43 mW on ``vdd_dco``), and at ss
10.96 ps, 16.16 % and 60.66 ppm, in 1,424 and 1,262 CPU-s. At tt the transistor core took 900 CPU-s (about 61 s a
reference cycle), the DC sweeps 104, the gain and anchor runs 166, the settling run 82 and the whole-top power run
172. The ff corner, run before the fix, read 15.00 ps, 10.46 % and 8.44 ppm in 1,656 CPU-s.

1.133 DCO bench cost
--------------------

The dco bench's DC table at −40 °C took 75,382 Newton iterations and 198 CPU-s at tt, because the sweep's
extrapolated start overshoots on a code line that has just switched and 118 points fell back to a full operating
point. The sweep now takes up to 200 iterations a point and runs in Gray order, so one code line switches a step,
which leaves 32 fallbacks. The transients above the drift code are sized from the measured frequency below them (three
periods, 55 steps a period) instead of the general bounds, which gave the top codes 115 to 157 steps a period over
eight periods. The six runs went from 1,812 to 1,348 CPU-s on a shared machine, every row's figure within 0.05 % of
the old bench (``dco_fmax`` worst 798.70 MHz at ss 125 °C against 799.07, ``dco_fmin`` worst 377.58 MHz, overlap
90.71 %). The coarser step reads the top code 0.1 % low against a 3.79 ps run and moves ``drift_pct`` at tt −40 °C
from −2.4495 to −2.4263 % against −2.4538 % at a fourfold finer step.

1.134 CI cost of the integrated design
--------------------------------------

A whole CI run of the integrated design (commit 3bdac30 on a clean clone, six sign-off jobs on eight cores) gave
SIGNOFF PASS on both configurations, with all 22 specification rows and both faults of ``signoff/helvo.toml`` met,
but took 188 min 45 s of CPU time and 44 min 44 s of wall time against 150 CPU-minutes. Its benches took, in CPU-s:
loop 1,249, 1,091 and 1,550 at tt, ss and ff; divider about 1,400; dco 1,343 for six runs; flow 1,327; model 611 at
tt and 553 at ss; phases 744; ripple 339; logic 55; and the faults about 600. The flow and the supply-ripple bench
(a stretch row) now run on their own configurations outside CI (``make flow``, ``make ripple``). The ring's impulse
sensitivity is taken from 12 kicks instead of 20, which shortens both ISF runs by about 40 %: at tt the ISF rms
moved from 0.2718 to 0.2785, the ring's noise at 1 MHz from −97.93 to −97.44 dBc/Hz, and the jitter from 5.15 to
5.40 ps (model bench at tt, extracted ring, estimate), and the bench took 379 s against 611. At most four sign-off
jobs run at once, since six at once spent about a quarter more CPU time on the same runs. The CI run of e0cba48 on a
clean clone then took 131 min 8 s of CPU time and 43 min 23 s of wall time, with every specification row met but
the five flow rows, which stand in the pending list with the flow's figures. With the 12 kicks it read the jitter at
5.40 ps at tt (9.44 and 19.43 ps at +3 and +6 dB), the DCO noise at 1 MHz at −94.2 dBc/Hz at tt and −100.7 at ss, and
the cold start at ss at 15.61 µs (model bench, extracted ring, estimates).

1.135 First divided edge one or two periods early
-------------------------------------------------

Note 1.15 set the Johnson counter's reset state but left the prescaler's. With ``run`` low, ``a`` was held high, so
the first rise of ``clkq`` came one clock after ``run`` and the first prescaler cycle was cut to one clock; the
swallow flip-flop was reset to 0, so for ``n_div`` ≥ 1 that cycle also stood in for a divide-by-3 one. Counted from
the clock edge that takes ``div_run``, the first divided edge came after N − 2 DCO periods at N = 13 to 18 and N − 1
at N = 12, from 1,888 ps early to 762 ps late against its reference edge at tt (``fbdiv`` bench, schematic, 720 MHz,
20 releases). The loop model had assumed a whole first division from a typed restart of 300 ps, so no bench saw it.
With the divider's first edge measured at ss (restart 1,096 ps, two periods short), the ``model`` bench read a cold
start of 61.44 µs at ss against 20 µs: early first decisions cleared bits that should have been kept.

The prescaler's next-state gate is now two NAND2s, ``held = NAND(a, swallowb)`` and ``f = NAND(run, held)``, so in
reset ``f`` is high and ``a`` rests low as just after a rise of ``clkq``. The swallow flip-flop is a kit
``dfbbp_1`` set in reset to the bit of the counter's state 000, 1 for every ``n_div`` but 0. The first division is
then N periods at every N from 12 to 18, and the first divided edge is late by 889.6 to 2,151.1 ps at tt,
1,096.3 to 2,372.9 ps at ss, 630.2 to 1,978.9 ps at ff, 1,152.8 to 2,412.5 ps at ss and −40 °C and 685.9 to
2,033.2 ps at ff, 1.71 V and 125 °C (``fbdiv`` bench, ``signoff sim``, schematic), with every steady period whole.
The model bench at ss then reads 17.49 µs (restart 1,096 ps) and at tt 15.14 µs (restart 890 ps), against 15.61
and 13.24 µs with the typed 300 ps in the CI run of e0cba48. The later first edge makes a far fast trial's frame 10 cycles instead of 9 on
the typical table, and the logic bench's cold starts 0.5 to 2.7 µs longer, with no wrong frame in 830.

At the ss release phases the synchroniser takes ``div_run`` on a clock edge up to about 40 ps before ``div_run``
crosses mid-level, because the TSPC flip-flop samples after the clock's own mid-level crossing, so the bench counts
from the edge that raised ``run``. The bench's time step is T/20 (69 ps at 720 MHz); one run at T/50 on the old
circuit at tt read the clock-to-output delay 22 ps shorter, against a least lateness of 630 ps.

The loop bench's whole-top deck guessed its operating point with a ``.nodeset`` on the removed node ``fb``, which
ngspice refused as a syntax error, so that deck did not run in the CI run of 6492bd4. The core and top guesses now
give the divider's new reset state (5826396).

1.136 Router clock cut when out_run falls
-----------------------------------------

``nrun`` reset both enable flip-flops of ``helvo_clksw`` directly, so a fall of ``out_run`` while the router clock
was high closed the output gate in the middle of that high time, and one more edge of the rotating path could pass
before the reset landed. The ``divider`` bench's stop run (``benches/divider/stop.cir``: four falls of ``out_run`` at
ratio 3 and four in the fallback at ratio 4) read at tt a last high time of 8.2 % of the output period (2.0 eighths)
for a fall 0.97 of the way through the output cycle, 15.1 % at 0.04, and 20.2 % and 42.9 % in the fallback
(schematic). Every low time was whole (48.7 % at least) and no stop left the clock high.

The enable flip-flops now take ``nrun`` as a third input of their NOR stage, so a side is disabled only on a falling
edge of its own clock, as a change of mode already was. The dividers' run lines come from the switch's ``path_run``,
``out_run`` or either enable, so the dividers run on until the gate has closed after a whole high time, and then
stop and are held low. The asynchronous clear is kept for ``dco_en`` low, when the DCO and both clocks stop, so
``helvo_rdiv`` takes ``dco_en``. The stop run then reads the shortest high time at 50.18 % at tt, 50.26 % at ss and
50.10 % at ff, the shortest low time at 48.73, 48.80 and 48.67 %, and no stop left high, with the falls at 0.09 to
0.96 of the output cycle over the three corners (``signoff sim``, schematic). The 14 ratio settings of the bench
still read a shortest period of 24 eighths and no ratio error; the duty moved from 49.81 to 50.77 % to 50.11 to
50.81 % at tt, from 50.03 to 50.99 % to 49.91 to 51.24 % at ss and from 50.07 to 50.75 % to 50.12 to 51.07 % at ff.
The switch grew by 14 transistors, from 46 to 60. The stop run adds about 230 CPU-s a corner to the bench; it runs beside the
bench's share, so the bench's wall time did not grow. The crossed corners were not run with it.

1.137 CI cost with the divider's new rows
-----------------------------------------

The CI run of 387638b on a clean clone, with the ``fbdiv`` bench at three corners, its first-edge run in the model
bench and the divider bench's stop run, took 78 min 54 s of CPU time and 22 min 53 s of wall time on eight cores,
against 131 min 8 s and 43 min 23 s for e0cba48. Its loop bench took 555, 467 and 678 CPU-s at tt, ss and ff
against 1,207, 988 and 1,417, and its dco bench 353 CPU-s for six runs against 941 with decks unchanged, so most of
the difference lies in the machine. The dco bench's cost and CI's wall time are now within the plan's 12
CPU-minutes and 30 minutes, and leave the pending list; the divider bench, at about 20 CPU-minutes with its stop
run, stays on it.

2. Closed-loop attempts
=======================

The transistor loop (``loop`` bench, schematic, every loop block as transistors and the logic through d_cosim) was
run three times against the ``lock_typical``, ``lock_corners`` and ``limit_cycle`` rows. The runs are listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Frequency error, last 20 cycles (ppm)
     - Limit cycle, last 20 cycles (ps pp)
   * - 1
     - preset code from the DCO search, acquisition Kp 2 units and Ki 1/8 unit (CI run of the whole configuration)
     - tt 678.9, ss 111.2, ff 67.1
     - tt 328.5, ss 43.9, ff 38.8
   * - 2
     - preset fine code corrected from the probe run (ff stopped before its end)
     - tt 269.2, ss 49.9
     - tt 136.4, ss 30.7
   * - 3
     - acquisition Ki 1/32 unit
     - tt 73.7, ss 103.3, ff 2569.3
     - tt 31.7, ss 39.8, ff 1219.7

The limit-cycle column is the peak-to-peak time error over the last 20 of 64 cycles. In every attempt the loop was
still drifting back from the acquisition gear there (at tt from −74 to −43 ps), so the column measures that drift
and not the settled limit cycle.

The third attempt met ``lock_typical`` at tt. At ff it ran away: the preset correction carried the code from coarse
27, fine 30 to coarse 28, fine 14, which runs about 10 fine steps fast because a coarse step is not exactly 16 fine
steps in frequency there, and with the acquisition integral at 1/32 unit the loop pulls in at most 2 steps in 64
cycles. The second attempt's integral (1/8 unit) pulls in far more but overshot at tt. The preset should avoid the
carry, or the integral gain in acquisition should depend on how far the preset is from the target.

After the repairs of the first loop's review the loop bench follows the specification's split. Its default run
measures the DCO around the searched code with the real loads and runs the settling run (behavioural oscillator and
feedback divider fitted to those figures, the detector on transistors, the logic through d_cosim) from a 500 ps error
at ``clk_ref`` until 20 cycles after the logic asserts lock. Its first runs through ``signoff sim`` gave the figures
below (schematic, before the final CI run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset (band, coarse, fine)
     - Lock after (cycles)
     - Frequency error, 20 cycles after lock (ppm)
     - CPU time (min)
   * - tt
     - 5, 34, 19
     - 148
     - 0.229
     - 8.6
   * - ss
     - 6, 28, 19
     - 178
     - 4.216
     - 8.3
   * - ff
     - 4, 32, 24
     - 166
     - 1.641
     - 13.8

The ten locked cycles of the whole top on transistors (``make loop-top``) were run once at tt, in 45 CPU-minutes.
The count was right (18 DCO periods a divided period, the router clock at ratio 3), but the run started 0.97 ns off
the settled error (note 1.63), so the ten cycles show a slew from 1.04 to 0.92 ns (126.7 ps pp) with every decision
late, and its power reading (5.02 mW, 3.41 mW of it from ``vdd_dco``) was not taken in lock. Neither is a valid
figure of the ``limit_cycle`` or ``power`` rows, which stay open.

In the CI run on a clean clone, after the phase buffers' first stage grew to 4/2 µm (note 1.64), the same bench gave
6.34 ppm at tt, 0.74 at ss and 10.03 at ff, with lock after 158, 177 and 168 cycles.

The whole-top run (``make loop-top CORNER=tt``) and the slew run (``make loop-slew CORNER=tt``) were run again after
the reference placement of note 1.68, as listed below. Both start from the preset or settled code that the gain runs
and the behavioural settling run give. The top runs hold the binary-select rotator and the bias before notes 1.85
and 1.86.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Result
   * - top, attempt 5
     - reference placed from the run's own divider clock
     - first comparison 1.4 ps from the settled error; the DCO then ran fast after the start-up code fault of note
       1.80, every decision after the first said early, the bench stopped on its correction check; 5.46 mW, 3.79 mW
       of it on ``vdd_dco``, not in lock
   * - top, attempt 6
     - reference starting high and the logic's start-up holds (note 1.80)
     - first comparison 1.4 ps from the settled error, 18 DCO periods a divided period, corrections 720.61 MHz
       after late and 720.56 MHz after early decisions; the divided clock drifted early by 22.8 ps a cycle (about
       900 ppm fast), so 218.85 ps pp over ten cycles is a slew, not the limit cycle; 5.456 mW, 3.788 mW on
       ``vdd_dco``, at 720.6 MHz and not in lock; 54 CPU-minutes
   * - slew, attempt 1
     - first slew run
     - 9.60 cycles against the model's 17.00 (77.1 %); the DCO 0.3 to 0.5 % fast after the start-up code fault
   * - slew, attempt 2
     - reference starting high
     - 11.64 against 17.00 (46.1 %)
   * - slew, attempt 3
     - the logic's start-up holds
     - 11.82 against 17.00 (43.9 %); 34 CPU-minutes

In attempt 3 the DCO ran 720.42 MHz before the first comparison against 720.04 MHz in the gain run at the same code
and load, 530 ppm fast. Less that offset (13.3 ps a cycle), the transistor loop slewed 9.6, 20.6, 25.3, 27.9, 28.6,
29.4 and 33 ps in its first cycles against the model's 6.5, 20.7, 22.1, 25.3, 25.3, 26.7 and 29.9 ps, so the model's
loop dynamics agree and the decks with the logic run the DCO faster than the gain run at one code. The cause is not
found; the bias start-up leak of note 1.85, which depends on the operating point that each deck's solver finds, is
the first suspect. The whole-top run's 900 ppm is the same fault, so its settled start state does not hold it in
lock.

3. Loop model cases
===================

The loop model (``model/``, the Verilated logic with a DCO advanced from a table of its gains) was run with the
typical parameter file ``tests/cases/model/tt.params``: a fine step of 300 ppm of f, a coarse step of 16 fine steps,
a dead zone of 0.5 ps, an offset of −1 ps, and a start error of 500 ps. Its parameters are typed in from the
schematic blocks at tt and are not yet taken from the benches at each corner. The cases are listed below, counted
in reference cycles from the first decision.

.. list-table::
   :header-rows: 1

   * - Case
     - Settled within ±30 ps
     - Lock
     - Limit cycle (ps pp)
     - Runs in lock (length: count)
   * - on target
     - 75
     - 162
     - 5.25
     - 2: 218
   * - 4 units slow / fast
     - 72 / 78
     - 135 / 141
     - 11.06 / 11.09
     - 1: 4, 2: 211, 3: 12 / 1: 4, 2: 207, 3: 13
   * - 8 units slow / fast
     - 91 / 102
     - 168 / 165
     - 10.79 / 10.83
     - 1: 17, 2: 130, 3: 51 / 1: 16, 2: 136, 3: 48
   * - 16 units slow / fast
     - 211 / 203
     - 310 / 279
     - 11.41 / 11.59
     - 2: 19, 3: 71, 4: 9 / 2: 22, 3: 79, 4: 9
   * - one cycle of added latency
     - 75
     - 155
     - 12.75
     - 6: 73

The settling counts miss the 36, 49, 64 and 171 cycles that a discrete-time estimate of the same gains gave in
review, because the acquisition step of ±4.25 units swings the phase by more than 30 ps, so the ±30 ps window is
reached only after the hand-over. Sweeps of the start offset from −16 to +16 units in half-unit steps, with the fine
gain at 300, 125 and 400 ppm, all settle and lock with ``lost`` low, the worst lock at 310, 307 and 272 cycles. Start
errors from −1000 to +1000 ps with offsets 0, ±4, ±8 and ±16 units also lock, the worst after 310 cycles (7.8 µs).

Without added latency the limit cycle is (2 − 2a)β with runs of 2 (a = 0.3, β = 3.75 ps). With one cycle added it
grows to 12.75 ps, which is (4 − 2a)β for this timing, but in runs of 6 rather than the runs of 3 of the review's
3β case: the delta-sigma's period-4 dither shapes the cycle, and the review's case loads the code right at the next
comparison, which is a different timing from a cycle added at the decision.

A sudden frequency step after lock of 1 fine unit gives 93 ps pp, and 1.5 units or more sets ``lost``, because the
tracking runs grow (23, 51 and 81 decisions) with Kp/Ki at 8. A stopped reference cannot set ``lost``, because the
logic is clocked by the reference. Both are open on the pending list.

4. Phase spacing attempts
=========================

The ``phases`` bench (schematic, 20 mismatch samples at tt, 720 MHz, each phase loaded by the multiplexer and
``pdiv`` by the dividers' clock inputs) was run against the ``phase_spacing`` row as listed below.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst sample (ps rms)
     - Samples measured
   * - 1
     - two-stage phase buffers with minimum first stages (2 samples only)
     - 14.63
     - 2 of 2
   * - 2
     - first stage 2.8/1.4 µm, weak-inversion DAC
     - 9.27
     - 17 of 20 (3 samples could not reach 720 MHz)
   * - 3
     - repaired DAC, lighter load of the real input devices
     - 8.20
     - 20 of 20
   * - 4
     - first stage 4/2 µm
     - 6.29
     - 19 of 20 (sample 4 ended its code search at 753.6 MHz, 5.89 ps after the search fix in a scratch run)
   * - 5
     - the code search of note 1.65 (CI run on a clean clone)
     - 6.29
     - 20 of 20
   * - 6
     - compact ring drawing, extracted, with the temperature-flat bias and the new tune path (``make drawn
       BENCH=phases``)
     - 9.11 (sample 3), and 9.11 again at the final DAC level of note 1.120
     - 19 of 20 (sample 19 found no code for 720 MHz, note 1.118), 20 of 20 at the final DAC level
   * - 7
     - as 6, with the PMOS starve devices mirroring 5.33 times the DAC sum instead of 4, so the ring nodes rise
       faster
     - 8.67 (sample 3)
     - 20 of 20 (sample 19 at the nearest code, 713.9 MHz)
   * - 8
     - sample 3 alone, its extracted netlist edited: the buffers' first stages at L = 0.3 µm and half the width,
       then at twice the width
     - 10.09, then 6.78 with the ring 17 % slower at the same code (597 against 720 MHz)
     - 1 of 1
   * - 9
     - schematic ring with the temperature-flat bias and the new tune path (``signoff sim`` at tt, the CI
       configuration)
     - 7.03
     - 20 of 20
   * - 10
     - the two first stages of each core joined by a cross-coupled pair of a third of their size, drawn in a fourth
       row (note 1.121); ``signoff/helvo.toml`` simulates the extracted ring (``signoff sim`` at tt)
     - 6.86 (sample 10)
     - 20 of 20

The coarse steps printed by the CI run (``benches/dco/steps.sh`` on each sample's DAC) lay between 13.35 and
18.72 fine units, inside the plan's 12 to 20.

5. Cold-start lock time attempts
================================

The cold start (sequencer, coarse search, acquisition, lock detector) was run in the loop model against the
``lock_time`` row (20 µs at ss, N = 18), the worst over targets spread across one coarse step and DCO start phases
across one period (``helvo_model lock``). The attempts are listed below. The first five ran on the typical table at
27 °C with the typical detector and DAC figures, the last on the ss table that the model bench measures at 125 °C.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst lock (µs)
   * - 1
     - search in full over the adjacent band near a band end (32 starts)
     - 22.2
   * - 2
     - the quarter of the adjacent band next to the edge in 4 frames (32 starts, note 1.72)
     - 19.5
   * - 3
     - 128 starts, the integral handed over as it stood (note 1.71)
     - 23.7
   * - 4
     - 128 starts, the integral's mean over the last 8 quiet decisions handed over
     - 20.2
   * - 5
     - frames of 40 or 56 samples on the last bits (note 1.69)
     - slower than attempt 4, not kept
   * - 6
     - attempt 4 on the ss 125 °C table of the model bench (fine step 95 ppm)
     - 21.86
   * - 7
     - a bit read late through its 28 samples stays unproven until a faster trial proves it, and only the search's
       end code is tested again over up to 64 samples (note 1.93)
     - 20.16 at tt, 20.14 at ss
   * - 8
     - attempt 7, and the integral set to its midpoint at the fine loop's first change of decision (note 1.94)
     - 18.24 at tt, 16.56 at ss

The last row at ss is the model bench's run at ss (``signoff sim``, 191 s); over 768 targets and phases its worst is
17.66 µs against 24.59 µs before attempt 7.

6. Crossing runs
================

Each block's shortest bench was run once outside CI at the crossed corners of ``benches/crossings.toml``
(``make crossings``) on the design before the bias fixes of notes 1.85 and 1.86. The corners are ``ss_cold`` (ss,
1.71 V, −40 °C, high resistance and capacitance), ``ff_hot`` (ff, 1.71 V, 125 °C, low), ``ss_low_rc`` (ss, 1.71 V,
125 °C, low) and ``ff_high_rc`` (ff, 1.89 V, −40 °C, high). The DCO bench runs at both temperatures at every corner,
so it was not repeated at ``ss_cold``, whose −40 °C run is the CI ss corner's. The results are listed below
(schematic).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Result
   * - pfd
     - all four
     - dead zone 0.5 ps, offset −0.75 to −1.25 ps
   * - dco
     - ff_hot
     - −40 °C met; 125 °C overlap −124.5 % (note 1.86)
   * - dco
     - ss_low_rc
     - −40 °C met; 125 °C overlap −1195.1 % (note 1.86)
   * - dco
     - ff_high_rc
     - bench stopped on the DAC settling at −40 °C (note 1.85); 125 °C met
   * - divider
     - ss_cold
     - ratio 3 read 4.000 (note 1.87)
   * - divider
     - ff_hot, ss_low_rc, ff_high_rc
     - shortest period 24 eighths, no ratio errors
   * - loop
     - all four
     - locked after 156 to 168 cycles, 0.25 to 6.8 ppm

After the bias fixes, scratch runs of the DCO bench gave overlaps of 67.6 % at ``ss_low_rc`` 125 °C and 88.5 % at
``ff_hot`` 125 °C, and completed at ``ff_high_rc`` −40 °C; the ``signoff sim`` DCO and loop benches at tt still met
their rows (2.1 ppm). The coarse steps at ``ss_low_rc`` 125 °C fall to 6.8 fine units in band 7 (12.8 in band 5),
because ``tunep`` drops to 0.57 V at 1.28 mA and squeezes the DAC units; a larger tune diode would change the ring's
mirror ratio and is not made (``coarse_step_crossing``). The feedback divider's bench (18.6 CPU-minutes at tt, 3.2 GHz
without error) was not run at the crossings, and the crossings were not rerun through ``signoff sim`` after the
fixes.

With the temperature-flat bias, the new tune path and the compact ring, the DCO bench was run once more at the
crossings on the extracted ring (``make drawn BENCH=dco CORNER=...``, final DAC level). Slow and cold is the ss
corner's −40 °C run. The results are listed below (extracted ring, −40 / 125 °C).

.. list-table::
   :header-rows: 1

   * - Corner
     - fmin, fmax (MHz)
     - Coarse step (fine units)
     - Drift (%)
     - Least ``isum`` (V)
     - Bias start (ns)
   * - ss (−40 °C is ``ss_cold``)
     - 228.9 / 297.2, 939.9 / 796.2
     - 15.57 to 16.78
     - −3.48 / −2.00
     - 0.706
     - 47.8 / 86.7
   * - ``ff_hot``
     - 312.9 / 396.6, 1247.7 / 1026.3
     - 15.53 to 16.52
     - −1.23 / −2.24
     - 0.817
     - 40.6 / 70.0
   * - ``ss_low_rc``
     - 319.2 / 407.6, 1033.6 / 851.9
     - 14.63 to 17.09
     - −0.86 / −5.41
     - 0.633
     - 59.1 / 101.3
   * - ``ff_high_rc``
     - 216.2 / 273.8, 1161.5 / 1013.8
     - 15.03 to 15.99
     - −3.67 / +3.60
     - 1.050
     - 20.7 / 39.1

Every crossing covers 480 to 720 MHz with overlapping codes, and the coarse steps stay within 12 to 20 fine units, so
the band 7 collapse of ``coarse_step_crossing`` is gone (design notes 1.105, 1.106 and 1.119). The bias start at
``ss_low_rc`` and 125 °C is 1.3 ns over the plan's 100 ns, and the drift there is −5.4 % (``bias_start``). The
fine step of codes outside the lock range reaches 317.8 ppm at ``ff_high_rc`` −40 °C, within the lock range 282.8 ppm.

7. Logic bench attempts
=======================

The logic bench (reset test and 12 cases closed around the loop model on the typical DCO table) was run against the
``logic_bench`` row (no failed check) after each change to the search, as listed below. The worst cold start is
``helvo_model lock`` on the same table (128 targets and start phases).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Failed checks
     - Wrong frames, 0.5 to 1 step off (of 112)
     - Worst cold start (µs)
   * - 1
     - the plan's frame: 28 samples, the last 4 agreeing, at most two repeats
     - 7
     - 19
     - 20.21
   * - 2
     - a frame late through all 28 samples goes on to 64 samples without a restart
     - 216
     - 0
     - 26.19
   * - 3
     - attempt 2, and a frame ends fast as soon as 4 early decisions agree
     - 112
     - 0
     - 22.31
   * - 4
     - a bit read late through 28 samples stays unproven, and only the end code is tested again (note 1.93)
     - 1
     - 0
     - 20.16
   * - 5
     - attempt 4, and the integral's midpoint at the first change of decision (note 1.94)
     - 0
     - 0
     - 18.24

On the ss table of the model bench the same cases give 3 failed checks against 73 before attempt 4: the two
temperature ramps' carry-ratio checks, which failed before as well, and one cold start at N = 12 that is phase-locked
by cycle 440 but declared locked only at cycle 1543, because runs of more than 6 equal decisions keep restarting the
lock count at ss's small fine gain. The bench runs on the typical table only, so these stay outside its row.

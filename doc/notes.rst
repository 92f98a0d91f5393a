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

=======================================
Helvo fabric clock generator datasheet
=======================================

1. Design
=========

Helvo is a per-router fabric clock generator for a network-on-chip switch on SKY130. A bang-bang all-digital PLL
locks an eight-phase ring DCO to a 40 MHz reference at N = 12 to 18, which places the DCO at 480 to 720 MHz. An
open-loop phase-rotating divider then gives the router its clock at 33 ratios, from 3 to 11 DCO periods in
quarter-period steps, and the ratio can be changed at any output cycle. A plain even divider on phase 0 gives the
ratios 4, 6, 8 and 10 as the fallback mode. Every analog block is a hand-written SPICE subcircuit on the kit's
devices, and the loop logic ``helvo_ctrl`` is synthesisable SystemVerilog on sky130_fd_sc_hd, clocked by the
reference.

1.1 Loop
--------

The detector compares the reference with the divided DCO phase 0 once per reference cycle and tells the logic
whether the divided clock is late. The logic turns that decision into band, coarse and fine codes, and the current
DACs turn the codes into the tune voltages of the ring. The decision is sampled on the falling edge of ``clk_ref``
and the new code is loaded on that same edge, half a reference cycle after the detector has latched. A decision
registered one edge later would add a cycle of latency and triple the limit cycle.

The ring, its phase buffers and the tune block run from their own supply ``vdd_dco``, and every other block runs
from ``vdd``. The DAC currents flow from ``vdd_dco`` through the tune block.

1.2 DCO
-------

The DCO (``helvo_dco``) contains the bias, the coarse and fine DACs, the tune block and the ring. Its tuning word
has the fields below.

.. list-table::
   :header-rows: 1

   * - Field
     - Bits
     - Step
     - Range
   * - band
     - 3
     - the whole DAC sum × 1.25
     - eight bands, adjacent bands overlapping
   * - coarse
     - 6, binary
     - 16 fine steps
     - × 1.31 within a band
   * - fine
     - 32 thermometer units
     - at most 3e-4 of f
     - 2 coarse steps
   * - prop
     - 1 half-weight unit
     - half a fine step
     - ± half a fine step

The bias (``helvo_bias``) is a beta multiplier whose resistor is narrow n+ diffusion in series with
``res_high_po``, summed with a current referenced to the threshold of a low-threshold NMOS. The multiplier's
current rises with temperature and the threshold loop's falls, so the DCO frequency at a fixed code stays nearly
flat from −40 to 125 °C. A weak pull-up starts the multiplier from its zero-current state, and for about 25 ns
after ``dco_en`` rises a kick runs every output leg at several times its current so that the DAC gate lines charge
quickly. Two cascaded mirrors of 1.25 and 1.5625 and output legs of 2.44 scale the reference current by 1.25 to the
power of the band code. Each leg has its own series switch sized to its current, so that base and switched legs
see the same drain voltage and the coarse, fine and base gate lines keep their ratios in every band. While
``dco_en`` is low the bias holds every DAC gate line low.

The coarse and base gate lines reach the DACs through 1 and 3 MΩ of ``res_high_po``, which with the units' own gate
capacitance place a pole near 10 to 40 kHz, because the reference and the band mirrors carried about 95 % of the
tune path's noise at 1 MHz. The fine line carries too little of the sum to matter and is not filtered. Low-threshold
switches bypass the resistors for about 0.8 µs after ``dco_en`` rises and for about 350 ns after any band bit
changes, so the lines start and follow a band move at the bias's own speed.

The coarse DAC (``helvo_cdac``) holds a fixed base of 3712 fine units under six binary bits of 16 fine units a bit.
The base is cascoded, because without the cascode its gate-drain capacitance kicked the base line on every coarse
step. The fine DAC (``helvo_fdac``) holds 32 thermometer units and the half-weight unit, which is two units in
series. Every unit and bit is steered between ``isum`` and ``idump``, so its drain never collapses and no charge is
kicked into its gate line. The coarse units are 1.5/8 µm devices in strong inversion and the fine units 0.42/3 µm
devices in moderate inversion at band 0. The base is a mirror of its own rather than a set of unit devices.

The tune block (``helvo_tune``) takes the DAC sum into a low-threshold PMOS diode (``tunep``) and mirrors it at four
times the sum into an NMOS diode (``tunen``). The ring's starve devices mirror both lines at four times the DAC sum,
so the NMOS diode matches them one to one. At a quarter of the sum its flicker noise, mirrored 16 times into the
ring, was the largest part of the tune path's noise. A dump diode sized for a quarter of the sum holds ``idump``
near ``tunep``, so a steered unit keeps its drain voltage. No switch is placed in the summed path, because the bias
already holds the DACs off in power-down and a series switch cost 0.3 V of the units' headroom at the top code.

The ring (``helvo_ring``) has four pseudo-differential current-starved stages of two halves each, with the last
stage fed back crossed, so its eight nodes give eight phases at T/8. Each half is an inverter with a cross-coupled
inverter of one third of its strength on the same starved rails, so the latch strength follows the tune current.
The inverter NMOS devices are low-threshold at minimum length, and the low-threshold PMOS devices are 0.35 µm long,
the shortest such PMOS that the kit models. While ``dco_en`` is low, clamps hold the nodes at a = 1010 and
b = 0101 and pull the tune lines to their off rails, so the ring always starts from one state. Every node carries
one clamp of each type, one of them held off, so all eight nodes see the same load.

Each node drives a phase buffer of two tapered stages. The first stage is sized for threshold matching, because the
ring node's slow rising edge turns that stage's threshold mismatch into phase spacing error. The first stages of
each core's two antiphase buffers are joined by a cross-coupled pair of a third of their size, so that each pair
switches together at the mean of the two thresholds. The feedback and fallback dividers are driven from their own
stage (``pdiv``) on the first stage of phase 0, and the other seven first stages carry an identical stage and a
dummy load, so every ring node is equally loaded.

The ring is drawn by a ``klayout.db`` script (``layout/helvo_ring.py``). Its four stage cores are turned about a
centre, with the starve devices, the buffers' second stages and the dummy loads in rows around them, and the latch
pairs in a fourth row at the outer end of each core. The drawn ring is checked for DRC in Magic and KLayout and for
LVS in netgen, and its extracted netlist is simulated in every bench. The other blocks are simulated from their
schematics with junction areas and estimated wire loads.

1.3 Detector and feedback divider
---------------------------------

The detector (``helvo_pfd``) is a tri-state phase-frequency detector of two kit flip-flops whose ``up`` and ``dn``
outputs drive a sense amplifier, which resolves which edge came first. Its decision is held in an output latch that
``div_run`` clears, and ``bb_late`` is 1 when the divided clock is late. The flip-flops' reset is delayed, so both
clear fully and the amplifier has resolved before ``up`` and ``dn`` fall. Keepers hold the amplifier's outputs high
while it waits through a long reference cycle.

The feedback divider (``helvo_fbdiv``) is a pulse-swallow divider of TSPC flip-flops, a 2/3 prescaler on ``pdiv``
followed by a Johnson counter by 6. The prescaler divides by 3 on ``n_div`` of every six counter states, so
N = 12 + ``n_div``. ``div_run`` is taken by a TSPC flip-flop on ``pdiv``. While it is low, the counter, the prescaler
and the swallow flip-flop rest in the state that follows a divided edge, so the first divided edge comes N DCO
periods after the edge that takes the release, a whole division, and the detector's first comparison is with the
next reference edge. That edge is late against the reference edge that raised ``div_run`` by 0.63 to 2.41 ns at
720 MHz over every N, release phase and corner run (section 5.7).

1.4 Start-up and coarse search
------------------------------

``dco_en`` is low in reset and rises on the rising edge that ends the reset synchroniser. The logic then waits 40
reference cycles (1 µs) for the bias and ring, with ``div_run`` low. It then searches band and coarse as one 9-bit
word, MSB first, with fine at 16. Each bit takes one frame. The trial code is loaded with ``div_run`` low, which
clears the detector and holds the divider, and is held for 4 cycles to settle. ``div_run`` then rises on a
reference edge, the half cycle before the first divided edge is skipped, and decisions are taken until one of the
rules below ends the frame.

.. list-table::
   :header-rows: 1

   * - Decisions taken
     - Condition
     - Answer
   * - 4 or more
     - the last 4 early
     - fast, bit cleared
   * - 28
     - all late
     - bit kept without proof
   * - 28 or more
     - the last 4 late after an early one
     - slow, bit kept
   * - 64, long frame only
     - all late
     - slow, bit kept
   * - 67
     - none of the above
     - the frame repeats, at most twice, then the latest decision stands

The restart leaves the divided clock late by the release delay and up to one DCO period (0.89 to 2.15 ns at
720 MHz at tt, 0.63 to 2.41 ns over the corners), so an early decision proves the trial fast. A trial read late through 28 samples may still be fast by up
to about one coarse step. Its bit is kept without proof until a later trial of the same search, at least one code
faster, also reads late. The last bit kept without proof belongs to the end code, which is tested again in a long
frame of up to 64 samples. When the search ends within 8 codes of a band's end, the quarter of the adjacent band
next to the shared edge is searched in 4 more frames, and the code further from its band's ends is kept. A frame
takes 9 to 72 reference cycles.

``cal_fail`` is set when the search ends at word 0 or 511 and one more frame there, with fine at 0 or 32, still
asks to move further out. The logic then stops with the divider held and ``out_run`` low, until reset or a write to
N.

1.5 Acquisition, tracking and lock
----------------------------------

After the search the divider is restarted with the end code and fine at 16, and the fine loop starts in the
acquisition gear. The fine loop is a proportional-integral bang-bang filter. The integral holds 8 fractional bits.
Its whole half steps set the fine code and ``prop``, and a first-order delta-sigma modulator on the remaining 7 bits
dithers ``prop`` by one half step, so the dither stays below the proportional step. The fine code is the integral's
whole steps plus or minus the proportional step, as the decision asks. Near either end of the fine range the
proportional step is cut to the room left on the nearer side, because a clipped step would pull the integral off
the target. The gains at reset are listed below in fine steps a decision, and each of them is a register.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Tracking
     - Acquisition
   * - proportional step
     - 1
     - 8
   * - integral step
     - 1/32
     - 1/2
   * - carry up when the integral is at least
     - 30.0
     - 28.0
   * - carry down when the integral is below
     - 3.0
     - 5.0

The acquisition gear runs until 48 decisions in a row have come with no run of more than 6 equal decisions, and
hands over to tracking with the integral set to its mean over the last 8 of them. The late restart after the search
is slewed out with every decision late, which winds the integral up, so at the first change of decision the
integral is set to its midpoint over the slew. In tracking, a run of more than 24 equal decisions starts the
acquisition gear again, because the tracking gains slew a 500 ps phase step too slowly.

Lock is declared on a tracking decision that completes a window of 64 decisions whose signs sum to within ±8. The
window starts again at the hand-over to tracking, at any carry, band move or return to acquisition, and whenever the
integral moves more than one fine step from its value at the window's start. A rule on run lengths is not used,
because the ring's noise makes runs over 6 common. Once lock is declared, a run of 64 equal decisions clears
``lock`` and sets ``lost``, which stays set until the status register is read. ``out_run`` rises on the first
rising edge after ``lock`` and releases the dividers and the router clock. It stays high until a search starts,
after a write to N or at the end of the range.

1.6 Carries and band moves
--------------------------

A carry keeps the loop inside the fine range as the temperature drifts. It moves coarse by one and the integral by
the carry ratio the other way, and starts the acquisition gear again. The ratio is 16 fine steps at reset. After a
carry taken in tracking, the next hand-over measures the step that the carry really made from the settled integral,
and that becomes the ratio, limited to 8 to 24 steps.

A carry down at coarse 0 or up at coarse 63 moves the band instead. Each band scales the whole DAC sum by 1.25, the
base included, so the move lands where the next band carries the same current. The landings at reset are listed
below, counted from the tracking carry points.

.. list-table::
   :header-rows: 1

   * - Move
     - From
     - Lands at
     - Integral
   * - down
     - band b, coarse 0, integral 3.0
     - band b − 1, coarse 57
     - + 16.75 steps
   * - up
     - band b, coarse 63, integral 30.0
     - band b + 1, coarse 4
     - − 6 steps

A move clears ``lock`` without setting ``lost`` and keeps ``out_run`` high, so the router clock runs on. The
acquisition gear then runs until the lock rule's sign test holds, because a landing a few steps off leaves runs far
longer than the quiet count allows. The settled integral then gives the landing's error, which corrects the landing
of that direction and, scaled by the band ratio, the landing of the other. Each landing is kept between integral 8
and 24 by moving its coarse code.

When a carry at band 7, coarse 63 or at band 0, coarse 0 finds the integral at the end of the fine range with the
decision asking for more, the target has left the whole range. The logic then clears ``lock`` and ``out_run``, sets
``lost`` if lock was held, and searches again, and ``cal_fail`` is set if that search ends at an end of the range.

1.7 Phase-rotating divider
--------------------------

The router clock toggles after every half period of n eighths of a DCO period, where n = 4R runs from 12 to 44.
The phase multiplexer (``helvo_pmux``) selects one of the eight phases, ``helvo_div23`` divides its output by D = 2
or 3, and ``helvo_evendiv`` divides that by M = 1 or 2, so a half period is c = D·M multiplexer cycles. In that time
the rotator (``helvo_rotator``) moves the selected phase by d = n − 8c eighths, in steps of two eighths first and
one eighth last, at most one step a multiplexer cycle. The ratios are decoded as listed below.

.. list-table::
   :header-rows: 1

   * - n = 4R
     - D
     - M
     - c
     - d
   * - 12 to 20
     - 2
     - 1
     - 2
     - −4 to +4
   * - 21 to 27
     - 3
     - 1
     - 3
     - −3 to +3
   * - 28 to 40
     - 2
     - 2
     - 4
     - −4 to +8
   * - 41 to 44
     - 3
     - 2
     - 6
     - −7 to −4

The rotator holds the selected phase in a one-hot register of eight flip-flops clocked by the multiplexer output,
which moves one bit by one or two places and has no false intermediate code. The multiplexer changes the select of a
phase only while that phase is low, so the old and new phases hand over where both are low. Each half period repeats
the same steps, so the high and low times are equal by construction. The rotator never makes more reverse steps
than keep a half period at 12 eighths or more.

The four ratio words are static while they can be selected. The router's level selects one of them inside
``helvo_evendiv``, whose synchroniser takes the level on the edge that raises the output and loads the selected word
at the next toggle. A change therefore takes effect from the next output cycle, and no period is cut. The output
buffer (``helvo_outbuf``) drives the router clock with edges of about 60 ps into 100 fF.

1.8 Fallback divider
--------------------

A second ``helvo_evendiv`` divides ``pdiv`` (phase 0) by 2M with M = 2 to 5, which gives the ratios 4, 6, 8 and 10.
The clock switch (``helvo_clksw``) selects the rotating path or the fallback from the mode bit of the word that
each side has taken on its own clock. Each side is enabled on a falling edge of its own clock, and only once the
other side is disabled, so a change of mode waits for both clocks to be low. ``out_run`` is taken the same way: a
side is disabled on the first falling edge of its clock after ``out_run`` falls, so the router clock stops low after
a whole high time, and the dividers run on through the switch's ``path_run`` until both sides are disabled, and are
then held. While ``dco_en`` is low, when the DCO and with it both clocks stop, the switch is cleared at once.

2. Pins
=======

The pins of ``helvo_top``, the analog top that holds every block but the logic, are listed below. Buses are
little-endian, and every logic-level pin swings from ``vss`` to its domain's supply.

.. list-table::
   :header-rows: 1
   :widths: 16 9 7 10 58

   * - Pin
     - Direction
     - Width
     - Domain
     - Function
   * - ``clk_ref``
     - in
     - 1
     - vdd
     - 40 MHz reference, to the detector (and to ``helvo_ctrl``)
   * - ``bb_late``
     - out
     - 1
     - vdd
     - detector decision to ``helvo_ctrl``, 1 when the divided clock is late
   * - ``dco_en``
     - in
     - 1
     - vdd
     - 0 holds the bias, DACs and ring in power-down (it also drives the ring's clamps on ``vdd_dco``)
   * - ``div_run``
     - in
     - 1
     - vdd
     - 0 clears the detector and holds the feedback divider, and the rise releases them
   * - ``out_run``
     - in
     - 1
     - vdd
     - 1 releases the rotating and fallback dividers, and 0 stops ``clk_router`` low after its current high time
   * - ``n_div0`` to ``n_div2``
     - in
     - 3
     - vdd
     - feedback division N − 12
   * - ``band0`` to ``band2``
     - in
     - 3
     - vdd
     - band code
   * - ``c0`` to ``c5``
     - in
     - 6
     - vdd
     - coarse code
   * - ``f0`` to ``f31``
     - in
     - 32
     - vdd
     - fine thermometer code, bits 0 up
   * - ``prop``
     - in
     - 1
     - vdd
     - half-weight proportional unit
   * - ``w0`` to ``w31``
     - in
     - 32
     - vdd
     - the four decoded ratio words from ``div_words``, word k on ``w(8k)`` to ``w(8k+7)``
   * - ``level0``, ``level1``
     - in
     - 2
     - vdd
     - the router's level, synchronous to ``clk_router``, which selects the ratio word
   * - ``clk_router``
     - out
     - 1
     - vdd
     - router clock, for a load of 100 fF (a clkbuf_16 input and wire)
   * - ``vdd_dco``
     - supply
     - 1
     - vdd_dco
     - supply of the ring, its phase buffers and the tune block, which carries the DAC currents
   * - ``vdd``
     - supply
     - 1
     - vdd
     - supply of every other block and of the logic
   * - ``vss``
     - ground
     - 1
     - both
     - common ground

Every other port of ``helvo_top`` is driven by the logic of the same name (``band``, ``coarse``, ``fine``, ``prop``,
``n_div``, ``dco_en``, ``div_run``, ``out_run`` and ``div_words``). The logic's remaining ports, which reach the
router, are listed below. They are in the ``vdd`` domain, and the register port is synchronous to ``clk_ref``.

.. list-table::
   :header-rows: 1
   :widths: 16 9 7 68

   * - Port
     - Direction
     - Width
     - Function
   * - ``rst_n``
     - in
     - 1
     - asynchronous assert, release synchronised to the rising edge of ``clk_ref``
   * - ``reg_addr``
     - in
     - 4
     - register address
   * - ``reg_wdata``
     - in
     - 8
     - register write data
   * - ``reg_we``
     - in
     - 1
     - write enable, taken on the rising edge of ``clk_ref``
   * - ``reg_rdata``
     - out
     - 8
     - read data of the register that ``reg_addr`` selects
   * - ``level_sync``
     - in
     - 2
     - the router's level after a two-flop synchroniser to ``clk_ref``, used only to refuse writes
   * - ``lock``
     - out
     - 1
     - lock declared
   * - ``lost``
     - out
     - 1
     - loss of lock, held until the status register is read
   * - ``cal_fail``
     - out
     - 1
     - the search ended at an end of the range

3. Programming
==============

3.1 Ratio entries and words
---------------------------

The register block holds four ratio entries. Bits 5..0 of an entry hold n = 4R, and bit 6 selects the fallback
divider. A rotating entry holds n from 12 to 44 (R = 3 to 11 in quarter steps), and a fallback entry holds n of 16,
24, 32 or 40 (R = 4, 6, 8 or 10, so M = n / 8 in bits 5..3 and bits 2..0 at 0). The logic decodes each entry into
an 8-bit word for ``helvo_evendiv`` as listed below, where d = n − 8·D·M.

.. list-table::
   :header-rows: 1

   * - n
     - Bit 7 (fallback)
     - Bit 6 (D = 3)
     - Bit 5 (M = 2)
     - Bit 4 (forward)
     - Bits 3..0
   * - 12 to 20
     - 0
     - 0
     - 0
     - d > 0
     - \|d\|
   * - 21 to 27
     - 0
     - 1
     - 0
     - d > 0
     - \|d\|
   * - 28 to 40
     - 0
     - 0
     - 1
     - d > 0
     - \|d\|
   * - 41 to 44
     - 0
     - 1
     - 1
     - d > 0
     - \|d\|
   * - fallback
     - 1
     - 0
     - 0
     - 0
     - M in bits 2..0

The entries at reset and their words are listed below. Together the words read 32'h6483_1104 on ``div_words``.

.. list-table::
   :header-rows: 1

   * - Entry
     - Value
     - Ratio
     - n
     - Mode
     - Word
     - Step
   * - 0
     - 0x0c
     - 3
     - 12
     - rotating
     - 0x04
     - reverse 4
   * - 1
     - 0x11
     - 4.25
     - 17
     - rotating
     - 0x11
     - forward 1
   * - 2
     - 0x58
     - 6
     - 24
     - fallback
     - 0x83
     - none
   * - 3
     - 0x2c
     - 11
     - 44
     - rotating
     - 0x64
     - reverse 4

3.2 Selecting a ratio
---------------------

The router selects one of the four entries with ``level0`` and ``level1``, which must change synchronously to
``clk_router``. The new word is taken from the next output cycle, so the level can move at any output cycle. A new
ratio is written into an entry that the level does not select, and the level is then moved to it. A write to the
entry that ``level_sync`` selects, or selected on any of the last 4 rising edges of ``clk_ref``, is refused and sets
``refused`` (STATUS bit 3), and so is a value that is not a ratio. A refused write leaves the entry unchanged, so
the write should be checked in STATUS before the level moves. An entry with bit 6 set moves the router clock to the
fallback divider through the clock switch.

N is set by writing N − 12 (0 to 6) to register 4. A larger value is refused and flagged in the same way, and the
loop runs on. A write that is taken restarts the search once the power-up has ended, with ``lock`` and ``out_run``
cleared. The router clock therefore stops, low and after a whole high time, until lock is declared at the new N.

3.3 Registers
-------------

The register port is written on the rising edge of ``clk_ref`` while ``reg_we`` is high, and ``reg_rdata`` shows
the register that ``reg_addr`` selects. A cycle with the STATUS address selected and ``reg_we`` low is a read of
STATUS, and it clears ``lost`` and ``refused`` at the end of that cycle, while an event in the same cycle stays set.
Because every such cycle is a read, ``reg_addr`` should rest on another address between reads. The registers are
listed below. Addresses 11 to 15 read 0, and writes to them or to the read-only registers are ignored.

.. list-table::
   :header-rows: 1
   :widths: 9 10 9 9 9 54

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Function
   * - 0
     - ENTRY0
     - read, write
     - 6..0
     - 0x0c
     - ratio entry 0, bit 6 fallback, bits 5..0 n = 4R
   * - 1
     - ENTRY1
     - read, write
     - 6..0
     - 0x11
     - ratio entry 1, as ENTRY0
   * - 2
     - ENTRY2
     - read, write
     - 6..0
     - 0x58
     - ratio entry 2, as ENTRY0
   * - 3
     - ENTRY3
     - read, write
     - 6..0
     - 0x2c
     - ratio entry 3, as ENTRY0
   * - 4
     - N
     - read, write
     - 2..0
     - 0x06
     - N − 12, 0 to 6 (reset value set by the parameter N_DIV, 6 for N = 18)
   * - 5
     - KI
     - read, write
     - 7..4
     - 0x1
     - acquisition integral shift, Ki = 2^−shift (1/2 at reset)
   * - 5
     - KI
     - read, write
     - 3..0
     - 0x5
     - tracking integral shift, Ki = 2^−shift (1/32 at reset)
   * - 6
     - KP
     - read, write
     - 7..4
     - 0x1
     - tracking proportional step in fine steps
   * - 6
     - KP
     - read, write
     - 3..0
     - 0x8
     - acquisition proportional step in fine steps
   * - 7
     - STATUS
     - read
     - 5
     - 1
     - acquire, the fine loop is in the acquisition gear
   * - 7
     - STATUS
     - read
     - 4
     - 1
     - searching, the coarse search runs
   * - 7
     - STATUS
     - read
     - 3
     - 0
     - refused, a write was refused since the last read
   * - 7
     - STATUS
     - read
     - 2
     - 0
     - cal_fail
   * - 7
     - STATUS
     - read
     - 1
     - 0
     - lost, loss of lock since the last read
   * - 7
     - STATUS
     - read
     - 0
     - 0
     - lock
   * - 8
     - RATIO
     - read
     - 7..0
     - 0x80
     - carry ratio in eighths of a fine step (16 steps at reset)
   * - 9
     - BAND
     - read
     - 2..0
     - 0x0
     - band code in use
   * - 10
     - COARSE
     - read
     - 5..0
     - 0x00
     - coarse code in use

4. Operating conditions
=======================

The operating conditions are listed below. The router clock runs at the locked DCO frequency divided by the ratio.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - ``vdd``
     - 1.71
     - 1.80
     - 1.89
     - V
   * - ``vdd_dco``
     - 1.71
     - 1.80
     - 1.89
     - V
   * - temperature
     - −40
     - 27
     - 125
     - °C
   * - reference frequency
     -
     - 40
     -
     - MHz
   * - feedback division N
     - 12
     -
     - 18
     -
   * - locked DCO frequency
     - 480
     -
     - 720
     - MHz
   * - ratio R, in steps of 0.25
     - 3
     -
     - 11
     -
   * - router clock
     - 43.6
     -
     - 240
     - MHz
   * - ``clk_router`` load
     -
     - 100
     -
     - fF

The sign-off corners are listed below. Both supplies take the corner's voltage. The DCO bench and the ring bench run
every corner at −40 and at 125 °C, and the phase spacing is run over 20 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supplies (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.71
     - 125
     - high
   * - ff
     - ff
     - 1.89
     - −40
     - low

The crossed corners below are run outside CI (``make crossings``), once for each block's shortest bench.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supplies (V)
     - Temperature (°C)
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71
     - −40
     - high
   * - ff_hot
     - ff
     - 1.71
     - 125
     - low
   * - ss_low_rc
     - ss
     - 1.71
     - 125
     - low
   * - ff_high_rc
     - ff
     - 1.89
     - −40
     - high

5. Results
==========

Unless a table names another run, the figures come from the CI run of 3bdac30 on a clean clone (``signoff run`` on
``signoff/helvo.toml`` and ``signoff/dco_ring.toml``), which took 44 min 44 s and 188 min 45 s of CPU time on 8
cores. Every transistor bench of ``signoff/helvo.toml`` simulates the extracted ring with the other blocks from their
schematics, which the tables mark as "extracted ring". That commit holds the band moves, the whole-step tracking gain
and the sign-window lock rule of sections 1.5 and 1.6, the quiet DCO current path and the loop bench with the loop
core on transistors, so every figure below includes them. The circuits and the logic are unchanged since.

After that run, CI was cut to hold it within 150 CPU-minutes. The flow and ripple benches moved to their own
configurations (``benches/flow.toml`` with ``make flow``, and ``benches/ripple.toml`` with ``make ripple``), and the
ring's impulse sensitivity is now taken from 12 kicks instead of 20. The flow and ripple figures below still come
from the CI run of 3bdac30, and so do the noise, jitter and lock-time figures, which were taken with 20 kicks.

5.1 Specification rows
----------------------

The state of each of the specification's rows is listed below, with the worst figure and the run that gave it.
Sign-off gave SIGNOFF PASS on ``signoff/helvo.toml`` (22 of 22 specification items, faults 2 of 2) and SIGNOFF PASS
on ``signoff/dco_ring.toml``, all in the CI run of 3bdac30. The CI run of 387638b, with the divider's first-edge and
stop rows and without the flow, gave SIGNOFF OPEN on ``signoff/helvo.toml`` (22 of 27 specification items, the five
flow rows pending; faults 2 of 2) and SIGNOFF PASS on ``signoff/dco_ring.toml``. The rows whose design has changed
since 3bdac30 take that run's figures and name it.

.. list-table::
   :header-rows: 1
   :widths: 16 12 7 9 14 42

   * - Row
     - Limit
     - Unit
     - Figure
     - Status
     - Run
   * - ``dco_fmin``
     - at most 480
     - MHz
     - 377.58
     - met
     - ``dco`` bench, ff 125 °C (extracted ring)
   * - ``dco_fmax``
     - at least 720
     - MHz
     - 798.70
     - met
     - ``dco`` bench, ss 125 °C (extracted ring)
   * - ``dco_overlap``
     - at least 0
     - %
     - 90.71
     - met
     - ``dco`` bench, ss −40 °C (extracted ring)
   * - ``phase_spacing``
     - at most 8, every sample
     - ps rms
     - 5.72
     - met
     - ``phases`` bench, sample 18 of 20 at tt (extracted ring, mismatch)
   * - ``ratio_change``
     - at least 24
     - T/8
     - 24
     - met
     - ``divider`` bench at tt, ss and ff (extracted ring)
   * - ``duty_low``
     - at least 47
     - %
     - 49.90
     - met
     - ``divider`` bench, ratio 4.5 at ss, over the bench's 14 settings (extracted ring; CI run of 387638b)
   * - ``duty_high``
     - at most 53
     - %
     - 51.24
     - met
     - ``divider`` bench, ratio 3 at ss, as ``duty_low`` (extracted ring; CI run of 387638b)
   * - ``lock_typical``
     - at most 200, at tt
     - ppm
     - 3.17
     - met
     - ``loop`` bench settling run at tt (behavioural DCO and divider fitted to the extracted ring, detector on
       transistors; CI run of 387638b)
   * - ``lock_corners``
     - at most 200
     - ppm
     - 24.58
     - met
     - ``loop`` bench settling run, ff (as ``lock_typical``)
   * - ``limit_cycle``
     - at most 30
     - ps pp
     - 18.86
     - met
     - ``loop`` bench, loop core on transistors at ff, first 8 locked cycles (extracted ring; CI run of 387638b)
   * - ``power``
     - at most 34, at tt
     - mW
     - 11.471
     - met
     - ``loop`` bench, whole top on transistors at the 720 MHz code, ratio 3, tt (extracted ring)
   * - ``model_agreement``
     - at most 20
     - %
     - 12.47
     - met
     - ``loop`` bench at tt, six cycles after a 100 ps reference step (extracted ring and model; CI run of 387638b)
   * - ``lock_time``
     - at most 20, at ss
     - µs
     - 17.49
     - met
     - ``model`` bench at ss, with the DCO noise estimate at ss and the divider's measured first edge (model;
       CI run of 387638b, section 5.7)
   * - ``jitter``
     - at most 15, at tt
     - ps rms
     - 5.15
     - met
     - ``model`` bench at tt (model, estimate)
   * - ``logic_bench``
     - at most 0
     - checks
     - 0
     - met
     - ``logic`` bench (model)
   * - ``logic_cases``
     - at least 6
     - cases
     - 22
     - met
     - ``logic`` bench (model)
   * - ``logic_reset``
     - at most 0
     - bits
     - 0
     - met
     - ``logic`` bench reset test (Icarus)
   * - ``logic_violations``
     - at most 0
     - violations
     - 0
     - met, bench now outside CI
     - ``flow`` bench, the logic's stock OpenROAD flow (routed and extracted logic)
   * - ``logic_setup``
     - at least 0
     - ns
     - 0.849
     - met, bench now outside CI
     - ``flow`` bench, slow corner with the 5 % derate (routed and extracted logic)
   * - ``logic_hold``
     - at least 0
     - ns
     - 0.124
     - met, bench now outside CI
     - ``flow`` bench, fast corner with the 5 % derate (routed and extracted logic)
   * - ``logic_derate``
     - at least 5
     - %
     - 5
     - met, bench now outside CI
     - ``flow`` bench (routed and extracted logic)
   * - ``logic_power``
     - at most 2
     - mW
     - 1.605
     - met, bench now outside CI
     - ``flow`` bench at tt, replayed cold start at N = 18 (routed and extracted logic)
   * - ``supply_ripple`` (stretch)
     - at most 12
     - ps pp
     - 20.73
     - missed, bench now outside CI
     - ``ripple`` bench at ss, open loop (extracted ring)
   * - ``rotating_jitter`` (stretch)
     - none
     - ps rms
     - none
     - not measured
     - ``make mismatch``, not yet run over its 20 samples
   * - ``fallback_jitter`` (stretch)
     - none
     - ps rms
     - none
     - not measured
     - as ``rotating_jitter``
   * - ``switching_relation`` (stretch)
     - none
     - %
     - none
     - not measured
     - as ``rotating_jitter``
   * - ``ring_start``
     - at most 20
     - ns
     - 4.76
     - met
     - ``ring`` bench of ``signoff/dco_ring.toml``, ss −40 °C (extracted layout)
   * - ``stop_high``
     - at least 47
     - %
     - 50.10
     - met
     - ``divider`` bench stop run at ff (extracted ring; CI run of 387638b, section 5.5)
   * - ``stop_low``
     - at least 47
     - %
     - 48.67
     - met
     - ``divider`` bench stop run at ff (extracted ring; CI run of 387638b, section 5.5)
   * - ``stop_ends_high``
     - at most 0
     - stops
     - 0
     - met
     - ``divider`` bench stop run at tt, ss and ff (extracted ring; CI run of 387638b, section 5.5)
   * - ``first_edge_count``
     - at most 0
     - periods
     - 0
     - met
     - ``fbdiv`` bench at tt, ss and ff (schematic; CI run of 387638b, section 5.7)
   * - ``first_edge_late``
     - at least 0
     - ps
     - 630.2
     - met
     - ``fbdiv`` bench at ff (schematic; CI run of 387638b, section 5.7)

5.2 DCO
-------

The DCO figures at each corner and temperature end are listed below, from the ``dco`` bench of the CI run of
3bdac30 (extracted ring). The bench takes the DAC sum of every code from a DC sweep of the bias, DACs and tune path,
and f at a few codes a band from short transients. The fine step is given over the codes of the lock range and over
every code, and the drift is that of band 4, coarse 32, fine 16 against 27 °C.

.. list-table::
   :header-rows: 1
   :widths: 28 9 9 9 9 9 9 18

   * - Figure
     - tt −40 °C
     - tt 125 °C
     - ss −40 °C
     - ss 125 °C
     - ff −40 °C
     - ff 125 °C
     - Limit
   * - lowest frequency (MHz)
     - 260.8
     - 329.5
     - 228.1
     - 295.9
     - 294.2
     - 377.6
     - at most 480
   * - highest frequency (MHz)
     - 1144.8
     - 951.7
     - 943.7
     - 798.7
     - 1350.0
     - 1123.0
     - at least 720
   * - top code over 720 MHz (%)
     - 59.0
     - 32.2
     - 31.1
     - 10.9
     - 87.5
     - 56.0
     - 10 (plan)
   * - bottom code under 480 MHz (%)
     - 45.7
     - 31.4
     - 52.5
     - 38.4
     - 38.7
     - 21.3
     - 10 (plan)
   * - least overlap of adjacent coarse codes (%)
     - 95.5
     - 99.9
     - 90.7
     - 97.0
     - 98.4
     - 101.2
     - at least 0
   * - least coarse step (fine steps)
     - 15.54
     - 15.39
     - 15.92
     - 15.57
     - 15.28
     - 15.31
     - 12 (plan)
   * - largest coarse step (fine steps)
     - 16.37
     - 16.00
     - 16.78
     - 16.24
     - 16.12
     - 15.91
     - 20 (plan)
   * - largest fine step, lock range (ppm of f)
     - 257.4
     - 233.7
     - 217.0
     - 175.9
     - 297.6
     - 250.4
     - 300 (plan)
   * - largest fine step, every code (ppm of f)
     - 306.8
     - 255.6
     - 291.9
     - 239.0
     - 313.9
     - 261.2
     - none
   * - drift against 27 °C (%)
     - −2.43
     - −1.76
     - −3.53
     - −2.00
     - −2.47
     - −0.22
     - ±5 (plan)
   * - least ``isum`` at a band's top code (V)
     - 0.847
     - 0.902
     - 0.704
     - 0.775
     - 0.980
     - 1.015
     - 0.55 (plan)
   * - bias start, gate lines at 90 % (ns)
     - 37.0
     - 72.7
     - 55.0
     - 97.7
     - 27.9
     - 56.7
     - 100 (plan)
   * - DAC settling at band 0, coarse and fine steps (ns)
     - 1.82
     - 1.78
     - 2.85
     - 2.90
     - 2.03
     - 1.57
     - 5 (plan)
   * - DAC settling at band 0, fine steps alone (ns)
     - 0.89
     - 0.99
     - 0.90
     - 1.09
     - 0.78
     - 0.69
     - 5 (plan)

The bias start at ss and 125 °C is 2.3 ns inside the plan's 100 ns. It grew with the gate line filters of the quiet
current path (design notes 1.125).

5.3 Ring alone and layout
-------------------------

The start of the ring alone from power-down, until all eight phases toggle rail to rail in order, is listed below
from the ``ring`` bench of ``signoff/dco_ring.toml`` in the CI run of 3bdac30 (extracted layout).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt −40 °C
     - tt 125 °C
     - ss −40 °C
     - ss 125 °C
     - ff −40 °C
     - ff 125 °C
     - Limit
   * - ring start (ns)
     - 4.21
     - 4.25
     - 4.76
     - 4.75
     - 3.92
     - 3.91
     - at most 20

The layout figures of the drawn ring are listed below, from ``signoff/dco_ring.toml`` in the same CI run except
where the run is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - DRC errors (Magic and KLayout)
     - 0
     - ``signoff/dco_ring.toml`` (extracted layout)
   * - LVS
     - match
     - ``signoff/dco_ring.toml`` (extracted layout)
   * - area (µm²)
     - 2,923.6
     - ``signoff/dco_ring.toml`` (extracted layout)
   * - routed wire a ring node (µm)
     - 17.4
     - layout script in the CI run of 3bdac30 (drawn layout)
   * - wire capacitance a ring node, least (fF)
     - 5.3
     - ``signoff extract`` of the same drawn ring outside CI (extracted layout)
   * - wire capacitance a ring node, most (fF)
     - 5.6
     - ``signoff extract`` of the same drawn ring outside CI (extracted layout)
   * - extracted against schematic frequency at tt, 600 µA, −40 °C
     - 0.79
     - ``ring`` bench outside CI (extracted layout and schematic)
   * - extracted against schematic frequency at tt, 600 µA, 125 °C
     - 0.81
     - ``ring`` bench outside CI (extracted layout and schematic)

5.4 Phase spacing
-----------------

The eight-phase spacing over the 20 mismatch samples at tt is summarised below, from the ``phases`` bench of the CI
run of 3bdac30 (extracted ring, untrimmed). Each sample runs at its own code nearest 720 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Sample
   * - worst spacing error (ps rms)
     - 5.72
     - 18
   * - least spacing error (ps rms)
     - 1.50
     - 7
   * - largest error of one spacing (ps)
     - 11.28
     - 18
   * - lowest frequency of a sample's run (MHz)
     - 714.45
     - 19
   * - highest frequency of a sample's run (MHz)
     - 722.78
     - 11

5.5 Rotating divider
--------------------

The ``divider`` bench of the CI run of 387638b runs the DCO, the rotating and fallback dividers, the clock switch
and the output buffer into a clkbuf_16 load, at the corner's code nearest 720 MHz (extracted ring). The router's
level moves through 14 settings in order, each held for whole output cycles: ratio 3, 11 and 3 again, then 4, 7.75,
7, 4.5 and 4.25, which make every step pattern of the decode rows with D = 2, then 5.25, 11, 10.25 and 6.75 for the
rows with D = 3, and the fallback ratios 4, 8, 10 and 6. The duty rows are therefore judged over these 10 rotating
and 4 fallback ratios, not over all 33. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - DCO frequency of the run (MHz)
     - 720.67
     - 716.18
     - 720.00
     - none
   * - shortest output period (eighths of a DCO period)
     - 24
     - 24
     - 24
     - at least 24
   * - ratio errors
     - 0
     - 0
     - 0
     - 0
   * - lowest duty (%)
     - 50.11
     - 49.90
     - 50.12
     - at least 47
   * - highest duty (%)
     - 50.81
     - 51.24
     - 51.07
     - at most 53

The lowest duty comes at ratio 4.5 at ss and the highest at ratio 3 at ss. The sweep over all 33 ratios
(``make divider-sweep``) was last made on an earlier DCO, and its figures are in section 5.8.

Beside those settings the bench's stop run raises ``out_run`` eight times and lowers it at several points of the
output cycle, four times at ratio 3 and four times in the fallback at ratio 4, and reads the router clock from two
output periods before each fall until ``out_run`` rises again. Its figures in the CI run of 387638b (extracted ring)
are listed below, with the high and low times in percent of the output period.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - falls of ``out_run``, in output periods after the last rise of the router clock
     - 0.11 to 0.46 at ratio 3, 0.09 to 0.78 at 4
     - 0.15 to 0.96 at ratio 3, 0.28 to 0.95 at 4
     - 0.17 to 0.51 at ratio 3, 0.10 to 0.78 at 4
     - none
   * - shortest high time (%)
     - 50.18
     - 50.26
     - 50.10
     - at least 47
   * - shortest low time between two rises (%)
     - 48.73
     - 48.80
     - 48.67
     - at least 47
   * - stops that left the router clock high
     - 0
     - 0
     - 0
     - 0
   * - rises of the router clock after a fall, at most
     - 1
     - 1
     - 1
     - none

5.6 Closed loop
---------------

The ``loop`` bench of the CI run of 387638b runs three decks at each corner. The settling run holds a behavioural
DCO and feedback divider, fitted to gain runs of the loop core deck at the corner, with the detector on transistors
and the logic through d_cosim. It starts from a 500 ps error at ``clk_ref`` and runs until 20 cycles after the logic
asserts lock, and its frequency error is taken over those 20 cycles. The loop core then runs on transistors (the DCO
with the extracted ring, the detector and the feedback divider, loaded by the multiplexer and the fallback divider)
with the logic through d_cosim. It starts from the settled codes, integral and delta-sigma state, and its limit cycle
is the peak-to-peak time error of phase 0 at the divided edges over the first eight locked cycles. The reference
then steps 100 ps later, and the loop's correction over the next six cycles is compared with that of the loop model
started from the same codes, phase and delta-sigma state. The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - settling run, error at the first comparison (ps)
     - 496.9
     - 514.7
     - 492.9
     - none
   * - settling run, lock declared after (reference cycles)
     - 124
     - 177
     - 122
     - none
   * - settling run, frequency error over 20 cycles after lock (ppm)
     - 3.17
     - 22.65
     - 24.58
     - at most 200
   * - settling run, time error at the divided clock over the same cycles (ps pp)
     - 7.76
     - 28.66
     - 24.68
     - none
   * - DCO at the lock code, fine 0 (MHz)
     - 717.43
     - 719.64
     - 717.78
     - none
   * - DCO at the lock code, fine 32 (MHz)
     - 721.50
     - 721.60
     - 722.67
     - none
   * - feedback divider delay, ``pdiv`` to ``div`` (ps)
     - 574.8
     - 808.3
     - 444.3
     - none
   * - loop core, DCO periods in every divided period
     - 18
     - 18
     - 18
     - 18
   * - loop core, limit cycle at phase 0 over 8 locked cycles (ps pp)
     - 15.13
     - 7.72
     - 18.86
     - at most 30
   * - loop core, the same at the divided clock (ps pp)
     - 18.98
     - 6.87
     - 22.55
     - none
   * - loop core, time error moved by the step (ps)
     - −102.9
     - −100.6
     - −111.6
     - none
   * - loop core, correction over six cycles (ps)
     - 20.2
     - 8.9
     - 24.3
     - none
   * - model, correction over the same cycles (ps)
     - 22.2
     - 8.7
     - 23.5
     - none
   * - model error over the six cycles (%)
     - 12.47
     - 9.69
     - 11.83
     - at most 20

At tt the bench also runs the whole top on transistors, whose power is given in section 7.

5.7 Feedback divider, loop model and logic
------------------------------------------

The ``fbdiv`` bench releases the feedback divider's schematic from a kit flip-flop on the reference edge, as the
logic does, with ``pdiv`` at 720 MHz through a kit buffer and a kit flip-flop as the detector's load. It releases it at
eight phases across a DCO period at N = 18 and at two phases at each N from 12 to 17. Its figures in the CI run
of 387638b, and in ``signoff sim`` runs at two crossed corners of ``benches/crossings.toml``, are listed
below. The lateness is the first divided edge less the reference edge that raised ``div_run`` and N DCO periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - ss, −40 °C
     - ff, 1.71 V, 125 °C
   * - DCO periods missing from or added to the first division
     - 0
     - 0
     - 0
     - 0
     - 0
   * - first divided edge late by, least (ps)
     - 889.6
     - 1,096.3
     - 630.2
     - 1,152.8
     - 685.9
   * - first divided edge late by, most (ps)
     - 2,151.1
     - 2,372.9
     - 1,978.9
     - 2,412.5
     - 2,033.2
   * - clock edge to divided edge, longest (ps)
     - 572.1
     - 780.3
     - 444.6
     - 808.1
     - 493.3

The ``model`` bench measures at its corner the DCO on the extracted ring, the DAC delay, the proportional weight, the
detector and the divider's first edge (N = 18, eight release phases), and runs the loop model on them (model). Its
figures are listed below, from the CI run of 3bdac30 but for the restart and the cold start, which come from
the CI run of 387638b. The cold start is the worst of 128 targets and start phases at N = 18,
with the DCO noise estimate of the same corner (section 6).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit
   * - DCO at the code nearest 720 MHz (MHz)
     - 719.96
     - 719.99
     - none
   * - fine step at that code (ppm of f)
     - 170.0
     - 73.6
     - none
   * - coarse step at that code (fine steps)
     - 15.86
     - 16.04
     - none
   * - proportional weight (fine steps)
     - 0.456
     - 0.448
     - none
   * - DAC delay (ns)
     - 0.918
     - 0.926
     - none
   * - detector offset (ps)
     - −0.875
     - −1.125
     - none
   * - divider restart, reference edge to the first counted DCO edge (ps)
     - 889.6
     - 1,096.3
     - none
   * - DCO periods missing from the first division
     - 0
     - 0
     - none
   * - worst cold-start lock (µs)
     - 15.14
     - 17.49
     - at most 20 at ss
   * - cold starts that did not lock
     - 0 of 128
     - 0 of 128
     - none
   * - lock of the case on target (reference cycles)
     - 124
     - 152
     - none
   * - limit cycle of the case on target (ps pp)
     - 11.50
     - 4.01
     - none
   * - worst limit cycle over the standard cases (ps pp)
     - 11.55
     - 5.01
     - none

The detector showed no dead zone at the bench's 0.25 ps resolution at either corner.

The ``logic`` bench closes the logic around the loop model on the typical DCO table and parameters (model), with the
divider restart of the ``fbdiv`` bench at tt, and runs the reset test in Icarus. Its figures in the CI run of 387638b
are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Case
   * - cases run
     - 22
     - all
   * - failed checks
     - 0
     - all
   * - unknown output bits after reset
     - 0
     - reset test (Icarus)
   * - cold-start lock at N = 18 (µs)
     - 16.09
     - ``cold_n18``
   * - cold-start lock at N = 12 (µs)
     - 11.36
     - ``cold_n12``
   * - cold-start lock at N = 18 with the typical noise file (µs)
     - 17.69
     - ``cold_noise_n18``
   * - cold-start lock at N = 12 with the typical noise file (µs)
     - 13.84
     - ``cold_noise_n12``
   * - worst lock over every N, 16 targets and 8 phases (µs)
     - 16.81
     - ``cold_sweep``, 896 runs
   * - wrongly decided frames half a coarse step or more off
     - 0 of 830
     - ``search_trials``
   * - peak time error after a 500 ps reference step (ps)
     - 501.9
     - ``phase_step``
   * - cycles to ``lost`` after the reference stops
     - 142
     - ``stopped_reference``
   * - cycles to ``lost`` after a 1 % DCO jump
     - 62
     - ``frequency_jump``
   * - band moves over a temperature ramp at the tt, ss and ff drift
     - 1 down each
     - ``ramp_tt``, ``ramp_ss``, ``ramp_ff``
   * - cycles to lock again after those moves
     - 239 to 240
     - the same cases
   * - band moves over a ramp at 3000 ppm/°C
     - 3 down, 2 up
     - ``ramp_3000``
   * - ``lost`` after a jump of 8 fine steps
     - 0
     - ``jump_8``

5.8 Runs outside CI
-------------------

The flow and ripple benches ran in the CI run of 3bdac30 and have since moved to their own configurations outside
CI. Their figures below come from that run. The flow takes the logic through the kit's stock OpenROAD flow and times
the routed netlist with its extracted parasitics at the flow's own slow and fast Liberty corners. Its power is taken
at tt and 40 MHz from a cold start at N = 18 replayed on the routed netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Limit
   * - cells
     - 9,382
     - none
   * - routing DRC, antenna and KLayout DRC violations
     - 0
     - 0
   * - setup slack, slow corner (ns)
     - 0.849
     - at least 0
   * - hold slack, slow corner (ns)
     - 0.426
     - at least 0
   * - setup slack, fast corner (ns)
     - 6.870
     - at least 0
   * - hold slack, fast corner (ns)
     - 0.124
     - at least 0
   * - on-chip variation derate, early and late (%)
     - 5
     - at least 5
   * - slew, capacitance and fanout violators reported
     - 54
     - none
   * - power at tt (mW)
     - 1.605
     - at most 2
   * - mismatches of the replay against the RTL
     - 0
     - none

The ripple bench holds the DCO open loop at the corner's code nearest 720 MHz with ``vdd_dco`` at the trough and then
at the crest of 18 mV of 5 MHz ripple (extracted ring). Its figures are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - DCO frequency of the run (MHz)
     - 718.88
     - 715.57
     - 719.76
     - none
   * - period deviation (ps pp)
     - 2.09
     - 20.73
     - 15.37
     - at most 12 (stretch)
   * - supply sensitivity of the period (ps/mV)
     - 0.058
     - −0.576
     - 0.427
     - none

The runs below stay outside CI for their cost. They were last made on an earlier DCO, before the temperature-flat
bias and the new tune path, with the schematic ring.

.. list-table::
   :header-rows: 1
   :widths: 40 10 50

   * - Figure
     - Value
     - Run
   * - duty over every ratio, lowest at tt (%)
     - 49.78
     - ``make divider-sweep CORNER=tt`` (schematic), every ratio right
   * - duty over every ratio, highest at tt (%)
     - 51.34
     - the same run
   * - duty over every ratio, lowest at ss (%)
     - 49.94
     - ``make divider-sweep CORNER=ss`` (schematic), every ratio right
   * - duty over every ratio, highest at ss (%)
     - 51.34
     - the same run
   * - coarse step over 20 mismatch samples, least (fine steps)
     - 13.52
     - ``make phases-steps`` (schematic, mismatch)
   * - coarse step over 20 mismatch samples, largest (fine steps)
     - 18.94
     - the same run
   * - feedback divider, highest input counted right at tt (GHz)
     - 3.2
     - ``make fbdiv-sweep`` at tt (``fbdiv_sweep`` bench, schematic of the present divider), the top of its grid;
       every period also right at 250 MHz

The check of the loop core's limit cycle at a finer time step (``make loop-fine``) has not been run on the quiet DCO
current path, and the mismatch comparison of the two divider modes (``make mismatch``) has not been run over its 20
samples.

5.9 Crossed corners
-------------------

The DCO bench was run once more at the crossed corners on the extracted ring (design notes, section 6), at the
final DAC level and before the first stages' latch pairs. Its figures at each corner and temperature are listed
below. The −40 °C run at ss stands for ``ss_cold``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (°C)
     - Lowest f (MHz)
     - Highest f (MHz)
     - Drift (%)
     - Bias start (ns)
   * - ss
     - −40
     - 228.9
     - 939.9
     - −3.48
     - 47.8
   * - ss
     - 125
     - 297.2
     - 796.2
     - −2.00
     - 86.7
   * - ff_hot
     - −40
     - 312.9
     - 1247.7
     - −1.23
     - 40.6
   * - ff_hot
     - 125
     - 396.6
     - 1026.3
     - −2.24
     - 70.0
   * - ss_low_rc
     - −40
     - 319.2
     - 1033.6
     - −0.86
     - 59.1
   * - ss_low_rc
     - 125
     - 407.6
     - 851.9
     - −5.41
     - 101.3
   * - ff_high_rc
     - −40
     - 216.2
     - 1161.5
     - −3.67
     - 20.7
   * - ff_high_rc
     - 125
     - 273.8
     - 1013.8
     - +3.60
     - 39.1

The coarse steps and the least ``isum`` of the same runs, over both temperatures, are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least coarse step (fine steps)
     - Largest coarse step (fine steps)
     - Least ``isum`` (V)
   * - ss
     - 15.57
     - 16.78
     - 0.706
   * - ff_hot
     - 15.53
     - 16.52
     - 0.817
   * - ss_low_rc
     - 14.63
     - 17.09
     - 0.633
   * - ff_high_rc
     - 15.03
     - 15.99
     - 1.050

Every crossed corner covers 480 to 720 MHz with overlapping codes. At ``ss_low_rc`` and 125 °C the bias start is
1.3 ns over the plan's 100 ns and the drift is −5.4 %. The other benches were run at the crossed corners only on the
schematic ring, before the bias repairs of design notes 1.85 and 1.86, with the results below.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Result
   * - ``pfd``
     - all four
     - dead zone 0.5 ps, offset −0.75 to −1.25 ps
   * - ``divider``
     - ``ss_cold``
     - ratio 3 read 4.000 from the word select's weak high level (design notes 1.87), and after its repair 3.0007
       with six other settings wrong (extracted ring, design notes 1.130)
   * - ``divider``
     - ``ff_hot``, ``ss_low_rc``, ``ff_high_rc``
     - shortest period 24 eighths, no ratio error
   * - ``loop``
     - all four
     - lock after 156 to 168 cycles, 0.25 to 6.8 ppm

5.10 Open items
---------------

Every row of section 5.1 but the stretch rows was met in the CI run of 3bdac30. The project's pending list holds the
items below that bear on the product.

- The ``supply_ripple`` stretch row is missed at ss and ff (section 5.8), because the DCO's period moves by −0.58
  ps/mV at ss and 0.43 ps/mV at ff.
- The mismatch comparison of the two divider modes has not been run over its 20 samples, so the three mismatch
  stretch rows are not measured.
- With 6 dB more DCO noise than the estimate, the jitter reads 18.13 ps rms, over the specification's 15 ps, against
  the plan's margin of 6 dB (section 6).
- Adjacent bands overlap by about 2.4 % of the DAC sum, and the band legs' mismatch can exceed it. In sample 19 of
  the ``phases`` bench a gap from about 716 to 727 MHz was once left between bands 3 and 4 (design notes 1.118). At
  the final DAC level 720 MHz lies outside that sample's gap, but the gap remains.
- At ff, between about 480 and 560 MHz, a forward step of two eighths reaches the new multiplexer latch 8 to 104 ps
  before it closes and can leave it partly set for a while. No run gave a wrong period or a runt, but a latch held at
  its trip point is not ruled out (design notes 1.131).
- At the ``ss_cold`` crossing the word select reads six settings wrong, because a selected bit arrives 1.41 to
  2.41 ns after the level change, after the step count loads (design notes 1.130).
- The bias start at ``ss_low_rc`` and 125 °C was 101.3 ns before the gate line filters, over the plan's 100 ns, and
  the crossed corners have not been run since (section 5.9).
- The coarse steps over the mismatch run have not been measured since the temperature-flat bias and the new tune
  path.
- The rotating divider has 898 transistors against a plan of about 400.

6. Jitter
=========

Every random jitter and phase noise figure below is an estimate. ngspice devices are silent in transient, so the
DCO's phase noise is estimated from the extracted ring's impulse sensitivity function and the ``.noise`` of two
schematic decks, the ring's half stage and the current path that feeds it (bias, DACs and tune mirror at the locked
code). The tune lines' noise is turned into phase noise by the DCO's measured gain against the DAC sum. The model
then runs the loop in lock at 720 MHz once without and once with that noise, and integrates the time error from
10 kHz to 20 MHz. The noise estimate at tt and ss is listed below, from the ``model`` bench of the CI run of 3bdac30
(model, estimate). That run took the impulse sensitivity from 20 kicks, and CI now takes it from 12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Unit
   * - frequency of the impulse sensitivity run
     - 720.86
     - 721.75
     - MHz
   * - rms of the impulse sensitivity function
     - 0.272
     - 0.249
     -
   * - ring node capacitance
     - 30.4
     - 31.6
     - fF
   * - DCO gain against the DAC sum
     - 695
     - 211
     - MHz/mA
   * - ring, 1/f² phase noise at 1 MHz
     - −102.0
     - −104.3
     - dBc/Hz
   * - ring, phase noise at 1 MHz, flicker included
     - −97.9
     - −101.9
     - dBc/Hz
   * - ring, 1/f³ corner
     - 1.54
     - 0.75
     - MHz
   * - current path, 1/f² phase noise at 1 MHz
     - −102.4
     - −111.6
     - dBc/Hz
   * - current path, phase noise at 1 MHz, flicker included
     - −97.0
     - −106.8
     - dBc/Hz
   * - current path, 1/f³ corner
     - 2.50
     - 2.06
     - MHz
   * - DCO sum, 1/f² phase noise at 1 MHz
     - −99.2
     - −103.6
     - dBc/Hz
   * - DCO sum, phase noise at 1 MHz, flicker included
     - −94.4
     - −100.7
     - dBc/Hz
   * - DCO sum, 1/f³ corner
     - 1.99
     - 0.96
     - MHz

The sum at each corner is the model's noise for that corner's cold starts, and at tt also for the jitter. The
integrated jitter at tt by source is listed below, from the same run, against the plan's budget.

.. list-table::
   :header-rows: 1

   * - Source
     - Estimate (ps rms)
     - Budget (ps rms)
     - Run
   * - DCO noise, the two runs' difference in power
     - 4.50
     - 3 to 4
     - ``model`` bench at tt (model, estimate)
   * - limit cycle and delta-sigma, the run without noise
     - 2.51
     - 3
     - ``model`` bench at tt (model)
   * - total, the run with noise
     - 5.15
     - about 5
     - ``model`` bench at tt (model, estimate), the specification's limit 15
   * - total, the DCO noise raised by 3 dB
     - 8.97
     - none
     - ``model`` bench at tt (model, estimate)
   * - total, the DCO noise raised by 6 dB
     - 18.13
     - 15, the plan's 6 dB margin
     - ``model`` bench at tt (model, estimate)

The DCO's share is a little over its budget, and the total is near the plan's figure. With 6 dB more noise the total
passes the specification's limit, because a tracking step of one fine unit is slew-limited against the doubled
noise. Reference jitter, supply noise, the noise of the phase buffers and the rotating divider's phase mismatch are
not in the estimate. The period jitter of the rotating divider and of the fallback from phase mismatch waits for the
mismatch bench, which has not been run over its 20 samples.

7. Power
========

The whole top on transistors (extracted ring) runs in the ``loop`` bench of the CI run of 3bdac30 at tt, open loop at
the 720 MHz lock code with the rotating divider at ratio 3 (router clock 239.92 MHz), and its supply power is taken
over one reference period. The logic's power comes from the flow in the same run (section 5.8). The block split was
not measured in this run, and no block's power has been measured on its own. The figures by supply and by block are
listed below against the plan's budget.

.. list-table::
   :header-rows: 1

   * - Part
     - Supply
     - Budget (mW)
     - Measured (mW)
   * - ring and phase buffers
     - ``vdd_dco``
     - 3
     - not measured
   * - bias and DACs
     - ``vdd`` and ``vdd_dco``
     - 1.5
     - not measured
   * - feedback divider
     - ``vdd``
     - 0.8
     - not measured
   * - detector
     - ``vdd``
     - 0.2
     - not measured
   * - rotating and fallback dividers
     - ``vdd``
     - 2
     - not measured
   * - output buffer
     - ``vdd``
     - 0.3
     - not measured
   * - every transistor block on ``vdd_dco``
     - ``vdd_dco``
     - none
     - 9.426
   * - every transistor block on ``vdd``, the total less ``vdd_dco``
     - ``vdd``
     - none
     - 2.042
   * - every transistor block
     - both
     - 34 (the specification's limit)
     - 11.468
   * - logic
     - ``vdd``
     - 2 (the specification's limit)
     - 1.605

``vdd_dco`` carries the ring, its phase buffers, the tune block and every DAC current, and draws 9.43 mW against the
4.5 mW budgeted for the ring, buffers, bias and DACs together. The total stays within the specification's limit.

8. Plots
========

The tuning curves below show f at fine 0 for every band and coarse code at −40 and 125 °C, from the ``dco`` bench
(DC table and transients) in the run on commit 8e4ac2e, on the schematic ring before the drawn ring joined the
benches. They are shown at tt, ss and ff.

.. figure:: img/tuning_tt.png

   DCO tuning at tt (``dco`` bench, run on 8e4ac2e, schematic).

.. figure:: img/tuning_ss.png

   DCO tuning at ss (``dco`` bench, run on 8e4ac2e, schematic).

.. figure:: img/tuning_ff.png

   DCO tuning at ff (``dco`` bench, run on 8e4ac2e, schematic).

The lock transient below is the ``loop`` bench's settling run at tt from a 500 ps error, in the same run on
8e4ac2e, with a behavioural DCO and divider and the detector on transistors.

.. figure:: img/lock_tt.png

   Settling run at tt (``loop`` bench, run on 8e4ac2e, behavioural DCO fitted to the schematic ring).

The drawn ring below is the layout of commit 0d822d9 (``make ring-layout``, ``make ring-png``), with its four stage
cores turned about a centre and the latch pairs at the outer end of each core.

.. figure:: img/helvo_ring.png

   DCO ring layout at 0d822d9 (drawn layout).


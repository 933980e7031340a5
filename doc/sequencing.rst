Calibration and sequencing
==========================

The logic has three clock domains. The clk_ref domain runs from the reference
and never stops. It holds the register block, the sequencer, and the band
search's windows and binary search. The done domain runs on the TDC's done
output, which rises a fixed time after every comparison ends. It holds the
loop core (capture register, decode, PI filter, dither, word and ring
registers), the gain trim, the ring-step learning with the ring moves in
lock, and the lock detector. The clk_dig domain holds only the band search's
edge counter. Neither clk_dig nor done has an edge while hold is high.

Events cross from the done domain to clk_ref through two-flop synchronisers
(lock, done, the two end requests and the trim failure). Nothing crosses the
other way through a synchroniser. The sequencer sets the codes, search, keep,
calibrate and the ratio only while hold is high, so they are steady whenever
done or clk_dig has an edge, and those domains read them directly.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - File
     - Clock
     - Content
   * - loop core
     - rtl/loop_core.sv with rtl/tdc_decode.sv, rtl/loop_filter.sv, rtl/fine_dither.sv
     - done
     - capture register, decode, PI filter, dither, word and ring registers
   * - band search
     - rtl/band_search.sv
     - clk_dig, clk_ref
     - edge counter, count windows, binary search, interpolated fine word
   * - gain trim
     - rtl/gain_trim.sv
     - done
     - trim passes, every open-loop word, the shared divider, trimmed scale
   * - ring learning
     - rtl/ring_learning.sv
     - done
     - the done domain's order of steps, ring step, ring moves in lock
   * - lock detector
     - rtl/lock_detect.sv
     - done
     - settle and lock counts, loss of lock, sweep and lock window
   * - sequencer
     - rtl/pll_sequencer.sv
     - clk_ref
     - power, restart, standby, reruns, ratio changes
   * - registers
     - rtl/pll_registers.sv
     - clk_ref
     - control and ratio registers, read multiplexer
   * - divider
     - rtl/serial_divide.sv
     - done
     - constant times factor over divisor, a bit a cycle
   * - synchroniser
     - rtl/sync_bit.sv
     - any
     - two flops
   * - top
     - rtl/pll_logic.sv
     - all
     - reset synchronisers, event synchronisers, codes snapshot

The done domain's steps run in the order kept by the state machine of
ring_learning: wait for the first live edge, settle, trim, sweep, close,
settle and learn the ring step, finish, then track. The trim and the sweep
are sub-sequences of gain_trim and lock_detect that ring_learning starts and
that report back to it.

Release after hold
------------------

Hold clears the capture register and the count of done edges since the
release at once. The first done edge after a release loads the preset codes,
integrator, word and dither, unless keep is set, which leaves every state as
it was. The second edge changes nothing, because the capture register then
holds the first comparison after the release, which is dropped. From the
third edge the word follows the loop. While search is high every edge is a
preset edge, so the band search runs with the loop open.

Cold start
----------

Enable releases the header and waits 0.5 us for vdco. The band search starts
from seven stages and counts clk_dig edges over 64 reference cycles against a
target of 64. It tries seven, then five, then three stages at six rings,
keeps the first stage count that reaches the target, and then
binary-searches the ring count. The counts are 8 bits wide, since clk_dig
stays under 100 MHz, and the counter stops outside the search. The fine word
is preset between the two ring counts around the target in proportion to
their counts, with a guessed ring step of 116 LSB. The proportion is taken to
1/64 by a short restoring division in the band search itself.

Every search ends with a restart. Hold rises, and the next reference edge
releases the ring, the divider and the PFD together, so the loop closes from
a known phase. The loop settles in the fast gear with the untrimmed scale.

Gains and gears
---------------

The gains come from a scale of mantissa m and exponent e,
Kp = (1 + m/8) · 2^-e LSB per TDC step, applied by shifts and adds. The
untrimmed scale is m = 4, e = 5 (Kp = 0.047), and every calibrating restart
loads it. The loop core's integral shifts are 6 in tracking and 5 in the
fast gear, so the tracking gear has KI = Kp/64 and the fast gear 2 Kp and
2 Kp/32.

These integral gains are twice those of the plan (Kp/128 and 2 Kp/64). With
the plan's tracking integral the phase lagged the logic bench's warming ramp
(0.2 C/us at -0.17 %/C) by about 4.3 steps, and lock was high with the phase
at 200 ps. With the plan's fast gear a ring move or a restart with a wrong
guessed step took so long to pull in that cold starts at G = 2.4 and 3 and at
the slow corner at N = 8 went past 25 us. The direct design with KI = Kp/64
puts Kp·G0 at 0.159 for 2.0 MHz and 0.67 dB, with 1.38 to 2.79 MHz, under
0.84 dB and a damping of at least 1.54 over a trim error of ±25%
(model/loop_design.py at its defaults).

The fast gear serves acquisition, where the coarse count replaces the fine
error while it is valid (64 steps a DCO period), and the boost after a ring
move in lock, which uses the fine error only.

Gain trim
---------

Each pass starts from a settled loop, opens it, freezes the word averaged
over 64 cycles, reads the drift over 16 cycles, parks the phase between 5.5
and 6.5 steps on the side that the step moves away from, ramps the word up
and reads the fall of the TDC code over 16 cycles, and then does the same
downwards from the other side. A word commanded on one done edge is loaded on
the next, reaches the DCO partway through the comparison after that, and the
logic reads that comparison one edge later again. Every reading therefore
starts two edges after its command, so that the 16 periods between the two
readings all ran on the new word. A window counted from the command would
read G low by about 8%.

The first step is 3/16 LSB. A pass in which a ramp reached an end is repeated
with three quarters of its step (three repeats at most, which do not count as
passes). Each later pass scales the step so that a ramp crosses about 10
steps, and the trim stops at the first pass whose ramps cross 8 to 14 steps.
A fourth pass outside that window, or a step beyond 5 LSB, is a calibration
failure.

The sum of the two ramps less the drift is 4 · G · step half steps. The
shared divider forms G = 1024 · sum / step (register 6) and then the tracking
Kp = 2606 · step / sum in 1/4096 LSB, which is 0.159/G. A leading-one search
turns that into the nearest scale, and the scale is loaded while the loop is
still open for the sweep.

Lock window
-----------

Lock means a phase within 150 ps whenever it is high. The window in steps
follows the TDC step measured against the DCO period T, which in lock is
exactly 1/(N · 50 MHz).

The loop stays open for one sweep after the trim's last pass. The ramp-down
word carries the phase past the late end of the fine line, and the ramp-up
word then carries it back across the 16 steps of the line and out on the
early side until the coarse count turns non-zero. The three samples up to the
first comparison that sees the ramp-up word must still be late and
saturated, so that the line is timed on that word alone. With line and run
the two cycle counts, and g the dither's phase swing taken as 1.25 times the
trimmed G, the period is at least P = 8 − g + (16 − g)·run/line steps. Lock
then counts codes below k = 3·N·P/400 steps, rounded down and at most 7.

A window of zero is a calibration failure, and so is a sweep that finds no
coarse count within 511 cycles. The window and P are kept through standby and
through reruns that keep the trim, and every calibrating restart clears them.

Ring-step learning and ring moves
---------------------------------

After the sweep the logic settles, moves to the neighbouring ring count on
the side where the code stays inside 0 to 255, settles again, and takes the
ring step S as the difference of the two settled integrators. It keeps the
ring count whose word lies nearer 128. Where the neighbour cannot settle
within 255 cycles or runs the word to an end, it goes back with a shift that
restores the integrator settled before the move, whatever the guess was, and
keeps the guessed step.

In lock, a word further than H = S/2 + 16 LSB from 128 moves one ring towards
the centre. The ring code and the word that carries the integrator's shift
load on the same done edge, so they reach the DCO together. The logic keeps
the step of the pair of ring counts crossed last, with that pair and its
lower ring's word. A move across the same pair uses that step less 1/32 of
the word's rise since (3/32 at three stages), and a move across the next
pair uses it less or plus 1/32. The step for a move is formed a done edge
ahead of it. The fast gear runs until the loop settles after a move, and
that settled move refines S. Lock stays declared through a move.

Lock, loss of lock and reruns
-----------------------------

Lock is declared when the TDC count has stayed below the lock window for 32
consecutive cycles, and never before the window is measured. Lock is lost
when the coarse count is non-zero for 4 consecutive cycles or the word sits
at 0 or 255 for 4 cycles. A word at either end reruns the band search from
the present codes one ring towards that end, keeping the trim. Where that
ring count would pass six or one, the whole search reruns, followed by the
trim. A ratio write in lock holds the divider, loads the ratio on a reference
edge and reruns the whole search and the trim.

Standby and wake
----------------

A standby request is taken in the locked and resume states. It sets keep,
raises hold and then sleep. On wake the sequencer lowers sleep, waits 0.5 us
for vdco and lowers hold. The next reference edge releases everything, the
first edge keeps every state, the first sample is dropped, and the loop
resumes in the fast gear until lock.

Sequencer states
----------------

The state is readable in status bits 7 to 4.

.. list-table::
   :header-rows: 1

   * - Code
     - State
     - Code
     - State
   * - 0
     - off
     - 7
     - standby
   * - 1
     - power (vdco wait)
     - 8
     - sleep
   * - 2
     - search
     - 9
     - wake
   * - 3
     - restart
     - 10
     - resume
   * - 4
     - calibrate
     - 11
     - ratio change
   * - 5
     - locked
     - 12
     - fail
   * - 6
     - rerun
     -
     -

Size and timing
---------------

The table gives each block mapped to the kit's typical Liberty by Yosys
(synth -flatten with the block as top, dfflibmap, abc, stat -liberty), as
``make logic-cells`` prints it. The loop core includes its decode, filter and
dither, and the gain trim includes the shared divider.

.. list-table::
   :header-rows: 1

   * - Block
     - Cells
     - Flops
     - Area (um2)
   * - loop_core
     - 949
     - 73
     - 12,113
   * - band_search
     - 850
     - 117
     - 12,932
   * - gain_trim (with serial_divide, 401)
     - 1,268
     - 144
     - 17,988
   * - ring_learning
     - 1,217
     - 116
     - 16,290
   * - lock_detect
     - 887
     - 111
     - 12,969
   * - pll_sequencer
     - 248
     - 32
     - 3,627
   * - pll_registers
     - 108
     - 7
     - 1,363
   * - pll_logic
     - 5,482
     - 633
     - 77,829

In a 5 us window of lock in a typical cold start in the harness, only the
decode, the filter, the dither, the codes snapshot and the synchronisers
toggled. The lock counters sit at their ends, the timers, the trim, the sweep
and the band search's counter stand still, and every calibration register
holds by its enable.

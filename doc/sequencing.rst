Calibration and sequencing
==========================

The logic (rtl/pll_logic.sv) has three clock domains. The clk_ref domain
(rtl/pll_sequencer.sv, rtl/pll_registers.sv) runs from the reference and never
stops. It holds the register block and the sequencer, which drives sleep,
hold and the divider ratio. The done domain (rtl/pll_calibration.sv around
rtl/loop_core.sv) runs on the TDC's done output, which rises a fixed time
after every comparison ends, as the capture strobe closes. It holds the TDC
decode, the PI filter, the dither, the fine word register, the gain trim,
ring-step learning, ring moves and lock detection, so every TDC result is
used a fixed time after its comparison, whatever its sign. The clk_dig domain
holds only the band search's edge counter. Neither clk_dig nor done has an
edge while hold is high, so the sequencer never waits for one then. Control
crosses through two-flop synchronisers, and the read-only registers are
copies taken in the done domain every 16 comparisons.

Cold start
----------

Enable releases the header and waits 0.5 us for vdco. The band search starts
from seven stages and counts clk_dig edges over 64 reference cycles against a
target of 64 (ratio times 64 DCO edges). It tries seven, then five, then three
stages at six rings, keeps the first stage count that reaches the target, and
then binary-searches the ring count for the setting whose mid-code count lies
nearest the target. The fine word is then preset by interpolation between the
two ring counts' counts, with a guessed ring step of 116 LSB.

Every search ends with a restart. Hold rises, and the next reference edge
releases the ring, the divider and the PFD together, so the loop closes from
a known phase. The first TDC sample after every release is dropped. The loop
settles in the acquisition gear, whose gains are sized for a plant gain of
4.4 (Kp·G = 0.45 there), with an integral damped at G = 1.

Gain trim
---------

Each pass starts from a settled loop, opens it, freezes the word averaged
over 64 cycles, and parks the phase between 5.5 and 6.5 steps on the side
that the step moves away from. The park holds the frozen word once the phase
is inside that window, so that the loop's one cycle of latency does not carry
the phase past it. The pass reads the drift over 16 reference cycles with no
step, ramps the word up and reads the fall of the TDC code, then does the
same downwards from the other side, and averages the two ramps less the
drift. The first step is 3/16 LSB. A pass in which a ramp reached an end is
repeated with three quarters of its step (three repeats at most, which do
not count as passes). Each later pass scales the step so that a ramp crosses
about 10 steps, and the trim stops at the first pass whose ramps cross 8 to
14 steps. A fourth pass outside that window, or a step beyond 5 LSB, is a
calibration failure, which raises cal_fail and keeps lock low.

The window is wider than the plan's 10 to 14 steps because a step of 1/16
LSB held for 16 cycles moves the phase by G steps, so at G = 3 the
neighbouring steps of 3/16 and 4/16 LSB give ramps of 9 and 12 steps, and the
longer one meets an end. A ramp of 8 steps still reads G within 6%. Both gain sets
are then scaled from the measured G, the tracking set to Kp·G = 0.200 and
KI·G = 0.00238, the acquisition set to Kp·G = 0.3 and KI·G = 0.0282.

Lock window
-----------

Lock means a phase within 150 ps whenever it is high. A thermometer count c
covers phases up to c + 1 steps, and the step changes about twofold over
corners, so the window in steps is set from the TDC step measured against
the DCO period T, which in lock is exactly 1/(N · 50 MHz).

The loop stays open for one sweep after the trim's last pass. The ramp-down
word carries the phase past the late end of the fine line, and the ramp-up
word then carries it back across the 16 steps of the line and out on the
early side until the coarse count turns non-zero. The cycles spent on the
line give the sweep's slope, and the cycles beyond it the distance. On the
early side the first coarse count comes at T less the divider's delay, so
the distance is less than T. Every other term is bounded the same way. The
line is timed from the last late to the first early saturated sample, two
cycles are left out of the run because the count can be read a cycle late,
and the dither's phase swing is taken as 1.25 times the trimmed G (g, in
steps). With line and run the two cycle counts, the period is at least
P = 8 − g + (16 − g)·run/line steps. Lock then counts codes below
k = 3·N·P/400 steps, rounded down and at most 7. Because the step is at most
T/P = 20 ns/(N·P), k steps span at most 150 ps.

A window of zero is a calibration failure, and so is a sweep that finds no
coarse count within 511 cycles. The window and P are kept through standby
and through reruns that keep the trim, and every calibrating restart clears
them. Register 8 holds both.

On the model fitted at each corner (model harness, N = 8 to 12) the sweep
takes 1.4 to 3.0 us at the slow corner, 1.8 to 2.9 us at typical and 2.2 to
4.8 us at the fast corner, the longest at N = 8. It sets 2 steps (90 ps) at
the slow corner, 3 steps (94 ps) at typical and 4 steps (92 ps) at the fast
corner. The fast corner's steady phase in the loop bench's settling run,
77.7 ps or count 3 (CI run, schematic TDC), lies inside its window.

Ring-step learning and ring moves
---------------------------------

After the trim the logic moves to the neighbouring ring count on the side
where the code stays inside 0 to 255, lets the acquisition gear settle, and
takes the ring step S as the difference of the two settled integrators. It
keeps the ring count whose word lies nearer 128. Where the neighbour cannot
reach the target the guessed step is kept and the first ring move in lock
measures it.

In lock, a word further than H = S/2 + 16 LSB from 128 moves one ring
towards the centre and shifts the integrator in the same cycle by the step of
the pair of ring counts that it crosses. The 16 LSB of hysteresis keep a word
between two ring counts from moving back and forth. Every settled move, in
learning and in lock, records the step of the pair it crossed and the lower
ring's word where it was taken, and lock stays declared.

The step of a pair is not S everywhere. On the DCO's fitted lines it falls by
about 1/32 from each pair to the next and by 1/32 of the word's rise at five
and seven stages (3/32 at three stages), at every corner, while a move in
lock absorbs an error of only about 2 LSB. The shift for a pair that was
measured is its own step less that slope times the word's rise since; for a
pair not yet crossed it is the neighbouring pair's step less or plus 1/32.
Until the loop settles after a move the tracking gains run three times faster
(Kp·3, KI·9, the same damping), which halves the phase excursion of a given
step error.

Lock, loss of lock and reruns
-----------------------------

Lock is declared when the TDC count has stayed below the lock window for 32
consecutive cycles, so that the phase has stayed within 150 ps, and never
before the window is measured. Once declared, lock does not drop when the
phase leaves the window, as it can in a ring move, and the logic bench checks
that the phase stays within 150 ps whenever lock is high. Lock is lost when
the coarse count is non-zero for 4 consecutive cycles or the word sits at 0 or
255 for 4 cycles. A word at either end reruns the band search from the present
codes one ring towards that end, keeping the trim. Where that ring count would
pass six or one, the whole search reruns with the stage count, followed by the
trim. A ratio write in lock holds the divider, loads the ratio on a reference
edge and reruns the whole search and the trim.

Standby and wake
----------------

A standby request is taken in the locked and resume states and waits in any
other. It freezes the PI state and the codes, raises hold and then sleep. Hold
stops the ring, holds the divider and keeps the PFD in reset. Wake lowers
sleep, waits 0.5 us for vdco, restores the codes and lowers hold. The next
reference edge releases everything, the first sample is dropped, and the loop
resumes in the acquisition gear until lock, then in the tracking gear.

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
     - 13
     - interpolate

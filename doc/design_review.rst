Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could
show with a failing case. A second reading of the plan and the specification
added five cases on calibration and sequencing (R9 to R13). The table keeps
each case, its severity, the fix, and the test or run that covers it. Where
the covering part is not built yet the entry says "pending" and names that
part. Every pending entry also stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At the fast corner (400 MHz, 7 stages, 15 ps TDC step) the plant gain
       G is about 2. Untrimmed acquisition gains of 3 times Kp and 16 times KI
       give Kp·G = 1.7, so the loop limit-cycles at 11 to 22 steps and never
       meets the lock gate.
     - serious
     - Acquisition gains are sized for G = 2.4 (Kp·G = 0.45) until the trim,
       and both gear sets are scaled by the trim.
     - Acquisition words in rtl/loop_core.sv and the gain design in
       model/loop_design.py. Pending: logic bench cold start at G = 0.3 and
       2.4, and the cold_start row at every corner.
   * - R2
     - Parked at e = -7.5 and stepping the fine word up, the ramp reads zero.
       A fixed step fits only a 1.9:1 spread of G against 0.3 to 2.4, and a
       one-sided ramp carries the frozen integrator's error.
     - serious
     - Park at the end that the step moves away from, ramp both ways and
       average, and size later passes for a ramp of 10 to 14 steps.
     - Pending: gain trim, logic bench trim at G = 0.3, 0.65 and 2.4, and the
       bandwidth and peaking rows.
   * - R3
     - With a 15 ps step the linear range is 120 ps while 2% of drift moves
       the phase 400 ps a cycle, so saturated stepping takes 4 to 11 us to
       relock at the fast corner.
     - serious
     - A 5-bit coarse count of DCO periods in the TDC, and a restart of ring,
       divider and PFD together on a reference edge.
     - Coarse counter in spice/tdc.sp and its decode in rtl/tdc_decode.sv,
       exercised by the tdc bench. Pending: relock row and logic bench relock
       case.
   * - R4
     - With the divider held, a reference edge sets the PFD's reference flop
       during standby. On wake the first divided edge pairs with that stale
       edge, every cycle reads the wrong sign, and relock takes 6.5 to 7.5 us.
     - serious
     - The PFD is held in reset with hold and released by the same reference
       edge that restarts the ring and the divider, and the logic drops the
       first TDC sample.
     - The holdrelease bench (row hold_release in signoff/pll.toml), on
       transistors at the typical corner, both signs. Pending: the same bench
       at slow and fast, and the relock row in the model.
   * - R5
     - A corner 3% slow at N = 12 leaves the fine word at 37 after the band
       search. Twenty degrees colder the relock overshoot reaches code 0, the
       search reruns and relock takes about 6.5 us.
     - serious
     - Fine span of 1.5 rings, 64-cycle count windows and re-centring after
       the search.
     - dco bench rows fine_span and overlap. Pending: re-centring and the
       model relock with the fine word at 64 and 191.
   * - R6
     - A ratio change from 12 to 8 at the fast corner moves G from 1.22 to
       1.83, and the stale trim takes the bandwidth to 5.8 MHz.
     - major
     - Ratio writes go through the sequencer, and a ratio or stage-count
       change reruns the band search and the trim.
     - Pending: sequencer and register block, logic bench ratio-change case.
   * - R7
     - A TSPC flop drives its output only while stop is high. At the slow
       corner a weak pull-up needs about 230 ps to reach half swing on a
       30 fF route, so the logic can read a stale or mixed code.
     - major
     - A static latch on every TDC output, sized for the route, and the tdc
       bench loads the outputs with the route and a logic input.
     - tdc bench figure settle_ns (row tdc_settle, typical corner, pending
       at 1.07 ns against 1 ns), and the loop bench, whose
       TDC outputs carry the same load.
   * - R8
     - About 950 PSP devices over 1.5 us at 200 steps a DCO period take 30
       minutes a corner, beyond the run-time rule.
     - major
     - 100 steps a DCO period in the loop bench, with one recorded
       comparison at 200 steps. The loop bench fits only the operating
       setting.
     - The loop bench's own cost, printed in its log: 54 ms a time point and
       65 minutes for the typical deck with KLU. Pending: the recorded comparison at
       200 steps, and the two-run form for slow and fast.
   * - R9
     - One ring is about 170 LSB while the re-centring window 64 to 191 is
       128 codes wide. A typical part at 550 MHz needs code 211 on five rings,
       which re-centres to 41 on six, which re-centres back, for as long as
       the loop is locked.
     - major
     - A ring is moved only when the fine word lies further from 128 than
       half the LSBs per ring plus 10 codes of hysteresis.
     - Pending: re-centring (rule in the calibration and sequencing notes),
       logic bench case at 450 and 550 MHz.
   * - R10
     - In lock at 600 MHz, a ring change shifts the fine word by recorded LSBs
       per ring that are only good to one count of the 64-cycle window, about
       16 LSB. The DCO is then 1.6% off, the phase moves 310 ps in the first
       cycle and lock stays asserted.
     - serious
     - Re-centre only before lock is declared. In lock leave the rings alone
       until the fine word reaches an end, then drop lock, search and
       reacquire.
     - Pending: re-centring and lock detection, logic bench case with a ring
       change forced by drift.
   * - R11
     - The divider runs freely during the band search, so the loop closes at a
       random phase. At the fast corner a reference 18 ns ahead asks the
       proportional path for 250 LSB, the word clips and a correct ring count
       is abandoned.
     - serious
     - After every band search the ring, divider and PFD restart together
       through hold on a reference edge, as on wake.
     - Pending: band search, cold-start row over several starting phases.
   * - R12
     - A slow part at -40 C keeps six rings at five stages for 600 MHz.
       Warming to 125 C lowers the frequency by about 99 MHz, the word
       reaches 255 near 87 C, and there is no seventh ring to move to.
     - serious
     - A required ring count below one or above six reruns the full search,
       stage count included, and then the trim.
     - Pending: band search, logic bench drift case at the edge of the ring
       range.
   * - R13
     - A first trim pass sized for G = 2.4 crosses 3.25 steps at G = 0.65 and
       1.5 steps at G = 0.3. The quantised reading scales the second pass to
       9, 9.75 or 18 steps, outside the 10 to 14-step window, and a healthy
       part fails calibration.
     - major
     - The scaling is repeated for up to four passes, and failure is reported
       only if the last pass is outside the window.
     - Pending: gain trim, logic bench trim over G = 0.3 to 2.4 at several
       starting phases.

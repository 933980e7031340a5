Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it and reported only faults that they could
show with a failing case. A second reading of the plan and the specification
added five cases on calibration and sequencing (R9 to R13). The sequencing
was then revised, and a review of the revised sequencing against the first
cut's measured DCO tables added R14 to R17. A review of the closed loop on
transistors at every corner added R18 to R22, a review of the loop at its
real latency added R23 to R26, and a review of the TDC's capture path added
R27 and R28. R14 replaced the first fix of R10,
and R9 with R14 replaced the re-centring window of R5. The table keeps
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
     - Acquisition words sized for G = 4.4 in model/loop_design.py. Logic
       bench cold starts at G = 0.3, 0.65, 2.4 and 3 pass (G = 1.5 fails in
       the trim and is listed). The cold_start row is pending at slow and
       fast.
   * - R2
     - Parked at e = -7.5 and stepping the fine word up, the ramp reads zero.
       A fixed step fits only a 1.9:1 spread of G against 0.3 to 2.4, and a
       one-sided ramp carries the frozen integrator's error.
     - serious
     - Park at the end that the step moves away from, ramp both ways and
       average, and size later passes for a ramp of 10 to 14 steps.
     - Logic bench cold starts compare the trim's G with the parameter set's
       (within 15%), and the bandwidth and peaking rows of the model bench
       at every corner.
   * - R3
     - With a 15 ps step the linear range is 120 ps while 2% of drift moves
       the phase 400 ps a cycle, so saturated stepping takes 4 to 11 us to
       relock at the fast corner.
     - serious
     - A 5-bit coarse count of DCO periods in the TDC, and a restart of ring,
       divider and PFD together on a reference edge.
     - Coarse counter in spice/tdc.sp and its decode in rtl/tdc_decode.sv,
       exercised by the tdc bench, the relock row of the model bench at every
       corner and the logic bench's standby cases.
   * - R4
     - With the divider held, a reference edge sets the PFD's reference flop
       during standby. On wake the first divided edge pairs with that stale
       edge, every cycle reads the wrong sign, and relock takes 6.5 to 7.5 us.
     - serious
     - The PFD is held in reset with hold and released by the same reference
       edge that restarts the ring and the divider, and the logic drops the
       first TDC sample.
     - The holdrelease bench (row hold_release in signoff/pll.toml), on
       transistors at the typical corner, both signs, and the relock row of
       the model bench at every corner.
   * - R5
     - A corner 3% slow at N = 12 leaves the fine word at 37 after the band
       search. Twenty degrees colder the relock overshoot reaches code 0, the
       search reruns and relock takes about 6.5 us.
     - serious
     - Fine span of 1.5 rings and 64-cycle count windows. The re-centring
       window of the first fix was replaced by ring moves with hysteresis
       (R9, R14).
     - dco bench rows fine_span and overlap, the logic bench standby case
       with the fine word near either threshold, and the relock row.
   * - R6
     - A ratio change from 12 to 8 at the fast corner moves G from 1.22 to
       1.83, and the stale trim takes the bandwidth to 5.8 MHz.
     - major
     - Ratio writes go through the sequencer, and a ratio or stage-count
       change reruns the band search and the trim.
     - Logic bench cases changing the ratio from 12 to 8 and from 8 to 12 in
       lock.
   * - R7
     - A TSPC flop drives its output only while stop is high. At the slow
       corner a weak pull-up needs about 230 ps to reach half swing on a
       30 fF route, so the logic can read a stale or mixed code.
     - major
     - A static latch on every TDC output, sized for the route, and the tdc
       bench loads the outputs with the route and a logic input.
     - tdc bench figure settle_ns (row tdc_settle at every corner, 0.640,
       0.887 and 0.412 ns at typical, slow and fast), and the loop bench, whose
       TDC outputs carry the same load.
   * - R8
     - About 950 PSP devices over 1.5 us at 200 steps a DCO period take 30
       minutes a corner, beyond the run-time rule.
     - major
     - 100 steps a DCO period in the loop bench, with one recorded
       comparison at 200 steps. The loop bench fits only the operating
       setting.
     - The loop bench's own cost, printed in its log: 54 ms a time point and
       65 minutes for the typical deck with KLU, and the two-run form at slow
       and fast (about an hour a corner). Pending: the recorded comparison at
       200 steps.
   * - R9
     - One ring is about 130 to 170 LSB while a re-centring window of 64 to
       191 is 128 codes wide. A typical part at 550 MHz needs code 211 on five
       rings, which re-centres to 41 on six, which re-centres back, for as
       long as the loop is locked.
     - serious
     - A ring is moved only when the fine word lies further than
       H = S/2 + 16 from 128, with S the learned ring step in LSB.
     - Logic bench case at 550 MHz (ratio 11, typical parameters): at most
       one ring move after lock and the code settled.
   * - R10
     - A ring step known only from 64-cycle counts is off by 16 LSB or more,
       so a ring move in lock steps the frequency by 1.6% and the phase by
       310 ps in the first cycle.
     - serious
     - The first fix (no ring moves in lock) was replaced by the learned ring
       step of R14. On the DCO's fitted lines the step differs by 3 to 4%
       from pair to pair and with the word, so each move shifts the
       integrator by the step of the pair it crosses, measured or predicted
       from its neighbour, and runs the tracking gains three times faster
       until the loop settles.
     - Logic bench warming, cooling and warming-and-cooling cases on the
       typical fitted lines at the fast corner's drift: phase inside 150 ps
       through every ring move (worst 115 ps, model).
   * - R11
     - The divider runs freely during the band search, so the loop closes at a
       random phase. At the fast corner a reference 18 ns ahead asks the
       proportional path for 250 LSB, the word clips and a correct ring count
       is abandoned.
     - serious
     - Every band search ends with a restart through hold on a reference
       edge, and the first TDC sample after the release is dropped.
     - Logic bench cold starts at every plant gain from several starting
       phases, and the cold_start row at every corner.
   * - R12
     - A slow part at -40 C keeps six rings at five stages for 600 MHz.
       Warming to 125 C lowers the frequency by about 99 MHz, the word
       reaches 255 near 87 C, and there is no seventh ring to move to.
     - serious
     - A ring count that would pass six or one reruns the whole search,
       stage count included, and then the trim.
     - Logic bench case with the rings running out at six (a part 20% slow
       warming from -65 C at 0.2 C/us, held at its temperature from the loss
       of lock, as a real die warming at about 1 C/ms is over the 20 us of
       the rerun): five to three stages, relocked 18.9 us after the search
       began (model).
   * - R13
     - A first trim pass sized for G = 2.4 crosses 3.25 steps at G = 0.65 and
       1.5 steps at G = 0.3. The quantised reading scales the second pass to
       9, 9.75 or 18 steps, outside the 10 to 14-step window, and a healthy
       part fails calibration.
     - serious
     - Up to four passes, each scaled from the last reading, and failure
       only when the fourth is outside the window.
     - Logic bench cold starts at G from 0.3 to 3 over several starting
       phases, with the trim's G compared with the parameter set's (within
       5%, model). The park now holds the phase inside its window and the
       window is 8 to 14 steps.
   * - R14
     - With no ring moves in lock, a typical part at N = 10 on seven stages
       and five rings sits near code 189. At 0.51 MHz an LSB its 66 codes of
       room are gone after 67 C of heating, and the band search that follows
       runs the clock up to 12.6% fast while the tiles are clocked.
     - serious
     - Rings move in lock by the learned step S, good to 0.25 LSB and refined
       after each move. The fine range is at least 2.2 of each setting's own
       ring steps, so that learning always reaches a neighbour.
     - Logic bench warming and cooling case at -0.17 %/C, and the dco
       bench's fine_ratio row at every corner.
   * - R15
     - At G = 2.4 with a 4-cycle ramp and 1.4 LSB of frozen-integrator
       error, the up ramp clips at 15 steps and the down ramp reverses. The
       average reads G 45% low and the gains come out 1.8 times high (5.6 to
       6.1 MHz of bandwidth).
     - serious
     - A zero-step window's drift is subtracted from both ramps, a pass whose
       ramp reached an end is repeated with a smaller step, and G times ramp
       length times integrator error stays under one step.
     - Logic bench cold start at G = 3, and the bandwidth row at every
       corner.
   * - R16
     - After a wake 20 C colder the DCO is 2% fast, and from the second cycle
       the divided clock leads by more than 0.67 ns, so clk_dig reads the
       previous comparison. When the reference leads, the counter also counts
       the DCO edge that made the divided edge, so 0.3 ns reads as 1.67 ns.
     - major
     - A capture register takes each finished result on a strobe from the end
       of the comparison, and the strobe's done edge clocks the loop, so every
       result is used a fixed time after its comparison. The counter ignores
       the edge that made the divided edge.
     - Counter: the count clock is delayed past the divider and PFD path, and
       the tdc bench checks 0.3, 1.0 and 2.5 ns of both signs with the real
       divider at every corner. Capture: the tdc bench reads every comparison
       just before and after its done edge, out to a lead of 8.5 DCO periods
       and a reference lead of 21.5, and counts a second strobe or done edge
       or an unsettled result as a code error (row tdc_codes). The gain
       design takes the update from the done edge, and the logic bench
       (model) and the relock row run with the done delay measured by the tdc
       bench. The loop and model benches meet the lock, locked-run,
       cold-start and relock rows at every corner with it. The raw TDC
       outputs are registered on the done edge and the word loads on the
       next one, and the gain design includes that whole period. The routed
       logic's path into the fine register is still 1.148 ns over the 10 ns
       done interval at the slow corner (setup_slack in the pending list).
   * - R17
     - At typical, N = 10, 64-cycle counts of 51.99, 68.31, 60.06 and 69.07
       give a ring step of 113 to 159 LSB against a true 141. A move 20% off
       injects 28 LSB (2.8%), more than the relock budget covers.
     - major
     - The counts only choose the setting, and the ring step comes from
       learning (R14).
     - As R14.
   * - R18
     - No lock window counted in TDC steps serves every corner. A count c
       covers phases up to c + 1 steps, so 3.5 steps declares lock at up to
       180 ps at the slow corner's 45 ps step, while the fast corner's steady
       state reaches count 3 of its 23 ps steps.
     - serious
     - After the trim a sweep carries the phase across the fine line to the
       first coarse count, which bounds the DCO period in steps from below.
       Lock counts codes below 3·N·P/400 steps, so a declared lock means a
       phase within 150 ps.
     - Logic bench: every case fails if |e| exceeds 150 ps with lock high or
       the window in force spans more than 150 ps at the case's own step,
       with the typical, slow and fast fits.
   * - R19
     - A model comparison over ten cycles is lenient, and a preset that lands
       0.5 LSB off the transistors' frequency leaves a slowly decaying phase
       error that rules the 40-cycle figure.
     - serious
     - model_match names its run (the settling run, whose DCO and divider are
       the model's own), the comparison over the locked run's own pairings
       is a figure of its own, and the whole loop over 40 cycles is a make
       target. The DCO's slow drift after release, which the model did not
       carry, was a bias time constant of about 60 ns and is removed in the
       circuit. The model's fine-code curve is still to come.
     - model_match at every corner from the settling run. The 40-cycle
       whole loop at slow and fast (make loop-whole) ran again after the bias
       fix with model errors of 12.3% and 17.9%. The fine-code curve is
       listed in signoff/pending.
   * - R20
     - TIE and spur at slow and fast came from the pull-in of a ten-cycle run
       started 120 ps off, not from lock.
     - serious
     - The locked run starts the whole transistor loop from the fitted
       settled state, measured again at the preset's own code, 1.5 steps
       late. Its first pairings are judged for count, sign and the first
       correction, and TIE, spur and power come from the 16 pairings after
       that.
     - tie, spur and power rows at every corner from the locked run, with
       the rows hold_release and locked_start on the same run.
   * - R21
     - With each corner's loop runs in series and the whole loop at typical,
       CI needed about 109 minutes against 60.
     - serious
     - Every corner runs the two-run form with its settling run and locked
       run side by side after shared fits. The whole loop is a make target
       and the hold-and-release bench is folded into the locked run.
     - CI's printed times (.ci/run prints each check's seconds and each
       bench's minutes).
   * - R22
     - Once the TDC is drawn, the DCO bench, which loads dco_clk with
       tdc_ctrl, stops because tdc_ctrl is no longer a listed cell.
     - serious
     - The extracted tdc carries its leaves, and a leaf that a bench
       instantiates on its own stays listed.
     - Pending: the TDC layout (tdc_layout).
   * - R23
     - A ring move in lock landed a cycle before its integrator shift. A ring
       of 72 MHz at typical, left a period ahead of its word, throws the
       divided edge 2.9 ns.
     - serious
     - The ring code is a register of the loop core, loaded on the same done
       edge as the word that carries the shift. The band search and the
       sequencer write codes only while hold is high or the loop is open.
     - Logic bench. The harness fails a run where, in lock, the ring code
       and a word step of more than 16 LSB do not come on the same done
       edge, and the warming and cooling cases keep the phase inside 150 ps
       through every move.
   * - R24
     - The first done edges after a release used an error left from before
       hold.
     - serious
     - Hold clears the capture register and the count of done edges at once.
       The first edge loads the preset or keeps every state, the second
       changes nothing, and the controls set during hold are read directly.
     - Logic bench. Every case runs with a full reference period on the TDC
       through the open search and as hold rises, and the harness fails a run
       whose word on the first two done edges after any release is not the
       preset or the kept word.
   * - R25
     - The gain trim read G low by the pipeline's latency, 7 to 8% with
       16-cycle ramps.
     - serious
     - Every ramp and drift reading starts two done edges after its
       command, on the last comparison before the whole-period run, and the
       sweep needs three late samples up to the first comparison on its new
       word.
     - Logic bench, figure trim_gain_error_pct over the trim at G = 0.3 and
       3 with 2.7 and 4.9 ns to the done edge.
   * - R26
     - A run that needs a fixed stop time cannot wait for an open-ended
       approach. TIE from 16 cycles after an approach budgeted at the lock
       rule's 32 cycles makes a 52-cycle run, 125 minutes at the fast corner.
     - serious
     - Fixed-length runs side by side: a ten-cycle check run from about 1.5
       steps off, and a steady run from the model's settled state with two
       cycles discarded and 16 measured. CI prints the critical path and the
       core-minutes.
     - Pending: the check run and the steady run (steady_run). CI's printed
       critical path and core-minutes are in place.
   * - R27
     - The capture strobe's width comes from an RC ramp, while the settling
       of what it captures follows the gates. At ss, 1.14 V, -40 C the read
       margin is 0.218 ns, and with best-case passives there about zero.
     - serious
     - The strobe closes, and done rises, from a replica of the capture
       path's settling, or the RC sets only the opening. The locked TDC
       limits add the corner slow_fast_rc.
     - Pending: the replica strobe and the TDC's own configuration
       (tdc_strobe_replica, tdc_layout).
   * - R28
     - Hold raised inside the load window cuts it short and can leave a
       runt strobe and a runt done edge.
     - serious
     - A latch set by the load window holds the ramp's clear until the ramp
       is below its first threshold, and the logic accepts one done edge
       after hold rises.
     - Pending: the latch and the TDC bench cases with hold inside and just
       after the load window (tdc_hold_window).

Clocking of the logic
---------------------

The specification says that the logic runs on the retimed divided clock.
The loop's registers run instead on the TDC's done edge, which follows the
end of every comparison by a fixed delay, and only the band search's edge
counter stays on clk_dig. The case that forces this is R16: clk_dig follows
the divided edge by one or two DCO periods, so whenever the divided clock
leads the reference by more than about 0.67 ns at 600 MHz, clk_dig samples
the TDC before the reference edge has stopped the comparison, and the loop
reads the previous result or a half-finished one. After a wake 20 C colder
the DCO is 2% fast and this happens from the second cycle on. On the done
edge every comparison of either sign out to a reference period is read a
fixed time after its later edge, and the gain design includes that delay.

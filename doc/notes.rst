Design notes
============

Each entry records a design failure met on the way, its cause and its fix.
Figures name the run that produced them and whether they come from the model
or the schematic.

Transistor-loop run time
------------------------

The plan sized the transistor loop at about 10 ms a time step for 950 PSP
devices. An array of 450 inverters (900 devices) toggling at 600 MHz, typical
corner, 10 ns at a 16.7 ps maximum step, took 681 time points, 2,350 Newton
iterations and 24.6 s of device evaluation. A device evaluation costs about
11 us and a time point about 3.5 iterations, so a time point of the whole
loop costs about 35 ms, three to four times the plan's figure. At 100 steps a
DCO period each 100 ns of loop at 600 MHz costs about 3.5 minutes. The loop
bench therefore settles for a fixed, short count of reference cycles chosen
from the model, and device counts are kept low (binary weights as device
multipliers, static code drivers of the kit's smallest buffer).

Tracking gains and the update time
----------------------------------

The plan's tracking products (Kp·G0 = 0.17, KI·G0 = 0.0014) give 2.0 MHz only
with a whole reference cycle of latency. In this loop the new fine word
reaches the DCO a few nanoseconds after the divided edge, at about a fifth of
the reference period, and the same products then give 1.63 MHz. They also
give 1.37 MHz at a trim error of -25%, below the plan's own 1.4 MHz. The gain
design (model/loop_design.py, linear z-domain) places the closed-loop poles
with the update time included and uses Kp·G0 = 0.200 and KI·G0 = 0.00238:
2.00 MHz and 0.40 dB at the design gain, 1.46 to 2.60 MHz and at most
0.51 dB over a trim error of ±25%, damping at least 1.89. These products
gave way to those of the read latency (TDC read before its comparison had
ended).

TDC error range
---------------

Eight taps give a count of 0 to 8, so the decoded error spans ±8.5 steps, not
the plan's ±7.5. A count of 8 means that the fine line is saturated, and only
then is the coarse count used, because the counter also sees a DCO edge that
falls inside a short error.

Divider restart
---------------

A divider restart synchronised to the reference lagged the reference edge by
170 to 322 ps (fast to slow corner, schematic prototype), which races the
DCO's start delay and can lose or add a count. The divider is released when
hold falls instead. The ring cannot run between hold falling and the next
reference edge, so the count still starts on that edge, whatever the DCO's
start delay. hold must fall at least 230 ps (slow corner) before that edge.

Supply ripple on vdco
---------------------

The plan expects the vdco decoupling to hold reference-rate ripple under
1 mV. At 50 MHz the header is a 2 to 4 ohm resistance (blocks bench, all
corners) and passes vdd ripple with no loss, so the 20 pF on vdco filters
only the DCO's own edge-rate current. The reference-rate spur budget is held
on vdd instead.

Model codes lost at time zero
-----------------------------

With the loop bench's fitted timing at the typical corner (5 stages, 5 rings,
update delay 285 ps, start delay 705 ps) the model stopped at the DCO's start
with unknown codes. The block that delays the codes to the DCO took its first
copy at time zero before the preset had settled, and then waited for a change
that never came. It now takes the copy again 1 ps after time zero. The typical
guesses had hidden the race because their run changed a code later. The case
is kept as a test with the fitted timing.

TDC count judged against the wrong centre
-----------------------------------------

The hold and release bench at the typical corner (signoff sim, holdrelease
bench) found one wrong count in twenty pairings: 63.7 ps, or 2.03 steps, read
as a count of 1. The check accepted a count within one step of |d - r| in
steps, which allows a count a whole step high but only 0.03 low. The logic
reads a count c as (c + 0.5) steps, so the check now requires that value to
lie within one step of |d - r|. The window is as wide as before and is
centred on what the loop uses. The same run's data then shows no failure, and
a count of 1 at 2.03 steps reads 1.5 steps, 17 ps from the true error.

Closing the loop block by block
-------------------------------

The loop was closed first in the model with typical guesses for every block
(model/typ.params), then with each block's fitted values in place of its
guess, one block at a time, and last on transistors. Each model run starts
from a 300 ps error and runs 41 reference cycles (`model/run_loop.py
--cycles 41`). The fitted values are those of the loop bench's typical run.

.. list-table::
   :header-rows: 1

   * - Step
     - Plant gain
     - Update fraction
     - Settled at cycle
     - Lock error, cycles 10 to 41
   * - model, guesses for every block
     - 0.667
     - 0.179
     - 6
     - 44.2 ps
   * - DCO fitted (5 stages, 5 rings, 504.55 MHz + 0.725 MHz an LSB)
     - 0.805
     - 0.179
     - 6
     - 44.9 ps
   * - TDC step fitted (31.3 ps)
     - 0.771
     - 0.179
     - 6
     - 44.9 ps
   * - restart and code-path delays fitted
     - 0.771
     - 0.105
     - 6
     - 41.6 ps
   * - transistors (loop bench, schematic, signoff sim at typical)
     - 0.771
     - 0.105
     - 5
     - 48.9 ps

The guessed 600 MHz setting of 5 stages and 6 rings gave way to 5 rings on
the DCO's bench, and its steeper LSB raised the plant gain by a fifth, which
the gain design absorbs. The fitted code path (75 ps from the logic to the DCO
pin against 2 ns guessed) and the measured retime delay moved the update
earlier in the reference period. The transistors settle one cycle sooner than
the model, because the DCO runs 1.8 MHz fast for the first cycles after
release (early line 506.3 MHz against 504.6 MHz settled). The model has no
such start-up drift. That is the likely cause of its 24.5% difference from
the transistors, which is not yet confirmed by a model run with the drift.

Transistor loop run time
------------------------

The loop bench's deck at the typical corner took 5,118 s for 71,514 time
points, 14% of them rejected, or 71.6 ms a point against the 45 ms that the
plan expected. With the fits ahead of it the bench took about 105 minutes.
The same deck over its first 60 ns took 238 s with ngspice's default matrix
solver and 160 s with KLU, with edge times equal to a femtosecond, so every
transient deck of the loop and the DCO now uses KLU. In the CI run the whole
deck then took 3,892 s for 71,484 time points (54 ms a point) and the bench
about 80 minutes. That is still far over 30 minutes a corner, so only the
typical corner settles on transistors, and the slow and fast corners wait
for the specification's two-run form.

TDC outputs late after stop
---------------------------

The tdc bench at the typical corner settled 1.07 ns after stop against 1 ns.
The output latches opened only after start had fallen, at the end of the PFD
reset about 400 ps after stop, and then only after one to eight more chain
stages. The load window now opens as stop rises and closes two chain stages
after start falls, so the latches follow the sampling flops and the counter
as they settle. The tdc bench (signoff sim, schematic) now gives 0.640,
0.887 and 0.412 ns at typical, slow and fast.

Stale coarse count and undecided sign
-------------------------------------

The counter was cleared only after each comparison had been loaded, so the
first comparison after power-up read the counter's power-up state (4 and 20
in hand runs), and the done latch sat at 0.62 V in the operating point. The
counter is now cleared by a pulse as start rises, the done latch is held
reset while start is low, and the count enable opens after the clear. The
tlead latch had been open only between chain stages 1 and 8 and could close
on the late output of the sign flop. With the window running from stop until
start falls it is open for about 600 ps at typical. The last cause is read
from the circuit and was not rerun with the default solver.

Coarse count of the edge that made the divided edge
---------------------------------------------------

When the reference led by more than the path from a DCO edge through the
divider and the PFD (579 ps at typical, 817 ps at slow), the counter counted
that edge, so 1.0 ns read as one period and 2.5 ns as two. The first tdc
bench hid this because it placed DCO edges without regard to the divided
edge. The bench now has the real divider on its dco_clk and checks 0.3, 1.0
and 2.5 ns of both signs. The count clock runs through 14 inverters and
reaches the counter about 900 ps after the DCO edge, and a first cut of 12
stages still counted the edge because the clock-gate latch was written only
46 ps before the delayed clock closed it. Its input inverter was enlarged.
The real-number TDC model was changed to match. With the matched model the
logic bench's cold start at G = 1.5 ends in a calibration failure in the gain
trim (27.5 us), which the earlier model hid. The first acquisition after the
restart spends about 2.5 us with the fine line saturated, and the trim's
passes then alternate between a step of 8/16 LSB, whose ramp of 12 steps
touches the end of the fine line and is repeated with a smaller step, and
6/16 LSB, whose two ramps cross only 34 half steps against the 40 of the
window, until the fourth pass fails (harness run with the calibration state
traced). A step finer than 1/16 LSB or a ramp length chosen with the step
would leave a pass inside the window. This is open.

Fine range against the own ring step
------------------------------------

Ring-step learning needs the fine range of every setting used between 400
and 600 MHz to span 2.2 of its own ring steps. The first cut spanned 1.57 to
2.25, lowest at seven and three stages. Fewer bias units alone (13 instead of
19 at seven stages) widened seven stages and four rings at typical by only
11%, to a ratio of 1.91, because the minimum-width slice switches limited
the current. Slice switches of 0.3 um, 9 bias units at seven stages and 11 at
three give a least ratio of 2.42, 2.41 and 2.37 at typical, slow and fast
(dco bench, schematic). K_D at the 600 MHz setting rose to 0.89 MHz an LSB at
typical and 1.12 MHz at fast.

DCO bench with real loads
-------------------------

With dco_clk loaded by the divider, retime flop, TDC control and output
buffer, and vdco fed through the header from a packaged supply, a code window
of one DCO period read up to 3% off after a code change (slow, 3 stages and
4 rings), because the supply rings and carries the divider's current. The
bench keeps two periods a window. The real loads add about 40% more devices,
and the bench takes 15 to 18 minutes a corner on one thread against the 12
that the plan allowed.

Gain trim and acquisition in the model
--------------------------------------

The first acquisition after the band search took 7 to 12 us because of the
slow integral zero of acquisition gains sized for the largest plant gain.
The fine word after the search is now interpolated from the two ring counts'
edge counts, and the untrimmed integral gives a damping of 1 at G = 1.0
instead of 0.3. The trim first ran the phase into saturation, because the
frozen integrator was up to 0.3 LSB off. Each pass now starts from a settled
loop, freezes the word averaged over 64 cycles and parks the phase in a band
of 4.5 to 6.5 steps. The typical cold start then needs two passes. Ring-step
learning with untrimmed gains pulled a 20 LSB error in over more than 5 us,
so the trim now runs before learning. A ring move with the guessed step gave
a 3.9 ns transient, and the first measured move now replaces the guess.

Register write lost after reset
-------------------------------

The model harness wrote the ratio within two reference cycles of reset
release, while the register block was still in its synchronised reset, so
every case ran at N = 12 and the 550 MHz case passed at 600 MHz. The harness
now writes after the register block leaves reset, and the logic bench checks
the frequency that the codes give at the end of every locking case.

Icarus steps back in the settling run
-------------------------------------

The settling run of the two-run form stopped after its deck had finished,
because ngspice rejects time steps that Icarus has already passed and the
d_cosim shim prints a time-reversal error each time (1,186 times at slow and
969 at fast, by up to 42.4 ps). Icarus then sees the next input change late
by that amount. The bench accepts steps back of up to one largest time step
(50 ps), prints their count and the largest, and fails on a larger one or
any other error.

Ten-cycle start at the slow corner
----------------------------------

The ten-cycle run on transistors at slow started at -257 ps instead of the
aimed -120 ps (-155 ps at fast). Over its first periods the ring ran at 1,651
to 1,655 ps a period against 1,669 ps in the restart fit at almost the same
code. The window then holds the pull-in, and its TIE of 323 ps misses the
limit. This cause is likely but not confirmed.

Oscillator noise from the ring equation
---------------------------------------

The ring equation gives -118.2 dBc/Hz at 1 MHz at the 600 MHz setting, while
the estimate from .noise at 24 bias points and an impulse sensitivity
function from 20 charge kicks gives -102.1 dBc/Hz (-110.3 dBc/Hz from white
noise alone), typical corner, schematic. Flicker noise gives 8 dB of the gap,
and the hand constants and a capacitance taken from the charge per cycle,
crowbar current included, give the rest. The budget therefore uses the
larger estimate for the oscillator. On the way, the first .noise run found
the start gate stopped in its operating point (ref is now held low and the
latch starts in its run state), holding both the mux input and the feedback
node counted the mux's noise twice (the mux input is now free), and a kick at
a crossing was read against its own edge (offsets are now read a whole
period after each kick).

Crossings
---------

Each block's shortest bench ran once outside CI at ss, 1.14 V, -40 C; at ff,
1.14 V, 125 C; and with ss devices against bcs passives and ff devices
against wcs passives. The header, divider, output buffer, reference buffer,
retime flop and DCO start worked at every crossing: header drop 4.6 to
8.9 mV, no divider or retime error, output edges 40 to 81 ps with 49.8 to
50.0% duty, and a 600 MHz setting found at each. These runs used the DCO
as it was before the last change of its seven-stage bias, which only widens
the seven-stage fine range. These blocks contain no kit
resistor or capacitor, so the passive crossings matched the process corners.

The TDC held every code at both passive crossings but missed at the other
two (tdc bench by signoff sim at the slow and fast corners with the
temperature and supply set, schematic, commit 6713c53). At ss, 1.14 V,
-40 C the fine code read a step high at 0.46 and 2.5 steps and at every
negative point inside the line, and one sampling flop was still undecided
1 ns after stop (7 wrong codes, 1.05 ns to settle). At ff, 1.14 V, 125 C a
comparison of 8.5 steps read 7.

Both came from the sampling flops and their clock. In the flop's second
stage the 1 um x-gated nMOS sat on top with the clocked one at the foot, so
b charged high while clk was low, and as clk rose the falling b and y pulled
the floating x down through that device. y then fell slowly, and a tap that
arrived after clk could still pull x down and be read as passed. The flops
were clocked straight from the control block's driver of stop, whose edge
took 165 to 198 ps from 10% to 90% at ss, 1.14 V, -40 C, longer when fewer
taps had passed, because every flop still evaluating loads it (PFD and TDC
alone with 2 ps steps, schematic, commit 6713c53). The codes of that run put
the sampling instant more than half a step late for comparisons under a
step and earlier for longer ones, so no single instant after stop gives
every code. At the hot crossing the codes of the tdc bench allow an offset
of -0.49 to 0.00 steps, so the instant sat half a step early and the
8.5-step point missed tap 8.

The clocked nMOS now sits on top and the x-gated one, 0.3 um wide, at the
foot, so that b is already low when clk rises and y does not pull x down.
The flops' clock is rebuilt from the control block's output by two stages
of the line's own inverter, two and then four wide. At ss, 1.14 V, -40 C
its edge takes 54 to 72 ps, and every code of 37 comparisons spread over
the line fits an offset of -0.31 to -0.20 steps for positive and -0.17 to
-0.08 steps for negative comparisons (PFD and TDC alone with 2 ps steps,
schematic, commit e6a5991). The difference between the signs is mostly the
PFD, whose stop follows a late ref about 3 ps later than a late div. The
two stages move the clock from 147 to 153 ps after stop to 208 to 213 ps,
and line loads on the four launch nodes delay tap 0 to match. With the
rebuilt clock and trim but the earlier flop (commit 9a2e6d0 with the
earlier flop), the cold crossing read the same 7 codes a step high as
before, and the hot crossing read the -0.5-step point as 1. With the new
flop on the control block's clock and no trim (commit 6713c53 with the new
flop and bench), the cold crossing read 5 codes and the hot crossing 4, all
a step low.

The bench's fixed points leave the narrowest window at the cold crossing.
There the 0.18-period point lies 0.20 steps above a code edge. The
-0.5-step point reaches the PFD pins as 0.59 steps, the PFD lengthens it by
a further 6 ps, and it lies 0.26 steps below a code edge. Five loads a node
read the first as 6 (commit e6a5991), three left the second undecided
1.04 ns after stop (commit c04d8d6), and four read both (commit 9a2e6d0).

The tdc bench now holds 20 ps steps until 450 ps after stop, where it held
40 ps steps until 250 ps. The rebuilt clock crosses half supply about
212 ps after stop at the cold crossing, so the old steps ended while the
flops were deciding. With the old steps (commit 9a2e6d0 with the earlier
bench) the same circuit read the same codes and settled at the same
0.910 ns at the cold crossing, but its step read 42.58 ps against 41.70 ps,
where the PFD and TDC alone with 2 ps steps give 41.55 ps (commit e6a5991). The short steps are kept for the step, at 27%
more time points in the sweep (13,563 against 10,638).

The figures below come from the tdc bench by signoff sim, one run each on
the schematic, with the slow and fast corners at the crossing's temperature
and supply (--at temp=-40 --at vdd=1.14 and --at temp=125 --at vdd=1.14).
Both crossings are now rows of the sign-off (tdc_codes_cold and
tdc_codes_hot_low). The step at the slow corner stays under 50 ps. The
rows of commit 8c6269b add the divider's wider output stage, which drives
the PFD's div input in this bench. At the cold crossing it took
settling to 0.958 ns, within 42 ps of the 1 ns that binds at the corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Commit
     - Wrong codes
     - Settled after stop
     - Step
   * - ss, 1.14 V, -40 C
     - 6713c53
     - 7
     - 1.051 ns
     - 42.6 ps
   * - ss, 1.14 V, -40 C
     - e6a5991
     - 1
     - 0.841 ns
     - 41.7 ps
   * - ss, 1.14 V, -40 C
     - c04d8d6
     - 1
     - 1.037 ns
     - 41.7 ps
   * - ss, 1.14 V, -40 C
     - 9a2e6d0
     - 0
     - 0.910 ns
     - 41.7 ps
   * - ff, 1.14 V, 125 C
     - 6713c53
     - 1
     - 0.548 ns
     - 28.9 ps
   * - ff, 1.14 V, 125 C
     - e6a5991
     - 0
     - 0.594 ns
     - 29.1 ps
   * - ff, 1.14 V, 125 C
     - 9a2e6d0
     - 0
     - 0.660 ns
     - 29.1 ps
   * - ss, 1.14 V, -40 C
     - 8c6269b
     - 0
     - 0.958 ns
     - 41.7 ps
   * - ff, 1.14 V, 125 C
     - 8c6269b
     - 0
     - 0.660 ns
     - 29.1 ps
   * - typical
     - e6a5991
     - 0
     - 0.584 ns
     - 31.5 ps
   * - typical
     - 9a2e6d0
     - 0
     - 0.604 ns
     - 31.4 ps
   * - slow
     - e6a5991
     - 0
     - 0.839 ns
     - 44.1 ps
   * - slow
     - c04d8d6
     - 0
     - 0.947 ns
     - 43.9 ps
   * - slow
     - 9a2e6d0
     - 0
     - 0.878 ns
     - 44.0 ps
   * - fast
     - e6a5991
     - 0
     - 0.428 ns
     - 23.0 ps
   * - fast
     - 9a2e6d0
     - 0
     - 0.446 ns
     - 23.0 ps

Gain trim at G = 1.5 and G = 3
------------------------------

Once the TDC model left out the DCO edge that made the divided edge, the
trim failed at G = 1.5 (model, logic bench). Its step alternated between
8/16 LSB, whose ramp of 12 steps reached the end of the fine line, and 6/16
LSB, whose ramp crossed 8.5. The park drove the phase towards its window
with the park step until the window was read, and the loop's cycle of
latency carried it one more cycle past, so the next ramp began at up to
-8.5 steps. The park now holds the frozen word inside its window, which is
one step wide. A second cause showed at G = 3: a step of 1/16 LSB held over
16 cycles moves the phase by G steps, so 3/16 and 4/16 LSB gave 9 and 12
steps, one below the plan's window and the other into an end through the
dither's 3-step lumps. The window is now 8 to 14 steps with an aim of 10.
Cold starts at G from 0.3 to 3 pass from three phases each, the trim's G
within 5% of the file's.

Typical model parameters
------------------------

model/typ.params held the first plan's guesses (a fine range of 1.53 ring
steps and one fine gain for all ring counts at a stage count) long after the
slow and fast files were fitted. It is now the model bench's fit at typical
from the CI run of the DCO, TDC and divider benches, and the guesses are
kept only as a test input. Three logic bench cases then failed that had
passed on the guesses. A ring move in lock lost lock while warming and
cooling at the fast corner's drift (2.7 ns of phase), because the ring step
of the fitted lines differs by 3 to 4% from pair to pair and with the word
(101.9, 101.2 and 97.0 LSB for the learned pair, the first and the second
move), while a move in lock absorbs only about 1 LSB at the tracking gains.
Each move now shifts by the step of the pair it crosses, predicted from the
pairs measured so far, and runs the tracking gains three times faster until
it settles (worst 115 ps over the ring moves). The case of the rings running
out no longer ran out, because the fitted six-ring line at five stages
reaches 800 MHz. It now uses a part 20% slow, and the die holds its
temperature from the loss of lock, since at 0.2 C/us the frozen word of a
trim pass drifts by 0.7 LSB in 3 us, which no real die does.

DCO bench run time
------------------

The DCO bench took 15.9 minutes at typical on one thread (signoff sim,
schematic) against the 12 that the plan allowed. Each of its 27 ngspice runs
spent about 7 s before the transient, 2.9 s reading the netlist and about 4 s
on the operating point. The transients took about 37 ms a time point, 92% of
it in device evaluation. The direct attempt at the operating point failed at
every setting, so the deck now goes straight to gmin stepping, which leaves
every figure unchanged and saves about 20 s a corner. Shorter windows and a
time step for each code moved the frequencies by up to 0.5%, more than the
figures' resolution, because a ring's frequency depends on its time points a
period (7 stages, 1 ring, code 0 read 87.75, 88.16 and 88.29 MHz at 83, 129
and 231 points), and the first period after a code change is up to 0.9%
long. The bench still took 16 to 19 minutes a corner, and 13.9 to 14.9 in
the CI run of ebe9a33.

The sweep now runs one stage count a thread, each sized only from its own
settings so that the table does not depend on which thread ends first, and the
600 MHz setting, the drift run and the gate run go side by side after it. At
typical the bench took 3.9 minutes of wall time and 9.3 of CPU (signoff sim,
schematic, three other benches running), with every frequency as before. The
model bench shares the same sweep.

Ten-cycle run started off its aim
---------------------------------

At the slow corner the ten-cycle run aimed at a first error of -120 ps and
started at -217 ps, so its window held a pull-in and TIE read 246 ps (CI
run, schematic). The start and divider delays agreed with the restart bench
within 2 ps, but the ring ran about 9 ps a period fast over the first divided
period. The loop deck's operating point is solved before the logic drives its
pins, so stage_sel0 is low there and the three-stage branch of the DCO bias
is off. bias_n and bias_p settle on their decoupling with a time constant of
about 55 ns at this corner, and at the release bias_n was still 9 mV above
its settled 0.416 V. The deck now starts the code pins at the preset with an
initial condition, and the reference shift comes from a lead-in run of the
same deck up to the first divided edge. The run then started at -121.0 ps and
TIE read 106.9 ps (ten-cycle run by hand, schematic). Only three-stage
settings are affected, because the bias sees no other stage select. The
typical deck has the same undriven start but runs five stages.

Lock window in TDC steps
------------------------

Lock was declared after 32 cycles with the count at 3 or less, which covers
phases up to 4 steps, 180 ps at the slow corner's 45 ps step, while the fast
corner's steady phase reaches count 3 of 23 ps steps (CI run, settling run).
The plan's remedy, a trim ramp continued at the trim's slope to the first
coarse count, reads the period only to about 10%, because each end of the
trim's 16-cycle ramp of 8 to 14 steps is read to one step, and the dither
swings the phase by up to G steps about the ramp. The logic now times a sweep
of its own across the 16-step fine line and out to the first coarse count on
the early side, and sets the window from a lower bound of the period
(Calibration and sequencing, Lock window). The new check that lock means |e|
within 150 ps then failed both standby cases with a 20 C fall, at 207.3 and
211.4 ps with lock high (logic bench, model, before the sweep). The harness
stepped the temperature at the standby write, while the loop still ran for the
reference cycles before hold. The step now waits for sleep.

Steady lock on transistors
--------------------------

TIE and spur at the slow and fast corners came from pairings 3 to 10 of a
run started 120 ps off, so they measured the pull-in (106.9 and 122.6 ps,
CI run of 0b9d752). The locked run now starts the whole transistor loop 1.5
TDC steps early from the fitted preset and judges TIE, spur and power over
the 16 pairings after the first correction. The first locked run at the fast
corner (signoff sim, schematic) drifted late by about 7 ps a cycle from cycle
6 on, a DCO about 0.2 LSB slow. Its preset had been recentred on the whole
top's settled frequency at code 114 and carried to code 116.06 along the DCO
bench's line, whose local slope is off by about a tenth. The restart is now
run again at the preset's own code when the first one moves it by more than
half a code. After that the preset lies within 0.1 LSB of the frequency that
the restart measures 60 to 85 ns after the release, but the DCO goes on
slowing after that window (599.35 MHz at 70 ns against 600.1 MHz at 10 ns
at the slow corner, static codes), and the locked run's word rose by about
0.5 LSB over its 18 pairings at the slow corner to hold the phase (signoff
sim, schematic). TIE read 51.6, 126.7 and 57.5 ps at typical, slow and fast,
spur -64.2, -50.0 and -59.2 dBc. The slow corner's TIE is mostly this drift,
tracked inside the 45 ps dead band of count zero. The cause of the drift in
the DCO is open (locked_preset_drift in signoff/pending).

Whole loop over 40 cycles at slow and fast
------------------------------------------

The whole transistor loop from a 300 ps first error (make loop-whole) ran
once at each of the slow and fast corners on the tree of this entry's first
locked runs. Slow: 37.9 minutes, first error 204.0 ps (the reference shift
came from the restart deck's latency), lock error 75.1 ps, TIE 86.4 ps, spur
-64.0 dBc, 1.79 mW, model error 146.1% over 40 cycles. Fast: 47.8 minutes,
first error 301.8 ps, lock error 85.4 ps, TIE 98.0 ps, spur -54.2 dBc,
2.75 mW, model error 20.6%. Both model figures miss the 20% that
model_match asks of the settling run. At the slow corner the model started
from 300 ps against the transistors' 204 ps, and the bench now starts the
model from the transistors' own first error. The transistors also sat 50 to
75 ps late over cycles 13 to 40 at a word 0.5 to 0.9 LSB above the preset,
the DCO's slow drift after release, which the model does not carry yet.

After the DCO bias fix the target ran again at both corners on the tree of
6713c53 (make loop-whole, schematic, with three other benches beside it).
Slow: 42.8 minutes, first error 307.9 ps, lock error 49.7 ps, TIE 82.0 ps,
spur -54.4 dBc, 1.85 mW, model error 12.3% over 40 cycles. Fast: 52.2
minutes, first error 298.5 ps, lock error 71.2 ps, TIE 110.6 ps, spur
-55.2 dBc, 2.90 mW, model error 17.9%. Both model figures are now inside the
20% that model_match asks of the settling run. The transistors hold the
phase 10 to 15 ps early in steady lock at both corners, where the model
centres on zero. The make target ends with an error, because the locked
run's rows have no value in this form.

TDC reads in lock
-----------------

The hold-and-release bench judged pairings of about four steps, and never a
short comparison right after a longer one. Over the locked run's pairings the
TDC read count 1 for a divided edge 8 to 11 ps late (0.27 to 0.47 steps) at
typical pairings 10, 14, 16 and 18 and fast pairing 18, each right after a
comparison that read count 1 (signoff sim, schematic), while the same phase
after a comparison of count 0 read 0. The reads are off by a step, which the
loop tolerates (it only doubles the proportional kick of those cycles), but
the TDC must not carry a count from one comparison into the next. The row
tdc_in_lock judges every pairing of the locked run. After the DCO's bias fix
the locked runs read no wrong count at any corner (signoff sim, schematic),
but their phases no longer sat near +10 ps right after a count of 1, so the
TDC's behaviour there is not shown to have changed.

DCO slowed for hundreds of nanoseconds after release
----------------------------------------------------

After each release the DCO ran fast and then slowed by about one fine LSB over
300 ns at the slow corner, and by half an LSB at the fast corner (drift_dco.sp
by hand, schematic, static codes). When the ring starts, the fine legs'
drains begin to switch and kick bias_n up and bias_p down through the legs'
gate capacitance. The decoupling capacitors of 4 pF and 2.6 pF were restored
through diodes of 90 and 60 uS, time constants of 60 and 67 ns (drift_bias.sp,
hold state, slow corner). Holding both lines at their settled values removed
the drift. The mirror outputs, diodes, three-stage extras and their switches
are now four times wider, so the bias voltages are unchanged within 0.1 mV,
and the decoupling capacitors are gone, so the lines settle in 4 to 6 ns. The
drift after the first 20 ns is now under 0.03 MHz at both corners, and the
settled frequency moved by -0.03% (slow) and -0.02% (fast) for 50 to 120 uA
more current. The DCO bench at the slow corner still meets every row (61.6 to
837.8 MHz, overlap 136.9%, fine span 127.6%, fine_ratio 2.40, signoff sim).
Without the capacitors the lines' kT/C noise rises from about 32 to 60 uV
rms, while the fourfold gm lowers their noise density below about 30 MHz.

Model DCO curve, tried and taken back
-------------------------------------

A model DCO that followed measured fine-code points and a start-up drift
after every release was built and taken back. The model bench measured four
codes around each ratio's operating code over three periods each, corrected
for a drift fitted at the 600 MHz setting. With the DCO's bias fix in place,
the slow corner's cold start rose to 31.5 us at N = 8 and 25.2 us at N = 9
(model bench, in a clean-clone run of .ci/run that was stopped after it),
because the acquisition gear wandered for 19 us at 7 stages and 6 rings over
local steps of 0.18 to 0.90 MHz. Those steps were false. The seven-stage
settings were still settling in each curve run's first window, which the
600 MHz setting's drift fit did not correct. After 40 ns of settling at 7
stages, 3 rings and code 170 the same codes gave steps of 0.70, 0.80 and
0.68 MHz against 1.19, 0.48 and 0.84 MHz without it (model bench's deck,
schematic). A settling window of about 30 ns ahead of each curve run's
measurements is the fix to try. At typical the curve put 600 MHz at code
97.8, where the line through codes 0, 128 and 255 lay 3.7 MHz under the
settled frequency, and from the same preset, gains and reference shift the
model's first 40 cycles moved by 11% of their RMS when the curve gave way to
its local line (model runs). The model keeps one line a setting until the
curve runs settle.

TDC read before its comparison had ended
----------------------------------------

The output latches open in a load window after the PFD's reset, and the logic
sampled them on clk_dig, which follows the divided edge by a DCO period less
the divider's delay plus the retime flop's (1.54 to 3.00 ns over the corners'
fitted delays at 400 to 600 MHz). In lock the comparison had ended by then,
but when the divided clock led by more than about 0.67 ns, clk_dig sampled
before the reference edge had stopped the comparison and read the previous
one, so the read latency changed with the sign and size of the error.

The outputs now pass through a capture register of fourteen latches
(tdc_capture), opened by a strobe (tdc_strobe) a fixed delay after the load
window closes. The window empties a 96 fF MIM capacitor, which a 41 kOhm
polysilicon resistor then charges, and an inverter near half the supply opens
the strobe. A second inverter, with its threshold near 0.8 V, closes it about
1.5 to 2.4 ns later (hand runs of the cell with an 86 um resistor), long
before the next window. The polysilicon resistor and the MIM capacitor hold
the delay to 3.30 to 5.44 ns from fast to slow. The strobe comes after the
latest clk_dig edge that can follow the divided edge, so comparison k is read
on the clk_dig edge after divided edge k+1 for either sign of error. The read latency is one reference
period plus the code update of about a fifth of a period. A comparison that
the reference ends must settle in the register before the earliest clk_dig
edge a period after the divided edge, so the usable lead of the divided clock
is a reference period less the capture delay after the reference edge plus
the earliest clk_dig delay, 14.6 ns at slow. A longer lead is read one period
late, with its sign and coarse count still right.

The tdc bench reads every comparison at the earliest and the latest clk_dig
edge after the next divided edge, and counts a wrong code at either, a
comparison not captured before the earliest, or a second strobe before the
latest as a code error. Its windows keep each divided edge at least a
reference period after the one before, as in the loop, and its long lead is
8.5 DCO periods (14.2 ns), inside the usable lead. settle_ns is now the time
from the strobe to the settled outputs.

.. list-table::
   :header-rows: 1

   * - tdc bench, schematic, signoff sim
     - typical
     - slow
     - fast
   * - code errors
     - 0
     - 0
     - 0
   * - strobe after the end of the comparison
     - 4.20 ns
     - 5.44 ns
     - 3.30 ns
   * - outputs settled after the strobe
     - 0.255 ns
     - 0.362 ns
     - 0.189 ns
   * - strobe after the latest clk_dig edge
     - 1.81 ns
     - 3.32 ns
     - 0.71 ns
   * - settled before the earliest reading edge
     - 2.12 ns
     - 0.48 ns
     - 3.28 ns
   * - second edge to the settled register
     - 5.15 ns
     - 6.78 ns
     - 3.99 ns
   * - usable lead of the divided clock
     - 16.3 ns
     - 14.6 ns
     - 17.4 ns

All three columns come from the circuit and bench of commit 1102ba2. The fast
corner's margin after the latest clk_dig edge and the slow corner's before the
earliest reading edge are the binding pair, and the resistor's length of
78 um balances them. An 86 um resistor gave 0.05 ns before the earliest
reading edge at slow (tdc bench, schematic, the circuit of commit 1205c37).
With the capture register the TDC draws 144.7 uW at typical. Over 20
mismatch samples at typical the calibration window read no wrong code, the
strobe came 4.09 to 4.35 ns after the end of the comparison, and 1.70 to
1.96 ns after the latest clk_dig edge (tdc bench, signoff sim, commit
8a09236).

The gain design (model/loop_design.py, linear z-domain) now has the plant
(α + (1 - α) z) / (z² (z - 1)). With 0.4 dB of peaking the integral product
fell to 0.00145, and the logic bench's warming case (model) held lock with
the phase at 182.8 ps, because a type-II loop's error on a frequency ramp
scales inversely with it. The tracking gains are now Kp·G0 = 0.156 and
KI·G0 = 0.00291 for 2.00 MHz and 0.80 dB at the design gain, 1.38 to 2.78 MHz
and at most 0.99 dB over a trim error of ±25%, and the warming case peaks at
101.1 ps. A proportional loop is unstable above Kp·G = 0.95 with the read
latency, so the untrimmed acquisition holds Kp·G to 0.4 at G = 4.4 (gain
margin 2.4), with its integral sized for a damping of 1 at G = 1.5. The
trimmed acquisition products are Kp·G = 0.25 and KI·G = 0.0303 for a damping
of 0.8, because no integral gain gives a damping of 1 above Kp·G = 0.22.

The logic changed in four places. The first read after a release now holds a
comparison from before the hold, and the preset edge after the release drops
it as before. The trim's drift and ramp windows read one edge later than the
word that they measure, or G reads 16% low at the fast corner with N = 12
(logic bench, model). A
park step is followed by a cycle on the frozen word, because with the extra
period the park overshot past the end of the fine line and the trim repeated
its passes (five passes and lock at 32.5 us at G = 2.4 in a harness run
during the choice of gains). The boost after a ring move in lock is now Kp x2 and KI x4, because
x3 and x9 peak by 4.6 dB with the read latency. Lock detection, its window
and the ring-step learning needed no change. The logic bench (signoff sim,
model, commit 067b585) passes every case, with cold starts settled by
20.77 us (G = 0.3) and relock in 1.47 to 1.53 us. Lock itself is declared
at 24.37 us at G = 2.4 and at 24.91 us at the slow corner with N = 8 (harness
runs of the bench's cases), close to the 25 us of the cold start, and in
trials of the acquisition gains it moved by several microseconds with the
count of trim passes.

The real-number TDC loads its outputs tdc_settle_ps after the second edge,
which bench/model.py now measures at each corner from the TDC bench's
calibration run (the time from the second edge to the settled capture
register).

The model bench (signoff sim, model, commit fc72cc0 at typical and eb89b11 at
slow and fast) meets every row with the capture delay that it measures
(5.18, 6.80 and 3.99 ns at typical, slow and fast): cold start 24.43, 23.75
and 22.05 us at the worst ratio, relock 1.83, 1.35 and 2.63 us, bandwidth
1.75 to 2.12 MHz and peaking 0.76 to 0.84 dB over every ratio and corner, and
8.08 ps of jitter at typical. The cold start at typical, N = 10, leaves only
0.57 us to the 25 us limit.

Locked run started late
-----------------------

The locked run started 1.5 steps early left the typical corner's second
pairing at -26.1 ps, under one step, because the preset's first cycle moves
the phase late by 22.7 ps at typical, 14.8 ps at slow and 12.9 ps at fast (CI
run of ebe9a33). Started 1.5 steps late, the first correction at typical was
decided and right (+0.5 LSB for +69.1 ps), but the TDC read the late side
high: the first pairing after release, +46.3 ps (1.48 steps), read count 2,
and pairing 7, +8.1 ps, read count 1 (loop bench, signoff sim at typical
on the tree of 4a5aaff, schematic, read the same in the CI run of d703bc4).
TIE rose to 90.5 ps and spur to -48.9 dBc over the 16 cycles after the first
correction, since the approach from the late side now falls inside them.

In steady lock the phase sits 10 to 15 ps early at every corner, both here
and in the whole loop. Over the locked run at typical a divided edge up to
10 ps early read late, and one 1.3 ps late read count 0 while one 8.1 ps late
read count 1, so in the loop the TDC's sign threshold lies near -11 ps and its
count-1 threshold near +5 ps at the PFD pins. A TDC bench run with the same
comparisons (typical, schematic, a script of the bench's own functions run
outside CI on 390e2d2) puts the sign threshold
within 3 ps of zero and the count-1 threshold at 1.1 to 1.3 steps. The TDC
bench drives the PFD's div input from a standard buffer whose edge takes
39 ps from 20% to 80%, where the divider's output takes 61 ps in the loop,
and it runs the PFD from a supply of its own. On the branch tdc-offset the
slow div edge alone reproduced the offset in a copy of the bench's deck, and
the packaged supply changed no read (typical, schematic, 41a5602). A wider
divider output stage is there, still without a locked run, so both rows stay
open.

Capture register with a period of read latency
----------------------------------------------

A capture register of fourteen latches, loaded on a strobe that an RC delay
(96 fF, 41 kOhm) places 3.3 to 5.4 ns after the load window, was built and
measured on the branch tdc-capture (circuit and gains of 1102ba2 and
067b585, merged with the crossing fix in 2596ebf). It is later than any
clk_dig edge that
follows the divided edge, so comparison k is read at the clk_dig edge after
divided edge k+1 for either sign out to 14.6 ns of lead at slow. The tdc
bench read every code at that latency at the three corners (signoff sim of
1102ba2, schematic) and at typical with the crossing fix (signoff sim of
2596ebf). The gains were redesigned with the extra period in the plant
(Kp·G0 = 0.156, KI·G0 = 0.00291, 2.00 MHz and 0.80 dB), the trim's windows
and parks wait a cycle, and the logic bench passed every case (model).

The loop paid for it in its settling and its cold start. With the crossing
fix beside it, the loop bench (signoff sim of 2596ebf at each corner,
schematic) gave a
settling-run lock error of 79.4, 96.2 and 131.1 ps at typical, slow and
fast, against 53.5, 61.2 and 86.5 ps without the register (CI run of
d703bc4), the fast corner's within 19 ps of the 150 ps limit. TIE and spur
of the locked run, both started 1.5 steps late, changed little: 97.6, 97.5
and 103.3 ps and -49.1, -46.6 and -48.4 dBc with it, 90.5, 100.1 and
95.4 ps and -48.9, -48.7 and -48.5 dBc without. The model bench's worst
cold start rose to 24.37, 25.23 and 22.05 us (signoff sim of 2596ebf,
model), over the 25 us limit
at slow with N = 9, where the band search takes 6.7 us, the pull-in 4 us,
the trim passes 10 us and the lock-window sweep after them 4 us with errors
up to 1.9 ns. Since the stale read that the register removes occurs only
outside lock, and relock after 20 C both ways meets its row without it
(1.25 to 2.01 us, model), the register is not taken. The next attempt keeps
the in-lock latency short by clocking the loop filter from the capture
strobe, so that the latency is fixed from the end of each comparison rather
than from the divided edge.

The late-side TDC offset of the locked run appeared with the register too:
at typical the first pairing after release, +46.4 ps, read count 2, and
pairing 7, +14.6 ps, read count 1 (same runs).

Loop clocked by the end of each comparison
------------------------------------------

The capture register stays, and its strobe now clocks the loop. The strobe's
ramp resistor is 26 um long (about 14 kOhm, a time constant near 1.3 ns with
the 96 fF capacitor), so the strobe opens about 2.1 ns after the load window
closes and stays open about 1 ns. A device in series with the strobe's gate,
driven by the inverse of the load window, keeps the strobe shut while the
window is open, because the ramp then falls through both thresholds. An
inverter on the strobe drives the TDC's new output done, which rises as the
strobe closes.

done clocks the TDC decode, the PI filter, the dither, the fine word
register, the gain trim, lock detection, ring-step learning, ring moves and
the register snapshot. Only the band search's edge counter stays on clk_dig.
Each comparison is read on its own done edge, a fixed 3.5 ns after its
second PFD edge at typical for either sign and any length, so the in-lock
latency is a fraction of a period again. The logic is otherwise that of the
design without the register: the trim's windows and parks read the word's
own cycle, and the boost after a ring move is Kp x3 and KI x9.

The gain design takes the update fraction from the end of the comparison,
α = (t_done + t_update) · f_R. With 3.5 ns to the done edge and 2.0 ns of
update, α is 0.275, and the tracking products are Kp·G0 = 0.198 and
KI·G0 = 0.00232 for 2.00 MHz and 0.40 dB (1.45 to 2.61 MHz and at most
0.51 dB over a trim error of ±25%, damping at least 1.89). The acquisition
products are those of the design without the register. In the loop bench
the update takes 0.29 ns, so α is 0.192 there.

Hold and restart need no new path. No comparison ends while hold is high,
so done has no edge then, as clk_dig had none. The preset reaches the codes
directly, hold clears the released flag at once, and the first done edge
after a release loads the preset and drops its sample. A comparison that
hold cuts short has no stop edge, so it opens no load window and makes no
strobe. The done domain leaves reset through two flops of its own.

The fine word now changes at a time that is not tied to dco_clk. This is
safe for the DCO, because a fine slice only changes the drive of a stage
node, so a word that changes during an edge moves that edge and can neither
add nor cut one. The worst case is a carry through all eight bits, whose
drivers can skew by some tens of ps: at 0.9 MHz an LSB, 128 LSB held for
50 ps move the phase by 5.8e-3 of a cycle, 9.6 ps at 600 MHz, once. A word
that changed on clk_dig was not aligned to the stage nodes either.
Consecutive done edges are at least the shorter of the reference and
divided periods apart, because each comparison ends at its later edge, so
the 10 ns at which clk_dig is timed also serves done.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - logic bench failures
     - 0 of 46 cases, cold start settled by 21.69 us (G = 0.3), relock
       1.27 to 1.69 us, warming and cooling within 114.9 ps
     - signoff sim of 0cdbdea, model
   * - TDC code errors, 20 comparisons of both signs
     - 0
     - tdc bench at typical, signoff sim of 0cdbdea, schematic
   * - second PFD edge to the done edge
     - 3.54 ns
     - same
   * - strobe after the end of the comparison
     - 2.06 ns
     - same
   * - outputs settled after the strobe, margin to the done edge
     - 0.261 ns, 0.427 ns
     - same
   * - TDC power
     - 149.7 uW
     - same
   * - settling-run lock error
     - 62.5 ps
     - loop bench at typical, signoff sim of 0cdbdea, schematic TDC
   * - locked run: locked_errors, release and pairing errors
     - 0, 0, 0
     - same
   * - TIE and spur, 16 cycles after the first correction
     - 88.6 ps, -48.3 dBc
     - same
   * - model against the settling run
     - 11.0%
     - same
   * - settling-run lock error, slow
     - 66.3 ps
     - loop bench at slow, signoff sim of edb9131, schematic TDC
   * - locked run at slow: locked_errors, release and pairing errors
     - 0, 0, 0
     - same
   * - TIE and spur at slow
     - 110.1 ps, -46.9 dBc
     - same
   * - model against the settling run at slow
     - 18.0%
     - same
   * - cold start, worst ratio
     - 21.99 us (N = 12), 19.55 to 21.99 us over N = 8 to 12
     - model bench at slow, signoff sim of edb9131, model
   * - relock after 20 C both ways
     - 1.01 to 1.21 us
     - same
   * - bandwidth and peaking after trim
     - 1.99 to 2.17 MHz, at most 0.40 dB
     - same
   * - second PFD edge to the done edge
     - 4.92 ns
     - same (its TDC fit)
   * - cold start, relock, at typical
     - 21.39 us at the worst ratio, 1.79 us
     - model bench at typical, signoff sim of edb9131, model
   * - bandwidth, peaking and jitter at typical
     - 1.91 to 2.05 MHz, at most 0.41 dB, 7.64 ps
     - same, jitter an estimate from device noise

The fast corner and the TDC bench's other corners were run on the merged
tree of the done clock, the crossing fix and the divider's faster edge
(signoff sim, schematic, commit c37e9d7 of the done clock's branch). The
design without the capture register below is the same tree without it
(loop bench, signoff sim at each corner on a9dd886).

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - settling-run lock error, done clock
     - 62.5 ps
     - 66.3 ps
     - 102.4 ps
   * - the same without the capture register
     - 54.2 ps
     - 60.6 ps
     - 86.8 ps
   * - locked run: locked, release and pairing errors
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - TIE and spur, 16 cycles after the first correction
     - 88.6 ps, -48.3 dBc
     - 110.1 ps, -46.9 dBc
     - 93.7 ps, -48.3 dBc
   * - model against the settling run
     - 11.0%
     - 18.0%
     - 8.4%
   * - cold start at the worst ratio, relock (model)
     - 21.39 us, 1.79 us
     - 21.99 us, 1.21 us
     - 21.21 us, 2.03 us
   * - TDC code errors, settled after the strobe
     - 0, 0.26 ns
     - 0, 0.38 ns
     - 0, 0.19 ns
   * - second PFD edge to the done edge
     - 3.54 ns
     - 4.89 ns
     - 2.68 ns

The fast column's loop and model figures come from signoff sim of 6fd5db0,
and the TDC's slow and fast columns from c37e9d7. At the crossings the TDC
read every code, settled 0.40 ns after the strobe at ss, 1.14 V, -40 C and
0.25 ns at ff, 1.14 V, 125 C (tdc bench, signoff sim of c37e9d7).

The done clock costs 6 to 16 ps of settling-run lock error against the
design without the register and leaves the fast corner 47.6 ps inside the
150 ps limit, where reading the register a period late left 19 ps. The
cold start is within 0.6 us of the design without the register at every
corner. The register is taken.

Five of the tdc bench's 20 mismatch samples at typical first failed at the
transient's operating point (timestep too small after gmin stepping, signoff
sim of 0cdbdea). The capture latches are bistable and had no initial state
in the tdc bench's deck, where the loop decks set them to 0. With the same
initial state in the tdc bench's deck (commit c37e9d7) every sample ran, and
without the register the same flop gave 20 good samples (tdc bench at
typical, signoff sim of 963675b).

The update time of the gain design does not hold for the synthesised
logic. The PI filter forms the fine word from the TDC inputs in one cycle
of its clock, and the flow's timing of that path at the slow corner is
14.7 ns from the ports (make flow on acf394c, before the done clock), while
the capture register's outputs settle only 0.43 ns ahead of the done edge
that reads them. In the loop bench the logic is a zero-delay simulation, so
the fine word changes 0.29 ns after done. A register for the TDC inputs on
the done edge and a second clock for the fine word after the filter's worst
path would make the latency real, and the gains must then be designed for
it. The flow's constraints now carry the done clock, but the flow has not
been run with them.

TDC offset in the whole loop
----------------------------

In the locked run at typical the TDC read a late divided edge high. A
divided edge 46.3 ps late (1.48 steps of 31.4 ps) read 2, one 8.1 ps late
(0.26 steps) read 1, and a divided edge up to about 10 ps early read late.
The tdc bench put the sign edge within 3 ps of zero and the edge to a count
of 1 at 1.1 to 1.3 steps. The bench drove the PFD's div pin from a kit
buffer with a 39 ps edge (20% to 80%), where the divider's own output stage
gave 61 ps in the loop, and it ran the refbuf, PFD and TDC from supplies of
their own, where the loop runs every block from the packaged vdd with the
DCO switching on it.

Each difference was put into the tdc bench's deck on its own, and the
bench's calibration and reads were run with 12 comparisons between -1.9 and
+1.9 steps at typical (tt, 1.2 V, 25 C, schematic, commit 41a5602). The DCO
ran through every window with one of its edges the divider's delay ahead of
the divided edge, as in the loop. The packaged supply had the loop's bond
wire, series resistance and decoupling, and a current of 0.3 to 2.9 mA in
step with dco_clk stood in for the DCO. In the output stage case the kit
buffer gave way to a kit inverter driving a copy of the divider's output
inverter, with 6 fF or 25 fF more on its input. ref's edge at the PFD pin
took 39 ps in every run. Each edge below lies between the two nearest
comparisons that read differently.

.. list-table::
   :header-rows: 1

   * - PFD div pin
     - Edge at the pin
     - Sign edge
     - Edge to a count of 1
   * - kit buffer, own supplies
     - 40 ps
     - -2.5 to +4.1 ps
     - 1.12 to 1.31 steps
   * - kit buffer, packaged supply and DCO current
     - 39 ps
     - -1.8 to +4.6 ps
     - 1.14 to 1.33 steps
   * - copy of the output stage
     - 50 ps
     - -8.6 to -2.2 ps
     - 0.50 to 0.90 steps
   * - copy of the output stage, 6 fF on its input
     - 52 ps
     - -10.3 to -2.5 ps
     - 0.50 to 0.91 steps
   * - copy of the output stage, 25 fF on its input
     - 65 ps
     - -15.0 to -8.1 ps
     - 0.53 to 0.92 steps
   * - copy of the wider output stage, kit inverter of twice the width
     - 31 ps
     - -2.4 to +4.1 ps, read early at +4.1 ps
     - 1.31 steps or more

The packaged supply changed no read at any of the 12 points, while a slower
edge on div alone moved both edges to the late side. With an edge close to
the loop's the sign edge lies where the locked run puts it (about -11 ps),
and a comparison of 1.93 steps read 2. The edge to a count of 1 moved by
0.2 to 0.8 steps, less than in the locked run, where 0.26 steps read 1, so
the edge may not account for all of that offset. The PFD takes a slower div
edge as a later one. The likely path is the pair of inverters at the div pin
(divb and ckd), whose delay grows with the input edge. The divider's output
edge is slow because qo falls through two 0.6 um nMOS in series before the
output inverter. An edge faster than ref's (the last row) moves both edges to
the early side, so the div edge must match ref's rather than only be fast.

The clocked pull-down of qo (MNO6, MNO7) is now 1.2 um wide and the output
inverter 3.36 um and 1.68 um, twice as wide as before. With the bench's
15 fF on the divider output the rising edge takes 39.3 ps against 64 ps,
the same as ref's at the PFD, and the divider's delay from dco_clk falls
from 269.6 ps to 245.7 ps (tdc bench's deck by hand, typical, schematic,
commit bc400d6).

With the wider stage and the crossing fix together, the loop bench read
every pairing right at the three corners (signoff sim at each corner,
schematic, commit a9dd886). The locked run's first pairing after release,
46.7, 66.0 and 34.9 ps late at typical, slow and fast (1.48, 1.50 and 1.52
steps), read count 1 at each, and no later pairing read more than a step off
its phase. The retime flop gave 12 DCO edges in every divided period of the
locked run at every corner, so the earlier divided edge costs it nothing.

.. list-table::
   :header-rows: 1

   * - loop bench, schematic, commit a9dd886
     - typical
     - slow
     - fast
   * - release and pairing errors
     - 0
     - 0
     - 0
   * - lock error, settling run
     - 54.2 ps
     - 60.6 ps
     - 86.8 ps
   * - model against the settling run
     - 9.0%
     - 18.4%
     - 9.9%
   * - TIE, 16 cycles of the locked run
     - 80.3 ps
     - 112.3 ps
     - 92.9 ps
   * - spur, same cycles
     - -48.3 dBc
     - -46.3 dBc
     - -48.5 dBc
   * - bench time, 8 cores shared with 3 corners
     - 41.1 min
     - 36.0 min
     - 44.7 min

TIE at slow rose from 100.1 to 112.3 ps. The likely cause is that the
first pairings now read a count lower than before (80.9 ps, 1.84 steps,
reads 1), so the late start is pulled in more slowly and more of the
approach falls inside the 16 counted cycles.

Logic through the stock flow
----------------------------

The logic (top pll_logic, every file in rtl/) goes through the kit's stock
OpenROAD flow for ihp-sg13g2 by flow/run.sh, which runs the flow in
build/flow, then times the routed block at the slow and fast corners
(flow/timing.tcl) and takes its power at typical (flow/power.tcl). Yosys
reads the RTL with its built-in read_slang. The flow bench (make flow) runs the script and prints the figures. It was
then kept out of the sign-off run, because it took 43 minutes on 2 cores
and the sign-off run must stay within CI's hour.

The flow needed these settings beyond the platform's own:

- CORNERS of slow and fast with the platform's Liberty at 1.08 V, 125 C and
  1.32 V, -40 C, and a hold margin of 0.05 ns, because the stock flow
  otherwise repairs one corner only.
- a clock tree with clusters of 8 and a buffer every 100 um, because
  Liberty limits every pin to a fanout of 8.
- routing tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a
  global-routing layer adjustment of 0.3, because the platform's tracks
  miss the cells' grid.
- timing repair after the clock tree in flow/post_cts.tcl, with the SDC read
  again and clocks propagated (SKIP_CTS_REPAIR_TIMING), so that port and
  hold budgets count from the built tree.
- fill of sg13g2_fill_1 to sg13g2_fill_8 only, because decap cells break DRC
  next to routed wires.
- setup repair held to the worst 5% of endpoints with no last-gasp pass,
  because the paths below cannot be repaired and full repair of them added
  about ten minutes.

The SDC (flow/pll_logic.sdc) clocks clk_dig at 10 ns and clk_ref at 20 ns,
derates every cell and net by 5% early and late, and declares the two clocks
asynchronous, because every crossing goes through a two-flop synchroniser,
a Gray-coded count or data held still while its flag crosses. rst_n is a
false path, because each domain releases it through its own synchroniser.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Input or output delay, max and min
   * - therm, tlead, coarse
     - clk_dig
     - 2.0 and 0.1 ns
   * - fine, ring_en, stage_sel, lock
     - clk_dig
     - 2.0 and 0 ns
   * - reg_write, reg_addr, reg_wdata
     - clk_ref
     - 4.0 and 0.1 ns
   * - reg_rdata, ratio, hold, sleep, cal_fail
     - clk_ref
     - 4.0 and 0 ns

Every input is driven by sg13g2_buf_4 and every output loaded with 10 fF.

Results (flow bench, signoff sim signoff/pll.toml flow, commit acf394c,
routed layout with OpenRCX parasitics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis
     - 13,291, of which 1,138 are flip-flops
   * - worst setup slack, slow and fast
     - -3.961 ns (-3.961 at slow, +3.099 at fast)
   * - worst hold slack, slow and fast
     - +0.091 ns (+0.224 at slow, +0.091 at fast)
   * - detailed-route DRC and antenna violations
     - 0 and 0
   * - core area
     - 385,640 um2
   * - cell area
     - 196,587 um2, 51% of the core
   * - power at typical, both clocks at 50 MHz
     - 12.84 mW
   * - wall time on 2 cores
     - 43.0 (detailed routing 32.3) minutes

The logic has about six times the 2,000 cells of its budget. Its 1,138 flip-flops
have no clock gating, so the clock tree (3.09 mW) and the flip-flops
(3.32 mW) take half of the power at the reference rate, against a budget
of 0.5 mW for the whole logic. The power uses OpenSTA's vectorless propagation with
an activity of 0.2 a clock period on the TDC inputs and none on the
register bus and reset.

Setup fails at the slow corner in the clk_dig domain, 72 endpoints in all
(clk_ref meets with 9.56 ns to spare). The loop filter computes each fine
word in a single clk_dig cycle: the TDC code goes through the decoder, the
gain multipliers, the integrator and output sums with their clamps and the
dither's carry into the fine register. From the TDC ports this path arrives
at 14.70 ns against 10.77 ns required, and from the filter's own registers
it misses by 2.45 ns. Paths into calibration.shift and the serial divider's
remainder miss by 0.72 and 0.28 ns. The fast corner meets 10 ns with
3.10 ns to spare. An earlier hand run of flow/run.sh with setup repair on
every endpoint (acf394c without the repair limit, stopped in detailed
routing) spent 12.5 minutes in repair after the clock tree and global
routing, against 2.7 minutes here, and still left 73 endpoints failing by up
to 4.34 ns after global routing.

The loop closes only once the band search has ended, and the fine word is
preset until then, so the filter runs at the divided rate near 50 MHz and
sees 100 MHz only while its result is discarded. Timing the filter at
20 ns would be a multicycle exception on that argument and has not been
made. Pipelining the filter adds a cycle of loop latency, which the gain
design would have to include.

Note that the SDC budgets the TDC inputs as arriving 2 ns after the clk_dig
edge ahead of the one that reads them. The loop as designed reads each
comparison at the clk_dig edge that follows it, one or two DCO periods after
div, while the TDC outputs settle 1 ns after stop (the model's
tdc_settle_ps). On silicon that leaves 0.7 to 4 ns for the path from the TDC
ports, a whole period less than the SDC assumes. The path therefore needs a
register on the TDC inputs, or a read on a strobe of its own, and the loop
design must then carry the latency that this adds. The RTL is left as
it is until the loop's clocking takes the TDC's capture register.

Detailed routing takes three quarters of the run. It starts from about
5,200 violations after its first pass and ends clean after its seventh.

Logic at the loop's real latency
--------------------------------

The loop on the done clock had met every row in simulation only because the
logic in the loop bench had no delay. Routed, the PI filter formed the fine
word from the TDC ports in one cycle (14.7 ns at slow) while the gains assumed
a word 2 ns after done. The loop core now registers the raw TDC outputs on
each done edge and loads the word on the next one, so every loop path has a
whole done interval and a phase sample reaches the DCO one reference period
plus t_done after it was taken. The calibration left rtl/pll_calibration.sv
for gain_trim, ring_learning and lock_detect, and the band search left the
sequencer for band_search. The six 16-bit gain words, held twice, became a
trimmed scale of a 3-bit mantissa and a 3-bit exponent applied by shifts and
adds.

With the plan's integral gains (Kp/128 in tracking, 2 Kp/64 in the fast
gear) the logic bench failed 15 of 50 cases. A wrong guessed ring step after
a restart or a learning move left a frequency error that the fast gear's
integral pulled in over several microseconds, so cold starts at G = 2.4 and
3, at the slow corner at N = 8 and the rings running out passed 25 us, and
the warming case held lock with the phase at 199 ps, because the tracking
integral lagged the 0.2 C/us ramp by about 4.3 steps. The integral shifts are
now 6 and 5 (KI = Kp/64 and 2 Kp/32), and the direct design puts Kp·G0 at
0.159 for 2.0 MHz (Gains at a whole period of latency). Every case passes.

Timing of the loop core
~~~~~~~~~~~~~~~~~~~~~~~

The path from the capture register through the decode, the scale, the
integrator and output sums with their clamps and the dither into the fine
register decides the setup slack at the slow corner. Three structures were
tried.

.. list-table::
   :header-rows: 1

   * - Datapath
     - Worst setup slack at slow, 10 ns, 5% derate
     - Run
   * - product, then the integrator sum and its clamp, then the word's sum,
       then the dither's carry
     - 19.3 ns of path against 9.7 ns; -1.821 ns once routed
     - Yosys and OpenSTA unplaced; flow bench on d1040ce
   * - every term of the word in one sum, the dither's sum beside it on the
       filter's terms, the error's sign by complement
     - -1.148 ns
     - flow bench on 262e2c1, routed
   * - the same sums at the word's 1/16 LSB instead of 2^-16
     - +0.65 ns before placement (from -0.83 ns for the one-sum datapath)
     - ORFS synthesis of loop_core alone and OpenSTA, not routed
   * - the one-sum datapath with the dither held on the second edge (taken)
     - -1.000 ns
     - flow bench, CI run of a11a7f4, routed

The third was not taken. Its truncation moves the word by at most 1/16 LSB,
and the loop removes that bias, but it changed the gain trim's readings
enough to need a third trim pass at the slow corner at N = 8, and three logic
bench cases there declared lock after 25 us. The one-sum datapath stays, with
the dither held on the second edge after a release and cleared on a preset,
so it is bit for bit the first datapath away from the rails. Running the
dither on the held word at the second edge, which keeps the preset's
fraction, had the same effect: model cold start at the slow corner at N = 8
with the TDC bench's done delay of 4.89 ns went from 23.73 to 28.29 us
(harness on model/slow.params, committed fits). setup_slack stays on the
pending list with these three attempts.

On the RTL of 5324acd, ORFS synthesis of loop_core alone and OpenSTA on the
slow Liberty with the 5% derate give -0.58 ns, from the capture register
(decode.therm_held) to the dither's fine register. With the trim no longer
hanging on one reading, the sums at 1/16 LSB can be tried again, but they
have not yet been rerun or routed.

The cold start at the slow corner was the logic's most fragile figure. It
is ruled by the number of trim passes, each about 3 us with its settling, and
the count followed the first pass's quantised reading. A ramp was read from
two single readings, each one step coarse, and the first step of 3 LSB was
sized for the largest G, so at G near 0.5 its ramps crossed under two steps.
A reading of up to one step then multiplied the step by 12 for the second
pass, whose ramps reached the end of the fine line. Any change to the phase
at the start of a pass, such as the dither at the second edge, could add one
or two passes.

Trim reading over the whole ramp
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim now reads each window from all 16 readings: the sum of the second
eight less the sum of the first eight, which over a linear ramp is four
times its rise. Because the phase sweeps the codes during the ramp, the
halves resolve a ramp of one or two steps to about a quarter step, and the
readings, sums and the trim's constants are kept in quarter steps. The first
step is 4 LSB. At G = 3.0 its ramps span 12 steps and still fit the line,
while at G = 0.52 they span 2.1 steps and read within about 15%, so every
second pass lands inside the accepted window of 8 to 14 steps a ramp. A
first step of 5 also gave two passes at every corner, but at G = 3.0 its
15-step ramps met the compressed end of the line and read G 8.4% low, so 4
was taken.

Model cold start, worst over N = 8 to 12, with the done delays of 3.54,
4.89 and 2.68 ns (harness on the committed fits):

.. list-table::
   :header-rows: 1

   * - Logic
     - Typical
     - Slow
     - Fast
     - Trim passes
   * - two-reading trim, dither held on the second edge (e7f4429)
     - 21.65 us
     - 23.73 us
     - 21.45 us
     - 2, and 3 at slow, N = 8
   * - two-reading trim, dither on the held word at the second edge
     - 21.19 us
     - 28.29 us
     - 21.63 us
     - 2, and 4 at slow, N = 8
   * - trim over the whole ramp, dither on the held word (5324acd)
     - 21.05 us
     - 22.47 us
     - 21.47 us
     - 2, and 1 at fast, N = 8

With the new trim the second passes read sums of 73 to 97 quarter steps
against a window of 64 to 112 at every corner and ratio. On 5324acd the
model's relock is at most 2.59, 1.49 and 2.87 us, the bandwidth 1.90 to
2.22, 1.90 to 2.09 and 1.77 to 2.23 MHz and the peaking at most 0.69, 0.70
and 0.71 dB at typical, slow and fast (model figures of bench/model.py on
the fits with the same done delays). The logic bench passes all 50 cases,
with a worst trim error of G of 2.34% against 2.83% before.

Cells
~~~~~

Yosys on the typical Liberty (make logic-cells on the RTL of 3b78b16). That
RTL had the two-reading gain trim. The trim over the whole ramp is 1,383
cells with 154 flip-flops (make logic-cells on 5324acd), so the merged logic
is about 5,468 cells.

.. list-table::
   :header-rows: 1

   * - Block
     - Cells
     - Flip-flops
   * - loop_core (tdc_decode, loop_filter, fine_dither)
     - 991
     - 73
   * - band_search
     - 850
     - 117
   * - gain_trim with serial_divide
     - 1,292 (divider 401)
     - 144
   * - ring_learning
     - 1,103
     - 116
   * - lock_detect
     - 790
     - 98
   * - pll_sequencer
     - 248
     - 32
   * - pll_registers
     - 108
     - 7
   * - pll_logic
     - 5,377
     - 620

The flow's synthesis gives 7,926 cells (flow bench), because it maps adders
to Kogge-Stone trees and buffers for the fanout limit. One measured ring step
in place of a table of five pairs, a divider a bit a cycle, the band search's
own short division, one adder for every open-loop word and 8-bit counts took
the first split from 7,095. The rest is spread over the calibration blocks,
whose registers and adders each serve one step of the sequence. In lock only
the decode, the filter, the dither, the codes snapshot and the synchronisers
toggle, but no register is clock-gated yet, so the clock tree still runs to
every flip-flop.

Gains at a whole period of latency
----------------------------------

With the raw TDC outputs registered on the done edge and the word loaded on
the next one, a word reaches the DCO one reference period plus t_done and the
code path after its sample, 1.19 periods at typical. The gain design
(model/loop_design.py, linear z-domain) carries one whole period of latency
and the update fraction inside the next, and ties KI to Kp by the filter's
shift. With KI = Kp/64 it gives Kp·G0 = 0.159 and KI·G0 = 0.00249 for 2.0 MHz
at G0 = 0.65, 0.67 dB of peaking and a damping of 1.90, and 1.38 to 2.79 MHz
with a damping of at least 1.54 over a trim error of ±25%. The trim's
constant is 4·Kp·G0 = 0.636 (2606 in 1/4096).

The logic drops the first sample after a release and answers the second on
the third done edge, so the first three cycles run on the preset codes and
the settling run's approach takes a cycle longer. In the loop bench at
typical on the first datapath (signoff sim, schematic, settling window of 8
cycles) the settling run from 300 ps peaked at 359.3 ps in cycle 3 and was at
123.5 ps in cycle 9, the first cycle of the hold window. The settling window
now counts eight cycles from the first correction, nine from the release.
The locked run skips three pairings instead of two before its 16 steady
ones, because its first correction comes inside the third.

The loop bench at slow and fast on the one-sum datapath with the dither
running on the second edge (signoff sim on 699acdd, schematic, settling
window of 8 cycles) met every row: lock error 100.8 and 138.4 ps, model error
12.4 and 10.7% against the settling run, TIE 97.7 and 72.2 ps, spur -47.5 and
-51.9 dBc, no locked, release or pairing error, 1.88 and 2.94 mW. The fast
corner's lock error came from cycle 9 of a run that reached 334 ps in cycle
3, because the TDC saturates at 8.5 steps and the tracking gear corrects
0.75 LSB a cycle there.

Lock error at the fast corner at the real latency
-------------------------------------------------

The settling run at the fast corner missed the lock row in the CI run of
a11a7f4: 158.3 ps at cycle 10, the first cycle of the hold window, against
150 ps (102.4 ps in the CI run of 7cddfe9, before the word waited a whole
period). The run starts 300 ps late, which at the fast corner's 23 ps step is
13 steps, outside the 8.5-step fine line. The logic drops the first sample
and answers the second on the third done edge, and the two edges after the
release keep the preset's whole part, so the phase grows to 334 ps by cycle 3,
and the tracking gear then corrects 0.75 LSB a cycle while the TDC is
saturated: 317, 299, 278, 254, 200, 175, 158, 135 and 74 ps in cycles 4 to 12
(settling run, CI run of a11a7f4). Typical and slow meet the row at 87.3 and
84.4 ps.

Running the dither on the held word at the second edge keeps the preset's
fraction and gave 138.4 ps at cycle 9 (loop bench at fast by signoff sim on
699acdd). It was taken back then because it moved the trim's readings and
the model's cold start at the slow corner and N = 8 from 23.73 to 28.29 us.
With the trim reading over the whole ramp (Trim reading over the whole ramp)
the same dither leaves the cold start at 20.87 us there, and it is taken
again.

.. list-table::
   :header-rows: 1

   * - Loop bench at fast, schematic, signoff sim on b5efa0b
     - Value
   * - lock error of the settling run
     - 117.0 ps
   * - model against the settling run
     - 10.7%
   * - TIE, spur
     - 72.2 ps, -51.9 dBc
   * - release, pairing and locked-start errors
     - 0, 0, 0
   * - power
     - 2.94 mW

The loop bench runs the loop core alone, so the trim's change after b5efa0b
does not reach it. At typical the settling run gave 56.9 ps, with TIE 81.6
ps, spur -48.3 dBc, a model error of 11.4% and 2.38 mW (loop bench by signoff
sim at typical on 40b107e, schematic). Slow has not been run with this
dither. There the same dither gave 100.8 ps on 699acdd.

Flow bench in the sign-off run
------------------------------

The flow is the bench flow of signoff/pll.toml (python3 bench/flow.py, with
no corners), so the setup, hold and routing rows are judged in every CI run.
It works in a folder of its own (flow under the bench's folder, or
build/flow for make flow) and runs the stock flow on NUM_CORES cores, 2
unless the environment sets another count. It prints setup_slack_ns,
hold_slack_ns, violations, core_area_um2, cells (after synthesis), power_mw,
annotated_pct and minutes. A missing report or a line it cannot read leaves
that figure out, and the bench then exits non-zero.

The SDC clocks done and clk_dig at 10 ns and clk_ref at 20 ns in three
asynchronous groups. The TDC outputs settle 0.43 ns ahead of the done edge
that registers them (TDC bench, schematic, slow corner) and hold until the
next comparison's strobe, about 1 ns before the next done edge. Hold clears
the capture register and the release count asynchronously and blocks the word
load. It falls a reference edge and a whole comparison before the next done
edge, so the path from the hold register into the done domain is a false
path. The SDC finds that register from the fan-in of the hold port, because
synthesis renames it, and stops the flow if it finds other than one.

.. list-table::
   :header-rows: 1

   * - Ports
     - Clock
     - Input or output delay, max and min
   * - therm, tlead, coarse
     - clk_done
     - 9.57 and 9.0 ns
   * - fine, ring_en, stage_sel, lock
     - clk_done
     - 2.0 and 0 ns
   * - reg_write, reg_addr, reg_wdata
     - clk_ref
     - 4.0 and 0.1 ns
   * - reg_rdata, ratio, hold, sleep, cal_fail
     - clk_ref
     - 4.0 and 0 ns

The power is taken at typical from the routed netlist with the switching
activity of a logic bench run in lock, with every clock at 50 MHz. The run is
the model's typical cold start at N = 12, which locks at 20.9 us, and the
harness dumps the logic from 30 us to the end at 35 us (+vcd and
+vcd_from_us). OpenROAD's read_vcd warns when a clock in the VCD runs off
its period, and such a warning leaves the power figure out. Synthesis
flattens the hierarchy and renames the nets inside it, so the VCD annotates
only the 80 port pins, 0.29% of the routed netlist's pins. OpenSTA
propagates the activity of every other pin from the ports through the cells'
functions and the flip-flops.

Results (signoff sim signoff/pll.toml flow with NUM_CORES=3, RTL of 262e2c1,
routed layout with OpenRCX parasitics):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cells after synthesis
     - 7,926, of which 633 are flip-flops and 1,089 buffers
   * - worst setup slack, slow and fast
     - -1.148 ns (-1.148 at slow, +0.638 at fast)
   * - worst hold slack, slow and fast
     - +0.040 ns (+0.040 at slow, +0.056 at fast)
   * - detailed-route DRC and antenna violations
     - 0 and 0
   * - core area
     - 220,711 um2
   * - power at typical in lock
     - 4.520 mW (clock tree 1.766, flip-flops 1.792, other cells 0.961)
   * - pins annotated from the VCD
     - 0.29%
   * - wall time on 3 cores
     - 13.3 minutes, 9.2 of them in detailed routing

Setup fails at the slow corner on the loop core's path from the capture
register (core.decode.therm_held) through the decode and the filter's sum
into the dither's fine and residue registers. Every flip-flop sees its clock
in lock, because no register is clock-gated, so the clock tree and the
flip-flops take 79% of the power, against a budget of 0.5 mW for the whole
logic. The row logic_power holds the logic to that budget.

.. list-table::
   :header-rows: 1

   * - RTL
     - Cells
     - Setup, hold
     - Power
     - Wall time
   * - ee1b70d
     - 13,366
     - -11.115, +0.078 ns
     - 11.153 mW
     - 24.4 minutes on 3 cores
   * - d1040ce
     - 8,072
     - -1.821, +0.116 ns
     - 4.233 mW
     - 18.1 minutes on 3 cores, 23.1 on 2 (make flow)
   * - 262e2c1
     - 7,926
     - -1.148, +0.040 ns
     - 4.520 mW
     - 13.3 minutes on 3 cores

The RTL of ee1b70d decoded the TDC ports in the cycle that read them, so
its setup failed from the ports. Detailed routing takes about 70% of the
run. It leaves 2,845 violations after its first pass, most of them shorts
and spacing on Metal2, and ends clean after its fifth, while global routing
fills only 34% of Metal2. With a placement density of 0.50 in place of 0.60,
an earlier run on the RTL of d1040ce routed in 608 s in place of 790 s. That
setting has not been taken, because its run stopped after routing and its
slack was not read.

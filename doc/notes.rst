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
0.51 dB over a trim error of ±25%, damping at least 1.89.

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

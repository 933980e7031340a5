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

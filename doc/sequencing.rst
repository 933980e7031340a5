Calibration and sequencing
==========================

The band search, the gain trim, lock detection, re-centring and the standby
sequencer are not built yet. This page holds the rules that they must follow
when they are. Each rule answers a failing case of the design review (cases
R9 to R13 of its table), and each case stays on the pending list until a model
or logic bench run covers it.

Band search
-----------

The search counts clk_dig edges over 64 reference cycles. It tries seven,
then five, then three stages at six rings, keeps the first stage count that
reaches the target, and binary-searches the ring count for the setting whose
mid-code frequency lies nearest the target. It records the fine LSBs per ring
from its counts.

Every band search ends with a restart through hold: the ring, the divider and
the PFD are held and released together on a reference edge, as on wake, before
the loop is closed. Without it the divider runs freely during the search and
the loop closes with up to a reference period of phase error. At the fast
corner that error asks the proportional path for more than the whole fine
range, the word clips at 255 and a correct ring count is abandoned (R11).

When a required ring count would fall below one or rise above six, the full
search is run again, including the stage count, and is followed by the gain
trim (R12). A ring count outside the six rings is never clamped.

Re-centring
-----------

Re-centring acts only before lock is declared. A ring is moved only when the
fine word lies further from 128 than half the recorded LSBs per ring plus 10
codes of hysteresis. With about 170 LSBs per ring the word then stays between
33 and 223, and a moved ring lands it near the centre instead of on the far
side of a narrower window (R9).

Once lock is declared the ring count is left alone until the fine word reaches
0 or 255. Lock is then deasserted, the band search runs from the present codes
one ring towards that end, and lock is asserted again only after reacquisition.
A ring change in lock is not allowed because the recorded LSBs per ring are
only as good as the 64-cycle count, which resolves 1.6% of the frequency, about
16 LSB at 600 MHz. One count of error moves the phase about 310 ps in the first
reference cycle, twice the lock limit (R10).

Gain trim
---------

The trim parks the phase at the end of the fine range that the step moves
away from, steps the fine word, reads the TDC code over a fixed count of
reference cycles, repeats downwards from the other end, and averages the two
ramps. The step of each pass is scaled from the last reading so that a ramp
crosses 10 to 14 steps. The scaling is repeated for up to four passes, and
calibration fails only if the ramp of the fourth pass is outside the window.
Two passes are not enough, because a first pass sized for G = 2.4 crosses only
1.5 steps at G = 0.3, and the quantised reading then scales the second pass
to 9 or 18 steps (R13). The logic bench must try G from 0.3 to 2.4, each at
several starting phases.

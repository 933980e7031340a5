SG13G2 clock PLL datasheet
==========================

The clock PLL multiplies a 50 MHz reference by an integer N from 8 to 12 and
drives a 100 fF clock spine at 400 to 600 MHz from a single 1.2 V supply on
IHP SG13G2. It calibrates itself after enable: a band search picks the stage
and ring count, a gain trim measures the plant gain and scales the loop
gains, and the ring step is learned for moves in lock. In standby the
oscillator's supply is removed while the logic keeps its codes, and on wake
the loop relocks from them.

Nothing here is signed off. The figures come from schematic simulations
(transistors with estimated wire loads, no layout) or from the real-number
model fitted to them, and each row names its run. A figure still missing its
limit is on the project's pending list.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - refin
     - in
     - 50 MHz reference, CMOS levels
   * - clk_out
     - out
     - output clock, drives 100 fF of spine
   * - rst_n
     - in
     - asynchronous reset of the logic, low active
   * - reg_write, reg_addr[3:0], reg_wdata[15:0]
     - in
     - register write, taken on a rising reference edge
   * - reg_rdata[15:0]
     - out
     - register read data
   * - lock
     - out
     - lock indication, also status bit 0
   * - cal_fail
     - out
     - calibration failure, also status bit 1
   * - vdd, vss
     - supply
     - 1.2 V and ground

The registers and the sequences they start are described in the project's
overview (section Registers) and in the sequencing description.

Operation
---------

A rising enable bit starts a cold start. The oscillator's supply settles for
0.5 us, the band search counts 64 reference cycles a setting, the loop
restarts from the chosen codes on a reference edge, the gain trim runs one to
four passes, and the ring step is learned. Lock is declared when the phase
error stays within 3 TDC steps for 32 cycles. In lock the word moves one
ring towards the centre of the fine range when it strays further than half a
ring step plus 16 LSB, with the integrator shifted in the same cycle, so the
loop follows the die's temperature over the whole range. A word at either end
of the fine range reruns the band search one ring over, and a ring count that
would pass six or one reruns the whole search and the trim. A ratio write in
lock does the same. A calibration that cannot succeed raises cal_fail and
keeps lock low.

Clocking of the logic
---------------------

The logic has three clock domains. The register block and the sequencers
run on the reference. The loop runs on the TDC's done edge, which follows
the end of every comparison by 2.68 to 4.91 ns (fast to slow, schematic,
loop bench fits of the CI run of a11a7f4): the raw TDC outputs are
registered on one done edge and the fine word loads on the next, so a phase
sample reaches the DCO one reference period plus the done delay after it
was taken, and the loop gains are designed for that delay. Only the band
search's edge counter runs on the retimed divided clock.

This departs from the specification, which has the logic on the retimed
divided clock. That clock follows the divided edge by one or two DCO
periods, so whenever the divided clock leads the reference by more than
about 0.67 ns at 600 MHz it samples the TDC before the comparison has ended.
After a wake 20 C colder the DCO is 2% fast and that happens from the
second cycle on.

Characteristics
---------------

Supply 1.2 V, reference 50 MHz. Corners are typical (tt, 1.2 V, 25 C), slow
(ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Typical
     - Slow
     - Fast
     - Run and source
   * - output frequency
     - 400 to 600 MHz
     - 88 to 1179 MHz
     - 62 to 839 MHz
     - 118.5 to 1617 MHz
     - dco bench, CI run, schematic
   * - lock error
     - 150 ps
     - 64.7 ps
     - 59.7 ps
     - 77.7 ps
     - loop bench, CI run, schematic (slow and fast from the settling run of
       the two-run form)
   * - TIE peak to peak
     - 200 ps
     - 68.4 ps
     - 106.9 ps
     - 122.6 ps
     - loop bench, CI run, schematic (slow and fast from the ten-cycle run)
   * - reference spur
     - -32 dBc
     - -54.5 dBc
     - -43.3 dBc
     - -40.9 dBc
     - loop bench, CI run, schematic (slow and fast from the ten-cycle run)
   * - integrated jitter, 10 kHz to 25 MHz
     - 15 ps
     - 7.73 ps
     -
     -
     - model bench, CI run, model with device noise from the schematic
   * - loop bandwidth after trim
     - 1 to 4 MHz
     - 1.88 to 2.08 MHz
     - 1.86 to 2.00 MHz
     - 1.91 to 1.99 MHz
     - model bench, CI run, model
   * - peaking after trim
     - 1.5 dB
     - 0.41 dB
     - 0.41 dB
     - 0.40 dB
     - model bench, CI run, model
   * - cold start, worst ratio
     - 25 us
     - 19.5 us
     - 21.7 us
     - 18.3 us
     - model bench, CI run, model
   * - relock after standby, 20 C either way
     - 5 us
     - 1.85 us
     - 1.21 us
     - 2.13 us
     - model bench, CI run, model
   * - supply power at 600 MHz, logic excluded
     - 22 mW
     - 2.26 mW
     - 1.79 mW
     - 2.75 mW
     - loop bench, CI run, schematic

The CI run is the last whole run of the project's CI job on a clean clone.
The logic's own power and area wait for its flow, and the TDC for its
layout.

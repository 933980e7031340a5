# SG13G2 clock PLL

An all-digital clock PLL on IHP SG13G2 at 1.2 V. It multiplies a 50 MHz
reference by an integer N from 8 to 12 and drives the 100 fF clock spine of a
many-core accelerator at 400 to 600 MHz. A PFD and an 8-tap inverter-chain TDC
measure the phase error, a PI filter in logic with first-order delta-sigma
dither sets an 8-bit fine bank, and the DCO is six parallel rings of tri-state
inverters on shared stage nodes with three, five or seven stages. A PMOS header
removes the DCO's supply in standby while the logic keeps its codes, and on
wake the ring, divider and PFD restart together on a reference edge.

```
              ref            start, stop, lead    therm[7:0], tlead, coarse[4:0], done
 refin --> refbuf --+--> pfd -------------> tdc ------------------------------> +-------+
             |      |     ^ div              ^ dco_clk                          |       |
             |      +--> div <------------ hold, ratio[3:0] ------------------- |       |
             |            ^        (hold also to pfd and dco)                   | logic |
             +------------|----------------------- clk_ref -------------------> |       |
                          | dco_clk                                             |       |
                          +--------------> retime ------- clk_dig ------------> |       |
 vdd ---> header --vdco--> dco <------ stage_sel[2:0], ring_en[5:0], fine[7:0]  |       |
            ^             +--> outbuf --> clk_out (100 fF spine)                |       |
            +------------------------------------- sleep ---------------------- +-------+
```

## Results

Nothing is signed off yet. Every row that is not met stands in
signoff/pending with its reason, and CI prints that list. The figures below
name the run that made them. The CI run is one run of .ci/run on a clean
clone of a11a7f4 with an empty HOME. Schematic means transistors with
estimated wire loads and no layout, and model means the real-number
SystemVerilog model fitted to schematic block benches. The loop's logic
registers the raw TDC outputs on the TDC's done edge and loads the fine word
on the next one, so a phase sample reaches the DCO one reference period plus
the done delay after it was taken, and the gains are designed for that.

| Figure | Limit | Value | Corner | Run | Source |
|---|---|---|---|---|---|
| covered band | 400 to 600 MHz | 88.1 to 1177, 61.6 to 837.8, 118.5 to 1614 MHz | typical, slow, fast | dco bench, CI run | schematic |
| overlap of adjacent ring counts | 10% or more | 134.8, 136.8, 138.9% | typical, slow, fast | dco bench, CI run | schematic |
| fine span over the largest coarse step | 110% or more | 212.7, 127.6, 230.3% | typical, slow, fast | dco bench, CI run | schematic |
| fine range over own ring step | 2.2 or more | 2.40, 2.40, 2.36 | typical, slow, fast | dco bench, CI run | schematic |
| TDC outputs settled after the capture strobe | 1 ns or less | 0.261, 0.380, 0.190 ns | typical, slow, fast | tdc bench, CI run | schematic |
| TDC codes, both signs to a reference period, read on the done edge | no error | none wrong of 20 | typical, slow, fast | tdc bench, CI run | schematic |
| TDC codes at the crossings | no error | none wrong of 20 | ss, 1.14 V, -40 C; ff, 1.14 V, 125 C | tdc bench, CI run | schematic |
| TDC step | reported | 31.4, 44.0, 23.0 ps | typical, slow, fast | tdc bench, CI run | schematic |
| second PFD edge to the done edge | reported | 3.55, 4.91, 2.68 ns | typical, slow, fast | loop bench fits, CI run | schematic |
| lock error over the hold window, settling run | 150 ps or less | 56.9 ps at typical (signoff sim on 40b107e), 84.4 ps at slow (CI run of a11a7f4, before the dither change; 100.8 ps with it on 699acdd), 117.0 ps at fast (signoff sim on b5efa0b) | typical, slow, fast | loop bench, settling run | model DCO and divider, schematic refbuf, PFD, TDC, retime |
| model against transistors, 40 cycles | 20% or less | 11.4, 11.1, 9.3% | typical, slow, fast | loop bench, CI run, against the settling run | model and schematic |
| locked run: DCO count, read sign and first correction | no miss | none | typical, slow, fast | loop bench, CI run, locked run | schematic |
| pairing and TDC read after hold is released | no error | none | typical, slow, fast | loop bench, CI run, locked run | schematic |
| TDC read over every pairing in lock | no error | none | typical, slow, fast | loop bench, CI run, locked run | schematic |
| TIE peak to peak, 16 cycles after the first correction | 200 ps or less | 111.7, 120.5, 107.1 ps | typical, slow, fast | loop bench, CI run, locked run | schematic, TDC not drawn |
| reference spur, 16 cycles after the first correction | -32 dBc or lower | -46.1, -45.4, -48.1 dBc | typical, slow, fast | loop bench, CI run, locked run | schematic, TDC not drawn |
| supply power at 600 MHz | 22 mW or less | 6.51 mW: 2.38 mW analog and 4.13 mW logic (slow analog 1.88, fast analog 2.94 mW, reported) | typical | analog from the loop bench's locked run, logic from the flow bench, both CI run | analog schematic; logic routed, activity propagated from a logic bench run in lock |
| logic power in lock | 0.5 mW or less (the project's own row) | 4.13 mW (missed, on the pending list) | typical | flow bench, CI run | routed logic |
| model against the locked run's own 19 pairings | reported | 21.1, 15.9, 58.1% | typical, slow, fast | loop bench, CI run, locked run | model and schematic |
| whole transistor loop from a 300 ps first error | 150 ps or less | slow 49.7 ps lock error, TIE 82.0 ps, spur -54.4 dBc, model error 12.3%; fast 71.2 ps, TIE 110.6 ps, spur -55.2 dBc, model error 17.9% | slow, fast | make loop-whole on 6713c53, before the done clock | schematic |
| bandwidth after trim, ratios 8 to 12 | 1.0 to 4.0 MHz | 1.97 to 2.11, 1.94 to 2.07, 1.94 to 2.11 MHz | typical, slow, fast | model bench, CI run | model |
| peaking after trim | 1.5 dB or less | 0.67, 0.69, 0.70 dB | typical, slow, fast | model bench, CI run | model |
| cold start to 150 ps, worst ratio | 25 us or less | 21.95, 22.17, 22.71 us | typical, slow, fast | model bench, CI run | model |
| relock after 20 C both ways | 5 us or less | 2.49, 1.45, 2.87 us | typical, slow, fast | model bench, CI run | model |
| integrated jitter, 10 kHz to 25 MHz | 15 ps or less | 8.09 ps | typical | model bench, CI run | model, an estimate from device noise |
| ring equation less .noise and ISF at 1 MHz | reported | -14.5 dB | typical | model bench, CI run | schematic |
| logic bench failures | none | none of 50 cases; trim's G error at most 2.83% | none | logic bench, CI run | model |
| unknown outputs after reset | none | none | none | logic bench, CI run, Icarus | logic |
| logic setup slack, 10 ns on done, 5% derate | 0 ns or more | -1.000 ns at slow (missed, on the pending list) | slow, fast | flow bench, CI run | routed logic, OpenRCX |
| logic hold slack, 5% derate | 0 ns or more | +0.106 ns | slow, fast | flow bench, CI run | routed logic, OpenRCX |
| routing and antenna violations | none | none | none | flow bench, CI run | routed logic |
| logic area | reported | 217,815 um2 core, 7,813 cells after the flow's synthesis (5,497 on the typical Liberty by make logic-cells, against a budget of about 2,000) | none | flow bench, CI run | routed logic |
| TDC tap spread under mismatch, 20 samples | reported | 2.0 to 10.9% | typical | tdc bench, CI run | schematic |

The loop figures come from the specification's two-run form at every
corner, because the whole transistor loop takes 38 to 80 minutes a corner.
After the fits (the DCO at its operating setting, the TDC step, and a
restart of the whole analog top that is repeated at the preset's own code
when the first one moves it by more than half a code), two runs go side by
side. The settling run has the fitted real-number DCO and divider around the
transistor refbuf, PFD, TDC and retime, starts 300 ps off and gives the lock
error over the 32 cycles after a settling window of nine, and the model
comparison over 40 cycles. The locked run is the whole transistor loop
started from the fitted preset 1.5 TDC steps late. Its release and first
correction are judged, and TIE, spur and power come from the 16 pairings
after them, approach included.

The lock row is met again at the fast corner. The dither now runs on the held
word at the second done edge after a release, so the preset's fraction reaches
the first codes, and the gain trim reads each ramp from all 16 of its readings,
so that change no longer moves the model's cold start. The settling run at fast
gave 117.0 ps (loop bench by signoff sim on b5efa0b, schematic) and at typical
56.9 ps (on 40b107e). The slow corner was not run on this logic.

The CI run took 72.7 minutes of wall time on 8 cores and 447 core-minutes
(sign-off checks 3,412 s, faults 924 s, both faults caught). Its critical path
is the loop bench at the fast corner, 56.9 minutes. The loop bench took
53.7, 49.7 and 56.9 minutes at typical, slow and fast, the TDC bench 18.4 to
20.7 a corner, the DCO bench 9.4 to 10.6, the flow bench 23.4 on 2 cores and
the logic bench 1.1.

The model bench fits the model to the block benches at each corner before it
runs, and the logic bench runs on the model with the committed fits. The
jitter takes the larger of the two oscillator estimates. The flow bench
takes the logic through the kit's stock OpenROAD flow inside the sign-off
run; its power uses the activity of a logic bench run in lock, which
annotates only the logic's ports, so OpenSTA propagates the rest.

![lock transient at typical, settling run of the CI run of ebe9a33](doc/plots/lock_typ.png)

![DCO tuning curves](doc/plots/dco_tuning.png)

![phase noise by source at typical, model bench of the CI run of ebe9a33](doc/plots/phase_noise.png)

## Registers

The register block runs on clk_ref. A write is taken on a rising reference
edge. Register 3 reads a snapshot of the codes that the done domain takes every
16 comparisons, and registers 4 to 7 read the done domain's results directly,
which change only during calibration and after a ring move in lock.
doc/sequencing.rst describes the sequences that the registers start.

| Address | Name | Access | Bits |
|---|---|---|---|
| 0 | control | rw | [0] enable: a rising edge starts a cold start, 0 powers down with sleep and hold high. [1] standby: 1 enters standby, 0 wakes. Reset 0 |
| 1 | ratio | rw | [3:0] N from 8 to 12, reset 12. Other values are refused and set status bit 3 until the next valid write. A change while enabled reruns the whole search and the trim |
| 2 | status | ro | [0] lock, [1] cal_fail, [2] busy, [3] ratio refused, [7:4] sequencer state, [10:8] counted trim passes of the last trim |
| 3 | codes | ro | [7:0] integer part of the fine word, [10:8] ring count, [13:12] stages (1 three, 2 five, 3 seven) |
| 4 | ring_step | ro | [11:0] ring step S in LSB of the pair of ring counts crossed last, 8 integer and 4 fractional bits, 116 LSB until learned |
| 5 | scale | ro | [2:0] mantissa m and [6:4] exponent e of the trimmed tracking gain Kp = (1 + m/8) · 2^-e LSB per TDC step, m 4 and e 5 until trimmed |
| 6 | gain | ro | plant gain G from the trim, 4 integer and 12 fractional bits, 0 until trimmed |
| 7 | lock_window | ro | [11:0] lower bound of the DCO period in TDC steps from the sweep after the trim, 8 integer and 4 fractional bits (4095 above 255.9 steps), [14:12] lock window in TDC steps (lock counts codes below it). Both 0 until measured |

## Running

The project needs ngspice, xschem, Icarus Verilog, Verilator, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`, Python 3
with numpy, scipy and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

| Command | Does |
|---|---|
| `make setup all && signoff sim signoff/pll.toml loop --corner typ` | builds the netlists and the logic, and runs the loop bench's two runs at the typical corner (about 35 minutes) |
| `make loop-whole CORNER=slow` | the whole transistor loop from a 300 ps first error at one corner (40 to 80 minutes); it ends with an error because the locked run's rows have no value in this form |
| `make flow` | the flow bench outside the sign-off run: the logic through the kit's OpenROAD flow in build/flow, with slack at the slow and fast corners, violations, area, cells, power from a logic bench run in lock and wall time (23.4 minutes on 2 cores at 7,813 cells in the CI run; NUM_CORES sets the cores) |
| `make setup test` | tests of the measurement code, the logic and the model |
| `.ci/run` | the whole CI job: build, tests, `signoff run` on every configuration, and the pending list |

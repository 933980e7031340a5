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
clone of 7cddfe9 with an empty HOME. Schematic means transistors with
estimated wire loads and no layout, and model means the real-number
SystemVerilog model fitted to schematic block benches. The loop is clocked
by the TDC's done output, which follows the capture strobe after each
comparison.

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
| second PFD edge to the done edge | reported | 3.54, 4.89, 2.68 ns | typical, slow, fast | tdc bench, CI run | schematic |
| lock error over the hold window, settling run | 150 ps or less | 62.5, 66.3, 102.4 ps | typical, slow, fast | loop bench, CI run, settling run | model DCO and divider, schematic refbuf, PFD, TDC, retime |
| model against transistors, 40 cycles | 20% or less | 11.0, 18.0, 8.4% | typical, slow, fast | loop bench, CI run, against the settling run | model and schematic |
| locked run: DCO count, read sign and first correction | no miss | none | typical, slow, fast | loop bench, CI run, locked run | schematic |
| pairing and TDC read after hold is released | no error | none | typical, slow, fast | loop bench, CI run, locked run | schematic |
| TDC read over every pairing in lock | no error | none | typical, slow, fast | loop bench, CI run, locked run | schematic |
| TIE peak to peak, 16 cycles after the first correction | 200 ps or less | 88.6, 110.1, 93.7 ps | typical, slow, fast | loop bench, CI run, locked run | schematic, TDC not drawn |
| reference spur, 16 cycles after the first correction | -32 dBc or lower | -48.3, -46.9, -48.3 dBc | typical, slow, fast | loop bench, CI run, locked run | schematic, TDC not drawn |
| supply power at 600 MHz | 22 mW or less | 15.22 mW with the logic: 2.38 mW analog (slow 1.88, fast 2.94 mW, reported) and 12.84 mW logic | typical | loop bench, CI run, locked run; logic from make flow on acf394c, before the done clock | schematic; logic routed, both clocks at 50 MHz, vectorless with an activity of 0.2 on the TDC inputs |
| model against the locked run's own 18 pairings | reported | 27.8, 18.4, 67.2% | typical, slow, fast | loop bench, CI run, locked run | model and schematic |
| whole transistor loop from a 300 ps first error | 150 ps or less | slow 49.7 ps lock error, TIE 82.0 ps, spur -54.4 dBc, model error 12.3%; fast 71.2 ps, TIE 110.6 ps, spur -55.2 dBc, model error 17.9% | slow, fast | make loop-whole on 6713c53, before the done clock | schematic |
| bandwidth after trim, ratios 8 to 12 | 1.0 to 4.0 MHz | 1.91 to 2.05, 1.99 to 2.17, 1.93 to 2.01 MHz | typical, slow, fast | model bench, CI run | model |
| peaking after trim | 1.5 dB or less | 0.41, 0.40, 0.40 dB | typical, slow, fast | model bench, CI run | model |
| cold start to 150 ps, worst ratio | 25 us or less | 21.39, 21.99, 21.21 us | typical, slow, fast | model bench, CI run | model |
| relock after 20 C both ways | 5 us or less | 1.79, 1.21, 2.03 us | typical, slow, fast | model bench, CI run | model |
| integrated jitter, 10 kHz to 25 MHz | 15 ps or less | 7.64 ps | typical | model bench, CI run | model, an estimate from device noise |
| ring equation less .noise and ISF at 1 MHz | reported | -14.5 dB | typical | model bench, CI run | schematic |
| logic bench failures | none | none of 46 cases | none | logic bench, CI run | model |
| unknown outputs after reset | none | none | none | logic bench, CI run, Icarus | logic |
| logic setup slack, 5% derate | 0 ns or more | -3.961 ns (fast +3.099 ns) | slow, fast | make flow on acf394c, outside the sign-off run, before the done clock | routed logic, OpenRCX |
| logic hold slack, 5% derate | 0 ns or more | +0.091 ns (slow +0.224 ns) | fast, slow | make flow on acf394c, outside the sign-off run, before the done clock | routed logic, OpenRCX |
| routing and antenna violations | none | none (detailed-route DRC 0, antenna 0) | none | make flow on acf394c, outside the sign-off run, before the done clock | routed logic |
| logic area | reported | 385,640 um2 core, 196,587 um2 of cells (13,291 cells after synthesis) | none | make flow on acf394c, outside the sign-off run, before the done clock | routed logic |
| TDC tap spread under mismatch, 20 samples | reported | 2.0 to 10.9% | typical | tdc bench, CI run | schematic |

The loop figures come from the specification's two-run form at every
corner, because the whole transistor loop takes 38 to 80 minutes a corner
(make loop-whole at slow and fast on 6713c53, CI run of 0b9d752 at typical). After
the fits (the DCO at its operating setting, the TDC step, and a restart of
the whole analog top that is repeated at the preset's own code when the first
one moves it by more than half a code), two runs go side by side. The
settling run has the fitted real-number DCO and divider around the
transistor refbuf, PFD, TDC and retime, starts 300 ps off and gives the lock
error and the model comparison over 40 cycles. The locked run is the whole
transistor loop started from the fitted preset 1.5 TDC steps late, after a
lead-in run of the same deck that sets its reference shift. Its release and
first correction are judged, and TIE, spur and power come from the 16
pairings after them. The approach from the late side falls inside those 16
pairings, so TIE and spur read 88.6 to 110.1 ps and -46.9 to -48.3 dBc,
where the start 1.5 steps early gave 35.3 to 50.1 ps and -57.0 to -68.2 dBc
in the CI run of ebe9a33 (design notes). In the CI run the loop bench took
57.0, 53.6 and 59.9 minutes at typical, slow and fast, its fits 21.0 to
21.7 of them, with every bench sharing the 8 cores. The whole loop from a 300 ps first error is the make
target loop-whole, whose last result is the CI run of 0b9d752 at typical.

The model bench fits the model to the block benches at each corner before it
runs, and the logic bench runs on the model with the typical fit of the same
benches. The jitter takes the larger of the two oscillator estimates, because
the ring equation reads 15 to 16 dB under .noise and the impulse sensitivity
function. The DCO puts 600 MHz at 5 stages, 5 rings at typical (3 stages, 4
rings at slow, 7 stages, 4 rings at fast) with a mean LSB of 0.81 MHz
(1.09 MHz at fast), 1.91 mW and a drift at fixed codes of -0.120 %/C at
typical (dco bench, CI run). The CI run took 72 minutes of wall time on 8 cores and 455 CPU minutes
(sign-off checks 3,597 s, faults 723 s), over the hour that CI is held to. The DCO bench took 11.4 to 12.4 minutes
a corner in it and the TDC bench 20.7 to 22.9.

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
| `make flow` | the flow bench outside the sign-off run: the logic through the kit's OpenROAD flow in build/flow, with slack at the slow and fast corners, violations, area, cells, power from a logic bench run in lock and wall time (23.1 minutes on 2 cores at 8,072 cells; NUM_CORES sets the cores) |
| `make setup test` | tests of the measurement code, the logic and the model |
| `.ci/run` | the whole CI job: build, tests, `signoff run` on every configuration, and the pending list |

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
              ref            start, stop, lead    therm[7:0], tlead, coarse[4:0]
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

Nothing is signed off yet. The figures below come from one CI run of
`.ci/run` on a clean clone (signoff run of signoff/pll.toml, SIGNOFF OPEN),
on the schematics: transistors with estimated wire loads and no layout. Every
row that is not met stands in signoff/pending with its reason, and CI prints
that list.

| Figure | Limit | Value | Corner | Bench | Source |
|---|---|---|---|---|---|
| lock error over the hold window | 150 ps or less | 49.0 ps | typical | loop | schematic |
| TIE peak to peak in lock | 200 ps or less | 54.1 ps | typical | loop | schematic, TDC not drawn |
| reference spur | -32 dBc or lower | -57.5 dBc | typical | loop | schematic, TDC not drawn |
| supply power at 600 MHz | 22 mW or less | 2.21 mW | typical | loop | schematic, logic not included |
| model against transistors | 20% or less | 24.5% | typical | loop | model and schematic |
| covered band | 400 to 600 MHz | 59.3 to 767, 85.0 to 1085, 115 to 1499 MHz | slow, typical, fast | dco | schematic |
| overlap of adjacent ring counts | 10% or more | 81.2, 70.4, 76.6% | slow, typical, fast | dco | schematic |
| fine span over the largest coarse step | 110% or more | 129.9, 142.9, 176.4% | slow, typical, fast | dco | schematic |
| first pairing and sign after hold is released | no error | no error, both signs | typical | holdrelease | schematic |
| TDC outputs settled after stop | 1 ns or less | 1.07 ns | typical | tdc | schematic |
| TDC codes | no error | 1 wrong | typical | tdc | schematic |
| TDC tap spread under mismatch, 20 samples | reported | 2.3 to 13.2% | typical | tdc | schematic |
| bandwidth, peaking, cold start, relock, jitter | | not built | | | |

The loop at the typical corner settled from a 297 ps first error in 5
reference cycles with the 600 MHz setting at 5 stages and 5 rings (K_D of
0.725 MHz an LSB, TDC step 31.3 ps, plant gain 0.77). Its deck took 65
minutes on one thread (71,484 time points), and the whole bench with its
fits about 80 minutes, so the slow and fast corners wait for the
specification's two-run form. The DCO bench measured 600 MHz at fine code 137
(typical), an LSB of 0.75 MHz, 1.81 mW and a drift at fixed codes of
-0.12 %/C. The whole CI job took 75 minutes on 8 cores.

![lock transient at typical](doc/plots/lock_typ.png)

![DCO tuning curves](doc/plots/dco_tuning.png)

## Running

The project needs ngspice, xschem, Icarus Verilog, Verilator, Yosys, Python 3
with numpy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

| Command | Does |
|---|---|
| `make setup all && signoff sim signoff/pll.toml loop --corner typ` | builds the netlists and the logic, and runs the transistor loop at the typical corner (over an hour) |
| `make setup test` | tests of the measurement code, the logic and the model |
| `.ci/run` | the whole CI job: build, tests, `signoff run` on every configuration, and the pending list |

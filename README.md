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

No row of the specification is signed off yet. Every row that is not met
stands in signoff/pending with its reason, and CI prints that list.

| Figure | Limit | Value | Run | Source |
|---|---|---|---|---|
| lock error at typical | 150 ps | pending | loop bench | schematic |

## Running

The project needs ngspice, xschem, Icarus Verilog, Verilator, Yosys, Python 3
with numpy, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off
command. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list.

| Command | Does |
|---|---|
| `make all && signoff sim signoff/pll.toml loop --corner typ` | builds the netlists and the logic, and runs the transistor loop at the typical corner |
| `make test` | tests of the measurement code and the logic |
| `.ci/run` | the whole CI job: build, tests, `signoff run` on every configuration, and the pending list |

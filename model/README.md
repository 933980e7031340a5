# Loop model

The model places real-number SystemVerilog blocks around the synthesisable loop logic in rtl/. It runs the same d_cosim wrapper (bench/loop_logic.sv) that the transistor loop bench loads into ngspice, so the preset, hold and release sequence is identical in both. The DCO integrates its phase exactly between events, and a code change acts from the moment it reaches the DCO. That moment is update_delay_ps after clk_dig, which is a few nanoseconds after the divided edge, so a new code acts on most of the current reference period rather than the next one.

| Block | File | Behaviour |
|---|---|---|
| DCO | dco_model.sv | f = f0 + kd · fine from a fitted line per stage count and ring count, stopped while hold is high and started start_delay_ps after the first reference edge once hold has fallen |
| Divider | divider_model.sv | counts DCO rising edges from the start edge, divided edge div_delay_ps after every ratio-th edge |
| Retime | retime_model.sv | clk_dig is div sampled by the next DCO edge, retime_delay_ps later |
| PFD and TDC | pfd_tdc_model.sv | held in reset with hold and released by the start edge, which it does not keep. therm has floor(\|e\| / step_ps) ones up to 8, tlead is high when the reference leads, and coarse counts DCO edges between the two edges up to 31. The outputs change tdc_settle_ps after the second edge. |
| Bench | loop_tb.sv | reference at ref_mhz, shifted after its release edge to set the first phase error, with assertions on the codes and the phase error |

## Parameters

The model reads one parameter file (`+params=FILE`). model/typ.params holds typical guesses until the DCO, TDC and divider benches write fitted values for each corner.

| Key | Typical guess | Meaning |
|---|---|---|
| ref_mhz | 50 | reference frequency |
| ratio | 12 | divider ratio |
| target_mhz, operating_stages, operating_rings | 600, 5, 6 | operating setting, used by the runner |
| step_ps | 30 | TDC step t_T |
| div_delay_ps | 150 | DCO edge to divided edge |
| start_delay_ps | 200 | releasing reference edge to the first DCO rising edge |
| retime_delay_ps | 60 | DCO edge to clk_dig |
| tdc_settle_ps | 1000 | second PFD edge to settled TDC outputs |
| update_delay_ps | 2000 | clk_dig to the new code at the DCO |
| dco S R F0 KD | 5 6 523.2 0.6 | line for S stages and R rings, F0 in MHz and KD in MHz per LSB |

An unknown key, a short line or a missing line for the codes in use stops the run.

## Loop gains

The plant gain is G = K_D / (t_T · f_out · f_R) TDC steps per fine LSB per reference cycle. model/loop_design.py places the two slow closed-loop poles directly in z, with the DCO's integration and the code update at the fraction α of a reference period after the divided edge. The tracking gains are solved for 2.0 MHz bandwidth and 0.4 dB peaking at the design gain. The acquisition gains hold Kp · G to 0.45 at G = 2.4 and give a damping of 1 at G = 0.3. The coarse words are the acquisition words times the DCO period in TDC steps.

| Word | Format | Unit |
|---|---|---|
| track_kp, acq_kp | unsigned 16 bits, 12 fractional | LSB per TDC step |
| track_ki, acq_ki | unsigned 16 bits, 18 fractional | LSB per TDC step per cycle |
| acq_kp_coarse | unsigned 16 bits, 8 fractional | LSB per DCO period |
| acq_ki_coarse | unsigned 16 bits, 14 fractional | LSB per DCO period per cycle |

The results below come from `python3 model/loop_design.py` with its defaults (K_D = 0.6 MHz, t_T = 30 ps, 600 MHz, α = 0.225). They are linear z-domain figures, not simulations.

| Gains | KpG | KIG | Bandwidth | Peaking | Damping |
|---|---|---|---|---|---|
| Plan, whole cycle of latency | 0.17 | 0.0014 | 2.01 MHz | 0.35 dB | |
| Plan, α = 0.225 | 0.17 | 0.0014 | 1.63 MHz | 0.33 dB | |
| Tracking, trimmed, -25% | 0.150 | 0.00179 | 1.46 MHz | 0.51 dB | 1.89 |
| Tracking, trimmed | 0.200 | 0.00238 | 2.00 MHz | 0.40 dB | 2.23 |
| Tracking, trimmed, +25% | 0.250 | 0.00298 | 2.60 MHz | 0.33 dB | 2.57 |
| Acquisition at G = 0.3 | 0.056 | 0.00082 | 0.59 MHz | 1.31 dB | 1.00 |
| Acquisition at G = 2.4 | 0.45 | 0.0066 | 5.75 MHz | 0.25 dB | 3.92 |

The plan's products reach 2.0 MHz only with a whole reference cycle of latency, and then give 1.37 MHz at a -25% trim error. With the code update at α = 0.225 they give 1.63 MHz, so the tracking products were raised to 0.200 and 0.00238. The words for trimmed gains over G = 0.3 to 2.4 keep these figures to within 0.01 MHz and 0.01 dB, and the script prints them for each G.

## Running

| Command | Does |
|---|---|
| `make loop-design` | gain design at the default inputs |
| `make model` | builds build/model/loop_tb.vvp and runs model/run_loop.py |
| `python3 model/run_loop.py --params FILE --error-ps E` | model run from another parameter file or first phase error |

The runner designs the gains from the parameter file's K_D and t_T, presets the fine word that puts the operating line on the target frequency, and shifts the reference so that the first phase error is E (300 ps by default, positive when the divided clock is late). The logic drops the first TDC sample. The runner prints the phase error of every reference cycle, the settling cycle (the first cycle after which |e| stays within 150 ps) and the lock error (the largest |e| over the last 32 cycles of the run).

| Figure (model, typical guesses, `make model`) | Value |
|---|---|
| first phase error | 299.99 ps |
| settling cycle | 6 |
| lock error over cycles 69 to 100 | 19.35 ps |
| gains used (α = 0.179) | track_kp 1242, track_ki 958 |

## Limits

The acquisition gear is sized for G = 2.4, so it is slow at the typical G. From a first error of 2 ns it settles at cycle 52, and from 9 ns it is not settled after 150 cycles. When the divided edge leads by more than about 0.6 ns, clk_dig samples the TDC before its outputs have settled and the logic acts on the previous cycle's code.

# Loop model

The model places real-number SystemVerilog blocks around the synthesisable loop logic in rtl/. It runs the same d_cosim wrapper (bench/loop_logic.sv) that the transistor loop bench loads into ngspice, so the preset, hold and release sequence is identical in both. The DCO integrates its phase exactly between events, and a code change acts from the moment it reaches the DCO. The logic registers each comparison on the TDC's done edge and loads the word that answers it on the next done edge, so a new code reaches the DCO one reference period plus tdc_settle_ps and update_delay_ps after the end of the comparison it answers.

| Block | File | Behaviour |
|---|---|---|
| DCO | dco_model.sv | f = (f0 + kd · fine)(1 + drift_pct_per_c / 100 · ΔT) from a fitted line per stage count and ring count, where ΔT is the temperature offset that the bench sets. Stopped while hold or sleep is high and started start_delay_ps after the first reference edge once hold has fallen. A start less than 0.5 us after sleep has fallen is counted as a start on an unsettled vdco. |
| Divider | divider_model.sv | counts DCO rising edges from the start edge, divided edge div_delay_ps after every ratio-th edge, with the ratio from its port where that is driven and from the parameter file otherwise |
| Code path | dco_path_model.sv | the DCO and the divider behind a copy of the codes that reaches the DCO update_delay_ps after each change. The model bench, the harness and the loop bench's settling run all use it. |
| Retime | retime_model.sv | clk_dig is div sampled by the next DCO edge, retime_delay_ps later |
| PFD and TDC | pfd_tdc_model.sv | held in reset with hold and released by the start edge, which it does not keep. therm has floor(\|e\| / step_ps) ones up to 8, tlead is high when the reference leads, and coarse counts DCO edges between the two edges up to 31, less the edge that made the divided edge. The outputs change halfway to the done edge, which rises tdc_settle_ps after the second edge and clocks the loop. |
| Bench | loop_tb.sv | the loop core alone from preset codes, reference at ref_mhz shifted after its release edge to set the first phase error, with assertions on the codes and the phase error |
| Harness | pll_tb.sv | the whole product logic (pll_logic) with its register writes, cold start, standby, ratio change, reset and temperature |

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
| tdc_settle_ps | 2500 | second PFD edge to the TDC's done edge |
| update_delay_ps | 2000 | done edge to the new code at the DCO |
| drift_pct_per_c | 0 | frequency change at fixed codes in % per C, optional |
| dco S R F0 KD | 5 6 523.2 0.6 | line for S stages and R rings, F0 in MHz and KD in MHz per LSB |

An unknown key, a short line or a missing line for the codes in use stops the run.

## Loop gains

The plant gain is G = K_D / (t_T · f_out · f_R) TDC steps per fine LSB per reference cycle. model/loop_design.py places the closed loop directly in z, with the DCO's integration, one whole reference period of latency and the code update at the fraction α of the next period, which is the TDC's done edge plus the code path's update delay. The total latency is 1 + α periods, 1.19 at the defaults. The integral gain is tied to the proportional gain by the filter's shifts, KI = Kp · 2^-6 in the tracking gear, so the design has one free product, Kp · G0, solved for a 2.0 MHz bandwidth at the design gain G0 = 0.65.

The logic sets both gears from a trimmed scale of a 3-bit mantissa and a 3-bit exponent, Kp = (1 + mantissa / 8) · 2^-exponent fine LSB per TDC step. The fast gear doubles Kp and takes KI = 2 Kp · 2^-5. The integral shifts are twice the plan's (Kp/128 and 2 Kp/64), because with those the tracking integral lagged the logic bench's warming ramp by about 4.3 steps and the fast gear's pull-in after a restart or a learning move took cold starts past 25 us (doc/sequencing.rst). With acquire it uses the coarse count, which weighs 64 TDC steps a DCO period, whenever the count is valid. The calibration loads the untrimmed scale (mantissa 4, exponent 5) before the trim, and the trim computes Kp = C · step / sum, where the sum of the two 16-cycle ramps in half steps is 4 · G · step and C = 4 · Kp · G0, and takes the nearest scale in log terms. The nearest scale is within 6% of the computed Kp.

| Function | Returns |
|---|---|
| scale_gains(mantissa, exponent, fast=False) | Kp in fine LSB per TDC step and KI per cycle, as the filter's shifts and adds give them |
| nearest_scale(kp) | the (mantissa, exponent) nearest to a tracking Kp in log terms, or DesignError outside 2^-7 to 1.875 |
| bandwidth_peaking(kpg, kig, alpha_fraction, fref_hz, latency=1) | -3 dB frequency in Hz and the peak in dB of the closed loop |
| update_fraction(fref, done_s, update_s) | α, the part of the period after the whole period of latency |
| tracking(bandwidth_hz, alpha, fref_hz) | Kp · G and KI · G of the tracking gear for the bandwidth |

The results below come from `python3 model/loop_design.py` with its defaults (K_D = 0.6 MHz, t_T = 30 ps, 600 MHz, 3.5 ns to the done edge and 0.3 ns of update, α = 0.19). They are linear z-domain figures, not simulations. The trim error is the plant gain against the one that the trim read.

| Gear | KpG | KIG | Bandwidth | Peaking | Damping |
|---|---|---|---|---|---|
| Tracking at G0, trim 25% low | 0.119 | 0.00186 | 1.38 MHz | 0.83 dB | 1.54 |
| Tracking at G0 | 0.159 | 0.00249 | 2.00 MHz | 0.67 dB | 1.90 |
| Tracking at G0, trim 25% high | 0.199 | 0.00311 | 2.79 MHz | 0.57 dB | 2.37 |
| Products of 0.17 and 0.17 / 64 | 0.170 | 0.00266 | 2.20 MHz | 0.64 dB | 2.01 |
| Fast gear at the trimmed scale | 0.318 | 0.00994 | 5.92 MHz | 0.99 dB | 0.66 |
| Untrimmed fast gear at G = 0.3 | 0.028 | 0.00088 | 0.44 MHz | 3.82 dB | 0.47 |
| Untrimmed fast gear at G = 1.0 | 0.094 | 0.00293 | 1.18 MHz | 1.78 dB | 0.91 |
| Untrimmed fast gear at G = 4.4 | 0.413 | 0.01289 | 7.76 MHz | 2.58 dB | 0.46 |

Through the nearest scale at G from 0.3 to 4.4 the tracking gear spans 1.29 to 2.93 MHz over a trim error of ±25%, with at most 0.87 dB of peaking and a damping of at least 1.48. The fast gear at the trimmed scale stays at Kp · G of at most 0.41 there, with at most 2.53 dB of peaking. The script prints the gear and its figures for each G, and the trim's constant C = 0.636.

## Running

| Command | Does |
|---|---|
| `make loop-design` | gain design at the default inputs |
| `make model` | builds build/model/loop_tb.vvp and runs model/run_loop.py |
| `python3 model/run_loop.py --params FILE --error-ps E` | model run from another parameter file or first phase error |

The runner designs the tracking product from the parameter file's K_D, t_T and timing, takes the nearest scale for its G, presets the fine word that puts the operating line on the target frequency, and shifts the reference so that the first phase error is E (300 ps by default, positive when the divided clock is late). The logic drops the first TDC sample and answers each later one a done edge after it, so the first three cycles run on the preset word. The runner prints the phase error of every reference cycle, the settling cycle (the first cycle after which |e| stays within 150 ps) and the lock error (the largest |e| over the last 32 cycles of the run).

| Figure (model, typical guesses, `make model`) | Value |
|---|---|
| first phase error | 300.01 ps |
| settling cycle | 8 |
| lock error over cycles 69 to 100 | 17.70 ps |
| scale used (G = 0.865, α = 0.139) | mantissa 4, exponent 3, Kp · G = 0.162 |

## Harness of the product logic

model/pll_tb.sv closes every loop of pll_logic around the blocks above and drives it only through its pins. `make all` builds it into build/model/pll_tb.vvp. The bench holds rst_n low from 1 ps, releases it after five reference periods, writes the ratio register and then sets enable. Register writes are made on a falling reference edge and taken on the next rising edge. Every run ends at run_us, so its length is fixed by the arguments alone.

| Plusarg | Default | Meaning |
|---|---|---|
| +params=FILE | model/typ.params | parameter file |
| +ratio=N | 12 | ratio register written before enable |
| +run_us=T | 40 | end of the run, at most 5000 |
| +ref_phase_ps=P | 0 | shift of every reference edge against the time origin, 0 to one period |
| +temp_c=T0 | 0 | starting temperature offset from the corner's |
| +temp_rate=R | 0 | temperature ramp in C per us from ramp_us on, in steps of 10 ns |
| +ramp_us=A | 0 | start of the ramp |
| +ramp_stop_c=B | none | offset at which the ramp stops |
| +ramp_reverse=1 | 0 | at ramp_stop_c the ramp turns back and stops at temp_c instead |
| +standby_us=A, +wake_us=B | none | control write of standby at A and of wake at B |
| +temp_step_c=D | 0 | offset added at the standby write |
| +new_ratio=M, +ratio_us=C | none | ratio write at C |
| +reset_us=R | none | rst_n low for two reference periods at R, then the ratio and enable writes again |
| +stale_error=1 | 0 | every comparison of the open band search, and the TDC as hold rises (with a done edge of its own), reads a full reference period: therm all ones, tlead high, coarse 31 |
| +tdc_settle_ps=T | from the file | second PFD edge to the done edge, in place of the file's value |
| +windows=1 | 0 | a line for every lock window the logic sets |

The bench prints one line for every paired PFD comparison, one line for every event, and the registers at the end. e_ps is positive when the divided clock is late, and word is the fine word in LSB with its four fractional bits.

```
cycle K t_ns T e_ps E word W fine F rings R stages S lock L state Q temp_c C
event NAME t_ns T
regs status X codes X ring_step X mantissa X exponent X gain X
```

Event names are enable, standby, wake, ratio, reset, lock, unlock, cal_fail and end. The bench exits non-zero after the end line when any assertion failed, and prints each failure as an `assertion` line. It asserts that every output is known from the reset release on, that ring_en is a thermometer code and stage_sel one-hot while hold is low, that ratio moves only while hold is high and stays inside 8 to 12, that the fine code follows the fine word, that no DCO start comes before vdco has settled, and that a comparison of the closed loop stays inside one reference period. It also asserts that the word on the first two done edges after every release is the preset word, or the word before hold when keep is set, and that in lock the ring code and a word step of more than 16 LSB come on the same done edge.

### Runs of the harness

The figures below come from the harness run the way bench/model.py runs it (cold start at every ratio, standby and a wake 20 C warmer and colder), with the committed model/typ.params, slow.params and fast.params, and the bandwidth and peaking of the trimmed scale at the fitted plant gain with α = 0.139 and a whole period of latency.

| Corner | Worst cold start | Worst relock | Bandwidth, ratios 8 to 12 | Peaking |
|---|---|---|---|---|
| typical | 20.91 us (N = 9) | 2.51 us (N = 8, -20 C) | 1.98 to 2.21 MHz | 0.67 dB |
| slow | 22.17 us (N = 10) | 1.45 us (N = 12, -20 C) | 1.85 to 2.40 MHz | 0.69 dB |
| fast | 21.51 us (N = 9) | 2.87 us (N = 9, +20 C) | 2.03 to 2.27 MHz | 0.66 dB |

The trim read G within 6.7% of the fitted plant gain in every one of these runs. The logic bench (python3 bench/logic.py) runs the harness over its 50 cases.

## Limits

With --acquire the runner uses the fast gear at the trimmed scale and the coarse count.

The ring-step learning needs a fine range of at least 2.2 ring steps. The typical guesses give 1.53, so the move to a neighbour runs the word to an end, and the logic returns to its ring count and keeps the guessed step of 116 LSB. The first ring move in lock then throws the phase by the error of that guess (51 LSB with the typical guesses, which loses lock), and its measurement replaces the guess.

A ring move tracks temperature only while the tracking loop can follow the drift. At the fast corner's drift a ramp of 0.25 C/us keeps the phase within 131 ps, while at 2 C/us the linear tracking error is about 19 TDC steps.

The gain trim read G from 3.8% low to 6.7% high in the runs above. A trim that runs while the temperature still ramps (as after the rings run out) can fail, because the drift of each pass then changes during the pass.

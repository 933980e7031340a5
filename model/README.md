# Loop model

The model places real-number SystemVerilog blocks around the synthesisable loop logic in rtl/. It runs the same d_cosim wrapper (bench/loop_logic.sv) that the transistor loop bench loads into ngspice, so the preset, hold and release sequence is identical in both. The DCO integrates its phase exactly between events, and a code change acts from the moment it reaches the DCO. That moment is update_delay_ps after clk_dig, which is a few nanoseconds after the divided edge, so a new code acts on most of the current reference period rather than the next one.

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

The plant gain is G = K_D / (t_T · f_out · f_R) TDC steps per fine LSB per reference cycle. model/loop_design.py places the two slow closed-loop poles directly in z, with the DCO's integration and the code update at the fraction α of a reference period after the end of the comparison, which is the TDC's done edge plus the update delay. The tracking gains are solved for 2.0 MHz bandwidth and 0.4 dB peaking at the design gain. The coarse words are the acquisition words times the DCO period in TDC steps.

The product logic applies its gains by shifts and adds of a scale, Kp = (1 + m/8) · 2^-e LSB per TDC step, with KI = Kp/64 in the tracking gear and 2 Kp with 2 Kp/32 in the fast gear. It starts from the untrimmed scale m = 4, e = 5 (Kp = 0.047, so the fast gear gives Kp · G = 0.41 at G_MAX = 4.4). After the trim the tracking Kp is 0.17/G, rounded to the nearest scale. doc/sequencing.rst gives the trim and the reasons for the integral gains. The words below belong to run_loop.py and the loop bench, which turn their tracking word into the nearest scale for bench/loop_logic.sv.

| Word | Format | Unit |
|---|---|---|
| track_kp, acq_kp | unsigned 16 bits, 12 fractional | LSB per TDC step |
| track_ki, acq_ki | unsigned 16 bits, 18 fractional | LSB per TDC step per cycle |
| acq_kp_coarse | unsigned 16 bits, 8 fractional | LSB per DCO period |
| acq_ki_coarse | unsigned 16 bits, 14 fractional | LSB per DCO period per cycle |

The results below come from `python3 model/loop_design.py` with its defaults (K_D = 0.6 MHz, t_T = 30 ps, 600 MHz, 3.5 ns to the done edge and 2.0 ns of update, α = 0.275). They are linear z-domain figures, not simulations.

| Gains | KpG | KIG | Bandwidth | Peaking | Damping |
|---|---|---|---|---|---|
| Plan, whole cycle of latency | 0.17 | 0.0014 | 2.01 MHz | 0.35 dB | |
| Plan, α = 0.275 | 0.17 | 0.0014 | 1.65 MHz | 0.33 dB | |
| Tracking, trimmed, -25% | 0.149 | 0.00174 | 1.45 MHz | 0.51 dB | 1.90 |
| Tracking, trimmed | 0.198 | 0.00232 | 2.00 MHz | 0.40 dB | 2.25 |
| Tracking, trimmed, +25% | 0.248 | 0.00290 | 2.61 MHz | 0.33 dB | 2.60 |
| Untrimmed acquisition at G = 0.3 | 0.031 | 0.00084 | 0.44 MHz | 3.17 dB | 0.53 |
| Untrimmed acquisition at G = 1.0 | 0.102 | 0.00280 | 1.12 MHz | 1.38 dB | 1.00 |
| Untrimmed acquisition at G = 4.4 | 0.45 | 0.0123 | 6.09 MHz | 0.45 dB | 0.97 |
| Trimmed acquisition | 0.300 | 0.0286 | 4.19 MHz | 1.77 dB | 1.00 |

The plan's products reach 2.0 MHz only with a whole reference cycle of latency, and then give 1.37 MHz at a -25% trim error. With the code update at α = 0.275 they give 1.65 MHz, so the tracking products were raised to 0.198 and 0.00232. The words for trimmed gains over G = 0.3 to 4.4 keep these figures to within 0.01 MHz and 0.01 dB, and the script prints them for each G. A trimmed acquisition word that would pass 16 bits (acq_ki below G = 0.11, acq_ki_coarse below G = 0.39) is held at 65535.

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

The preset acquisition words of run_loop.py are sized for G = 2.4, so they are slow at the typical G. From a first error of 2 ns it settles at cycle 52, and from 9 ns it is not settled after 150 cycles. When the divided edge leads by more than about 0.6 ns, clk_dig samples the TDC before its outputs have settled and the logic acts on the previous cycle's code.

The ring-step learning needs a fine range of at least 2.2 ring steps. The typical guesses give 1.53, so the move to a neighbour runs the word to an end, and the logic returns to its ring count and keeps the guessed step of 116 LSB. The first ring move in lock then throws the phase by the error of that guess (51 LSB with the typical guesses, which loses lock), and its measurement replaces the guess.

A ring move tracks temperature only while the tracking loop can follow the drift. At the fast corner's drift a ramp of 0.25 C/us keeps the phase within 131 ps, while at 2 C/us the linear tracking error is about 19 TDC steps.

The gain trim read G from 3.8% low to 6.7% high in the runs above. A trim that runs while the temperature still ramps (as after the rings run out) can fail, because the drift of each pass then changes during the pass.

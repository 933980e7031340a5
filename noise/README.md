# Noise budget

The integrated jitter of the loop at 600 MHz, typical corner, is an estimate from device noise and quantization. ngspice has no periodic noise analysis and its devices are silent in transient, so no figure here comes from a noisy simulation. noise/budget.py places four contributors at the points where they enter the loop, passes each through the loop's phase-domain transfer function and integrates the output from 10 kHz to 25 MHz. The oscillator's part comes from the ring equation, which is checked against the ring's own device noise.

## Contributors

| Contributor | Enters at | Transfer to the output | Noise model |
|---|---|---|---|
| TDC quantization | detector | reference to output, H | white, t_T²/12 over the band to f_R/2 |
| Dither | DCO input | DCO to output, 1 - H | error of the first-order delta-sigma modulator on 16 levels of one LSB, shaped by (1 - 1/z) |
| DCO quantization | DCO input | DCO to output, 1 - H | rounding of the filter's output to four fractional bits, white |
| Oscillator | DCO phase | DCO to output, 1 - H | ring equation |

H is the closed loop of model/loop_design.py with the tracking products placed for 2.0 MHz and 0.4 dB at the design gain, which is what the loop has after the gain trim. Code noise is held for a reference period, turned into frequency by K_D of the 600 MHz setting and integrated into time error. With first-order shaping the time error of the free DCO is white, (K_D / (f_out f_R))² / 12 in variance. The contributors are taken as uncorrelated and added in power.

## Ring equation

The ring equation is that of Hajimiri, Limotyrakis and Lee ("Jitter and phase noise in ring oscillators", IEEE Journal of Solid-State Circuits, 1999, section IV):

L(Δf) = 8/(3η) · kT/P · VDD/Vchar · (f0/Δf)², with P = N·VDD·I and Vchar = (VDD/2 - VT)/γ.

| Quantity | Source |
|---|---|
| N | stage count of the 600 MHz setting |
| f0, VDD | free transient of the DCO at that setting, VDD being the mean of vdco |
| tP | 1 / (2 N f0) |
| C | charge drawn by the DCO in one cycle over its eight stage nodes and VDD |
| I | VDD · C / tP |
| VT | mean of the PSP threshold of a ring's input NMOS and PMOS, at the bias point where their gate is nearest VDD/2 |
| η, γ | 0.75 and 2/3 |

C includes the crowbar current and the charge of the fine slices' inner nodes, so it is an upper bound of the switched node capacitance, and the ring equation's noise is a lower bound for the same reason.

## Check against device noise

The setting and its line come from the operating-point fit of the loop bench (bench/setting.py), so the fine code is never fixed in this script. The DCO is then run at that code in two transients of bench/ring_isf.sp at 200 time steps a period, without the fine word's fractional part. The first runs free. The second adds 20 triangular kicks of 5 fC and 20 ps on stage node n2, one every other period. Nine kicks lie at -40 to +40 degrees about each crossing of n2 and one in the middle of each gap between, with phase zero at the rising crossing of n2 at VDD/2. The phase step of each kick is read from the time offset between the two runs at the first n2 edge a whole period after the kick, less the offset before it. The ISF in radians per coulomb is the step over the kick's charge, measured from the saved kick current. Every stage node is taken to have the ISF of n2 moved by the delay of its own rising crossing.

The device noise comes from bench/ring_noise.sp at 24 bias points evenly spread over one free cycle. At each point stage nodes n1 to n7 are held by DC sources at their voltages from the free run, so every device sits at its bias of that moment. The noise current of the devices on a node then flows into its holding source and is read through a 1 V/A sense, from 1 kHz to 1 GHz at five points a decade. n0 is left free, because the mux ties it to the feedback node and holding both would count the mux's channel noise on each side. The start gate's latch is started in its run state, and a run that finds it stopped fails.

The white level of a node is its noise current density at f0, and its flicker part at an offset is the density there less the white level. The white part is weighted by the ISF squared over the cycle. The flicker of the pull-up and of the pull-down of a node are independent sources, so each is weighted by the mean of the ISF times the square root of its density over its own half of the cycle (node rising or falling), and the two are added in power. osc_noise_delta_db is the ring equation's L at 1 MHz less this estimate.

## Figures

| Figure | Meaning |
|---|---|
| jitter_ps | total, 10 kHz to 25 MHz, with the larger of the two oscillator estimates |
| jitter_ring_ps | total with the ring equation as oscillator |
| osc_noise_delta_db | ring equation less the .noise and ISF estimate, L at 1 MHz |
| dither_ps, dco_quantization_ps, tdc_ps, oscillator_ps | each contributor at the output |
| oscillator_isf_ps, jitter_isf_ps | oscillator and total with the .noise and ISF estimate in place of the ring equation |
| ring_l1m_dbc, isf_l1m_dbc, isf_white_l1m_dbc | free ring L at 1 MHz: ring equation, estimate, and its white part alone |
| f0_mhz, stage_delay_ps, node_c_ff, stage_current_ua, vth_v | inputs of the ring equation |
| isf_rms, isf_dc, isf_max | ISF normalized to C · VDD over a uniform phase grid |
| kd_mhz, step_ps, alpha, kpg, kig | loop inputs |
| stages_600, rings_600, code_600 | setting of the transients |

The spectra of every contributor and of the free ring go to phase_noise.csv in the run folder, and `python3 doc/plots/phase_noise.py FOLDER/phase_noise.csv` draws doc/plots/phase_noise.png from them.

## Results

The figures below come from one run of a temporary noise bench (`signoff sim signoff/pll.toml noise --corner typ`) on the schematics at the typical corner. The setting was 5 stages and 5 rings at fine code 129, with K_D = 0.725 MHz an LSB and a TDC step of 31.3 ps. They are estimates from device noise and quantization, not measurements of a noisy run.

| Figure | Value |
|---|---|
| jitter, ring equation as oscillator | 6.59 ps |
| dither | 5.77 ps |
| TDC quantization | 3.07 ps |
| DCO quantization | 0.72 ps |
| oscillator, ring equation | 0.48 ps |
| oscillator, .noise and ISF | 3.23 ps |
| jitter, .noise and ISF as oscillator | 7.33 ps |
| L at 1 MHz, ring equation | -118.2 dBc/Hz |
| L at 1 MHz, .noise and ISF | -102.1 dBc/Hz (-110.3 dBc/Hz white alone) |
| osc_noise_delta_db | -16.1 dB |
| ISF, rms, mean and peak | 0.342, 0.024, 0.849 |
| f0, tP, C, I, VT | 600.26 MHz, 166.6 ps, 265 fF, 1.90 mA, 0.352 V |

The ring equation is 16 dB below the estimate from the ring's own device noise at 1 MHz. Flicker noise accounts for 8 dB of it, because the flicker corner of a node's noise current lies between about 6 and 25 MHz while the node switches. The rest comes from the hand constants and from C, which includes the crowbar charge. Both totals meet the specification's 15 ps and its 12 ps stretch.

![phase noise by source](../doc/plots/phase_noise.png)

The whole bench took about 12 minutes on one core with the machine loaded to about 11: 3.6 minutes for the operating-point fit, 1 for the TDC step, 3.5 and 2.6 for the free and kicked transients, and 2 for the .noise runs. A caller that passes its own operating point and step saves the first two.

## Use

`noise_figures(header, netlist, workdir, corner)` returns the figures as a dict. It reads the supply and temperature from the header unless the corner carries them (vdd, temp), and it accepts the TDC step in seconds and the update fraction as `step` and `alpha` when the caller has measured them. Without them the step is measured by the TDC bench's calibration run and the update fraction is the gain design's default. `python3 noise/budget.py` runs the same from the environment of a signoff command bench and prints the figures. Any failed run, missing file or unreadable output stops it with a non-zero exit.

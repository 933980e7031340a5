loop_logic d_cosim check: hold, preset load, release, the dropped sample and the sign of each correction

.param vdd=1.2

* supply for the source swings
vdd vdd 0 {vdd}

* reference, 50 MHz through 50 ohm with 100 ps edges, third rising edge at 50 ns releases the loop
vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_src clk_ref 50
cref clk_ref 0 20f

* TDC done clock, first edge 3 ns after the release
vdone done_src 0 pulse(0 {vdd} 53n 100p 100p 9.9n 20n)
rdone done_src clk_done 50
cdone clk_done 0 20f

* TDC code: divided clock late by four steps, then early by eight
vlow low_src 0 {vdd}
rlow low_src therm_low 50
clow therm_low 0 20f
vhigh high_src 0 pwl(0 0 100n 0 100.1n {vdd})
rhigh high_src therm_high 50
chigh therm_high 0 20f
vlead lead_src 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rlead lead_src tlead 50
clead tlead 0 20f
rcoarse coarse 0 1k

aadc [clk_ref clk_done therm_high therm_high therm_high therm_high therm_low therm_low therm_low therm_low
+ tlead coarse coarse coarse coarse coarse]
+ [d_ref d_done d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_lead d_c4 d_c3 d_c2 d_c1 d_c0] adc
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

adut [d_ref d_done d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_lead d_c4 d_c3 d_c2 d_c1 d_c0]
+ [d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_s2 d_s1 d_s0 d_hold
+ d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0] null logic
.model logic d_cosim simulation="ivlng" delay=100p
+ sim_args=["loop_logic.vvp" "+fine=2048" "+rings=6" "+stages=5" "+mantissa=0" "+exponent=2" "+hold_edges=2"]

adac [d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_s2 d_s1 d_s0 d_hold
+ d_w11 d_w10 d_w9 d_w8 d_w7 d_w6 d_w5 d_w4 d_w3 d_w2 d_w1 d_w0]
+ [f7 f6 f5 f4 f3 f2 f1 f0 r5 r4 r3 r2 r1 r0 s2 s1 s0 hold w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1 w0] dac
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* code loads, about a gate input each
cf7 f7 0 2f
cf6 f6 0 2f
cf5 f5 0 2f
cf4 f4 0 2f
cf3 f3 0 2f
cf2 f2 0 2f
cf1 f1 0 2f
cf0 f0 0 2f
cr5 r5 0 2f
cr4 r4 0 2f
cr3 r3 0 2f
cr2 r2 0 2f
cr1 r1 0 2f
cr0 r0 0 2f
cs2 s2 0 2f
cs1 s1 0 2f
cs0 s0 0 2f
chold hold 0 2f
cw11 w11 0 2f
cw10 w10 0 2f
cw9 w9 0 2f
cw8 w8 0 2f
cw7 w7 0 2f
cw6 w6 0 2f
cw5 w5 0 2f
cw4 w4 0 2f
cw3 w3 0 2f
cw2 w2 0 2f
cw1 w1 0 2f
cw0 w0 0 2f

.option method=trap
.control
set num_threads=1
tran 10p 150n
let word = (2048*v(w11) + 1024*v(w10) + 512*v(w9) + 256*v(w8) + 128*v(w7) + 64*v(w6) + 32*v(w5)
+ + 16*v(w4) + 8*v(w3) + 4*v(w2) + 2*v(w1) + v(w0)) / 1.2
let fine = (128*v(f7) + 64*v(f6) + 32*v(f5) + 16*v(f4) + 8*v(f3) + 4*v(f2) + 2*v(f1) + v(f0)) / 1.2
let rings = (32*v(r5) + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0)) / 1.2
let stages = (4*v(s2) + 2*v(s1) + v(s0)) / 1.2
let held = v(hold) / 1.2

* a failed measure keeps the -1 set here and fails its check
let hold_early = -1
let hold_late = -1
let word_held = -1
let fine_held = -1
let rings_held = -1
let stages_held = -1
let word_released = -1
let word_loaded = -1
let word_dropped = -1
let word_late_1 = -1
let word_late_2 = -1
let word_early_1 = -1
meas tran hold_early find held at=20n
meas tran hold_late find held at=45n
meas tran word_held find word at=20n
meas tran fine_held find fine at=20n
meas tran rings_held find rings at=20n
meas tran stages_held find stages at=20n
meas tran word_released find word at=45n
meas tran word_loaded find word at=63n
meas tran word_dropped find word at=83n
meas tran word_late_1 find word at=103n
meas tran word_late_2 find word at=123n
meas tran word_early_1 find word at=143n

let failures = 0
if abs(hold_early - 1) > 0.01
  echo "FAIL hold not high before release"
  let failures = failures + 1
end
if abs(hold_late) > 0.01
  echo "FAIL hold not low after the second reference edge"
  let failures = failures + 1
end
if abs(word_held - 2048) > 0.5
  echo "FAIL preset word not on the outputs"
  let failures = failures + 1
end
if abs(fine_held - 128) > 0.5
  echo "FAIL preset fine code not on the outputs"
  let failures = failures + 1
end
if abs(rings_held - 63) > 0.5
  echo "FAIL ring code"
  let failures = failures + 1
end
if abs(stages_held - 2) > 0.5
  echo "FAIL stage code"
  let failures = failures + 1
end
if abs(word_released - 2048) > 0.5
  echo "FAIL word moved before the first done edge"
  let failures = failures + 1
end
if abs(word_loaded - 2048) > 0.5
  echo "FAIL first done edge did not load the preset"
  let failures = failures + 1
end
if abs(word_dropped - 2048) > 0.5
  echo "FAIL second done edge moved the word"
  let failures = failures + 1
end
if abs(word_late_1 - 2066) > 0.5
  echo "FAIL late correction 1"
  let failures = failures + 1
end
if abs(word_late_2 - 2066) > 0.5
  echo "FAIL late correction 2"
  let failures = failures + 1
end
if abs(word_early_1 - 2014) > 0.5
  echo "FAIL early correction a done edge after the early sample"
  let failures = failures + 1
end
print hold_early hold_late word_held fine_held word_loaded word_dropped word_late_1 word_late_2 word_early_1
echo "failures = $&failures"
if failures > 0
  quit 1
end
quit 0
.endc
.end

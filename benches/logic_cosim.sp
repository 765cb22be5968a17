Larmod logic in ngspice: larmod_logic (Icarus, d_cosim) with real bridge delays, a 100 MHz clock, q and tl patterns
* The module runs in d_cosim from build/logic/larmod_logic.vvp, compiled from the RTL at the project's root:
*   iverilog -g2012 -o build/logic/larmod_logic.vvp rtl/larmod_logic.sv
* Inputs: 50-ohm sources with 100 ps edges (clock: the host's driver; q: flop R, changed at CLK fall; test_rc: the host;
* tl: the analog test latch, reversing every 9.6 cycles, asynchronous to CLK). adc_bridge thresholds at vdd/2, 50 ps;
* dac_bridge edges 100 ps into 20 fF (the output pins' next stage); d_cosim output delay 100 ps (clock to Q).
* Figures: d at 12 cycles against the q pattern (d_errors), tcount during and after a measurement of 16 x 9.6 cycles.
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}
* clock: rises at nT, falls at nT + T/2
vclk clks 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clks clk 50
* TEST_RC: low for 6 cycles (the sequencer resets), then high at an instant asynchronous to CLK
vtr trs 0 pwl(0 0 63.3n 0 63.4n {vdd})
rtr trs test_rc 50
* test latch: preset up while TEST_RC is 0; first reversal 37.3 ns after TEST_RC rises, then every 96 ns
vtl tls 0 pwl(0 {vdd} 100.6n {vdd} 100.7n 0 196.6n 0 196.7n {vdd} 292.6n {vdd} 292.7n 0 388.6n 0 388.7n {vdd}
+ 484.6n {vdd} 484.7n 0 580.6n 0 580.7n {vdd} 676.6n {vdd} 676.7n 0 772.6n 0 772.7n {vdd} 868.6n {vdd} 868.7n 0
+ 964.6n 0 964.7n {vdd} 1060.6n {vdd} 1060.7n 0 1156.6n 0 1156.7n {vdd} 1252.6n {vdd} 1252.7n 0 1348.6n 0 1348.7n {vdd}
+ 1444.6n {vdd} 1444.7n 0 1540.6n 0 1540.7n {vdd} 1636.6n {vdd} 1636.7n 0 1732.6n 0 1732.7n {vdd} 1828.6n {vdd} 1828.7n 0)
rtl tls tl 50
* q (flop R's thermometer code), changed at CLK fall nT + T/2: codes 1 2 3 4 5 6 7 0 3 5, bubble 0001011, 4
vq6 q6s 0 pwl(0 0 65.0n 0 65.1n {vdd} 75.0n {vdd} 75.1n 0)
vq5 q5s 0 pwl(0 0 55.0n 0 55.1n {vdd} 75.0n {vdd} 75.1n 0)
vq4 q4s 0 pwl(0 0 45.0n 0 45.1n {vdd} 75.0n {vdd} 75.1n 0 95.0n 0 95.1n {vdd} 105.0n {vdd} 105.1n 0)
vq3 q3s 0 pwl(0 0 35.0n 0 35.1n {vdd} 75.0n {vdd} 75.1n 0 95.0n 0 95.1n {vdd})
vq2 q2s 0 pwl(0 0 25.0n 0 25.1n {vdd} 75.0n {vdd} 75.1n 0 85.0n 0 85.1n {vdd} 105.0n {vdd} 105.1n 0 115.0n 0 115.1n {vdd})
vq1 q1s 0 pwl(0 0 15.0n 0 15.1n {vdd} 75.0n {vdd} 75.1n 0 85.0n 0 85.1n {vdd})
vq0 q0s 0 pwl(0 0 5.0n 0 5.1n {vdd} 75.0n {vdd} 75.1n 0 85.0n 0 85.1n {vdd})
rq6 q6s q6 50
rq5 q5s q5 50
rq4 q4s q4 50
rq3 q3s q3 50
rq2 q2s q2 50
rq1 q1s q1 50
rq0 q0s q0 50

* bridges with real delays
aadc [clk test_rc tl q6 q5 q4 q3 q2 q1 q0] [dclk dtr dtl dq6 dq5 dq4 dq3 dq2 dq1 dq0] abridge
.model abridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
alogic [dclk dtr dtl dq6 dq5 dq4 dq3 dq2 dq1 dq0] [dd2 dd1 dd0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0 dchop dblank]
+ larmod_logic
.model larmod_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/larmod_logic.vvp"] delay=100p)
adac [dd2 dd1 dd0 dt7 dt6 dt5 dt4 dt3 dt2 dt1 dt0] [d2 d1 d0 t7 t6 t5 t4 t3 t2 t1 t0] dbridge
.model dbridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
* the output pins' next stage
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
ct7 t7 0 20f
ct6 t6 0 20f
ct5 t5 0 20f
ct4 t4 0 20f
ct3 t3 0 20f
ct2 t2 0 20f
ct1 t1 0 20f
ct0 t0 0 20f

.save v(half) v(d2) v(d1) v(d0) v(t7) v(t6) v(t5) v(t4) v(t3) v(t2) v(t1) v(t0)
.control
tran 50p 1.7u
let vh = v(half)[0]
* sampleat(t): index of the first time point at or after t (no meas, so no stray figures in the log); the run fails
* if t is beyond the transient
define sampleat(tq) length(time) - length(time) * mean(time ge tq)
* d after each of 12 rises, 3 ns after (n+1)T: the code that q held at that rise
compose dexp values 1 2 3 4 5 6 7 0 3 5 3 4
let d_errors = 0
let k = 0
while k < 12
  let tt = (k + 1) * 10e-9 + 3e-9
  let ix = sampleat(tt)
  let b2 = v(d2)[ix]
  let b1 = v(d1)[ix]
  let b0 = v(d0)[ix]
  let code = 4 * (b2 gt vh) + 2 * (b1 gt vh) + (b0 gt vh)
  if code ne dexp[k]
    let d_errors = d_errors + 1
    echo "logic_cosim: d = $&code at cycle $&k, expected $&dexp[k]"
  end
  if k eq 3
    let d_cycle3 = code
  end
  if k eq 10
    let d_bubble = code
  end
  let k = k + 1
end
* tcount while measuring (1.6 us) and after the 17th reversal (1.69 us)
let tcount_mid = 0
let tcount = 0
let ixb = sampleat(1.6e-6)
let ixa = sampleat(1.69e-6)
let j = 0
while j lt 8
  let tb = v(t{$&j})[ixb]
  let ta = v(t{$&j})[ixa]
  let tcount_mid = tcount_mid + (tb gt vh) * 2^j
  let tcount = tcount + (ta gt vh) * 2^j
  let j = j + 1
end
echo "d_errors = $&d_errors"
echo "d_cycle3 = $&d_cycle3"
echo "d_bubble = $&d_bubble"
echo "tcount_mid = $&tcount_mid"
echo "tcount = $&tcount"
.endc
.end

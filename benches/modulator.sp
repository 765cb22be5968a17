* modulator: the whole Larmod modulator on transistors, with its logic, in its host (body of the dc, sine, spectrum,
* trim and startup benches; benches/larmod_bench.py sets the .params, the stop time, the step limit and the saved
* nodes, and includes the netlists)
*
* Held ideal outside the IP, as the host's parts: the supply (a source with 1 ohm and 100 nF), the reference buffers
* (sources with 1 ohm and 100 nF at each pin: the rails carry ~0.2 mA of DAC, ladder and divider current, so a 50-ohm
* buffer would drop 10 mV, a 1.7 % gain error that belongs to the host, not to the IP), the bias current source (10 uA with 10 MOhm across it), the clock
* driver (a 50-ohm source with 100 ps edges), the ADC driver (25 ohm per side), and the TEST_RC and TRIM drivers
* (50-ohm sources). Every run starts at power-up: supply, rails and bias ramp from 0 in 100 ns, with no operating
* point (uic; a failed operating point of the whole modulator left its latches undefined), and the measurement
* windows begin once the start-up is over (the startup bench shows when). Power is taken at the pins (0-V ammeters
* vam* between the host's decoupling and the IP), so the host's 100 nF charging is not counted.
.param ramp=100n
.param t4='floor(trim/16)' t3='floor(trim/8)-2*floor(trim/16)' t2='floor(trim/4)-2*floor(trim/8)'
+ t1='floor(trim/2)-2*floor(trim/4)' t0='trim-2*floor(trim/2)'

xdut vdd_pin vss inp inn clk ibias vrefp_pin vrefn_pin trim4 trim3 trim2 trim1 trim0 test_rc d2 d1 d0
+ tcount7 tcount6 tcount5 tcount4 tcount3 tcount2 tcount1 tcount0 larmod

* supply and ground
vddsrc vdd_s 0 pwl(0 0 {ramp} {vdd})
rdd vdd_s vdd 1
cdd vdd 0 100n
vamdd vdd vdd_pin 0
vsssrc vss 0 0
* reference rails: the host's buffers
vrefpsrc vrefp_s 0 pwl(0 0 {ramp} {vrefp})
rrefp vrefp_s vrefp 1
crefp vrefp 0 100n
vamrp vrefp vrefp_pin 0
vrefnsrc vrefn_s 0 pwl(0 0 {ramp} {vrefn})
rrefn vrefn_s vrefn 1
crefn vrefn 0 100n
vamrn vrefn vrefn_pin 0
* bias current into the IBIAS pin
iib 0 ibias pwl(0 0 {ramp} 10u)
rib ibias 0 10meg
* clock: 100 MHz, 50 %, 100 ps edges, first rise at 2 ns
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clk_s clk 50
* input: DC levels (PWL, absolute, CM included) plus a sine, 25 ohm per side
vinp_dc inp_a 0 pwl(@VINP_PWL@)
vinp_ac inp_b inp_a sin(0 {sine_amp/2} {sine_freq} 0)
rinp inp_b inp 25
vinn_dc inn_a 0 pwl(@VINN_PWL@)
vinn_ac inn_b inn_a sin(0 {-sine_amp/2} {sine_freq} 0)
rinn inn_b inn 25
* TEST_RC and TRIM
vtest test_s 0 pwl(0 0 {test_at} 0 {test_at+100p} {vdd})
rtest test_s test_rc 50
vtr4 tr4 0 {t4*vdd}
rtr4 tr4 trim4 50
vtr3 tr3 0 {t3*vdd}
rtr3 tr3 trim3 50
vtr2 tr2 0 {t2*vdd}
rtr2 tr2 trim2 50
vtr1 tr1 0 {t1*vdd}
rtr1 tr1 trim1 50
vtr0 tr0 0 {t0*vdd}
rtr0 tr0 trim0 50

.options method=gear xtrtol=7 rshunt=1e12
* No klu: with KLU the sine and dc runs at ff_cold stopped with 'timestep too small' where Sparse 1.3 runs through.
* The stops begin at weakly held nodes, so the solver moves them rather than removing them (doc/failures.md).
* xtrtol=7 keeps trtol at its default although d_cosim is present (ngspice drops it to 1 for XSPICE devices). Gear with steps of at most @TMAX@ s (1 ns in the conversion runs): every
* clock, comparator and DAC edge is still refined by the timestep control. A lone self-timed StrongARM on a slow ramp
* (benches/sa_ramp.sp) does not decide as with 10 ps steps at this limit, so test mode runs at 0.1 ns (the trim
* bench). The trapezoidal rule, tried for speed, decided wrongly there too (doc/failures.md). At tt a converting cycle takes about 94 time points,
* 77 of them in the nanosecond after each clock edge; 0.1 ns steps take 158.
* rshunt: 1 Tohm from every node to ground (1 pA at 1 V, below the devices' own leakage), a numerical aid for the
* floating nodes of the dynamic flops and the sampled comparator gates.
* Every run starts with the same step limit as its end: a start-up limit made of a PWL source with a corner every
* 0.1 ns cost 470 time points a cycle (ngspice cuts the step tenfold after each corner), and the start-up runs through
* with 1 ns steps at all four corners (design runs of 2026-12-21; doc/failures.md).
.tran 1n @STOP@ 0 @TMAX@ uic
.save @NODES@ i(vamdd) i(vamrp) i(vamrn) v(vdd_pin) v(vrefp_pin) v(vrefn_pin) v(ibias)
.control
@STOP_WHEN@
run
* power from @FROM@ s to the end of the run (the trim run ends once TCOUNT is valid)
let tend = time[length(time) - 1]
let pdd = v(vdd_pin) * i(vamdd)
let prp = v(vrefp_pin) * i(vamrp)
let prn = v(vrefn_pin) * i(vamrn)
meas tran pddavg avg pdd from=@FROM@ to=$&tend
meas tran prpavg avg prp from=@FROM@ to=$&tend
meas tran prnavg avg prn from=@FROM@ to=$&tend
meas tran vib avg v(ibias) from=@FROM@ to=$&tend
let p_vdd_mw = pddavg * 1e3
let p_ref_mw = (prpavg + prnavg) * 1e3
let p_bias_mw = vib * 10e-6 * 1e3
print p_vdd_mw p_ref_mw p_bias_mw
wrdata modulator.dat @SAVES@
.endc

int1: sign and scale of integrator 1 (transient, tt)
* x1 = outp - outn must ramp at (vin - FS v)/RC1 (int1.sp), RC1 = Rin C1 = 16.7 ns at trim code 16, FS = vrefp - vrefn,
* v = (n0 - n1)/7 for n1 units at d = 1 (d = 1 subtracts); in test mode only unit 4 acts: +-FS/(7 RC1), 51 mV a cycle.
* Sequence (logic from 50-ohm drivers with 100 ps edges, the input from the host's 50-ohm source):
*   t < 2 ns:   mid code q = 0000111, DC balanced (below); vbal = the input that holds x1: FS v by construction
*   2 ns:       input step +100 mV differential          -> slope Δvin/RC1 (+6.0 mV/ns)       slope_in_err_pct
*   14 ns:      unit 4 (q3) 0 -> 1: FS v falls by 2FS/7  -> slope change -2 FS/(7 RC1)        slope_dac_err_pct
*   26 ns:      TEST = 1: input switches open, units 1-3, 5-7 off; unit 4 at d = 1 -> -FS/(7 RC1)  slope_t1_err_pct
*   38 ns:      unit 4 (q3) 1 -> 0                       -> +FS/(7 RC1)                       slope_t0_err_pct
* Each slope is the mean over 3-10 ns after its edge (the loop settles in ~2 ns). Errors are against the
* nominal RC1 = 16.7 ns and the measured rails; vbal_err_pct compares the balancing input with FS v (Rin/Ru).
* DC state: a DC-only servo (fixture: esvp/esvn, from x2 through a 1e9 s low-pass) sets the input so that
* x2 = 0 at the operating point; its 1 F holds it through the transient (it does not act in 50 ns).
* The next stage is the real int2 with the real flash (clock held high).
.include spice/ota1.sp
.include spice/ota2.sp
.include spice/rinunit.sp
.include spice/dacunit.sp
.include spice/dacunit2.sp
.include spice/flash.sp
.include spice/int1.sp
.include spice/int2.sp

* supply: the host's rail with 1 ohm and 100 nF
vsup vdds 0 {vdd}
rsup vdds vdd 1
csup vdd 0 100n
* reference rails: the host's buffers, 50 ohm and 100 nF
vrp vrps 0 {vrefp}
rrp vrps vrefp 50
crp vrefp 0 100n
vrn vrns 0 {vrefn}
rrn vrns vrefn 50
crn vrefn 0 100n
* bias: host 10 uA into IBIAS, the bias block feeds ota1 (ib1) and ota2 (ib2)
iib vdd ibpin 10u
xbias ibpin ib1 ib2 vdd 0 bias

* static logic from 50-ohm drivers: hi = vdd, lo = 0
vhi lhi 0 {vdd}
vlo llo 0 0
rq0 lhi q0 50
rq1 lhi q1 50
rq2 lhi q2 50
vq3 lq3 0 pulse(0 {vdd} 14n 100p 100p 24n 100n) $ unit 4: 0 -> 1 at 14 ns, back to 0 at 38 ns
rq3 lq3 q3 50
rq4 llo q4 50
rq5 llo q5 50
rq6 llo q6 50
rp0 llo pqb0 50
rp1 llo pqb1 50
rp2 llo pqb2 50
rp3 lhi pqb3 50
rp4 lhi pqb4 50
rp5 lhi pqb5 50
rp6 lhi pqb6 50
* trim code 16 = 10000
rt4 lhi t4 50
rt3 llo t3 50
rt2 llo t2 50
rt1 llo t1 50
rt0 llo t0 50
vtest ltest 0 pulse(0 {vdd} 26n 100p 100p 1 2) $ TEST: 0 -> 1 at 26 ns
rtest ltest test 50
rclk lhi clk 50

* input: the host's source, 50 ohm a side at vicm, the DC servo and the step
vicms cms 0 {vicm}
esvp ip1 cms sf 0 -5 $ DC servo fixture: vin = -10 x2 (low-passed)
esvn in1 cms sf 0 5
vstpp ip2 ip1 dc 0 pulse(0 0.05 2n 100p 100p 1 2) $ +100 mV differential step at 2 ns
vstpn in2 in1 dc 0 pulse(0 -0.05 2n 100p 100p 1 2)
rsp ip2 inp 50
rsn in2 inn 50
esx sx 0 x2p x2n 1 $ servo sense (fixture)
rsx sx sf 1e9
csx sf 0 1

xint1 inp inn x1p x1n q6 q5 q4 q3 q2 q1 q0 t4 t3 t2 t1 t0 test ib1 vrefp vrefn vdd 0 int1
xw1p x1p 0 cparasitic c=20f $ wire from int1 to int2 and the comparator taps (as larmod.sp)
xw1n x1n 0 cparasitic c=20f
xint2 x1p x1n x2p x2n q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 t4 t3 t2 t1 t0 ib2 vrefp vrefn
+ vdd 0 int2
xw2p x2p 0 cparasitic c=20f
xw2n x2n 0 cparasitic c=20f
* the flash (the real block, spice/flash.sp): x2 into the seven comparators, x1 into the SA1/SA7 test taps
* (open in normal mode); clock held high (evaluate, decided): the input pairs in triode load x2 the most
xflash x2p x2n x1p x1n test clk vrefp vrefn th6 th5 th4 th3 th2 th1 th0 vdd 0 flash


* convergence aid: 1 TOhm from every node to ground (1 pA/V, below any figure); without it the op falls to
* source stepping at ss_hot (several minutes an op)
.option rshunt=1e12
* starting point for the op (the servo fixture loop also has a railed DC solution, which the op found once
* for int1 at tt): the balanced state of ol1/ol2
.nodeset v(x1p)=0.569 v(x1n)=0.631 v(x2p)=0.604 v(x2n)=0.596
.save v(x1p) v(x1n) v(x2p) v(x2n) v(inp) v(inn) v(vrefp) v(vrefn)
.control
tran 50p 50n 0 50p
let fs = v(vrefp)[0] - v(vrefn)[0]
let rc1 = 16.7e-9
let vbal = v(inp)[0] - v(inn)[0]
let vin = -1
let a1 = -9
let a2 = -9
let b1 = -9
let b2 = -9
let c1 = -9
let c2 = -9
let d1 = -9
let d2 = -9
let v1 = -9
let v2 = -9
let vind = v(inp) - v(inn)
let x1d = v(x1p) - v(x1n)
meas tran v1 find vind at=1.9n
meas tran v2 find vind at=10n
meas tran a1 find x1d at=5n
meas tran a2 find x1d at=12n
meas tran b1 find x1d at=17n
meas tran b2 find x1d at=24n
meas tran c1 find x1d at=29n
meas tran c2 find x1d at=36n
meas tran d1 find x1d at=41n
meas tran d2 find x1d at=48n
if (a1 < -8) or (a2 < -8) or (b1 < -8) or (b2 < -8) or (c1 < -8) or (c2 < -8) or (d1 < -8) or (d2 < -8) or (v1 < -8) or (v2 < -8)
  echo "ERROR: a measure failed"
  quit 1
end
let sa = (a2 - a1)/7e-9
let sb = (b2 - b1)/7e-9
let sc = (c2 - c1)/7e-9
let sd = (d2 - d1)/7e-9
let dvin = v2 - v1
let ea = dvin/rc1
let eb = ea - 2*fs/7/rc1
let ec = -fs/7/rc1
let ed = fs/7/rc1
let vbal_err_pct = (vbal - fs*(-1/7))/(fs/7)*100
let slope_in_err_pct = (sa/ea - 1)*100
let slope_dac_err_pct = ((sb - sa)/(eb - ea) - 1)*100
let slope_t1_err_pct = (sc/ec - 1)*100
let slope_t0_err_pct = (sd/ed - 1)*100
let vbal_mv = vbal*1e3
let slope_in_mv_ns = sa*1e-6
let slope_dac_mv_ns = sb*1e-6
let slope_t1_mv_cycle = sc*1e-8*1e3
let slope_t0_mv_cycle = sd*1e-8*1e3
let x1_0_mv = (v(x1p)[0]-v(x1n)[0])*1e3
echo "x1_0_mv = $&x1_0_mv"
if abs(x1_0_mv) > 200
  echo "ERROR: the DC state is not balanced"
  quit 1
end
echo "vbal_mv = $&vbal_mv"
echo "vbal_err_pct = $&vbal_err_pct"
echo "slope_in_mv_ns = $&slope_in_mv_ns"
echo "slope_in_err_pct = $&slope_in_err_pct"
echo "slope_dac_mv_ns = $&slope_dac_mv_ns"
echo "slope_dac_err_pct = $&slope_dac_err_pct"
echo "slope_t1_mv_cycle = $&slope_t1_mv_cycle"
echo "slope_t1_err_pct = $&slope_t1_err_pct"
echo "slope_t0_mv_cycle = $&slope_t0_mv_cycle"
echo "slope_t0_err_pct = $&slope_t0_err_pct"
.endc
.end

int2: sign and scale of integrator 2 (transient, tt)
* x2 = outp - outn integrates x1 through R12 and the DACs (int2.sp): per cycle T = 10 ns,
*   k12 = T/(R12 C2) = 0.383 (R12 13.0 kOhm, C2 2.0 pF effective: 1.88 pF drawn + ota2 GBW term), x1 up -> x2 up;
*   a DAC2 unit (present code q) contributes -+(c2 + kd) FSq/7 = 53.1 mV a cycle for d = 1/0, a DAC3 unit (pqb,
*   inverted previous code) -+kd FSq/7 = 29.1 mV a cycle (c2 = 0.56, kd = 0.68, FSq = 0.3 V); d = 1 subtracts.
* Sequence (logic from 50-ohm drivers with 100 ps edges; x1 from a 50-ohm source standing in for int1):
*   t < 2 ns:   mid code q = 0000111, pqb = NOT q, DC balanced by the servo on x1 (below)
*   2 ns:       x1 step +100 mV differential     -> slope 0.1 k12 / T                 k12_err_pct
*   14 ns:      DAC2 unit 4 (q3) 0 -> 1         -> slope change -2 (c2 + kd) FSq/7/T  d2_err_pct
*   26 ns:      DAC3 unit 4 (pqb3) 1 -> 0       -> slope change +2 kd FSq/7/T         d3_err_pct
* Each slope is the mean over 3-10 ns after its edge; per-unit weights are half the change at a flip.
* DC state: a DC-only servo (fixture: esvp/esvn, from x2 through a 1e9 s low-pass) sets x1's DC so that x2 = 0;
* its 1 F holds it through the transient. Load: the flash (clock held high).
.include spice/ota2.sp
.include spice/dacunit2.sp
.include spice/flash.sp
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
xd1 ib1 ib1 0 0 sg13_lv_nmos w=2u l=1u ng=1 $ stands in for ota1's ib diode

* static logic from 50-ohm drivers: hi = vdd, lo = 0
vhi lhi 0 {vdd}
vlo llo 0 0
rq0 lhi q0 50
rq1 lhi q1 50
rq2 lhi q2 50
vq3 lq3 0 pulse(0 {vdd} 14n 100p 100p 1 2) $ DAC2 unit 4: 0 -> 1 at 14 ns
rq3 lq3 q3 50
rq4 llo q4 50
rq5 llo q5 50
rq6 llo q6 50
rp0 llo pqb0 50
rp1 llo pqb1 50
rp2 llo pqb2 50
vp3 lp3 0 pulse({vdd} 0 26n 100p 100p 1 2) $ DAC3 unit 4: 1 -> 0 at 26 ns
rp3 lp3 pqb3 50
rp4 lhi pqb4 50
rp5 lhi pqb5 50
rp6 lhi pqb6 50
* trim code 16 = 10000
rt4 lhi t4 50
rt3 llo t3 50
rt2 llo t2 50
rt1 llo t1 50
rt0 llo t0 50
rtest llo test 50
rclk lhi clk 50

* x1: a 50-ohm source a side at vicm (stands in for int1's output), the DC servo and the step
vicms cms 0 {vicm}
esvp ip1 cms sf 0 -5 $ DC servo fixture: x1 = -10 x2 (low-passed)
esvn in1 cms sf 0 5
vstpp ip2 ip1 dc 0 pulse(0 0.05 2n 100p 100p 1 2) $ +100 mV differential step at 2 ns
vstpn in2 in1 dc 0 pulse(0 -0.05 2n 100p 100p 1 2)
rsp ip2 x1p 50
rsn in2 x1n 50
esx sx 0 x2p x2n 1 $ servo sense (fixture)
rsx sx sf 1e9
csx sf 0 1
xw1p x1p 0 cparasitic c=20f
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
.save v(x1p) v(x1n) v(x2p) v(x2n) v(vrefp) v(vrefn)
.control
tran 50p 38n 0 50p
let fsq = (v(vrefp)[0] - v(vrefn)[0])/2
let tclk = 10e-9
let a1 = -9
let a2 = -9
let b1 = -9
let b2 = -9
let c1 = -9
let c2 = -9
let v1 = -9
let v2 = -9
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
meas tran v1 find x1d at=1.9n
meas tran v2 find x1d at=10n
meas tran a1 find x2d at=5n
meas tran a2 find x2d at=12n
meas tran b1 find x2d at=17n
meas tran b2 find x2d at=24n
meas tran c1 find x2d at=29n
meas tran c2 find x2d at=36n
if (a1 < -8) or (a2 < -8) or (b1 < -8) or (b2 < -8) or (c1 < -8) or (c2 < -8) or (v1 < -8) or (v2 < -8)
  echo "ERROR: a measure failed"
  quit 1
end
let sa = (a2 - a1)/7e-9
let sb = (b2 - b1)/7e-9
let sc = (c2 - c1)/7e-9
let dx1 = v2 - v1
let k12 = sa*tclk/dx1
let w2 = -(sb - sa)*tclk/2
let w3 = (sc - sb)*tclk/2
let k12_err_pct = (k12/0.3833 - 1)*100
let d2_err_pct = (w2/(1.24*fsq/7) - 1)*100
let d3_err_pct = (w3/(0.68*fsq/7) - 1)*100
let x2_0_mv = (v(x2p)[0]-v(x2n)[0])*1e3
let x1_0_mv = (v(x1p)[0]-v(x1n)[0])*1e3
let w2_mv = w2*1e3
let w3_mv = w3*1e3
echo "x1_0_mv = $&x1_0_mv"
echo "x2_0_mv = $&x2_0_mv"
if (abs(x1_0_mv) > 200) or (abs(x2_0_mv) > 50)
  echo "ERROR: the DC state is not balanced"
  quit 1
end
echo "k12 = $&k12"
echo "k12_err_pct = $&k12_err_pct"
echo "d2_unit_mv = $&w2_mv"
echo "d2_err_pct = $&d2_err_pct"
echo "d3_unit_mv = $&w3_mv"
echo "d3_err_pct = $&d3_err_pct"
.endc
.end

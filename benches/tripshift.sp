tripshift: trip points of SA1 and SA7 in test mode, with int1, the flash and the test latch in the loop
* The kick paths are the modulator's own: int1 (ota1 in its loop, DAC1 unit 4 alone at the summing node), the flash
* (ladder, tap caps, x taps, all seven comparators) and retime (test latch -> q3 -> DAC1 unit 4), at trim code 16.
* Held ideal outside the blocks: the supply and reference rails (1 ohm and 1 nF), the 10 uA bias current, the clock
* driver (50 ohm, 100 ps edges), TEST_RC (50 ohm), ota2's virtual ground behind R12, ota2's bias input, and x2 (200 ohm
* a side at -43 mV, so the code before TEST_RC is 0000111; the input balances it until the input switches open).
* A trip is x1 at the sample that decided it: the last fall of the comparator's en before its output edge.
.include spice/ota1.sp
.include spice/rinunit.sp
.include spice/dacunit.sp
.include spice/int1.sp
.include spice/flash.sp
.include spice/retime.sp

* supply, rails and bias ramp up in 20 ns with no operating point (uic); TEST_RC rises at 200 ns, once the bias and
* int1's CM reference (a 50 ns divider) have settled
vsup vdds 0 pwl(0 0 20n {vdd})
rsup vdds vdd 1
csup vdd 0 1n
vrp vrps 0 pwl(0 0 20n {vrefp})
rrp vrps vrefp 1
crp vrefp 0 1n
vrn vrns 0 pwl(0 0 20n {vrefn})
rrn vrns vrefn 1
crn vrefn 0 1n
iib vdd ibpin pwl(0 0 20n 10u)
xbias ibpin ib1 ib2 vdd 0 bias
vib2 ib2s 0 0.5
rib2 ib2s ib2 10k $ ota2's bias diode

* clock, TEST_RC, trim code 16
vclk ck0 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk ck0 clk 50
xcg clk clkc clkr vdd 0 clkgen
vtest te0 0 pwl(0 0 200n 0 200.1n {vdd})
rtest te0 test 50
vhi lhi 0 pwl(0 0 20n {vdd})
vlo llo 0 0
rt4 lhi t4 50
rt3 llo t3 50
rt2 llo t2 50
rt1 llo t1 50
rt0 llo t0 50

* input: the DC level that balances the code 0000111 before TEST_RC (-FS/7), 25 ohm a side
vip ips 0 pwl(0 0 20n {vicm-(vrefp-vrefn)/14})
vin ins 0 pwl(0 0 20n {vicm+(vrefp-vrefn)/14})
rip ips inp 25
rin ins inn 25

xint1 inp inn x1p x1n q6 q5 q4 q3 q2 q1 q0 t4 t3 t2 t1 t0 test ib1 vrefp vrefn vdd 0 int1
xw1p x1p 0 cparasitic c=20f
xw1n x1n 0 cparasitic c=20f

* int2's R12 into ota2's virtual ground
vvg vg 0 pwl(0 0 20n {vicm})
xr12p x1p vg 0 rppd w=1u l=50.4u b=0
xr12n x1n vg 0 rppd w=1u l=50.4u b=0

* x2 from ota2
vx2p x2s 0 pwl(0 0 20n {vicm-0.0215})
vx2n x2t 0 pwl(0 0 20n {vicm+0.0215})
rx2p x2s x2p 200
rx2n x2t x2n 200
xw2p x2p 0 cparasitic c=20f
xw2n x2n 0 cparasitic c=20f

xdut x2p x2n x1p x1n test clkc vrefp vrefn th6 th5 th4 th3 th2 th1 th0 vdd 0 flash
xret th6 th5 th4 th3 th2 th1 th0 test tl clkr q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 vdd 0
+ retime

* loads of the codes: DAC2 unit input and wire (q), DAC3 unit input and wire (pqb), the logic on tl
xwq6 q6 0 cparasitic c=35f
xwq5 q5 0 cparasitic c=35f
xwq4 q4 0 cparasitic c=35f
xwq3 q3 0 cparasitic c=35f
xwq2 q2 0 cparasitic c=35f
xwq1 q1 0 cparasitic c=35f
xwq0 q0 0 cparasitic c=35f
xwp6 pqb6 0 cparasitic c=30f
xwp5 pqb5 0 cparasitic c=30f
xwp4 pqb4 0 cparasitic c=30f
xwp3 pqb3 0 cparasitic c=30f
xwp2 pqb2 0 cparasitic c=30f
xwp1 pqb1 0 cparasitic c=30f
xwp0 pqb0 0 cparasitic c=30f
xwtl tl 0 cparasitic c=17f

.options klu rshunt=1e12
* int1's CM reference (a 50 ns divider; the .ic also sets its cap_cmim's inner node) starts near 0.6 V
.ic v(xint1.vcm)=0.6 v(xint1.xccm.1)=0.6
.save v(x1p) v(x1n) v(th6) v(th0) v(vdd) v(xdut.xsa6.en) v(xdut.xsa0.en) v(xdut.t8) v(xdut.t20)
+ v(xdut.xsa6.ga) v(xdut.xsa6.gb) v(xdut.xsa6.gc) v(xdut.xsa6.gd)
+ v(xdut.xsa0.ga) v(xdut.xsa0.gb) v(xdut.xsa0.gc) v(xdut.xsa0.gd)
.tran 0.1n 1000n 0 0.1n uic
.control
run
rusage trantime traniter tranpoints

* ---- trips after TEST_RC: the first SA7 rise after each SA1 trip, the first SA1 fall after each SA7 trip
* x1 is read at the sample that decided (the last fall of the comparator's en), with the sampled gates' error
* against their sources there (negative: the comparator sees less than x1 beyond its threshold) and x1's CM less
* the ladder's (t8, t20).
let vh = 0.5*v(vdd)[length(time) - 1]
let t = time
let n = length(t)
let x1 = v(x1p) - v(x1n)
let cmd = 0.5*(v(x1p) + v(x1n) - v(xdut.t8) - v(xdut.t20))
let o6 = v(th6)
let o0 = v(th0)
let e6 = v(xdut.xsa6.en)
let e0 = v(xdut.xsa0.en)
let g6 = v(xdut.xsa6.ga) - v(x1p) - v(xdut.xsa6.gc) + v(x1n) - v(xdut.xsa6.gd) + v(xdut.t20) + v(xdut.xsa6.gb) - v(xdut.t8)
let g0 = v(xdut.xsa0.ga) - v(x1p) - v(xdut.xsa0.gc) + v(x1n) - v(xdut.xsa0.gd) + v(xdut.t8) + v(xdut.xsa0.gb) - v(xdut.t20)
let k6 = 0
let k0 = 0
let want = 0
let nup = 0
let ndn = 0
let up = 0
let upg = 0
let upc = 0
let upl = 0
let dn = 0
let dng = 0
let dnc = 0
let dnl = 0
let i = 1
while i < n
  if t[i] > 201e-9
    if (e6[i - 1] > vh) and (e6[i] <= vh)
      let k6 = i
    end
    if (e0[i - 1] > vh) and (e0[i] <= vh)
      let k0 = i
    end
    if (want ge 0) and (o6[i - 1] < vh) and (o6[i] >= vh) and (k6 > 0)
      let up = x1[k6]
      let upg = g6[k6]
      let upc = cmd[k6]
      let upl = t[i] - t[k6]
      let nup = nup + 1
      let want = -1
      let a = up*1e3
      let b = upg*1e3
      let c = upc*1e3
      let d = t[i]*1e9
      echo "sa7 trip at $&d ns: x1 $&a mV, gate error $&b mV, x1 CM less ladder CM $&c mV"
    end
    if (want le 0) and (o0[i - 1] > vh) and (o0[i] <= vh) and (k0 > 0)
      let dn = x1[k0]
      let dng = g0[k0]
      let dnc = cmd[k0]
      let dnl = t[i] - t[k0]
      let ndn = ndn + 1
      let want = 1
      let a = dn*1e3
      let b = dng*1e3
      let c = dnc*1e3
      let d = t[i]*1e9
      echo "sa1 trip at $&d ns: x1 $&a mV, gate error $&b mV, x1 CM less ladder CM $&c mV"
    end
  end
  let i = i + 1
end
if (nup < 2) or (ndn < 2)
  echo "error: fewer than two trips each way"
  quit 1
end

* ---- the last trip each way, against +-6/7 of the 0.3 V reference
let nom = 1e3*0.3*6/7
let sa7_trip_up_mv = up*1e3
let sa7_trip_err_mv = sa7_trip_up_mv - nom
let sa7_gate_err_mv = upg*1e3
let sa7_cm_diff_mv = upc*1e3
let sa7_latency_ns = upl*1e9
let sa1_trip_down_mv = dn*1e3
let sa1_trip_err_mv = -sa1_trip_down_mv - nom
let sa1_gate_err_mv = dng*1e3
let sa1_cm_diff_mv = dnc*1e3
let sa1_latency_ns = dnl*1e9
echo "sa7_trip_up_mv = $&sa7_trip_up_mv"
echo "sa7_trip_err_mv = $&sa7_trip_err_mv"
echo "sa1_trip_down_mv = $&sa1_trip_down_mv"
echo "sa1_trip_err_mv = $&sa1_trip_err_mv"
echo "sa7_gate_err_mv = $&sa7_gate_err_mv"
echo "sa1_gate_err_mv = $&sa1_gate_err_mv"
echo "sa7_cm_diff_mv = $&sa7_cm_diff_mv"
echo "sa1_cm_diff_mv = $&sa1_cm_diff_mv"
echo "sa7_latency_ns = $&sa7_latency_ns"
echo "sa1_latency_ns = $&sa1_latency_ns"
.endc
.end

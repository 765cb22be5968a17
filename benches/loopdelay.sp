loopdelay: CLK fall to the DAC1, DAC2 and DAC3 unit edges through clkgen, retime and the DAC units (transient)
* The retime outputs are loaded as in larmod.sp: each q line its wire, one DAC1 unit (dacunit) and one DAC2 unit
* (dacunit2); each pqb line its wire and one DAC3 unit, with int2.sp's strip lengths. The logic is d_cosim in the
* modulator and loads q with nothing.
* Only code line 3 moves; the others hold their level, so every unit draws its static current:
*   CLK fall A (25 ns): q3 rises               -> DAC1 and DAC2 unit 4
*   CLK fall B (35 ns): q3 falls, pqb3 falls   -> DAC1, DAC2 and DAC3 unit 4
*   CLK fall C (45 ns): pqb3 rises             -> DAC3 unit 4
* The falls at 5 and 15 ns set flops R and P from the operating point (whose flop states are arbitrary).
* Fixture: the summing nodes are 0.6 V sources through 10 ohm, standing in for the opamps' virtual grounds (no
* opamp), so their currents read the strip edges. Delays in ps from CLK at half the supply on the clkgen input pin.
* A line's mean delay is the first moment of its current step less its driver edge (the model's tau_dac).
.include spice/retime.sp
.include spice/dacunit.sp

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

* CLK pin: 50 ohm, 100 ps edges, falls at 5, 15, 25, 35, 45 ns
vclk clks 0 pulse({vdd} 0 5n 100p 100p 4.9n 10n)
rclk clks clk 50
xclk clk clkc clkr vdd 0 clkgen
xwck clkc 0 cparasitic c=20f
xlck clkc 0 cparasitic c=21f $ the seven comparator clock inputs
xwcr clkr 0 cparasitic c=30f

* comparator outputs: code 3 (thermo2..0 high); thermo3 high from 22 to 32 ns, well before falls A and B
vhi lhi 0 {vdd}
vlo llo 0 0
rth6 llo th6 50
rth5 llo th5 50
rth4 llo th4 50
vth3 lth3 0 pulse(0 {vdd} 22n 100p 100p 9.9n 100n)
rth3 lth3 th3 50
rth2 lhi th2 50
rth1 lhi th1 50
rth0 lhi th0 50
rtest llo test 50
xret th6 th5 th4 th3 th2 th1 th0 test tl clkr q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 vdd 0
+ retime
xwtl tl 0 cparasitic c=10f

* code lines: wire, DAC1 unit (int1: en = testb, enb = test) and DAC2 unit
xwq6 q6 0 cparasitic c=15f
xwq5 q5 0 cparasitic c=15f
xwq4 q4 0 cparasitic c=15f
xwq3 q3 0 cparasitic c=15f
xwq2 q2 0 cparasitic c=15f
xwq1 q1 0 cparasitic c=15f
xwq0 q0 0 cparasitic c=15f
xd1u1 q0 vdd 0 vrefp vrefn s1p s1n vdd 0 dacunit
xd1u2 q1 vdd 0 vrefp vrefn s1p s1n vdd 0 dacunit
xd1u3 q2 vdd 0 vrefp vrefn s1p s1n vdd 0 dacunit
xd1u4 q3 vdd 0 vrefp vrefn s1p s1n vdd 0 dacunit
xd1u5 q4 vdd 0 vrefp vrefn s1p s1n vdd 0 dacunit
xd1u6 q5 vdd 0 vrefp vrefn s1p s1n vdd 0 dacunit
xd1u7 q6 vdd 0 vrefp vrefn s1p s1n vdd 0 dacunit
xd2u1 q0 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u2 q1 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u3 q2 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u4 q3 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u5 q4 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u6 q5 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u7 q6 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=13.6u

* previous-code lines: wire and DAC3 unit
xwp6 pqb6 0 cparasitic c=10f
xwp5 pqb5 0 cparasitic c=10f
xwp4 pqb4 0 cparasitic c=10f
xwp3 pqb3 0 cparasitic c=10f
xwp2 pqb2 0 cparasitic c=10f
xwp1 pqb1 0 cparasitic c=10f
xwp0 pqb0 0 cparasitic c=10f
xd3u1 pqb0 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u2 pqb1 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u3 pqb2 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u4 pqb3 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u5 pqb4 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u6 pqb5 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u7 pqb6 vrefp vrefn s2p s2n vdd 0 dacunit2 w=0.5u lseg=24.9u

* summing nodes: wire, then the virtual-ground fixture (0.6 V through 10 ohm)
xws1p s1p 0 cparasitic c=30f
xws1n s1n 0 cparasitic c=30f
xws2p s2p 0 cparasitic c=30f
xws2n s2n 0 cparasitic c=30f
rg1p s1p g1p 10
vg1p g1p 0 {vicm}
rg1n s1n g1n 10
vg1n g1n 0 {vicm}
rg2p s2p g2p 10
vg2p g2p 0 {vicm}
rg2n s2n g2n 10
vg2n g2n 0 {vicm}

.save v(clk) v(vdd) v(vrefp) v(vrefn) v(q3) v(pqb3)
.save v(xd1u4.dp) v(xd1u4.dn) v(xd2u4.dp) v(xd2u4.dn) v(xd3u4.dp) v(xd3u4.dn)
.save i(vg1p) i(vg1n) i(vg2p) i(vg2n)
.control
tran 5p 52n 0 10p
let vhalf = v(vdd)[0]/2
let vmid = (v(vrefp)[0] + v(vrefn)[0])/2
let i1 = i(vg1p) - i(vg1n)
let i2 = i(vg2p) - i(vg2n)
let failed = 0
foreach m i1a0 i1a1 i2a0 i2a1 i2c0 i2c1 q1a q2a q3c qa qb pb pc d1pa d1na d1pb d1nb d2pa d2na d2pb d2nb d3pb d3nb d3pc d3nc s1a s2a s3c
  let $m = -1
end

* CLK falls A, B, C
meas tran ta when v(clk)=$&vhalf fall=3
meas tran tb when v(clk)=$&vhalf fall=4
meas tran tc when v(clk)=$&vhalf fall=5
if (ta < 24n) or (tb < 34n) or (tc < 44n)
  echo "ERROR: CLK edges not found"
  quit 1
end

* code lines
meas tran qa when v(q3)=$&vhalf rise=1 td=$&ta
meas tran qb when v(q3)=$&vhalf fall=1 td=$&tb
meas tran pb when v(pqb3)=$&vhalf fall=1 td=$&tb
meas tran pc when v(pqb3)=$&vhalf rise=1 td=$&tc

* unit 4 driver outputs (strip ends at the drivers), 50 % of the reference swing
meas tran d1pa when v(xd1u4.dp)=$&vmid cross=1 td=$&ta
meas tran d1na when v(xd1u4.dn)=$&vmid cross=1 td=$&ta
meas tran d1pb when v(xd1u4.dp)=$&vmid cross=1 td=$&tb
meas tran d1nb when v(xd1u4.dn)=$&vmid cross=1 td=$&tb
meas tran d2pa when v(xd2u4.dp)=$&vmid cross=1 td=$&ta
meas tran d2na when v(xd2u4.dn)=$&vmid cross=1 td=$&ta
meas tran d2pb when v(xd2u4.dp)=$&vmid cross=1 td=$&tb
meas tran d2nb when v(xd2u4.dn)=$&vmid cross=1 td=$&tb
meas tran d3pb when v(xd3u4.dp)=$&vmid cross=1 td=$&tb
meas tran d3nb when v(xd3u4.dn)=$&vmid cross=1 td=$&tb
meas tran d3pc when v(xd3u4.dp)=$&vmid cross=1 td=$&tc
meas tran d3nc when v(xd3u4.dn)=$&vmid cross=1 td=$&tc

* summing-node current steps: before (just ahead of the edge) and after (6 ns on, settled)
let ta1 = ta + 6n
let tc1 = tc + 6n
meas tran i1a0 find i1 at=$&ta
meas tran i1a1 find i1 at=$&ta1
meas tran i2a0 find i2 at=$&ta
meas tran i2a1 find i2 at=$&ta1
meas tran i2c0 find i2 at=$&tc
meas tran i2c1 find i2 at=$&tc1
let i1amid = (i1a0 + i1a1)/2
let i2amid = (i2a0 + i2a1)/2
let i2cmid = (i2c0 + i2c1)/2
meas tran s1a when i1=$&i1amid cross=1 td=$&ta
meas tran s2a when i2=$&i2amid cross=1 td=$&ta
meas tran s3c when i2=$&i2cmid cross=1 td=$&tc

* mean delay of each current step (its first moment) over the 6 ns after the CLK edge
meas tran q1a integ i1 from=$&ta to=$&ta1
meas tran q2a integ i2 from=$&ta to=$&ta1
meas tran q3c integ i2 from=$&tc to=$&tc1

if (qa < ta) or (qb < tb) or (pb < tb) or (pc < tc)
  let failed = 1
end
if (d1pa < ta) or (d1na < ta) or (d1pb < tb) or (d1nb < tb) or (d2pa < ta) or (d2na < ta)
  let failed = 1
end
if (d2pb < tb) or (d2nb < tb) or (d3pb < tb) or (d3nb < tb) or (d3pc < tc) or (d3nc < tc)
  let failed = 1
end
if (s1a < ta) or (s2a < ta) or (s3c < tc) or (abs(i1a1 - i1a0) < 1u) or (abs(i2a1 - i2a0) < 1u) or (abs(i2c1 - i2c0) < 1u)
  let failed = 1
end
if failed > 0
  echo "ERROR: a measure failed (an edge or a current step is missing)"
  quit 1
end

let q_rise_ps = (qa - ta)*1e12
let q_fall_ps = (qb - tb)*1e12
let pqb_fall_ps = (pb - tb)*1e12
let pqb_rise_ps = (pc - tc)*1e12
let dac1_driver_ps = (d1pa + d1na - 2*ta + d1pb + d1nb - 2*tb)/4*1e12
let dac2_driver_ps = (d2pa + d2na - 2*ta + d2pb + d2nb - 2*tb)/4*1e12
let dac3_driver_ps = (d3pb + d3nb - 2*tb + d3pc + d3nc - 2*tc)/4*1e12
let dac1_current_50_ps = (s1a - ta)*1e12
let dac2_current_50_ps = (s2a - ta)*1e12
let dac3_current_50_ps = (s3c - tc)*1e12
let dac1_current_mean_ps = (i1a1*6n - q1a)/(i1a1 - i1a0)*1e12
let dac2_current_mean_ps = (i2a1*6n - q2a)/(i2a1 - i2a0)*1e12
let dac3_current_mean_ps = (i2c1*6n - q3c)/(i2c1 - i2c0)*1e12
let dac1_line_mean_ps = dac1_current_mean_ps - (d1pa + d1na - 2*ta)/2*1e12
let dac2_line_mean_ps = dac2_current_mean_ps - (d2pa + d2na - 2*ta)/2*1e12
let dac3_line_mean_ps = dac3_current_mean_ps - (d3pc + d3nc - 2*tc)/2*1e12

* latest driver edge of the three units, either strip, any edge
let edges = vector(12)
let edges[0] = d1pa - ta
let edges[1] = d1na - ta
let edges[2] = d1pb - tb
let edges[3] = d1nb - tb
let edges[4] = d2pa - ta
let edges[5] = d2na - ta
let edges[6] = d2pb - tb
let edges[7] = d2nb - tb
let edges[8] = d3pb - tb
let edges[9] = d3nb - tb
let edges[10] = d3pc - tc
let edges[11] = d3nc - tc
let driver_latest_ps = vecmax(edges)*1e12
let driver_earliest_ps = vecmin(edges)*1e12
echo "q_rise_ps = $&q_rise_ps"
echo "q_fall_ps = $&q_fall_ps"
echo "pqb_fall_ps = $&pqb_fall_ps"
echo "pqb_rise_ps = $&pqb_rise_ps"
echo "dac1_driver_ps = $&dac1_driver_ps"
echo "dac2_driver_ps = $&dac2_driver_ps"
echo "dac3_driver_ps = $&dac3_driver_ps"
echo "driver_latest_ps = $&driver_latest_ps"
echo "driver_earliest_ps = $&driver_earliest_ps"
echo "dac1_current_50_ps = $&dac1_current_50_ps"
echo "dac2_current_50_ps = $&dac2_current_50_ps"
echo "dac3_current_50_ps = $&dac3_current_50_ps"
echo "dac1_current_mean_ps = $&dac1_current_mean_ps"
echo "dac2_current_mean_ps = $&dac2_current_mean_ps"
echo "dac3_current_mean_ps = $&dac3_current_mean_ps"
echo "dac1_line_mean_ps = $&dac1_line_mean_ps"
echo "dac2_line_mean_ps = $&dac2_line_mean_ps"
echo "dac3_line_mean_ps = $&dac3_line_mean_ps"
.endc
.end

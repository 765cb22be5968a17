DAC1 unit step error: seven dacunits, DC step of code 3 -> 4 against the endpoint-fit ideal step
* Seven DAC1 units as in int1 (thermometer order: code k sets d = 1 on units 1..k). The summing nodes are held at 0.6 V
* by a measurement fixture (ideal 0.6 V sources that read the current), standing in for int1's virtual ground. The fixture
* holds each unit's two ends with its own pair of sources: with an ideal virtual ground the units are independent, so
* I(code) = sum of the unit currents, and two operating points (all d = 0, all d = 1) give every code. (One shared source
* pair gave op results that moved by up to 0.3 % of a step with reltol: the sum of seven currents converged less tightly.)
* Reference rails: the host's buffer, a source with 50 ohm and 100 nF. Logic drivers (the retime flops): 50-ohm sources.
* Figure: dac1.step_err_pct = (I(4) - I(3) - S) / S * 100, S = (I(7) - I(0)) / 7, I = differential fixture current;
* I(4) - I(3) is unit 4's swing, S the mean swing of the seven units.
* Run with --samples 30: each rppd segment draws its own mismatch (own instances), sigma must be <= 0.1 %.
.include spice/dacunit.sp

vdd vdd 0 {vdd}
* host reference buffer: 50 ohm output, 100 nF decoupling at the pin
vrp vrp0 0 {vrefp}
rrp vrp0 ref_p 50
crp ref_p 0 100n
vrn vrn0 0 {vrefn}
rrn vrn0 ref_n 50
crn ref_n 0 100n
* enable: en high, enb low (normal mode), each through 50 ohm
ven en0 0 {vdd}
ren en0 en 50
venb enb0 0 0
renb enb0 enb 50
* data: thermometer-coded d of units 1..7, each from a 50-ohm source (levels 0/vdd)
vd1 d1s 0 0
rd1 d1s d1 50
vd2 d2s 0 0
rd2 d2s d2 50
vd3 d3s 0 0
rd3 d3s d3 50
vd4 d4s 0 0
rd4 d4s d4 50
vd5 d5s 0 0
rd5 d5s d5 50
vd6 d6s 0 0
rd6 d6s d6 50
vd7 d7s 0 0
rd7 d7s d7 50
* measurement fixture: int1's summing nodes held at 0.6 V, one source pair a unit
vsp1 sp1 0 0.6
vsn1 sn1 0 0.6
vsp2 sp2 0 0.6
vsn2 sn2 0 0.6
vsp3 sp3 0 0.6
vsn3 sn3 0 0.6
vsp4 sp4 0 0.6
vsn4 sn4 0 0.6
vsp5 sp5 0 0.6
vsn5 sn5 0 0.6
vsp6 sp6 0 0.6
vsn6 sn6 0 0.6
vsp7 sp7 0 0.6
vsn7 sn7 0 0.6
xu1 d1 en enb ref_p ref_n sp1 sn1 vdd 0 dacunit
xu2 d2 en enb ref_p ref_n sp2 sn2 vdd 0 dacunit
xu3 d3 en enb ref_p ref_n sp3 sn3 vdd 0 dacunit
xu4 d4 en enb ref_p ref_n sp4 sn4 vdd 0 dacunit
xu5 d5 en enb ref_p ref_n sp5 sn5 vdd 0 dacunit
xu6 d6 en enb ref_p ref_n sp6 sn6 vdd 0 dacunit
xu7 d7 en enb ref_p ref_n sp7 sn7 vdd 0 dacunit
* a level that tells the control block the supply (for the logic-high value)
vlev lev 0 {vdd}

.save v(lev) i(vsp1) i(vsn1) i(vsp2) i(vsn2) i(vsp3) i(vsn3) i(vsp4) i(vsn4) i(vsp5) i(vsn5) i(vsp6) i(vsn6) i(vsp7) i(vsn7)
.control
* two operating points in one sample (the mismatch draw holds across alter); each op makes its own plot, op1 (all
* d = 0) and op2 (all d = 1), and the unit currents are read back from them by name.
* rshunt: at ss_cold some mismatch samples stopped in op (no convergence at reltol 1e-6) or, at reltol 1e-4, stopped
* at a false solution (the rails 40-120 mV off, step 7 % low). A 1e15-ohm shunt on every node (0.6 fA at 0.6 V) lets
* each op converge to the same solution at reltol 1e-5..1e-8.
option reltol=1e-6 rshunt=1e15
op
let vh = v(lev)
set vhs = "$&vh"
let iu = vector(7)
let iu[0] = i(vsp1) - i(vsn1)
let iu[1] = i(vsp2) - i(vsn2)
let iu[2] = i(vsp3) - i(vsn3)
let iu[3] = i(vsp4) - i(vsn4)
let iu[4] = i(vsp5) - i(vsn5)
let iu[5] = i(vsp6) - i(vsn6)
let iu[6] = i(vsp7) - i(vsn7)
alter vd1 dc = $vhs
alter vd2 dc = $vhs
alter vd3 dc = $vhs
alter vd4 dc = $vhs
alter vd5 dc = $vhs
alter vd6 dc = $vhs
alter vd7 dc = $vhs
op
let iu = vector(7)
let iu[0] = i(vsp1) - i(vsn1)
let iu[1] = i(vsp2) - i(vsn2)
let iu[2] = i(vsp3) - i(vsn3)
let iu[3] = i(vsp4) - i(vsn4)
let iu[4] = i(vsp5) - i(vsn5)
let iu[5] = i(vsp6) - i(vsn6)
let iu[6] = i(vsp7) - i(vsn7)
* swing of each unit (d 0 -> 1): each strip current turns from +0.3 V/70 kOhm to -0.3 V/70 kOhm, 4 x 4.3 uA = 17 uA
let sw_ua = (op2.iu - op1.iu) * 1e6
let i0 = mean(op1.iu) * 7
let i3 = op2.iu[0] + op2.iu[1] + op2.iu[2] + op1.iu[3] + op1.iu[4] + op1.iu[5] + op1.iu[6]
let i4 = i3 + op2.iu[3] - op1.iu[3]
let i7 = mean(op2.iu) * 7
* ideal step, endpoint fit
let step_ua = (i7 - i0) / 7 * 1e6
let s34_ua = (i4 - i3) * 1e6
if abs(step_ua) < 12 or abs(step_ua) > 24
  echo "dac1: ideal step $&step_ua uA outside 12..24 uA: the DAC or the fixture is broken"
  quit 1
end
* every unit's swing must be within 5 % of the ideal step: catches a dead, stuck or swapped unit, or a failed alter
if vecmax(abs(sw_ua / step_ua - 1)) > 0.05
  echo "dac1: a unit's swing differs from the ideal step by > 5 %: a unit is broken"
  quit 1
end
* each unit's d = 1 current must mirror its d = 0 current (the drive is symmetric): catches a false op solution
if vecmax(abs((op2.iu + op1.iu) / (op2.iu - op1.iu))) > 0.01
  echo "dac1: a unit's d = 1 current does not mirror its d = 0 current within 1 %: the op solution is wrong"
  quit 1
end
let step_err_pct = (s34_ua - step_ua) / step_ua * 100
let step_ua_abs = abs(step_ua)
echo "step_ua = $&step_ua_abs"
echo "step_err_pct = $&step_err_pct"
.endc
.end

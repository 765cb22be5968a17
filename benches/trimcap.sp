trimcap short check: C(top-bot) at codes 0, 16, 31 from the AC current at 1 MHz, the step, and the switch time constant
* top is held at 0.6 V by the summing-node fixture (an ideal source that reads the current, standing in for int1's virtual
* ground); bot is driven by an ideal 0.6 V source with the AC test signal, standing in for the opamp output (low impedance).
* Trim pins: static logic, 50-ohm sources, each trim bit with its complement (the integrator's inverters in int1/int2).
* A second instance with the AC on top reads top's capacitance to ground.
vdd vdd 0 {vdd}
vt4 t4s 0 0
rt4 t4s t4 50
vt3 t3s 0 0
rt3 t3s t3 50
vt2 t2s 0 0
rt2 t2s t2 50
vt1 t1s 0 0
rt1 t1s t1 50
vt0 t0s 0 0
rt0 t0s t0 50
vtb4 tb4s 0 {vdd}
rtb4 tb4s tb4 50
vtb3 tb3s 0 {vdd}
rtb3 tb3s tb3 50
vtb2 tb2s 0 {vdd}
rtb2 tb2s tb2 50
vtb1 tb1s 0 {vdd}
rtb1 tb1s tb1 50
vtb0 tb0s 0 {vdd}
rtb0 tb0s tb0 50
* instance 1: AC on bot, top at AC ground: I(vtop1) = j w C(top-bot)
vtop1 top1 0 0.6
vbot1 bot1 0 0.6 ac 1
x1 top1 bot1 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd trimcap
* instance 2: AC on top, bot at AC ground: I(vtop2) = j w (C(top-bot) + C(top-ground))
vtop2 top2 0 0.6 ac 1
vbot2 bot2 0 0.6
x2 top2 bot2 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 vdd trimcap
vlev lev 0 {vdd}
.save i(vtop1) i(vtop2) v(lev)
.control
op
let vh = v(lev)
set vhs = "$&vh"
* code 0
ac lin 1 1meg 1meg
let ia = i(vtop1)
let ib = i(vtop2)
* code 16
alter vt4 dc = $vhs
alter vtb4 dc = 0
ac lin 1 1meg 1meg
let ia = i(vtop1)
let ib = i(vtop2)
* code 31
alter vt3 dc = $vhs
alter vtb3 dc = 0
alter vt2 dc = $vhs
alter vtb2 dc = 0
alter vt1 dc = $vhs
alter vtb1 dc = 0
alter vt0 dc = $vhs
alter vtb0 dc = 0
ac lin 1 1meg 1meg
let ia = i(vtop1)
let ib = i(vtop2)
* each ac makes its own plot, ac1..ac3 (codes 0, 16, 31 at 1 MHz), ac4 (code 31 at 100 MHz), read back by name
ac lin 1 100meg 100meg
let ia = i(vtop1)
let w1 = 2*pi*1e6
let c0_ff = abs(imag(ac1.ia))/w1*1e15
let c16_ff = abs(imag(ac2.ia))/w1*1e15
let c31_ff = abs(imag(ac3.ia))/w1*1e15
let step_ff = (c31_ff - c0_ff)/31
let step_pct = step_ff/c16_ff*100
let top_gnd16_ff = abs(imag(ac2.ib))/w1*1e15 - c16_ff
* switch time constant per branch from the series resistance at 100 MHz, code 31: C0 (no switch) in parallel with the
* switched part Cs = C31 - C0 (Rs): Re(Z) = Rs (Cs/C31)^2 while w Rs Cs << 1, so Rs Cs = Re(Z) C31^2 / Cs
let z31 = 1/ac4.ia
let tau_branch_ps = real(z31)*c31_ff*c31_ff/(c31_ff - c0_ff)*1e-15*1e12
if tau_branch_ps <= 0
  echo "trimcap: negative series resistance: the AC current sign is wrong"
  quit 1
end
* checks: code 16 within 15 % of 1.67 pF, step between 1 and 2.5 % of C(16), codes in order
if c16_ff < 1420 or c16_ff > 1920
  echo "trimcap: C(16) = $&c16_ff fF is not near 1670 fF"
  quit 1
end
if step_pct < 1 or step_pct > 2.5 or c31_ff <= c16_ff or c16_ff <= c0_ff
  echo "trimcap: step $&step_pct % or code order wrong"
  quit 1
end
echo "c0_ff = $&c0_ff"
echo "c16_ff = $&c16_ff"
echo "c31_ff = $&c31_ff"
echo "step_ff = $&step_ff"
echo "step_pct = $&step_pct"
let c31_over_c16 = c31_ff/c16_ff
let c0_over_c16 = c0_ff/c16_ff
echo "c31_over_c16 = $&c31_over_c16"
echo "c0_over_c16 = $&c0_over_c16"
echo "top_gnd16_ff = $&top_gnd16_ff"
echo "tau_branch_ps = $&tau_branch_ps"
.endc
.end

cmp: StrongARM input offset (coarse ramp, then a fine one), clocked decision at 1 mV, self-timed threshold and decision at 2 mV
* One comparator of the flash, strongarm (SA1/SA7's, which can run self-timed; SA2..SA6 are strongarm_clocked with the
* same devices from the sampling gates to the SR latch), at the middle threshold: refp and refn share the 0.6 V tap.
* x2 comes from ota2: modelled as an ideal ramp behind 200 ohm per side (its closed-loop output impedance).
* The ladder tap: the host's reference buffer plus half the ladder, 4 kohm Thevenin, with the tap's 150 fF cap_cmim.
* Clock and self: logic drivers, 50 ohm and 100 ps edges (self rises at 10 ns when used, as test does). Outputs loaded by a flop D inverter and 3 fF of wire.
.param va=-25m vb=25m ta=40n tb=290n slf=0
vdd vdd 0 {vdd}
vss vss 0 0
* input: vicm +- vd/2, vd a PWL from va (held to ta) to vb (reached at tb)
vip ip0 0 pwl(0 {vicm+va/2} {ta} {vicm+va/2} {tb} {vicm+vb/2} 10u {vicm+vb/2})
vin in0 0 pwl(0 {vicm-va/2} {ta} {vicm-va/2} {tb} {vicm-vb/2} 10u {vicm-vb/2})
rip ip0 inp 200
rin in0 inn 200
* ladder tap at (vrefp + vrefn)/2 through the ladder's Thevenin resistance, decoupled as in flash
vref rt 0 {(vrefp+vrefn)/2}
rref rt rm 4k
xcref rm vss cap_cmim w=10u l=10u
* clock: rises at 5 ns + n 10 ns, falls at n 10 ns
vclk ck0 0 pulse(0 {vdd} 4.95n 100p 100p 4.9n 10n)
rclk ck0 clk 50
vslf sl0 0 pwl(0 0 10n 0 10.1n {slf*vdd})
rslf sl0 self 50
xdut inp inn inp inn rm rm clk self outp outn vdd vss strongarm
* next stage: flop R's D input (an inverter) and the test latch input, plus wire
xlp1 lp outp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln1 lp outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlp2 ln outn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xln2 ln outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcwp outp vss cparasitic c=3f
xcwn outn vss cparasitic c=3f
.option method=gear reltol=1e-4
.save v(vdd) v(ip0) v(in0) v(clk) v(outp) v(outn) v(xdut.clki) v(xdut.xb) v(xdut.yb)
.tran 50p 300n
.control
* ---- run 1: coarse ramp of 2 mV a cycle from -25 to +25 mV; the first 0 -> 1 brackets the offset within 2 mV
run
let vh = 0.5*v(vdd)[0]
let tflip = -1
meas tran tflip when v(outp)=vh rise=1 td=35n
if tflip < 0
  echo "error: no decision flip on the coarse ramp (offset outside +-25 mV or comparator dead)"
  quit 1
end
let tclk = floor((tflip - 5e-9)/10e-9)*10e-9 + 5e-9
let vp = -1
let vn = -1
meas tran vp find v(ip0) at=tclk
meas tran vn find v(in0) at=tclk
if vp < 0
  echo "error: input not found at the coarse flip"
  quit 1
end
let vcoarse = vp - vn
* ---- run 1b: fine ramp of 0.1 mV a cycle from 2.5 mV below the coarse flip to 1.5 mV above it
* The flip is the first edge where the input exceeds the offset, so the offset lies half a step (0.05 mV) below.
let vaa = vcoarse - 2.5e-3
let vbb = vcoarse + 1.5e-3
alterparam va = $&vaa
alterparam vb = $&vbb
alterparam ta = 40n
alterparam tb = 440n
reset
tran 50p 460n
let vh = 0.5*v(vdd)[0]
let tflip = -1
meas tran tflip when v(outp)=vh rise=1 td=35n
if tflip < 0
  echo "error: no decision flip on the fine ramp"
  quit 1
end
let tclk = floor((tflip - 5e-9)/10e-9)*10e-9 + 5e-9
let vp = -1
let vn = -1
meas tran vp find v(ip0) at=tclk
meas tran vn find v(in0) at=tclk
if vp < 0
  echo "error: input not found at the fine flip"
  quit 1
end
let vos = vp - vn
let offset_mv = 1000*vos - 0.05
* vectors live in their plot: carry the figures to later runs as variables
set s_vos = "$&vos"
set s_offset_mv = "$&offset_mv"
* decisions may dither within 1 mV of the threshold (seen at ff_cold); 1 mV past the flip (100 ns) they must hold
let tlate = tflip + 100e-9
let vmin = -1
meas tran vmin min v(outp) from=$&tlate to=455n
if vmin < vh
  echo "error: output fell again more than 1 mV past the flip on a rising ramp"
  quit 1
end
* ---- run 2: clocked, from offset - 1 mV to offset + 1 mV during precharge (30.5 ns); edge at 35 ns
let vos = $s_vos
let vaa = vos - 1.1e-3
let vbb = vos + 0.9e-3
alterparam va = $&vaa
alterparam vb = $&vbb
alterparam ta = 30.5n
alterparam tb = 30.6n
reset
tran 50p 45n
let vh = 0.5*v(vdd)[0]
let tck = -1
let tout = -1
let vpre = -1
meas tran vpre find v(outp) at=34n
meas tran tck when v(clk)=vh rise=1 td=34n
meas tran tout when v(outp)=vh rise=1 td=34n
if tck < 0
  echo "error: clock edge not found"
  quit 1
end
if vpre > vh
  echo "error: output not low at offset - 1 mV before the timed edge"
  quit 1
end
if tout < 0
  echo "error: no clocked decision at 1 mV overdrive"
  quit 1
end
let tdec_ns = 1e9*(tout - tck)
set s_tdec_ns = "$&tdec_ns"
* ---- run 3: self-timed (self = 1, clock still running): ramp of 0.1 mV/ns from 4 mV below the clocked offset
* to 6 mV above it (a decision is < 1 ns, so the self-timed threshold is read within 0.1 mV); the decision time
* is taken 20 ns after the flip, where the input is 2 mV past the self-timed threshold
let vos = $s_vos
let vaa = vos - 4e-3
let vbb = vos + 6e-3
alterparam va = $&vaa
alterparam vb = $&vbb
alterparam ta = 20n
alterparam tb = 120n
alterparam slf = 1
reset
tran 50p 150n
let vh = 0.5*v(vdd)[0]
let tfs = -1
meas tran tfs when v(outp)=vh rise=1 td=15n
if tfs < 0
  echo "error: self-timed output never flipped on the ramp"
  quit 1
end
let vps = -1
let vns = -1
meas tran vps find v(ip0) at=tfs
meas tran vns find v(in0) at=tfs
let offset_self_mv = 1000*(vps - vns)
let tsd = tfs + 20e-9
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(xdut.clki)=vh rise=1 td=$&tsd
meas tran t3 when v(xdut.clki)=vh rise=2 td=$&tsd
meas tran t2 when v(xdut.xb)=vh rise=1 td=$&t1
if t1 < 0
  echo "error: the self-timed loop does not run"
  quit 1
end
if t2 < 0
  echo "error: no self-timed decision at +2 mV"
  quit 1
end
if t3 < 0
  echo "error: the self-timed loop stopped"
  quit 1
end
let tdec_self_ns = 1e9*(t2 - t1)
let period_self_ns = 1e9*(t3 - t1)
let offset_shift_mv = offset_self_mv - $s_offset_mv
echo "offset_mv = $s_offset_mv"
echo "tdec_ns = $s_tdec_ns"
echo "tdec_self_ns = $&tdec_self_ns"
echo "period_self_ns = $&period_self_ns"
echo "offset_self_mv = $&offset_self_mv"
echo "offset_shift_mv = $&offset_shift_mv"
.endc
.end

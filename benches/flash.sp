flash: thresholds of the seven comparators on a slow ramp of x (clocked), SA1/SA7 thresholds on x1 in test mode (self-timed), power
* x = xp - xn from ota2: an ideal ramp behind 200 ohm per side (its closed-loop output impedance); tp/tn (ota1) likewise.
* The ramp is slow (0.5 mV a cycle) within +-6 mV of each nominal threshold and fast between; a threshold is the
* input at the clock edge of the first 0 -> 1, less half a step. Test mode from 2120 ns: x1 ramps at 0.1 mV/ns.
* VREFP/VREFN: the host's reference buffer, a source with 50 ohm and 100 nF. CLK: 50-ohm driver, 100 ps edges, via clkgen.
* Loads: each thermo drives a flop R input (dffr: a TG into its slave's gates, 8u/4u, here always connected) and 5 fF of wire.
.include spice/flash.sp
vdd vdd 0 {vdd}
vdc vdc 0 {vdd}
vss vss 0 0
vrp rp0 0 {vrefp}
rrp rp0 vrefp 50
crp vrefp 0 100n
vrn rn0 0 {vrefn}
rrn rn0 vrefn 50
crn vrefn 0 100n
vxp xp0 0 pwl(0.0n {vicm-0.160000} 30.0n {vicm-0.160000} 80.0n {vicm-0.131571} 320.0n {vicm-0.125571} 370.0n {vicm-0.088714} 610.0n {vicm-0.082714} 660.0n {vicm-0.045857} 900.0n {vicm-0.039857} 950.0n {vicm-0.003000} 1190.0n {vicm+0.003000} 1240.0n {vicm+0.039857} 1480.0n {vicm+0.045857} 1530.0n {vicm+0.082714} 1770.0n {vicm+0.088714} 1820.0n {vicm+0.125571} 2060.0n {vicm+0.131571} 2110.0n {vicm+0.160000})
vxn xn0 0 pwl(0.0n {vicm+0.160000} 30.0n {vicm+0.160000} 80.0n {vicm+0.131571} 320.0n {vicm+0.125571} 370.0n {vicm+0.088714} 610.0n {vicm+0.082714} 660.0n {vicm+0.045857} 900.0n {vicm+0.039857} 950.0n {vicm+0.003000} 1190.0n {vicm-0.003000} 1240.0n {vicm-0.039857} 1480.0n {vicm-0.045857} 1530.0n {vicm-0.082714} 1770.0n {vicm-0.088714} 1820.0n {vicm-0.125571} 2060.0n {vicm-0.131571} 2110.0n {vicm-0.160000})
rxp xp0 xp 200
rxn xn0 xn 200
vtp tp0 0 pwl(0.0n {vicm+0.000000} 2130.0n {vicm-0.160000} 2150.0n {vicm-0.131500} 2270.0n {vicm-0.125500} 2310.0n {vicm+0.125500} 2430.0n {vicm+0.131500} 2450.0n {vicm+0.160000})
vtn tn0 0 pwl(0.0n {vicm+0.000000} 2130.0n {vicm+0.160000} 2150.0n {vicm+0.131500} 2270.0n {vicm+0.125500} 2310.0n {vicm-0.125500} 2430.0n {vicm-0.131500} 2450.0n {vicm-0.160000})
rtp tp0 tp 200
rtn tn0 tn 200
vtest te0 0 pwl(0 0 2120.0n 0 2120.1n {vdd})
rtest te0 test 50
vclk ck0 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
rclk ck0 clk 50
xcg clk clkc clkr vdc vss clkgen
xdut xp xn tp tn test clkc vrefp vrefn th6 th5 th4 th3 th2 th1 th0 vdd vss flash
xl0p lb0 th0 vdc vdc sg13_lv_pmos w=8u l=0.13u ng=2
xl0n lb0 th0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcw0 th0 vss cparasitic c=5f
xl1p lb1 th1 vdc vdc sg13_lv_pmos w=8u l=0.13u ng=2
xl1n lb1 th1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcw1 th1 vss cparasitic c=5f
xl2p lb2 th2 vdc vdc sg13_lv_pmos w=8u l=0.13u ng=2
xl2n lb2 th2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcw2 th2 vss cparasitic c=5f
xl3p lb3 th3 vdc vdc sg13_lv_pmos w=8u l=0.13u ng=2
xl3n lb3 th3 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcw3 th3 vss cparasitic c=5f
xl4p lb4 th4 vdc vdc sg13_lv_pmos w=8u l=0.13u ng=2
xl4n lb4 th4 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcw4 th4 vss cparasitic c=5f
xl5p lb5 th5 vdc vdc sg13_lv_pmos w=8u l=0.13u ng=2
xl5n lb5 th5 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcw5 th5 vss cparasitic c=5f
xl6p lb6 th6 vdc vdc sg13_lv_pmos w=8u l=0.13u ng=2
xl6n lb6 th6 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcw6 th6 vss cparasitic c=5f
.save v(vdd) i(vdd) i(vrp) v(vrefp) v(vrefn) v(xp0) v(xn0) v(tp0) v(tn0) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
.tran 50p 2460n
.control
run
rusage totaltime totiter traniter tranpoints accept rejected
let vh = 0.5*v(vdd)[0]
let tf0 = -1
meas tran tf0 when v(th0)=vh rise=1 td=20n
if tf0 < 0
  echo "error: comparator 0 never flipped on the ramp"
  quit 1
end
let tc0 = floor((tf0 - 1.05e-9)/10e-9)*10e-9 + 1.05e-9
let xa = -1
let xb = -1
meas tran xa find v(xp0) at=tc0
meas tran xb find v(xn0) at=tc0
if xa < 0
  echo "error: no input value at the flip of comparator 0"
  quit 1
end
let th0_mv = 1000*(xa - xb) - 0.25
let th0_err_mv = th0_mv - (-257.1429)
let tf1 = -1
meas tran tf1 when v(th1)=vh rise=1 td=20n
if tf1 < 0
  echo "error: comparator 1 never flipped on the ramp"
  quit 1
end
let tc1 = floor((tf1 - 1.05e-9)/10e-9)*10e-9 + 1.05e-9
let xa = -1
let xb = -1
meas tran xa find v(xp0) at=tc1
meas tran xb find v(xn0) at=tc1
if xa < 0
  echo "error: no input value at the flip of comparator 1"
  quit 1
end
let th1_mv = 1000*(xa - xb) - 0.25
let th1_err_mv = th1_mv - (-171.4286)
let tf2 = -1
meas tran tf2 when v(th2)=vh rise=1 td=20n
if tf2 < 0
  echo "error: comparator 2 never flipped on the ramp"
  quit 1
end
let tc2 = floor((tf2 - 1.05e-9)/10e-9)*10e-9 + 1.05e-9
let xa = -1
let xb = -1
meas tran xa find v(xp0) at=tc2
meas tran xb find v(xn0) at=tc2
if xa < 0
  echo "error: no input value at the flip of comparator 2"
  quit 1
end
let th2_mv = 1000*(xa - xb) - 0.25
let th2_err_mv = th2_mv - (-85.7143)
let tf3 = -1
meas tran tf3 when v(th3)=vh rise=1 td=20n
if tf3 < 0
  echo "error: comparator 3 never flipped on the ramp"
  quit 1
end
let tc3 = floor((tf3 - 1.05e-9)/10e-9)*10e-9 + 1.05e-9
let xa = -1
let xb = -1
meas tran xa find v(xp0) at=tc3
meas tran xb find v(xn0) at=tc3
if xa < 0
  echo "error: no input value at the flip of comparator 3"
  quit 1
end
let th3_mv = 1000*(xa - xb) - 0.25
let th3_err_mv = th3_mv - (0.0000)
let tf4 = -1
meas tran tf4 when v(th4)=vh rise=1 td=20n
if tf4 < 0
  echo "error: comparator 4 never flipped on the ramp"
  quit 1
end
let tc4 = floor((tf4 - 1.05e-9)/10e-9)*10e-9 + 1.05e-9
let xa = -1
let xb = -1
meas tran xa find v(xp0) at=tc4
meas tran xb find v(xn0) at=tc4
if xa < 0
  echo "error: no input value at the flip of comparator 4"
  quit 1
end
let th4_mv = 1000*(xa - xb) - 0.25
let th4_err_mv = th4_mv - (85.7143)
let tf5 = -1
meas tran tf5 when v(th5)=vh rise=1 td=20n
if tf5 < 0
  echo "error: comparator 5 never flipped on the ramp"
  quit 1
end
let tc5 = floor((tf5 - 1.05e-9)/10e-9)*10e-9 + 1.05e-9
let xa = -1
let xb = -1
meas tran xa find v(xp0) at=tc5
meas tran xb find v(xn0) at=tc5
if xa < 0
  echo "error: no input value at the flip of comparator 5"
  quit 1
end
let th5_mv = 1000*(xa - xb) - 0.25
let th5_err_mv = th5_mv - (171.4286)
let tf6 = -1
meas tran tf6 when v(th6)=vh rise=1 td=20n
if tf6 < 0
  echo "error: comparator 6 never flipped on the ramp"
  quit 1
end
let tc6 = floor((tf6 - 1.05e-9)/10e-9)*10e-9 + 1.05e-9
let xa = -1
let xb = -1
meas tran xa find v(xp0) at=tc6
meas tran xb find v(xn0) at=tc6
if xa < 0
  echo "error: no input value at the flip of comparator 6"
  quit 1
end
let th6_mv = 1000*(xa - xb) - 0.25
let th6_err_mv = th6_mv - (257.1429)
* ---- test mode: SA1 (thermo0) and SA7 (thermo6) on x1, self-timed
let ts0 = -1
meas tran ts0 when v(th0)=vh rise=1 td=2140n
if ts0 < 0
  echo "error: SA1 never flipped on x1 in test mode"
  quit 1
end
let xa = -1
let xb = -1
meas tran xa find v(tp0) at=ts0
meas tran xb find v(tn0) at=ts0
let th0_test_mv = 1000*(xa - xb)
let ts6 = -1
meas tran ts6 when v(th6)=vh rise=1 td=2140n
if ts6 < 0
  echo "error: SA7 never flipped on x1 in test mode"
  quit 1
end
let xa = -1
let xb = -1
meas tran xa find v(tp0) at=ts6
meas tran xb find v(tn0) at=ts6
let th6_test_mv = 1000*(xa - xb)
* ---- power while converting (normal mode ramp): vdd of the flash, and the ladder's reference current
let ivdd = -1
let iref = -1
meas tran ivdd avg i(vdd) from=30n to=2110n
meas tran iref avg i(vrp) from=30n to=2110n
let vdd_uw = -1e6*ivdd*v(vdd)[0]
let ref_uw = -1e6*iref*(v(vrefp)[0] - v(vrefn)[0])
let power_uw = vdd_uw + ref_uw
echo "th0_mv = $&th0_mv"
echo "th1_mv = $&th1_mv"
echo "th2_mv = $&th2_mv"
echo "th3_mv = $&th3_mv"
echo "th4_mv = $&th4_mv"
echo "th5_mv = $&th5_mv"
echo "th6_mv = $&th6_mv"
echo "th0_err_mv = $&th0_err_mv"
echo "th1_err_mv = $&th1_err_mv"
echo "th2_err_mv = $&th2_err_mv"
echo "th3_err_mv = $&th3_err_mv"
echo "th4_err_mv = $&th4_err_mv"
echo "th5_err_mv = $&th5_err_mv"
echo "th6_err_mv = $&th6_err_mv"
echo "th0_test_mv = $&th0_test_mv"
echo "th6_test_mv = $&th6_test_mv"
echo "vdd_uw = $&vdd_uw"
echo "ref_uw = $&ref_uw"
echo "power_uw = $&power_uw"
.endc
.end

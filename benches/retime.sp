retime: flops R and P, output skew and edges, test latch and test forcing (clkgen in front)
* CLK pin: a 50-ohm driver with 100 ps edges, rises at 1 ns + n 10 ns, through clkgen (clkr rises at CLK's fall).
* thermo[6:0]: the comparators' SR latches, as 50-ohm logic drivers with 100 ps edges, changing 1 ns after CLK rise.
* Loads (the real ones): each q drives a DAC1 unit (dacunit) and a DAC2 unit (dacunit2), whose d input is an inverter of
* 12u/4u (~30 fF each), a logic input (1u/0.5u) and 15 fF of wire; each pqb a DAC3 unit (dacunit2) and 10 fF of wire;
* tl the logic's synchroniser (one inverter) and 5 fF.
* The flops have no reset: .ic puts R and P at 0 (the bench's defined start); cycle 0 then flushes them.
* Cycle codes (0..7): 0 7 0 7 0 3 4 1 6 2 5 3; test mode from 123.3 ns to 183.3 ns.
vdd vdd 0 {vdd}
vdl vdl 0 {vdd}
vss vss 0 0
vclk ck0 0 pulse(0 {vdd} 0.95n 100p 100p 4.9n 10n)
rclk ck0 clk 50
.include spice/retime.sp
xcg clk clkc clkr vdd vss clkgen
* clkc's load: the seven comparators' clk inputs (~1u/2u each) and wire
xlcp clkcb clkc vdl vdl sg13_lv_pmos w=14u l=0.13u ng=7
xlcn clkcb clkc vss vss sg13_lv_nmos w=7u l=0.13u ng=7
xcwc clkc vss cparasitic c=20f
xcwr clkr vss cparasitic c=20f
vth6 th60 0 pwl(0.00n 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0 32.05n {vdd} 41.95n {vdd} 42.05n 0 132.25n 0 132.35n {vdd} 140.65n {vdd} 140.75n 0 172.25n 0 172.35n {vdd})
rth6 th60 thermo6 50
vth5 th50 0 pwl(0.00n 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0 32.05n {vdd} 41.95n {vdd} 42.05n 0 81.95n 0 82.05n {vdd} 91.95n {vdd} 92.05n 0)
rth5 th50 thermo5 50
vth4 th40 0 pwl(0.00n 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0 32.05n {vdd} 41.95n {vdd} 42.05n 0 81.95n 0 82.05n {vdd} 91.95n {vdd} 92.05n 0 101.95n 0 102.05n {vdd} 111.95n {vdd} 112.05n 0)
rth4 th40 thermo4 50
vth3 th30 0 pwl(0.00n 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0 32.05n {vdd} 41.95n {vdd} 42.05n 0 61.95n 0 62.05n {vdd} 71.95n {vdd} 72.05n 0 81.95n 0 82.05n {vdd} 91.95n {vdd} 92.05n 0 101.95n 0 102.05n {vdd} 111.95n {vdd} 112.05n 0)
rth3 th30 thermo3 50
vth2 th20 0 pwl(0.00n 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0 32.05n {vdd} 41.95n {vdd} 42.05n 0 51.95n 0 52.05n {vdd} 71.95n {vdd} 72.05n 0 81.95n 0 82.05n {vdd} 91.95n {vdd} 92.05n 0 101.95n 0 102.05n {vdd})
rth2 th20 thermo2 50
vth1 th10 0 pwl(0.00n 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0 32.05n {vdd} 41.95n {vdd} 42.05n 0 51.95n 0 52.05n {vdd} 71.95n {vdd} 72.05n 0 81.95n 0 82.05n {vdd})
rth1 th10 thermo1 50
vth0 th00 0 pwl(0.00n 0 11.95n 0 12.05n {vdd} 21.95n {vdd} 22.05n 0 31.95n 0 32.05n {vdd} 41.95n {vdd} 42.05n 0 51.95n 0 52.05n {vdd} 152.25n {vdd} 152.35n 0 160.65n 0 160.75n {vdd})
rth0 th00 thermo0 50
vtest te0 0 pwl(0 0 123.25n 0 123.35n {vdd} 183.25n {vdd} 183.35n 0)
rtest te0 test 50
xdut thermo6 thermo5 thermo4 thermo3 thermo2 thermo1 thermo0 test tl clkr q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 vdd vss retime
* ---- loads: the DAC units' input inverters (a separate supply, so the power figure is retime's and clkgen's alone)
.subckt dacin d vdl vss
xp n0 d vdl vdl sg13_lv_pmos w=12u l=0.13u ng=2
xn n0 d vss vss sg13_lv_nmos w=4u l=0.13u ng=1
.ends dacin
.subckt qload q vdl vss
x1 q vdl vss dacin
x2 q vdl vss dacin
xlp lg q vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1
xln lg q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcw q vss cparasitic c=15f
.ends qload
.subckt pload p vdl vss
x1 p vdl vss dacin
xcw p vss cparasitic c=10f
.ends pload
xlq6 q6 vdl vss qload
xlq5 q5 vdl vss qload
xlq4 q4 vdl vss qload
xlq3 q3 vdl vss qload
xlq2 q2 vdl vss qload
xlq1 q1 vdl vss qload
xlq0 q0 vdl vss qload
xlp6 pqb6 vdl vss pload
xlp5 pqb5 vdl vss pload
xlp4 pqb4 vdl vss pload
xlp3 pqb3 vdl vss pload
xlp2 pqb2 vdl vss pload
xlp1 pqb1 vdl vss pload
xlp0 pqb0 vdl vss pload
xltp ltl tl vdl vdl sg13_lv_pmos w=1u l=0.13u ng=1
xltn ltl tl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xcwt tl vss cparasitic c=5f
* ---- start: R = 0 (m = 0, s = vdd), P = 0 (m = vdd, s = 0), tl = 0
.ic v(xdut.xr6.m)=0 v(xdut.s6)={vdd} v(xdut.xr5.m)=0 v(xdut.s5)={vdd} v(xdut.xr4.m)=0 v(xdut.s4)={vdd}
.ic v(xdut.xr3.m)=0 v(xdut.s3)={vdd} v(xdut.xr2.m)=0 v(xdut.s2)={vdd} v(xdut.xr1.m)=0 v(xdut.s1)={vdd}
.ic v(xdut.xr0.m)=0 v(xdut.s0)={vdd} v(xdut.xp6.m)={vdd} v(xdut.sp6)=0 v(xdut.xp5.m)={vdd} v(xdut.sp5)=0
.ic v(xdut.xp4.m)={vdd} v(xdut.sp4)=0 v(xdut.xp3.m)={vdd} v(xdut.sp3)=0 v(xdut.xp2.m)={vdd} v(xdut.sp2)=0
.ic v(xdut.xp1.m)={vdd} v(xdut.sp1)=0 v(xdut.xp0.m)={vdd} v(xdut.sp0)=0 v(tl)=0
.save v(vdd) i(vdd) v(clk) v(clkr) v(test) v(tl) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(pqb6) v(pqb5) v(pqb4) v(pqb3) v(pqb2) v(pqb1) v(pqb0) v(thermo6) v(thermo0)
.tran 50p 200n
.control
run
rusage totaltime totiter traniter tranpoints accept rejected
let vh = 0.5*v(vdd)[0]
let vlo = 0.2*v(vdd)[0]
let vhi = 0.8*v(vdd)[0]
let v10 = 0.1*v(vdd)[0]
let v90 = 0.9*v(vdd)[0]
let nerr = 0
let nmeas = 0
* ---- function: at each check time, the 15 values q6..q0 pqb6..pqb0 tl expected (1 = above 0.8 vdd, 0 = below 0.2 vdd)
* normal mode, 4.5 ns after the capture of cycle n (n = 2..11): q = code n, pqb = NOT code n-1, tl = 0 (preset, also
* with thermo6 = 1 in cycles 1 and 3, checked at 20.5 and 40.5 ns); test mode: 130 ns (tl = 0), 150 ns (tl = 1, set at
* 132.3 by thermo6, held after its fall at 140.7), 160 ns (reset at 152.3 by thermo0's fall, held after its rise at 160.7);
* 199 ns: test = 0 again, tl preset. In test mode q6..q4 = 0, q2..q0 = 1, q3 = tl, pqb6..pqb4 = 1, pqb2..pqb0 = 0 and
* pqb3 = NOT(q3 at the last clkr rise).
set tchk = ( 20.5n 30.5n 40.5n 50.5n 60.5n 70.5n 80.5n 90.5n 100.5n 110.5n 120.5n 130n 150n 160n )
compose e20 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0
compose e30 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose e40 values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 0
compose e50 values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
compose e60 values 0 0 0 0 1 1 1 1 1 1 1 1 1 1 0
compose e70 values 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0
compose e80 values 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0
compose e90 values 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0
compose e100 values 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0
compose e110 values 0 0 1 1 1 1 1 1 1 1 1 1 0 0 0
compose e120 values 0 0 0 0 1 1 1 1 1 0 0 0 0 0 0
compose e130 values 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0
compose e150 values 0 0 0 1 1 1 1 1 1 1 0 0 0 0 1
compose e160 values 0 0 0 0 1 1 1 1 1 1 1 0 0 0 0
set enames = ( e20 e30 e40 e50 e60 e70 e80 e90 e100 e110 e120 e130 e150 e160 )
let j = 0
foreach t $tchk
  set en = $enames[1]
  shift enames
  let ev = $en
  let i = 0
  foreach o q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 tl
    let m = -1
    meas tran m find v($o) at=$t
    let x = ev[i]
    let bad = (x gt 0.5)*(m lt vhi) + (x lt 0.5)*(m gt vlo)
    if bad > 0
      echo "mismatch: $o at $t"
    end
    let nerr = nerr + bad
    let nmeas = nmeas + (m gt -0.5)
    let i = i + 1
  end
end
* tl at 199 ns: preset again after test mode; pqb3 at 135 ns (still 1: q3 was 0 at the 126 ns edge)
let m = -1
meas tran m find v(tl) at=199n
let nerr = nerr + (m gt vlo)
let nmeas = nmeas + (m gt -0.5)
let m = -1
meas tran m find v(pqb3) at=135n
let nerr = nerr + (m lt vhi)
let nmeas = nmeas + (m gt -0.5)
if nmeas < 212
  echo "error: a functional check found no value"
  quit 1
end
* ---- q3 = tl, asynchronous: thermo6 rise (132.3 ns) -> q3 rise, thermo0 fall (152.3 ns) -> q3 fall
let tset = -1
let tq3r = -1
let tq3f = -1
let trst = -1
meas tran tset when v(thermo6)=vh rise=1 td=130n
meas tran tq3r when v(q3)=vh rise=1 td=130n
meas tran trst when v(thermo0)=vh fall=1 td=150n
meas tran tq3f when v(q3)=vh fall=1 td=150n
if tq3r < 0
  echo "error: q3 did not follow tl"
  quit 1
end
if tq3f < 0
  echo "error: q3 did not follow tl"
  quit 1
end
let tl_q3_ns = 1e9*max(tq3r - tset, tq3f - trst)
* ---- skew and edges: all 14 outputs rise at the capture of cycle 3 (36 ns) and fall at cycle 4 (46 ns)
let tckf = -1
meas tran tckf when v(clk)=vh fall=1 td=35n
let rmin = 1
let rmax = 0
let fmin = 1
let fmax = 0
let edge = 0
foreach o q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0
  let tr = -1
  let tf = -1
  let e1 = -1
  let e2 = -1
  meas tran tr when v($o)=vh rise=1 td=35n
  meas tran tf when v($o)=vh fall=1 td=45n
  meas tran e1 trig v($o) val=v10 rise=1 td=35n targ v($o) val=v90 rise=1 td=35n
  meas tran e2 trig v($o) val=v90 fall=1 td=45n targ v($o) val=v10 fall=1 td=45n
  if tr < 0
    echo "error: no rising edge on $o"
    quit 1
  end
  if tf < 0
    echo "error: no falling edge on $o"
    quit 1
  end
  if e1 < 0
    echo "error: no rise time on $o"
    quit 1
  end
  if e2 < 0
    echo "error: no fall time on $o"
    quit 1
  end
  let rmin = min(rmin, tr)
  let rmax = max(rmax, tr)
  let fmin = min(fmin, tf)
  let fmax = max(fmax, tf)
  let edge = max(edge, max(e1, e2))
  echo "edge $o: rise $&tr fall $&tf"
end
let skew_ps = 1e12*max(rmax - rmin, fmax - fmin)
let edge_ps = 1e12*edge
let tcq_ns = 1e9*(rmin - tckf)
* ---- power of clkgen + retime (the loads' gate charge included, their own supply vdl excluded), cycles 5 to 11
let ivdd = -1
meas tran ivdd avg i(vdd) from=51n to=121n
let power_uw = -1e6*ivdd*v(vdd)[0]
echo "check_errors = $&nerr"
echo "skew_ps = $&skew_ps"
echo "edge_ps = $&edge_ps"
echo "tcq_ns = $&tcq_ns"
echo "tl_q3_ns = $&tl_q3_ns"
echo "power_uw = $&power_uw"
if nerr > 0
  echo "error: functional checks failed"
  quit 1
end
.endc
.end

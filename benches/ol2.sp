ol2: differential and common-mode loop gain of integrator 2 around ota2 under its real load
* The real load: int2's own network (R12, DAC2 and DAC3 = 14 dacunits, C2 = trimcap arrays at code 16, the
* vcm divider), the flash on x2, and int1 (the real block) driving R12 from its closed-loop output.
* The loop can only be broken inside int2 (C2 returns from the opamp outputs to the summing nodes inside the
* subckt), so this deck holds a copy of int2's top level, written by hand from spice/int2.sp: the same
* devices (ota2, dacunit2, trimcap, rppd, the wire estimates) with its ports on the bench nets and the probes
* between ota2's outputs and the outp/outn nets. tests/test_ol_copies.py checks it device by device against
* spice/int2.sp (and fails on any difference but the probes): edit the copy by hand when int2.sp changes.
* int1 is the real block.
* Differential loop: Middlebrook double injection at the opamp outputs: vinjp/vinjn (0-V voltage probes)
* and iinjp/iinjn (AC current probes) are measurement fixtures outside the IP. T = (Tv Ti - 1)/(Tv + Ti + 2).
* CM (cmfb) loop: it closes inside ota2 (sense at its output pins, ctl into the first-stage loads), so it is
* broken there: ota2_cmprobe below is a copy of spice/ota2.sp, written by hand and checked by the same test, whose
* cmfb output (ctl) and load gates (ctlg) are two extra ports; vcp/icp between them are Middlebrook probes
* (fixtures), the same formula. (Exciting vcmo instead is not a loop break: vcmo also sets ota2's load
* reference through xmb1c, which feeds the output CM forward and voided that figure.)
* Host side: the rails are the host's buffers (a source with 50 ohm and 100 nF); IBIAS is the host's 10 uA;
* the input, DAC code, trim code, TEST and the flash clock come from 50-ohm sources (logic held static).
* DAC code: mid code, q = 0000111 (three units at d = 1), pqb = NOT q (the same code in the previous cycle).
* DC state: the integrators have no DC feedback of their own, and a static 7-unit code is never balanced.
* A DC-only servo (fixture: esvp/esvn, sensed from x2 through a 1e9 s low-pass) sets the input's DC so that
* x2 = 0, as the modulator's loop does on average; x1 settles where int2 is balanced. At 10 Hz and above it is
* below 1e-5 of the loop and drops out of every AC figure.
.include spice/ota1.sp
.include spice/ota2.sp
.include spice/rinunit.sp
.include spice/dacunit.sp
.include spice/dacunit2.sp
.include spice/flash.sp
.include spice/int1.sp
* supply: the host's rail with 1 ohm and 100 nF; vamm is a 0-V ammeter in ota2's supply (fixture)
vsup vdds 0 {vdd}
rsup vdds vdd 1
csup vdd 0 100n
vamm vdd vdda 0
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
rq3 llo q3 50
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
rtest llo test 50
rclk lhi clk 50

* input: the host's source, 50 ohm a side at vicm, plus the DC servo and the AC signal fixtures
vicms cms 0 {vicm}
esvp ip1 cms sf 0 -5 $ DC servo fixture: vin = -10 x2 (low-passed)
esvn in1 cms sf 0 5
vsigp ip2 ip1 dc 0 ac 0 $ signal fixture: excites the loaded opamp gain without touching its output
vsign in2 in1 dc 0 ac 0
rsp ip2 inp 50
rsn in2 inn 50
esx sx 0 x2p x2n 1 $ servo sense (fixture)
rsx sx sf 1e9
csx sf 0 1

* int1, the real block
xint1 inp inn x1p x1n q6 q5 q4 q3 q2 q1 q0 t4 t3 t2 t1 t0 test ib1 vrefp vrefn vdd 0 int1
* wire from int1 to int2 and the comparator taps (as larmod.sp)
xw1p x1p 0 cparasitic c=20f
xw1n x1n 0 cparasitic c=20f
* ---- copy of the top level of spice/int2.sp, written by hand: its ports on the bench nets, the probe
*      fixtures at ota2's outputs; checked against spice/int2.sp by tests/test_ol_copies.py
xrcm1 vrefp vcm1 0 rppd w=1u l=80u b=0
xrcm2 vcm1 vcm2 0 rppd w=1u l=80u b=0
xrcm3 vcm2 vcm3 0 rppd w=1u l=80u b=0
xrcm4 vcm3 vcm4 0 rppd w=1u l=80u b=0
xrcm5 vcm4 vcm 0 rppd w=1u l=80u b=0
xrcm6 vcm vcm6 0 rppd w=1u l=80u b=0
xrcm7 vcm6 vcm7 0 rppd w=1u l=80u b=0
xrcm8 vcm7 vcm8 0 rppd w=1u l=80u b=0
xrcm9 vcm8 vcm9 0 rppd w=1u l=80u b=0
xrcm10 vcm9 vrefn 0 rppd w=1u l=80u b=0
xccm vcm 0 cap_cmim w=20u l=20u
xota sp sn oap oan vcm ib2 vdda 0 ctlo ctlg ota2_cmprobe
vinjp x2p oap dc 0 ac 0 $ DM probe fixtures (not in int2): opamp side oap/oan, loop side x2p/x2n
vinjn x2n oan dc 0 ac 0
iinjp 0 x2p dc 0 ac 0
iinjn 0 x2n dc 0 ac 0
vcp ctlg ctlo dc 0 ac 0 $ CM probe fixtures (not in ota2): cmfb output ctlo, load gates ctlg
icp 0 ctlg dc 0 ac 0
xr12p x1p sp 0 rppd w=1u l=50.4u b=0
xr12n x1n sn 0 rppd w=1u l=50.4u b=0
xd2u1 q0 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u2 q1 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u3 q2 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u4 q3 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u5 q4 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u6 q5 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=13.6u
xd2u7 q6 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=13.6u
xd3u1 pqb0 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u2 pqb1 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u3 pqb2 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u4 pqb3 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u5 pqb4 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u6 pqb5 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=24.9u
xd3u7 pqb6 vrefp vrefn sp sn vdd 0 dacunit2 w=0.5u lseg=24.9u
xmtr4_p trimb4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtr4_n trimb4 t4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtr3_p trimb3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtr3_n trimb3 t3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtr2_p trimb2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtr2_n trimb2 t2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtr1_p trimb1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtr1_n trimb1 t1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xmtr0_p trimb0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmtr0_n trimb0 t0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
xc2p sp x2n t4 t3 t2 t1 t0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd trimcap cmid=1.88p
xc2n sn x2p t4 t3 t2 t1 t0 trimb4 trimb3 trimb2 trimb1 trimb0 vdd trimcap cmid=1.88p
xwsp sp 0 cparasitic c=30f
xwsn sn 0 cparasitic c=30f
xwop x2p 0 cparasitic c=30f
xwon x2n 0 cparasitic c=30f
* ---- end of the int2 copy
xw2p x2p 0 cparasitic c=20f
xw2n x2n 0 cparasitic c=20f
* the flash (the real block, spice/flash.sp): x2 into the seven comparators, x1 into the SA1/SA7 test taps
* (open in normal mode); clock held high (evaluate, decided): the input pairs in triode load x2 the most
xflash x2p x2n x1p x1n test clk vrefp vrefn th6 th5 th4 th3 th2 th1 th0 vdd 0 flash

* ---- copy of spice/ota2.sp for the CM loop break, written by hand: the same devices, the cmfb output (ctl)
*      and the load gates (ctlg) brought out as two ports; the comments are in spice/ota2.sp; checked against
*      it by tests/test_ol_copies.py
.subckt ota2_cmprobe inp inn outp outn vcmo ib vdd vss ctl ctlg
xmb0 ib ib vss vss sg13_lv_nmos w=2u l=1u ng=1
xm0 tail ibt vss vss sg13_lv_nmos w=72u l=2u ng=18
xmb1 xb1 ib vss vss sg13_lv_nmos w=2u l=1u ng=1
xmb1c vbp vcmo xb1 vss sg13_lv_nmos w=3.3u l=0.5u ng=1
xmbp vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmpc ibc vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmpr vcas vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmpt ibt vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmbt ibt ibt vss vss sg13_lv_nmos w=4u l=2u ng=1
xmr3 vcas vcas rr vss sg13_lv_nmos w=2.5u l=0.5u ng=1
xrr rr tail vss rppd w=1u l=57u b=0
xm1a d1a inp tail vss sg13_lv_nmos w=27u l=0.5u ng=3
xm1b d1b inn tail vss sg13_lv_nmos w=27u l=0.5u ng=3
xm2a o1n vcas d1a vss sg13_lv_nmos w=20u l=0.5u ng=2
xm2b o1p vcas d1b vss sg13_lv_nmos w=20u l=0.5u ng=2
xm3a o1n vbp vdd vdd sg13_lv_pmos w=23.6u l=1u ng=5
xm3b o1p vbp vdd vdd sg13_lv_pmos w=23.6u l=1u ng=5
xm4a o1n ctlg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
xm4b o1p ctlg vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1
xm6a outp o1n vdd vdd sg13_lv_pmos w=140u l=0.26u ng=12
xm6b outn o1p vdd vdd sg13_lv_pmos w=140u l=0.26u ng=12
xm7a outp ib vss vss sg13_lv_nmos w=70u l=1u ng=35
xm7b outn ib vss vss sg13_lv_nmos w=70u l=1u ng=35
xrza o1n za vss rppd w=2u l=3u b=0
xrzb o1p zb vss rppd w=2u l=3u b=0
xcca za outp cap_cmim w=15.5u l=15.5u
xccb zb outn cap_cmim w=15.5u l=15.5u
xcm outp outn vcmo ctl ibc vdd vss cmfb
xcw1 outp vss cparasitic c=10f
xcw2 outn vss cparasitic c=10f
.ends ota2_cmprobe
* ---- end of the ota2_cmprobe copy

* convergence aid: 1 TOhm from every node to ground (1 pA/V, below any figure); without it the op falls to
* source stepping at ss_hot (several minutes an op)
.option rshunt=1e12
.save v(oap) v(oan) v(x1p) v(x1n) v(x2p) v(x2n) v(sp) v(sn) v(inp) v(inn) v(ctlo) v(ctlg)
+ i(vinjp) i(vinjn) i(vamm) i(vcp)
.control
op
let idd_ua = i(vamm)*1e6
let vocm_mv = (v(oap)+v(oan))/2*1e3
let vicm_mv = (v(sp)+v(sn))/2*1e3
let x1_mv = (v(x1p)-v(x1n))*1e3
let x2_mv = (v(x2p)-v(x2n))*1e3
let vin_mv = (v(inp)-v(inn))*1e3
echo "idd_ua = $&idd_ua"
echo "vocm_mv = $&vocm_mv"
echo "vicm_mv = $&vicm_mv"
echo "x1_mv = $&x1_mv"
echo "x2_mv = $&x2_mv"
echo "vin_mv = $&vin_mv"
if (abs(x1_mv) > 200) or (abs(x2_mv) > 50) or (abs(vocm_mv - 600) > 60)
  echo "ERROR: the DC state is not balanced"
  quit 1
end
* 1) differential voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = -1
ac dec 25 1e5 1e10
* 2) differential current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = -1
ac dec 25 1e5 1e10
* 3) CM loop, voltage injection at ctl
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vcp[acmag] = 1
ac dec 25 1e5 1e10
* 4) CM loop, current injection at ctl
alter @vcp[acmag] = 0
alter @icp[acmag] = 1
ac dec 25 1e5 1e10
* 5) loaded opamp gain: differential signal at the input source, no injection at the output
*    (either injection drives the output through the load and voids v(out)/v(in))
alter @icp[acmag] = 0
alter @vsigp[acmag] = 0.5
alter @vsign[acmag] = -0.5
ac dec 10 10 100
let a10_db = db((v(oap)-v(oan))/(v(sp)-v(sn)))
let a10_db = a10_db[0]
* loop gains on the frequency scale of runs 1-4
setplot ac4
* Tv = -v(opamp side)/v(loop side); Ti = -i(opamp -> loop)/i(into loop); i(vinj) flows loop -> opamp
let tvd = -(ac1.v(oap)-ac1.v(oan))/(ac1.v(x2p)-ac1.v(x2n))
let tid = -(ac2.i(vinjp)-ac2.i(vinjn))/(ac2.i(vinjp)-ac2.i(vinjn)-2)
let td = (tvd*tid-1)/(tvd+tid+2)
let tvc = -ac3.v(ctlo)/ac3.v(ctlg)
let tic = ac4.i(vcp)/(1-ac4.i(vcp))
let tc = (tvc*tic-1)/(tvc+tic+2)
let tdb = db(td)
let tph = 180/pi*cph(td)
let tcdb = db(tc)
let tcph = 180/pi*cph(tc)
* every measure starts from a sentinel: a failed meas keeps it and the run fails below
let ugf_hz = -1
let phu_deg = 999
let cugf_hz = -1
let cphu_deg = 999
meas ac ugf_hz when tdb=0 fall=last
meas ac phu_deg find tph at=ugf_hz
meas ac cugf_hz when tcdb=0 fall=last
meas ac cphu_deg find tcph at=cugf_hz
if (ugf_hz < 0) or (phu_deg > 998) or (cugf_hz < 0) or (cphu_deg > 998) or (ac5.a10_db < 0)
  echo "ERROR: a loop-gain measure failed"
  quit 1
end
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phu_deg
let cm_ugf_mhz = cugf_hz/1e6
let cm_pm_deg = 180 + cphu_deg
* phases are unwrapped from 100 kHz: bring the margins into (-180, 180]
while pm_deg > 180
  let pm_deg = pm_deg - 360
end
while pm_deg <= -180
  let pm_deg = pm_deg + 360
end
while cm_pm_deg > 180
  let cm_pm_deg = cm_pm_deg - 360
end
while cm_pm_deg <= -180
  let cm_pm_deg = cm_pm_deg + 360
end
let gain_db = ac5.a10_db
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
echo "gain_db = $&gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
.endc
.end

* retime: flop R takes thermo[6:0] on clkr rise (q = present code), flop P takes q on the same edge (pqb = previous code, inverted)
* load: each q one DAC1 and one DAC2 unit input (~30 fF each) + a logic input + ~15 fF wire (~80 fF); each pqb one DAC3 unit + ~10 fF
* sized for: q/pqb edges <= 100 ps and skew <= 10 ps at every corner with those loads; tl -> q3 asynchronous in test mode
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
* Leaf cells: dffr (flop R, 6 MOS) and dff (flop P, 8 MOS); 159 MOS in all (61 here). Every q and pqb path is slave clocked inverter -> one
* output stage, and R's and P's slaves are the same devices on equal clock nets, so the delays match; pqb carries a
* 4 fF dummy so its delay equals q's.
* Test mode (test = 1): R's clock is held low (ckr = 0), so R's slaves are off and the forcing devices set q6..q4 = 0,
* q2..q0 = 1 and q3's flop to 0, at once; q3 = NAND(R3's slave, NOT tl) = tl, with no flop after the latch. P keeps
* clocking on q, so pqb6..pqb4 = 1, pqb2..pqb0 = 0 and pqb3 = NOT tl one clkr edge late (DAC3 unit 4 then balances DAC2 unit 4).
.subckt retime thermo6 thermo5 thermo4 thermo3 thermo2 thermo1 thermo0 test tl clkr q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 vdd vss
* ---- test inverter: forcing of R6..R3 and R's clock gate
xmt1 testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ testb, static: drives 4 forcing pmos and one NAND input
xmt2 testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ testb
* ---- clocks: ckbr = NAND(clkr, testb) for R, ckbp = NOT clkr for P, with the NAND's pull-down resistance (the P path,
*      a C2MOS master, came out ~10 ps slower with equal clocks, so ckbp has no dummy for xmc2's drain);
*      ck = NOT ckb, so ckb leads ck, as dff and dffr assume. ckb loads 7 x 16.5u (~130 fF), ck 7 x 9u (~75 fF)
xmc1 ckbr clkr vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2  $ NAND pull-up: ~130 fF in ~40 ps
xmc2 ckbr testb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2  $ NAND pull-up (off in normal mode, holds ckbr = 1 in test mode)
xmc3 ckbr clkr nc1 vss sg13_lv_nmos w=18u l=0.13u ng=2  $ NAND series nmos, 2x
xmc4 nc1 testb vss vss sg13_lv_nmos w=18u l=0.13u ng=2  $ NAND series nmos, 2x
xmc5 ckr ckbr vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2  $ ckr: ~75 fF in ~30 ps
xmc6 ckr ckbr vss vss sg13_lv_nmos w=8u l=0.13u ng=1  $ ckr
xmc7 ckbp clkr vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2  $ as xmc1
xmc9 ckbp clkr vss vss sg13_lv_nmos w=9u l=0.13u ng=1  $ one 9u nmos pulls down as xmc3 + xmc4 (two 18u in series) do
xmc11 ckp ckbp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2  $ as xmc5
xmc12 ckp ckbp vss vss sg13_lv_nmos w=8u l=0.13u ng=1  $ as xmc6
* ---- flops R: sk = NOT thermo[k]
xr6 thermo6 ckr ckbr s6 vdd vss dffr
xr5 thermo5 ckr ckbr s5 vdd vss dffr
xr4 thermo4 ckr ckbr s4 vdd vss dffr
xr3 thermo3 ckr ckbr s3 vdd vss dffr
xr2 thermo2 ckr ckbr s2 vdd vss dffr
xr1 thermo1 ckr ckbr s1 vdd vss dffr
xr0 thermo0 ckr ckbr s0 vdd vss dffr
* ---- forcing in test mode, while ckr is held at 0 (R's slaves off): s6..s3 = 1 (q = 0), s2..s0 = 0 (q = 1); small, only hold a static level
xmf6 s6 testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ s6 = 1 while testb = 0
xmf5 s5 testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as xmf6
xmf4 s4 testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as xmf6
xmf3 s3 testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as xmf6
xmf2 s2 test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ s2 = 0 while test = 1
xmf1 s1 test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xmf2
xmf0 s0 test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xmf2
* ---- q output stages: ~80 fF in <= 100 ps at ss_hot; q3's stage is a NAND with NOT tl: the same pull-up, a pull-down 25 % weaker (q3 falls 0-3 ps late)
xmq6p q6 s6 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ output pmos: ~80 fF, 10-90 % in < 100 ps at ss_hot
xmq6n q6 s6 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ output nmos: P:N 1.6, the fall is the slower edge at ss_hot
xmq5p q5 s5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmq5n q5 s5 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xmq4p q4 s4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmq4n q4 s4 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xmq3p q3 s3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmq3t q3 tlq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ test: q3 = 1 while tl = 1 (R3 is held at 0); small, adds ~2 fF
xmq3n q3 s3 nq3 vss sg13_lv_nmos w=20u l=0.13u ng=5  $ series nmos at the output: 20u as the others, so s3's load equals theirs
xmq3u nq3 tlq vss vss sg13_lv_nmos w=80u l=0.13u ng=16  $ series nmos, on in normal mode: 80u adds 25 % to the pull-down (q3 falls ~3 ps late)
xmq2p q2 s2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmq2n q2 s2 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xmq1p q1 s1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmq1n q1 s1 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xmq0p q0 s0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmq0n q0 s0 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
* ---- flops P: spk = q[k] of the previous edge
xp6 q6 ckp ckbp sp6 vdd vss dff
xp5 q5 ckp ckbp sp5 vdd vss dff
xp4 q4 ckp ckbp sp4 vdd vss dff
xp3 q3 ckp ckbp sp3 vdd vss dff
xp2 q2 ckp ckbp sp2 vdd vss dff
xp1 q1 ckp ckbp sp1 vdd vss dff
xp0 q0 ckp ckbp sp0 vdd vss dff
* ---- pqb output stages: as q's, each with a 4 fF dummy (cap_cmim, 2.9 um2): a DAC unit input is ~20 fF of gate in effect, and this equalised the delays at tt
xmp6p pqb6 sp6 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp6n pqb6 sp6 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp6 pqb6 vss cap_cmim w=1.7u l=1.7u  $ dummy: q's extra DAC unit, wire and P input (tuned for equal q/pqb delay at tt)
xmp5p pqb5 sp5 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp5n pqb5 sp5 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp5 pqb5 vss cap_cmim w=1.7u l=1.7u  $ dummy
xmp4p pqb4 sp4 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp4n pqb4 sp4 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp4 pqb4 vss cap_cmim w=1.7u l=1.7u  $ dummy
xmp3p pqb3 sp3 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp3n pqb3 sp3 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp3 pqb3 vss cap_cmim w=1.7u l=1.7u  $ dummy
xmp2p pqb2 sp2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp2n pqb2 sp2 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp2 pqb2 vss cap_cmim w=1.7u l=1.7u  $ dummy
xmp1p pqb1 sp1 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp1n pqb1 sp1 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp1 pqb1 vss cap_cmim w=1.7u l=1.7u  $ dummy
xmp0p pqb0 sp0 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp0n pqb0 sp0 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp0 pqb0 vss cap_cmim w=1.7u l=1.7u  $ dummy
* ---- test latch: tlb = NOT(test thermo0 (thermo6 + tl)), tl = NOT tlb. test = 0: tl = 0 (preset); thermo6 = 1 sets
*      (SA7 above SA1, so thermo0 = 1 too); thermo0 = 0 resets; otherwise tl holds through the feedback
xml1 tlb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ preset pull-up, static
xml2 tlb thermo0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ reset pull-up: tlb = 1 when SA1 goes low
xml3 tlb thermo6 nl1 vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ hold pull-up: tlb stays 1 while thermo6 = 0 and tl = 0
xml4 nl1 tl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ series with xml3
xml5 tlb thermo6 nl2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ set: thermo6 = 1 pulls tlb low (3-stack 1.5u: ~0.5u, loads SA7 little)
xml6 tlb tl nl2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ hold: tl = 1 keeps tlb low
xml7 nl2 thermo0 nl3 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ series: SA1 high
xml8 nl3 test vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ series: test mode
xml9 tl tlb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ tl: the port (logic synchroniser, ~7 fF), the feedback and tlq's inverter
xml10 tl tlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ tl
xml11 tlq tl vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2  $ tlq = NOT tl for q3's NAND: ~85 fF (80u + 2u of gate) in ~100 ps
xml12 tlq tl vss vss sg13_lv_nmos w=6u l=0.13u ng=1  $ tlq
.ends retime

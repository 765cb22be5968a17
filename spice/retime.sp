* retime: flop R takes thermo[6:0] on clkr rise (q = present code), flop P takes q on the same edge (pqb = previous code, inverted)
* load: each q one DAC1 and one DAC2 unit input (~30 fF each) + a logic input + ~15 fF wire (~80 fF); each pqb one DAC3 unit + ~10 fF
* sized for: q/pqb edges <= 100 ps and skew <= 10 ps at every corner with those loads; tl -> q3 and tl -> pqb3 asynchronous in test mode
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
* Leaf cells: dffr (flop R, 10 MOS) and dff (flop P, 12 MOS): static TG master-slave flops with always-on weak keepers,
* the slave's keeper fed from this cell's output stage. Every q and pqb path is slave TG -> one output stage, and R's
* and P's slaves are the same devices on equal clock loads; pqb carries a 4 fF dummy and P's clock NAND pulls down a
* little weaker, for the lighter pqb load, so that pqb's delay equals q's. P's input inverter sits before its master, out of the clock-to-q path.
* Test mode (test = 1): both flops' clocks are held low (ckr = ckp = 0: masters transparent, slaves off), the forcing
* devices set q6..q4 = 0, q2..q0 = 1, pqb6..pqb4 = 1, pqb2..pqb0 = 0 and s3 = 1 (R3 at 0), and a TG writes tl into P3's
* slave, all at once: q3 = NAND(R3's slave, NOT tl) = tl and pqb3 = NOT tl, asynchronously, so DAC3 unit 4 switches
* with DAC2 unit 4 and integrator 2 stays balanced. P's clock is held, not left clocking on constant data, so that
* nothing in retime switches in test mode but what tl and thermo0/thermo6 move.
* Every node has a conducting driver at every moment in both modes: the flops have no stack node, each forced slave is
* held by its keeper and its forcing device, and each mode-gated series stack (the two clock NANDs, the test latch's
* set stack) has a tie that drives its inner node while the mode device is off. R0's and R6's masters follow
* thermo0/thermo6 in test mode (SA1 and SA7 stay self-timed): their nodes are driven, only the slave is held.
.subckt retime thermo6 thermo5 thermo4 thermo3 thermo2 thermo1 thermo0 test tl clkr q6 q5 q4 q3 q2 q1 q0 pqb6 pqb5 pqb4 pqb3 pqb2 pqb1 pqb0 vdd vss
* ---- test inverter: forcing, the clock gates and the ties
xmt1 testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ testb, static: drives 7 forcing pmos, a TG, two NAND inputs
xmt2 testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ testb
* ---- clocks: ckbr = NAND(clkr, testb) for R, ckbp = NAND(clkr, testb) for P (equal clock loads, P's pull-down a little weaker);
*      ck = NOT ckb, so ckb leads ck, as dff and dffr assume. ckb loads 7 x 16.5u (~130 fF), ck 7 x 9u (~75 fF)
xmc1 ckbr clkr vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2  $ NAND pull-up: ~130 fF in ~40 ps
xmc2 ckbr testb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2  $ NAND pull-up (off in normal mode, holds ckbr = 1 in test mode)
xmc3 ckbr clkr nc1 vss sg13_lv_nmos w=18u l=0.13u ng=2  $ NAND series nmos, 2x
xmc4 nc1 testb vss vss sg13_lv_nmos w=18u l=0.13u ng=2  $ NAND series nmos, 2x
xmc13 nc1 testb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ tie: nc1 = vdd in test mode, when xmc3 and xmc4 may both be off
xmc5 ckr ckbr vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2  $ ckr: ~75 fF in ~30 ps
xmc6 ckr ckbr vss vss sg13_lv_nmos w=8u l=0.13u ng=1  $ ckr
xmc7 ckbp clkr vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2  $ as xmc1
xmc8 ckbp testb vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2  $ as xmc2
xmc9 ckbp clkr nc2 vss sg13_lv_nmos w=16.5u l=0.13u ng=2  $ as xmc3 but 16.5u: pqb lines carry ~25 fF less than q lines, and this slower ckbp fall evens their delay
xmc10 nc2 testb vss vss sg13_lv_nmos w=16.5u l=0.13u ng=2  $ as xmc9
xmc14 nc2 testb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ tie, as xmc13
xmc11 ckp ckbp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=2  $ as xmc5
xmc12 ckp ckbp vss vss sg13_lv_nmos w=8u l=0.13u ng=1  $ as xmc6
* ---- flops R: sk = NOT thermo[k], each slave kept from its q
xr6 thermo6 ckr ckbr s6 q6 vdd vss dffr
xr5 thermo5 ckr ckbr s5 q5 vdd vss dffr
xr4 thermo4 ckr ckbr s4 q4 vdd vss dffr
xr3 thermo3 ckr ckbr s3 q3 vdd vss dffr
xr2 thermo2 ckr ckbr s2 q2 vdd vss dffr
xr1 thermo1 ckr ckbr s1 q1 vdd vss dffr
xr0 thermo0 ckr ckbr s0 q0 vdd vss dffr
* ---- forcing in test mode, while ckr is held at 0 (R's slaves off): s6..s3 = 1 (q = 0), s2..s0 = 0 (q = 1); small, they only
*      overpower the slave keeper once, then agree with it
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
* ---- flops P: spk = q[k] of the previous edge, each slave kept from its pqb
xp6 q6 ckp ckbp sp6 pqb6 vdd vss dff
xp5 q5 ckp ckbp sp5 pqb5 vdd vss dff
xp4 q4 ckp ckbp sp4 pqb4 vdd vss dff
xp3 q3 ckp ckbp sp3 pqb3 vdd vss dff
xp2 q2 ckp ckbp sp2 pqb2 vdd vss dff
xp1 q1 ckp ckbp sp1 pqb1 vdd vss dff
xp0 q0 ckp ckbp sp0 pqb0 vdd vss dff
* ---- forcing in test mode, while ckp is held at 0 (P's slaves off): sp6..sp4 = 0 (pqb = 1), sp2..sp0 = 1 (pqb = 0), as R's;
*      sp3 = tl through a TG, so pqb3 = NOT tl at once
xmg6 sp6 test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xmf2
xmg5 sp5 test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xmf2
xmg4 sp4 test vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as xmf2
xmg3n tlp test sp3 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ TG: sp3 (~60 fF) follows tl in ~0.2 ns; off in normal mode (~2 fF on sp3)
xmg3p tlp testb sp3 vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ TG pmos
xmg2 sp2 testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as xmf6
xmg1 sp1 testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as xmf6
xmg0 sp0 testb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as xmf6
* ---- pqb output stages: as q's, each with a 4 fF dummy (cap_cmim, 2.9 um2): a DAC unit input is ~20 fF of gate in effect, with P's weaker clock pull-down (xmc9, xmc10) this evens the q and pqb delays
xmp6p pqb6 sp6 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=8  $ as q6
xmp6n pqb6 sp6 vss vss sg13_lv_nmos w=20u l=0.13u ng=5  $ as q6
xcp6 pqb6 vss cap_cmim w=1.7u l=1.7u  $ dummy: part of q's extra DAC unit, wire and P input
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
* ---- test latch: jam latch, tlb = NOT tl held by a weak keeper from tl. test = 0: preset (tl = 0); thermo6 = 1 sets
*      (SA7 above SA1, so thermo0 = 1 too, and the reset is off); thermo0 = 0 resets; otherwise the keeper holds tl
xml1 tlb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ preset pull-up, static
xml2 tlb thermo0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ reset pull-up: tlb = 1 when SA1 goes low
xml5 tlb thermo6 nl1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ set: thermo6 = 1 pulls tlb low (2-stack 1.5u, loads SA7 little)
xml8 nl1 test vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1  $ set, series: test mode only
xml3 nl1 test vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1  $ tie: nl1 = vdd while test = 0 (xml8 off, xml5 off when thermo6 = 0)
xml4 tlb tl vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1  $ keeper, long L: set and reset win by > 10x
xml6 tlb tl vss vss sg13_lv_nmos w=0.3u l=1u ng=1  $ keeper, long L
xml9 tl tlb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ tl: the port (logic synchroniser, ~7 fF), the keeper and tlq's inverter
xml10 tl tlb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ tl
xml11 tlq tl vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2  $ tlq = NOT tl for q3's NAND: ~85 fF (80u + 2u of gate) in ~100 ps
xml12 tlq tl vss vss sg13_lv_nmos w=6u l=0.13u ng=1  $ tlq
xml13 tlp tlq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ tlp = tl for P3's test TG, buffered so sp3 does not load tl
xml14 tlp tlq vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ tlp
.ends retime

* strongarm: double-pair StrongARM comparator, outp = 1 when inp-inn > refp-refn; NOR SR latch holds the decision
* load: one flop D input of retime plus, for SA1/SA7, the test latch (about 5 fF each output); inputs from ota2 and the ladder, tp/tn from ota1 (test mode)
* sized for: decision <= 2 ns at 1 mV clocked at ss_cold 1.08 V; self-timed loop 3.4 ns at tt; offset sigma <= 5 mV
* Drain/source areas and perimeters (as ad ps pd) are left at 0: the kit's subckt computes them from w and ng.
* self = 0: clki = clk (evaluate on rise, precharge on fall). self = 1: clki = NOT(decided), an asynchronous loop
* (evaluate -> xb or yb rises -> precharge -> x, y high -> evaluate again), so the SR latch tracks the input.
* The four gates are sampled: TGs open before the tail turns on (clkt = clki after 2 inverters) and close again only
* after precharge has begun, so evaluation kickback stays on the floating gates, equal on the signal and reference
* pairs at balance, and the ladder and ota2 see almost none of it (unsampled, it moved the thresholds by 1.5x).
* Self-timed (test mode), tp/tn (x1) and the references are sampled again through wide TGs of their own, because the
* 2u/4u TGs pass 0.47 V at 11 kohm at ss_cold 1.08 V and left the lower gates 15-35 mV off in the short precharge.
.subckt strongarm inp inn tp tn refp refn clk self outp outn vdd vss
* ---- sampling TGs: on while en = NOR(clki, clkt) = 1, i.e. only in precharge
xms1n inp en ga vss sg13_lv_nmos w=2u l=0.13u ng=1  $ tracks with tau ~0.3 ns (Ron ~2 kohm at ss_cold, 135 fF): settled in the 5 ns precharge
xms1p inp enb ga vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ pmos half of the TG, carries the upper inputs
xms2n refn en gb vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same TG on every gate: injection equal at balance
xms2p refn enb gb vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ same
xms3n inn en gc vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same
xms3p inn enb gc vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ same
xms4n refp en gd vss sg13_lv_nmos w=2u l=0.13u ng=1  $ same
xms4p refp enb gd vdd sg13_lv_pmos w=4u l=0.13u ng=1  $ same
* ---- sampling caps: hold the gates against the tail's 0.25 V fall (bootstrap through Cgs would take ~0.17 V of Vgs)
xc1  ga vss cap_cmim w=8.2u l=8.2u  $ 100 fF: gate drop ~65 mV; with the TG, tau ~0.3 ns at ss_cold
xc2  gb vss cap_cmim w=8.2u l=8.2u  $ same on every gate
xc3  gc vss cap_cmim w=8.2u l=8.2u  $ same on every gate
xc4  gd vss cap_cmim w=8.2u l=8.2u  $ same on every gate
* ---- input stage: p collects inp and refn, q collects inn and refp, so p falls first when inp-inn > refp-refn
xm1  p ga tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ WL 4 um2: sigma Vth 1.95 mV; its Cgs adds ~35 fF to the sampling cap
xm2  p gb tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ reference pair equal to the signal pair: threshold exact at equal CM
xm3  q gc tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ same as xm1, its own mismatch draw
xm4  q gd tail vss sg13_lv_nmos w=8u l=0.5u ng=4  $ same as xm2, its own mismatch draw
xm0  tail clkt vss vss sg13_lv_nmos w=6u l=0.13u ng=3  $ tail: wide, so the pair sets the current (speed at ss_cold)
* ---- regenerative latch
xm5  x y p vss sg13_lv_nmos w=2u l=0.2u ng=2  $ latch nmos: l 0.2 for matching; offset divided by the input-stage gain
xm6  y x q vss sg13_lv_nmos w=2u l=0.2u ng=2  $ same as xm5
xm7  x y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ latch pmos: restores the winner to vdd
xm8  y x vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2  $ same as xm7
* ---- precharge (clkt low): p, q, x, y to vdd so no memory of the last decision
xm9  x clkt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ resets x in < 150 ps at ss_cold
xm10 y clkt vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xm9
xm11 p clkt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ resets p fully even in the short self-timed precharge
xm12 q clkt vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ same as xm11
* ---- low-threshold inverters: xb/yb rise only once x/y are well below the common-mode dip of the latch
xm13 xb x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ pull-up no wider than the nmos: switching point below vdd/2, ignores the common dip
xm14 xb x vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ strong pull-down
xm15 yb y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ same as xm13
xm16 yb y vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ same as xm14
* ---- NOR SR latch: xb sets outp, yb sets outn; holds through precharge (xb = yb = 0)
xm17 o1 yb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ series pull-up of NOR(yb, outn) -> outp, drives ~5 fF in < 100 ps
xm18 outp outn o1 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ second series pmos
xm19 outp yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pull-down by yb
xm20 outp outn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pull-down by outn (latch feedback)
xm21 o2 xb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ NOR(xb, outp) -> outn, mirror of xm17
xm22 outn outp o2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1  $ mirror of xm18
xm23 outn xb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ mirror of xm19
xm24 outn outp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ mirror of xm20
* ---- completion: dn = NOR(xb, yb) = 1 while undecided (same load on xb and yb as the SR latch)
xm25 o3 xb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ series pull-up of NOR
xm26 dn yb o3 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ series pull-up of NOR
xm27 dn xb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pull-down by xb
xm28 dn yb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ pull-down by yb
* ---- mode mux: clki = clk & !self | dn & self, as NAND(NAND(clk, selfb), NAND(self, dn))
xm29 selfb self vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1  $ inverter for self, static
xm30 selfb self vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1  $ inverter for self, static
xm31 na clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND(clk, selfb): clock path, equal rise and fall
xm32 na selfb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND(clk, selfb)
xm33 na clk n1 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND(clk, selfb) series nmos
xm34 n1 selfb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND(clk, selfb) series nmos
xm35 nb dn vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1  $ NAND(self, dn): self-timed path, long and weak on purpose (below)
xm36 nb self vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1  $ NAND(self, dn)
xm37 nb dn n2 vss sg13_lv_nmos w=0.3u l=2u ng=1  $ NAND(self, dn) series nmos
xm38 n2 self vss vss sg13_lv_nmos w=0.3u l=2u ng=1  $ NAND(self, dn) series nmos
* The slow NAND sets the self-timed loop period (3.4 ns at tt in the cmp bench, 4.5 ns at ss_cold in the tripshift
* bench, with the test TGs' enable on nb) where 0.13 um devices gave 0.85 ns: each evaluation kicks the gates, and a
* fast loop left too short a precharge to return the kick. In clocked mode nb stays at 1 (self = 0).
xm39 clki na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND(na, nb): clki, drives the TG control and the clkt chain
xm40 clki nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ NAND(na, nb)
xm41 clki na n3 vss sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND(na, nb) series nmos, 2x for the stack
xm42 n3 nb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ NAND(na, nb) series nmos
* ---- clkt = clki delayed by 2 inverters: the tail and precharge clock, after the TG nmos has opened
xm43 c1 clki vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ delay stage
xm44 c1 clki vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ delay stage
xm49 clkt c1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ drives tail (6u) and precharge pmos (6u), ~30 fF, in ~50 ps
xm50 clkt c1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1  $ clkt driver
* ---- TG control: en = NOR(clki, clkt) falls one gate after clki rises (a gate before the tail), rises after precharge
xm51 o4 clki vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ NOR series pmos
xm52 en clkt o4 vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ NOR series pmos
xm53 en clki vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ NOR: fast fall on clki, drives 4 TG nmos gates (8u)
xm54 en clkt vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ NOR
xm55 enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1  $ enb drives 4 TG pmos gates (16u)
xm56 enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1  $ enb
* ---- self-timed sampling: wide TGs from x1 and the references, on from nb rising to nb falling (one gate ahead of
*      clki), so they open before the tail turns on; off in clocked mode, where they only add their junctions.
*      Placed last, so the devices above keep their mismatch draws.
xmt1n tp ent ga vss sg13_lv_nmos w=8u l=0.13u ng=2  $ 2.8 kohm at 0.47 V, ss_cold 1.08 V: tau 0.45 ns with the gate
xmt1p tp entb ga vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmt2n refn ent gb vss sg13_lv_nmos w=8u l=0.13u ng=2
xmt2p refn entb gb vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmt3n tn ent gc vss sg13_lv_nmos w=8u l=0.13u ng=2
xmt3p tn entb gc vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmt4n refp ent gd vss sg13_lv_nmos w=8u l=0.13u ng=2
xmt4p refp entb gd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xmt5 ex nb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ ex = NAND(nb, self)
xmt6 ex self vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmt7 ex nb nx vss sg13_lv_nmos w=1u l=0.13u ng=1
xmt8 nx self vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmt9 ent ex vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ ent: 4 TG nmos gates (32u), falls before clkt rises
xmt10 ent ex vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmt11 entb ent vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ entb: 4 TG pmos gates (64u)
xmt12 entb ent vss vss sg13_lv_nmos w=4u l=0.13u ng=2
.ends strongarm

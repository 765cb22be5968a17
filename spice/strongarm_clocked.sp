* strongarm_clocked: strongarm without the self-timed mode, for SA2..SA6 of the flash (self = 0 there)
* load, inputs and sizing: as strongarm; the devices from the sampling TGs to the SR latch are strongarm's own
* Drain/source areas and perimeters (as ad ps pd) are left at 0: the kit's subckt computes them from w and ng.
* The mode mux and the completion gate are left out. The two inverters that replace the mux keep the sampling edge (en
* falling) within 1.5 ps of strongarm's at tt, ss_hot, ss_cold and ff_cold, so all seven comparators sample together.
* Without the completion gate's load on xb and yb the decision comes 10-21 ps earlier; the offset does not change.
.subckt strongarm_clocked inp inn refp refn clk outp outn vdd vss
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
* ---- clock buffer: clki = clk through two inverters, delay equal to strongarm's NAND(clk, selfb), NAND(na, nb) with self = 0
xm31 na clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1  $ narrow: na rises as slowly as the NAND's node with its second pmos drain
xm33 na clk vss vss sg13_lv_nmos w=0.23u l=0.13u ng=1  $ stands for the NAND's two 1u nmos in series
xm39 clki na vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ as strongarm's xm39
xm41 clki na vss vss sg13_lv_nmos w=0.55u l=0.13u ng=1  $ stands for xm41 + xm42 in series; en and clkt edges within 2.2 ps of strongarm's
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
.ends strongarm_clocked

* dffr: static TG master-slave flip-flop (flop R of retime): qb = NOT d taken at ck rise; every node always driven
* load: qb drives one output stage of retime (32u/20u, ~60 fF); q is that stage's output (keeper input, ~1 fF); d is a comparator's SR-latch output (NAND, ~5 fF)
* sized for: qb in ~60 ps after ck rise at ss_cold, equal to dff (same devices from the master TG on, same clock load)
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
* Master: a TG (transparent while ck = 0) onto a, an inverter a -> b, and a weak always-on inverter b -> a (jam latch).
* Slave: a TG (transparent while ck = 1) from b onto qb, held by a weak always-on inverter from retime's output q
* (qb -> output stage -> q -> keeper -> qb). No stack node anywhere: a, b and qb each have a conducting driver at every
* moment, in conversion and in test mode (ck held at 0, qb forced by retime). ckb leads ck (retime makes ck from ckb).
.subckt dffr d ck ckb qb q vdd vss
* ---- master TG (gate loads on ck, ckb as the old dynamic flops')
xm1 d ckb a vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ TG nmos: a (~30 fF) follows d with tau ~0.6 ns at ss_cold, well inside 5 ns
xm2 d ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ TG pmos, carries the upper half
* ---- master inverter and keeper
xm3 b a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ with the slave TG in series: ~60 fF in ~60 ps, a sharp input for the output stage
xm4 b a vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ as xm3, P:N 2
xm5 a b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1  $ keeper, long L: the TG and d's driver win by ~10x
xm6 a b vss vss sg13_lv_nmos w=0.3u l=1u ng=1  $ keeper, long L
* ---- slave TG
xm7 b ck qb vss sg13_lv_nmos w=8u l=0.13u ng=2  $ TG nmos: the falling edge
xm8 b ckb qb vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ TG pmos: the rising edge
* ---- slave keeper: from the output stage's output q
xm9 qb q vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1  $ keeper, long L: the slave wins by ~50x, test forcing by ~5x
xm10 qb q vss vss sg13_lv_nmos w=0.3u l=1u ng=1  $ keeper, long L
.ends dffr

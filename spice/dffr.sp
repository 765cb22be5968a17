* dffr: dynamic master-slave flip-flop (flop R of retime): qb = NOT d taken at ck rise
* load: qb drives one output inverter of retime (32u/20u, ~60 fF); d is a comparator's SR-latch output (NAND, ~5 fF)
* sized for: qb in ~60 ps after ck rise at ss_cold, equal to dff's slave (same slave devices, same clock load)
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
* Master: a TG, transparent while ck = 0; m floats on the slave's gates (~25 fF) while ck = 1. The TG reopens at CLK
* rise, before the comparator's new decision, when d still equals m: no charge is shared with the comparator's latch.
* Slave: a clocked inverter, transparent while ck = 1. No keepers, no reset. The test-mode forcing device of each flop
* (a pull-up or a pull-down on qb) is placed in retime, because each flop needs only one of the two.
.subckt dffr d ck ckb qb vdd vss
* ---- master TG (its gate loads on ck, ckb equal dff's master clock devices)
xm1 d ckb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ TG nmos: m (~25 fF) follows d with tau ~0.6 ns at ss_cold (estimate): ~6 tau before clkr rise
xm2 d ck m vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ TG pmos, carries the upper half
* ---- slave: clocked inverter, same devices as dff's slave
xm5 s1 m vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ data pmos: 2-stack equals an 8u pmos: ~60 fF in ~60 ps, a sharp input for the output stage
xm6 qb ckb s1 vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ clock pmos
xm7 qb ck s2 vss sg13_lv_nmos w=8u l=0.13u ng=2  $ clock nmos
xm8 s2 m vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ data nmos
.ends dffr

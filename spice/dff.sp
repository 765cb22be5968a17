* dff: dynamic C2MOS master-slave flip-flop (flop P of retime): q = d taken at ck rise; no keepers, no reset
* load: q drives one output inverter of retime (32u/20u, ~60 fF); d is a gate input (a q line of retime, ~2 fF)
* sized for: q in ~60 ps after ck rise at ss_cold, equal to dffr's slave (same slave devices, same clock load)
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
* Master transparent while ck = 0, slave while ck = 1. m floats while ck = 1 and q while ck = 0 (at most 5 ns at 100 MHz,
* on ~25 and ~60 fF of gate: leakage moves them by mV). Clock devices sit next to the outputs, data devices on the rails.
* ckb must lead ck (retime makes ck from ckb): the master's nmos closes first, then its pmos, and data from the previous
* stage arrive only after its own slave and output inverter (> 60 ps), so there is no race.
.subckt dff d ck ckb q vdd vss
* ---- master: clocked inverter, m = NOT d while ck = 0; only settles in the half period, so small
xm1 m1 d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ data pmos: d's only load with xm4 (~2 fF on the q line)
xm2 m ck m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ clock pmos: same gate load on ck as dffr's TG pmos
xm3 m ckb m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ clock nmos: same gate load on ckb as dffr's TG nmos
xm4 m2 d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ data nmos: m (~25 fF) settles in < 1 ns at ss_cold (estimate), inside 5 ns
* ---- slave: clocked inverter, q = NOT m while ck = 1; its delay is the flop's clock-to-q (same as dffr)
xm5 s1 m vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ data pmos: 2-stack equals an 8u pmos: ~60 fF in ~60 ps, a sharp input for the output stage
xm6 q ckb s1 vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ clock pmos
xm7 q ck s2 vss sg13_lv_nmos w=8u l=0.13u ng=2  $ clock nmos
xm8 s2 m vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ data nmos: 2-stack equals a 4u nmos
.ends dff

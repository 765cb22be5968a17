* dff: static TG master-slave flip-flop with an input inverter (flop P of retime): q = d taken at ck rise; every node always driven
* load: q drives one output stage of retime (32u/20u, ~60 fF); qb is that stage's output (keeper input, ~1 fF); d is a q line of retime (~2 fF)
* sized for: q in ~60 ps after ck rise at ss_cold, equal to dffr (same devices from the master TG on, same clock load)
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
* dffr's structure behind an input inverter (retime needs the previous code inverted); the inverter sits before the
* master, out of the clock-to-q path. Master: a TG (transparent while ck = 0) onto a, an inverter a -> b, and a weak
* always-on inverter b -> a (jam latch). Slave: a TG (transparent while ck = 1) from b onto q, held by a weak
* always-on inverter from retime's output qb. No stack node: every node has a conducting driver at every moment, in
* conversion and in test mode (ck held at 0, q forced by retime). ckb leads ck (retime makes ck from ckb).
.subckt dff d ck ckb q qb vdd vss
* ---- input inverter
xm1 di d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ small: d's load ~2 fF; a settles within the half period
xm2 di d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as xm1
* ---- master TG
xm3 di ckb a vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ TG nmos, as dffr's
xm4 di ck a vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ TG pmos, as dffr's
* ---- master inverter and keeper
xm5 b a vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ with the slave TG in series: ~60 fF in ~60 ps (as dffr)
xm6 b a vss vss sg13_lv_nmos w=8u l=0.13u ng=2  $ as xm5, P:N 2
xm7 a b vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1  $ keeper, long L: the TG and the input inverter win by ~10x
xm8 a b vss vss sg13_lv_nmos w=0.3u l=1u ng=1  $ keeper, long L
* ---- slave TG
xm9 b ck q vss sg13_lv_nmos w=8u l=0.13u ng=2  $ TG nmos: the falling edge
xm10 b ckb q vdd sg13_lv_pmos w=16u l=0.13u ng=4  $ TG pmos: the rising edge
* ---- slave keeper: from the output stage's output qb
xm11 q qb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1  $ keeper, long L: the slave wins by ~50x, test forcing by ~5x
xm12 q qb vss vss sg13_lv_nmos w=0.3u l=1u ng=1  $ keeper, long L
.ends dff

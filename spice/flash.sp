* flash: 3-bit flash, 28-segment rppd ladder vrefn..vrefp, seven StrongARM comparators; thermo[k] = 1 when xp-xn > (2k-6)/7 * 0.3 V
* load: thermo[k] one retime flop input (+ the test latch for thermo0/6); xp/xn from ota2, tp/tn from ota1 (test mode only)
* sized for: thresholds within 1 mV of the ladder at every corner; ladder 36 uA; TG Ron < 3 kohm at ss_cold (input tau < 0.2 ns)
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
* Test mode (test = 1): SA1 (k = 0) and SA7 (k = 6) run self-timed and sample tp/tn (x1) through their own wide TGs
* straight onto the gates (strongarm); their x taps open. The others keep x.
* Only SA1 and SA7 run self-timed, so SA2..SA6 are strongarm_clocked (strongarm without the mode mux, same sampling edge).
* SA1/SA7 see x through a TG that opens in test mode. The other five see the same network as two passives: a 2-square
* rppd (~590 ohm, the on TG's Ron at tt) and a 15 fF cap_cmim (the TG's drain; SA1/SA7 also carry their test TGs'
* junctions on the sampled gates).
* strongarm samples its four gates, so the seven comparators' kickback stays off the x bus and the ladder while they decide,
* and the input network only has to settle in the 5 ns precharge (tau < 0.2 ns).
.subckt flash xp xn tp tn test clk vrefp vrefn thermo6 thermo5 thermo4 thermo3 thermo2 thermo1 thermo0 vdd vss
* ---- ladder: 28 equal segments of 21.4 mV; tap n at vrefn + n/28 (vrefp - vrefn); t0 = vrefn, t28 = vrefp
*      each segment 2 squares, ~590 ohm with heads: 16.5 kohm in all, 36 uA; 2 um2 each for ~1 % match
xr0 vrefn t1 vss rppd w=1u l=2u b=0  $ segment 1
xr1 t1 t2 vss rppd w=1u l=2u b=0  $ segment 2
xr2 t2 t3 vss rppd w=1u l=2u b=0  $ segment 3
xr3 t3 t4 vss rppd w=1u l=2u b=0  $ segment 4
xr4 t4 t5 vss rppd w=1u l=2u b=0  $ segment 5
xr5 t5 t6 vss rppd w=1u l=2u b=0  $ segment 6
xr6 t6 t7 vss rppd w=1u l=2u b=0  $ segment 7
xr7 t7 t8 vss rppd w=1u l=2u b=0  $ segment 8
xr8 t8 t9 vss rppd w=1u l=2u b=0  $ segment 9
xr9 t9 t10 vss rppd w=1u l=2u b=0  $ segment 10
xr10 t10 t11 vss rppd w=1u l=2u b=0  $ segment 11
xr11 t11 t12 vss rppd w=1u l=2u b=0  $ segment 12
xr12 t12 t13 vss rppd w=1u l=2u b=0  $ segment 13
xr13 t13 t14 vss rppd w=1u l=2u b=0  $ segment 14
xr14 t14 t15 vss rppd w=1u l=2u b=0  $ segment 15
xr15 t15 t16 vss rppd w=1u l=2u b=0  $ segment 16
xr16 t16 t17 vss rppd w=1u l=2u b=0  $ segment 17
xr17 t17 t18 vss rppd w=1u l=2u b=0  $ segment 18
xr18 t18 t19 vss rppd w=1u l=2u b=0  $ segment 19
xr19 t19 t20 vss rppd w=1u l=2u b=0  $ segment 20
xr20 t20 t21 vss rppd w=1u l=2u b=0  $ segment 21
xr21 t21 t22 vss rppd w=1u l=2u b=0  $ segment 22
xr22 t22 t23 vss rppd w=1u l=2u b=0  $ segment 23
xr23 t23 t24 vss rppd w=1u l=2u b=0  $ segment 24
xr24 t24 t25 vss rppd w=1u l=2u b=0  $ segment 25
xr25 t25 t26 vss rppd w=1u l=2u b=0  $ segment 26
xr26 t26 t27 vss rppd w=1u l=2u b=0  $ segment 27
xr27 t27 vrefp vss rppd w=1u l=2u b=0  $ segment 28
* ---- tap decoupling: each used tap feeds two sampled reference gates; 150 fF keeps their charge dump small (tau 0.6 ns at t14)
xct8 t8 vss cap_cmim w=10u l=10u  $ 150 fF, tap t8 (SA7 refn, SA1 refp)
xct10 t10 vss cap_cmim w=10u l=10u  $ 150 fF, tap t10
xct12 t12 vss cap_cmim w=10u l=10u  $ 150 fF, tap t12
xct14 t14 vss cap_cmim w=10u l=10u  $ 150 fF, tap t14 (0.6 V, both gates of SA4)
xct16 t16 vss cap_cmim w=10u l=10u  $ 150 fF, tap t16
xct18 t18 vss cap_cmim w=10u l=10u  $ 150 fF, tap t18
xct20 t20 vss cap_cmim w=10u l=10u  $ 150 fF, tap t20
* ---- test buffers: x tap gates of SA1/SA7 and their self inputs
xmtb1p testb test vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ testb, drives 4 TG gates
xmtb1n testb test vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ testb
xmtb2p testi testb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1  $ test, drives 4 TG gates and two self inputs
xmtb2n testi testb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  $ test
* ---- comparator k = 6 (SA7): refp = t20, refn = t8, threshold +257.1 mV; x tap on in normal mode, x1 on its test TGs
xm6xpn xp testb ip6 vss sg13_lv_nmos w=4u l=0.13u ng=2  $ x tap nmos: wide for Ron < 3 kohm at 0.6 V, ss_cold 1.08 V
xm6xpp xp testi ip6 vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ x tap pmos: carries the upper half of the range
xm6xnn xn testb in6 vss sg13_lv_nmos w=4u l=0.13u ng=2  $ as xm6xpn
xm6xnp xn testi in6 vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ as xm6xpp
xsa6 ip6 in6 tp tn t20 t8 clk testi thermo6 ob6 vdd vss strongarm
* ---- comparator k = 5: refp = t18, refn = t10, threshold +171.4 mV; passive copy of the tap network
xr5p xp ip5 vss rppd w=1u l=2u b=0  $ ~590 ohm: the on TG's Ron at tt
xr5n xn in5 vss rppd w=1u l=2u b=0  $ same
xc5p ip5 vss cap_cmim w=3.2u l=3.2u  $ 15 fF: the drains of the on and the off TG
xc5n in5 vss cap_cmim w=3.2u l=3.2u  $ same
xsa5 ip5 in5 t18 t10 clk thermo5 ob5 vdd vss strongarm_clocked
* ---- comparator k = 4: refp = t16, refn = t12, threshold +85.7 mV
xr4p xp ip4 vss rppd w=1u l=2u b=0  $ as xr5p
xr4n xn in4 vss rppd w=1u l=2u b=0  $ as xr5n
xc4p ip4 vss cap_cmim w=3.2u l=3.2u  $ as xc5p
xc4n in4 vss cap_cmim w=3.2u l=3.2u  $ as xc5n
xsa4 ip4 in4 t16 t12 clk thermo4 ob4 vdd vss strongarm_clocked
* ---- comparator k = 3: refp = refn = t14, threshold 0
xr3p xp ip3 vss rppd w=1u l=2u b=0  $ as xr5p
xr3n xn in3 vss rppd w=1u l=2u b=0  $ as xr5n
xc3p ip3 vss cap_cmim w=3.2u l=3.2u  $ as xc5p
xc3n in3 vss cap_cmim w=3.2u l=3.2u  $ as xc5n
xsa3 ip3 in3 t14 t14 clk thermo3 ob3 vdd vss strongarm_clocked
* ---- comparator k = 2: refp = t12, refn = t16, threshold -85.7 mV
xr2p xp ip2 vss rppd w=1u l=2u b=0  $ as xr5p
xr2n xn in2 vss rppd w=1u l=2u b=0  $ as xr5n
xc2p ip2 vss cap_cmim w=3.2u l=3.2u  $ as xc5p
xc2n in2 vss cap_cmim w=3.2u l=3.2u  $ as xc5n
xsa2 ip2 in2 t12 t16 clk thermo2 ob2 vdd vss strongarm_clocked
* ---- comparator k = 1: refp = t10, refn = t18, threshold -171.4 mV
xr1p xp ip1 vss rppd w=1u l=2u b=0  $ as xr5p
xr1n xn in1 vss rppd w=1u l=2u b=0  $ as xr5n
xc1p ip1 vss cap_cmim w=3.2u l=3.2u  $ as xc5p
xc1n in1 vss cap_cmim w=3.2u l=3.2u  $ as xc5n
xsa1 ip1 in1 t10 t18 clk thermo1 ob1 vdd vss strongarm_clocked
* ---- comparator k = 0 (SA1): refp = t8, refn = t20, threshold -257.1 mV; tap as SA7's
xm0xpn xp testb ip0 vss sg13_lv_nmos w=4u l=0.13u ng=2  $ as xm6xpn
xm0xpp xp testi ip0 vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ as xm6xpp
xm0xnn xn testb in0 vss sg13_lv_nmos w=4u l=0.13u ng=2  $ as xm6xnn
xm0xnp xn testi in0 vdd sg13_lv_pmos w=8u l=0.13u ng=2  $ as xm6xnp
xsa0 ip0 in0 tp tn t8 t20 clk testi thermo0 ob0 vdd vss strongarm
* ---- estimated wire loads along the seven comparators
xcwxp xp vss cparasitic c=10f
xcwxn xn vss cparasitic c=10f
xcwck clk vss cparasitic c=15f
.ends flash

* dacunit: one DAC1 NRZ resistor unit: a pair of segmented rppd strips, each driven from the reference rails by an
* inverter, with a shared enable pair and the always-on copy of the input switch; load: int1's summing nodes (0.6 V)
* sized for 70 kOhm per strip at 0.06 % (607 um2), driver Ron <= 110 ohm at ss, edges <= 80 ps, rise/fall within 13 ps
*
* d = 1 subtracts: the outp strip is driven to ref_n and the outn strip to ref_p; d = 0 the reverse.
* en = 1, enb = 0: enabled. en = 0, enb = 1: the shared enable pair cuts both drivers from the rails, both strips float
* at the summing nodes and draw nothing from them (int1: en = testb, enb = test; unit 4 en = vdd, enb = vss).
* Drive: d -> inverter i0 -> n0 -> {inverter it -> t -> outp driver; always-on pass gate g -> c -> outn driver}: the
* pass gate stands in for it's delay, so t and c are complementary with matched timing (14 MOS in all).
* The driver inverters see at most 0.6 V: PMOS sources on ref_p (0.9 V, n-well on ref_p too: no back bias), NMOS
* sources on ref_n (0.3 V). At ss_cold |Vthp| + Vthn > 0.6 V, so neither conducts near mid-swing: no crowbar current,
* but the NMOS-driven edge of each pair comes late there (outp/outn skew <= 35 ps; a common-mode glitch only, the
* differential charge keeps the pair's mean delay). Chain P:N = 3:1 centres the rise/fall mean delays over the corners.
* Parameters: w, lseg = strip width and the length of each of its 8 series segments; defaults = DAC1 (1.5 um x 8 x
* 50.6 um, 70 kOhm with driver and switch, the geometry of one Rin string). DAC2/DAC3 units use dacunit2.
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
.subckt dacunit d en enb ref_p ref_n outp outn vdd vss w=1.5u lseg=50.6u
* --- input inverter: the only load on d (the retime flop's buffer): ~30 fF
xmi0_p n0 d vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ drives it + g + outn driver (~200 fF); P:N 3:1 for rise/fall balance
xmi0_n n0 d vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ drives n0 low
* --- true/complement split: an inverter against an always-on transmission gate of the same delay
xmit_p t n0 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2 $ t = d into the outp driver (~150 fF), fanout ~5; P:N 3:1
xmit_n t n0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ t = d
xmg_n n0 vdd c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ c = !d: always-on pass gate, its RC with i0 matches it's delay
xmg_p n0 vss c vdd sg13_lv_pmos w=15u l=0.13u ng=2 $ always-on pass gate, p half (carries the rising edge)
* --- drivers (data devices), sources on the shared enable nodes ps (PMOS) and ns (NMOS)
xmfp_p dp t ps ref_p sg13_lv_pmos w=48u l=0.13u ng=8 $ outp to ref_p when d = 0: Vsg 0.9 V; ~80 ohm at ss_cold
xmfp_n dp t ns vss sg13_lv_nmos w=32u l=0.13u ng=4 $ outp to ref_n when d = 1: Vgs only vdd - 0.3 V; ~70 ohm at ss_cold
xmfn_p dn c ps ref_p sg13_lv_pmos w=48u l=0.13u ng=8 $ outn to ref_p when d = 1, as outp's
xmfn_n dn c ns vss sg13_lv_nmos w=32u l=0.13u ng=4 $ outn to ref_n when d = 0, as outp's
* --- shared enable pair: static, so wide (its Ron is in series with each driver: ~20 ohm); one side at a time carries
*     the DC (4.3 uA) and the edge charge
xmep ps enb ref_p ref_p sg13_lv_pmos w=160u l=0.13u ng=16 $ enable, PMOS: ~20 ohm at ss_cold; off with enb = vdd (Vgs +0.2 V)
xmen ns en ref_n vss sg13_lv_nmos w=80u l=0.13u ng=8 $ enable, NMOS: ~20 ohm at ss_cold; off with en = 0 (Vgs -0.3 V)
* --- outp strip: 8 series rppd segments, each its own instance (own mismatch draw; the kit lumps a resistor's
*     capacitance at its ends, so 8 pieces keep the line delay); 8 x 76 um2 = 607 um2: 0.06 % per strip
xrp1 dp sp1 vss rppd w={w} l={lseg} b=0 $ segment 1 of 8, at the driver
xrp2 sp1 sp2 vss rppd w={w} l={lseg} b=0 $ segment 2
xrp3 sp2 sp3 vss rppd w={w} l={lseg} b=0 $ segment 3
xrp4 sp3 sp4 vss rppd w={w} l={lseg} b=0 $ segment 4
xrp5 sp4 sp5 vss rppd w={w} l={lseg} b=0 $ segment 5
xrp6 sp5 sp6 vss rppd w={w} l={lseg} b=0 $ segment 6
xrp7 sp6 sp7 vss rppd w={w} l={lseg} b=0 $ segment 7
xrp8 sp7 sp8 vss rppd w={w} l={lseg} b=0 $ segment 8, at the switch
xswp outp sp8 vss swunit $ always-on copy of the input switch (gate at vss): Rin/Ru holds at every corner
* --- outn strip, as outp's
xrn1 dn sn1 vss rppd w={w} l={lseg} b=0 $ segment 1 of 8, at the driver
xrn2 sn1 sn2 vss rppd w={w} l={lseg} b=0 $ segment 2
xrn3 sn2 sn3 vss rppd w={w} l={lseg} b=0 $ segment 3
xrn4 sn3 sn4 vss rppd w={w} l={lseg} b=0 $ segment 4
xrn5 sn4 sn5 vss rppd w={w} l={lseg} b=0 $ segment 5
xrn6 sn5 sn6 vss rppd w={w} l={lseg} b=0 $ segment 6
xrn7 sn6 sn7 vss rppd w={w} l={lseg} b=0 $ segment 7
xrn8 sn7 sn8 vss rppd w={w} l={lseg} b=0 $ segment 8, at the switch
xswn outn sn8 vss swunit $ always-on copy of the input switch
.ends dacunit

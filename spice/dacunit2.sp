* dacunit2: one DAC2 or DAC3 NRZ resistor unit (int2): a pair of segmented rppd strips, each driven from the reference
* rails by an inverter; no enable and no switch (always on; DAC2/DAC3 are exempt from the Rin/Ru ratio)
* load: int2's summing nodes (0.6 V); sized for dacunit's delay from d to the strips (within 10 ps at every corner)
*
* d = 1 subtracts: the outp strip is driven to ref_n and the outn strip to ref_p; d = 0 the reverse.
* The drive is dacunit's (same devices, same sizes: d -> i0 -> n0 -> {inverter -> t; always-on pass gate -> c}), and the
* drivers are dacunit's data devices with their sources on the rails directly (dacunit's enable pair adds ~20 ohm).
* Parameters: w, lseg = strip width and the length of each of its 8 series segments (int2 sets them: DAC2 and DAC3
* at w = 0.5 um; 8 segments keep the line delay, the kit lumping a resistor's capacitance at its ends).
* Drain/source areas and perimeters are left at 0: the kit's subckt computes them from w and ng.
.subckt dacunit2 d ref_p ref_n outp outn vdd vss w=0.5u lseg=13.0u
* --- input inverter: the only load on d, ~30 fF (as dacunit)
xmi0_p n0 d vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ as dacunit: drives it + g + outn driver; P:N 3:1
xmi0_n n0 d vss vss sg13_lv_nmos w=4u l=0.13u ng=1 $ as dacunit
* --- true/complement split, as dacunit
xmit_p t n0 vdd vdd sg13_lv_pmos w=15u l=0.13u ng=2 $ t = d into the outp driver, as dacunit
xmit_n t n0 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 $ as dacunit
xmg_n n0 vdd c vss sg13_lv_nmos w=6u l=0.13u ng=2 $ c = !d: always-on pass gate, as dacunit
xmg_p n0 vss c vdd sg13_lv_pmos w=15u l=0.13u ng=2 $ always-on pass gate, p half, as dacunit
* --- drivers: dacunit's data devices, sources on the rails
xmfp_p dp t ref_p ref_p sg13_lv_pmos w=48u l=0.13u ng=8 $ outp to ref_p when d = 0, as dacunit (n-well on ref_p)
xmfp_n dp t ref_n vss sg13_lv_nmos w=32u l=0.13u ng=4 $ outp to ref_n when d = 1, as dacunit
xmfn_p dn c ref_p ref_p sg13_lv_pmos w=48u l=0.13u ng=8 $ outn to ref_p when d = 1
xmfn_n dn c ref_n vss sg13_lv_nmos w=32u l=0.13u ng=4 $ outn to ref_n when d = 0
* --- outp strip: 8 series rppd segments, each its own instance
xrp1 dp sp1 vss rppd w={w} l={lseg} b=0 $ segment 1 of 8, at the driver
xrp2 sp1 sp2 vss rppd w={w} l={lseg} b=0 $ segment 2
xrp3 sp2 sp3 vss rppd w={w} l={lseg} b=0 $ segment 3
xrp4 sp3 sp4 vss rppd w={w} l={lseg} b=0 $ segment 4
xrp5 sp4 sp5 vss rppd w={w} l={lseg} b=0 $ segment 5
xrp6 sp5 sp6 vss rppd w={w} l={lseg} b=0 $ segment 6
xrp7 sp6 sp7 vss rppd w={w} l={lseg} b=0 $ segment 7
xrp8 sp7 outp vss rppd w={w} l={lseg} b=0 $ segment 8, at the summing node
* --- outn strip, as outp's
xrn1 dn sn1 vss rppd w={w} l={lseg} b=0 $ segment 1 of 8, at the driver
xrn2 sn1 sn2 vss rppd w={w} l={lseg} b=0 $ segment 2
xrn3 sn2 sn3 vss rppd w={w} l={lseg} b=0 $ segment 3
xrn4 sn3 sn4 vss rppd w={w} l={lseg} b=0 $ segment 4
xrn5 sn4 sn5 vss rppd w={w} l={lseg} b=0 $ segment 5
xrn6 sn5 sn6 vss rppd w={w} l={lseg} b=0 $ segment 6
xrn7 sn6 sn7 vss rppd w={w} l={lseg} b=0 $ segment 7
xrn8 sn7 outn vss rppd w={w} l={lseg} b=0 $ segment 8, at the summing node
.ends dacunit2
